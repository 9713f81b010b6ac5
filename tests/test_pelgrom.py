import copy

import numpy as np
import pytest

from conftest import ROOT
from ellnoisesizer.devices import characterise, pelgrom
from ellnoisesizer.devices.dc import FitError
from ellnoisesizer.devices.store import read_fit
from ellnoisesizer.kit import device
from ellnoisesizer.ngspice import SimulationError, corner_header, run
from ellnoisesizer.spec import corner, load_corners

WIDTHS = [width for width, _ in pelgrom.SIZES]
LENGTHS = [length for _, length in pelgrom.SIZES]


def exact(coefficient, edge_length, edge_width):
    return [coefficient * (1 + edge_length / length) * (1 + edge_width / width) / np.sqrt(width * length)
            for width, length in pelgrom.SIZES]


# fit of the Pelgrom form

def test_recovers_the_form():
    fit = pelgrom.fit_pelgrom(WIDTHS, LENGTHS, exact(4.5e-3, 0.064, 0.25), 200)
    assert fit["a_vt"] == pytest.approx(4.5e-3, rel=0.01, abs=0)
    assert fit["a_l"] == pytest.approx(0.064, abs=0.005)
    assert fit["a_w"] == pytest.approx(0.25, abs=0.005)
    assert fit["a_vt_low"] < fit["a_vt"] < fit["a_vt_high"]


def test_interval_narrows_with_samples():
    sigmas = exact(4.5e-3, 0.0, 0.0)
    few, many = (pelgrom.fit_pelgrom(WIDTHS, LENGTHS, sigmas, count) for count in (40, 200))
    assert few["a_vt_high"] - few["a_vt_low"] > 2 * (many["a_vt_high"] - many["a_vt_low"])


@pytest.mark.parametrize("widths, lengths, sigmas, samples, message", [
    (WIDTHS[:3], LENGTHS[:3], [1e-3] * 3, 200, "at least four"),
    ([1.0] * 8, LENGTHS, [1e-3] * 8, 200, "varied apart"),
    (WIDTHS, LENGTHS, [1e-3] * 7 + [float("nan")], 200, "at least four positive"),
    (WIDTHS, LENGTHS, [1e-3] * 8, 2, "too few"),
])
def test_refused_inputs(widths, lengths, sigmas, samples, message):
    with pytest.raises(FitError, match=message):
        pelgrom.fit_pelgrom(widths, lengths, sigmas, samples)


def test_beta_recovered():
    sigmas = [0.01 / np.sqrt(width * length) for width, length in pelgrom.SIZES]
    assert pelgrom.fit_beta(WIDTHS, LENGTHS, sigmas)["a_beta"] == pytest.approx(0.01, rel=1e-9, abs=0)


def test_mean_sigma_error():
    assert pelgrom.mean_sigma_error(8, 40) == pytest.approx(1.959964 / np.sqrt(2 * 8 * 39), rel=1e-5)


# splitting dVGS into dVT and dbeta/beta

def test_split_recovers_both_parts():
    rng = np.random.default_rng(7)
    threshold = rng.normal(0, 2e-3, (50, 1, 2))
    gain = rng.normal(0, 0.01, (50, 1, 2))
    slope_weak, slope_strong = np.array([[0.04, 0.04]]), np.array([[0.17, 0.15]])
    weak = np.stack([threshold - slope_weak * gain, np.zeros_like(threshold)], axis=-1)
    strong = np.stack([threshold - slope_strong * gain, np.zeros_like(threshold)], axis=-1)
    samples = pelgrom.split_samples(weak, strong, slope_weak, slope_strong)
    assert np.allclose(samples.threshold, threshold, atol=1e-15)
    assert np.allclose(samples.gain, gain, atol=1e-12)


def test_split_needs_distinct_slopes():
    zeros = np.zeros((3, 1, 1, 2))
    with pytest.raises(FitError, match="does not exceed"):
        pelgrom.split_samples(zeros, zeros, np.array([[0.1]]), np.array([[0.1]]))


# the card's own expression

def test_card_geometry_factor_of_nfet_01v8():
    # 1.58 at 0.71 x 0.71 um (design review, R1), on sqrt(2) x 3.356 mV um / 0.71 um
    plain = np.sqrt(2) * 3.356e-3 / 0.71
    assert pelgrom.card_sigma("nfet_01v8", 0.71, 0.71) / plain == pytest.approx(1.58, abs=0.01)


def test_card_without_factor():
    assert pelgrom.card_sigma("pfet_01v8", 1.0, 1.0) == pytest.approx(np.sqrt(2) * 5.856e-3, rel=1e-9, abs=0)
    with pytest.raises(FitError, match="no card"):
        pelgrom.card_sigma("nokit_fet", 1.0, 1.0)


@pytest.mark.parametrize("fitted, worst", [([1.1, 0.85], 0.85), ([0.85, 1.1], 0.85), ([1.15, 0.9], 1.15),
                                           ([0.9, 1.15], 1.15)])
def test_worst_ratio_in_both_orders(fitted, worst):
    assert pelgrom.worst_ratio(fitted, [1.0, 1.0]) == pytest.approx(worst)


@pytest.mark.parametrize("ratio, inside", [(1.1999, True), (1.2001, False), (0.8001, True), (0.7999, False)])
def test_card_bound(committed, monkeypatch, capsys, tmp_path, ratio, inside):
    assert (abs(pelgrom.worst_ratio([ratio], [1.0]) - 1.0) <= pelgrom.CARD_TOLERANCE) == inside

    # devices-check's own verdict, read from the line it prints. The Monte Carlo run is replaced by a
    # fresh fit that sits at the card everywhere but at one size.
    fresh = copy.deepcopy(committed["nfet_01v8"])
    fitted = list(fresh["sizes"]["card_vt"])
    fitted[3] *= ratio
    fresh["sizes"]["fitted_vt"] = fitted
    monkeypatch.setattr(characterise, "run_mismatch", lambda *arguments: {"nfet_01v8": fresh})
    checks = characterise.Checks(set())
    characterise.check_mismatch(checks, [device("nfet_01v8")], None, {}, committed, tmp_path, 1)
    verdicts = {line.split()[1].rstrip(":"): line.split()[0] for line in capsys.readouterr().out.splitlines()}
    assert verdicts["card_nfet_01v8_fresh"] == ("ok" if inside else "FAIL"), verdicts
    assert verdicts["card_nfet_01v8_committed"] == "ok", verdicts


def test_worst_ratio_refuses_nothing():
    with pytest.raises(FitError):
        pelgrom.worst_ratio([], [])


# the sizer's view

@pytest.fixture(scope="module")
def committed():
    return read_fit(ROOT / "models" / "devices" / "pelgrom.toml")


def test_mismatch_object(committed):
    mismatch = pelgrom.Mismatch("pfet_01v8", committed["pfet_01v8"])
    fit = committed["pfet_01v8"]["threshold"]
    expected = fit["a_vt"] * (1 + fit["a_l"] / 10) * (1 + fit["a_w"] / 1.5) / np.sqrt(15)
    assert mismatch.sigma_threshold(1.5, 10.0) == pytest.approx(expected, rel=1e-12, abs=0)
    assert mismatch.sigma_gain(1.5, 10.0) > 0


@pytest.mark.parametrize("width, length", [(0.41, 1.0), (10.1, 1.0), (1.0, 0.49), (1.0, 10.5), (float("nan"), 1.0)])
def test_mismatch_refuses_outside(committed, width, length):
    with pytest.raises(FitError, match="outside the Pelgrom fit"):
        pelgrom.Mismatch("pfet_01v8", committed["pfet_01v8"]).sigma_threshold(width, length)


def test_committed_fit_against_the_card(committed):
    for name, value in committed.items():
        sizes = value["sizes"]
        assert abs(pelgrom.worst_ratio(sizes["fitted_vt"], sizes["card_vt"]) - 1.0) <= pelgrom.CARD_TOLERANCE, name


# fixed seeds (design review, R2)

@pytest.fixture(scope="module")
def draws(tmp_path_factory):
    root = tmp_path_factory.mktemp("seeds")
    devices = [device("nfet_01v8")]
    typical = corner(load_corners(ROOT / "signoff" / "lif_neuron.limits.toml"), "tt")
    weak = pelgrom.pair_currents(devices, {"nfet_01v8": 6e-7}, pelgrom.WEAK_INVERSION)
    strong = pelgrom.pair_currents(devices, {"nfet_01v8": 6e-7}, pelgrom.STRONG_INVERSION)
    result = {}
    for label, seed in (("first", 1), ("again", 1), ("other", 2)):
        job = pelgrom.pair_job(devices, typical, weak, strong, seed, root / label)
        run(job)
        result[label] = pelgrom.read_gates(devices, root / label, "weak.txt")
    return result


def test_one_seed_twice_gives_equal_draws(draws):
    assert np.array_equal(draws["first"], draws["again"])


def test_two_seeds_give_different_draws(draws):
    assert not np.allclose(draws["first"], draws["other"])
    assert np.any(draws["first"][..., 0] != draws["first"][..., 1])


def test_seed_must_be_a_whole_number():
    typical = corner(load_corners(ROOT / "signoff" / "lif_neuron.limits.toml"), "tt")
    with pytest.raises(SimulationError, match="positive whole number"):
        corner_header(typical, seed=0)
