import math
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT
from ellnoisesizer.devices.dc import FitError
from ellnoisesizer.devices.passives import (
    MIM_SIZES, RESISTOR_LENGTHS, body_temperature_card, fit_mim, fit_resistor, passive_jobs, read_passives)
from ellnoisesizer.ngspice import run_all
from ellnoisesizer.spec import corner, load_corners

CORNERS = load_corners(ROOT / "signoff" / "lif_neuron.limits.toml")

# continuous/parameters_cap_nom.spice: sw_cap_mim_ca in F/um^2, sw_cap_mim_dw in m
CARD_MIM_CA = 2e-15
CARD_MIM_DW_UM = 1.5e-07 * 1e6

# continuous/parameters_res_nom.spice: sw_sky130_fd_pr__res_xhigh_po_rs
CARD_XHIGH_RS = 2000.0
# the same parameter in parameters_res_{nom,high,low}.spice, by the res of a corner
CARD_XHIGH_RS_BY_RES = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
# continuous/models_resistors.spice, subcircuit sky130_fd_pr__res_xhigh_po: leff, weff, the
# current-crowding term below w = 0.69 um, rhead0, and the body's voltage terms bp2, bq2, bp22, bp23
CARD_LENGTH_SHRINK = 0.0592
CARD_WIDTH_SHRINK = 0.056
CARD_CROWDING = 0.0672
CARD_CROWDING_WIDTH = 0.69
CARD_HEAD = 188.2
CARD_HEAD_WIDTH = 1.41
CARD_BP2, CARD_BQ2, CARD_BP22, CARD_BP23 = -0.1228, 1.304, -0.2874, 0.5252
# same subcircuit, .model resbody: tc1 = -1.47e-3 - 5e-7 * rs, tc2, tnom
CARD_TC1 = -1.47e-3 - 5e-7 * CARD_XHIGH_RS
CARD_TC2 = 2.7e-6
CARD_TNOM = 25.0

WIDTH = 0.35
WIDTH_DRAWN = WIDTH - CARD_WIDTH_SHRINK - CARD_CROWDING * (CARD_CROWDING_WIDTH - WIDTH)


def simulate(corners, folder: Path) -> dict:
    run_all(passive_jobs(corners, folder))
    return read_passives(corners, folder)


# synthetic fits

def test_mim_recovers_area_and_perimeter():
    widths = np.array([5.0, 10.0, 20.0, 10.0, 30.0])
    lengths = np.array([5.0, 10.0, 20.0, 40.0, 30.0])
    capacitances = (2.13 * widths * lengths + 0.17 * 2 * (widths + lengths)) * 1e-15
    fit = fit_mim(widths, lengths, capacitances)
    assert fit["ca_ff_per_um2"] == pytest.approx(2.13, rel=1e-6)
    assert fit["cp_ff_per_um"] == pytest.approx(0.17, rel=1e-6)
    assert fit["rms_residual"] < 1e-9 and abs(fit["worst_residual"]) < 1e-9


def test_resistor_recovers_sheet_and_heads():
    lengths = np.array([5.0, 10.0, 20.0, 50.0, 100.0])
    resistances = 2581.6 * lengths / WIDTH - 213.3
    fit = fit_resistor(lengths, resistances)
    assert fit["rsq_ohm"] == pytest.approx(2581.6, rel=1e-6)
    assert fit["rhead_ohm"] == pytest.approx(-213.3, rel=1e-6)
    assert fit["rms_residual"] < 1e-9


def test_resistor_width_enters_the_squares():
    lengths = np.array([2.0, 4.0, 8.0])
    fit = fit_resistor(lengths, 300.0 * lengths / 1.41 + 90.0, width_um=1.41)
    assert fit["rsq_ohm"] == pytest.approx(300.0, rel=1e-6)
    assert fit["rhead_ohm"] == pytest.approx(90.0, rel=1e-6)


def test_residuals_are_relative():
    lengths = np.array([5.0, 10.0, 20.0, 50.0])
    resistances = 2000.0 * lengths / WIDTH
    resistances[0] *= 1.01
    fit = fit_resistor(lengths, resistances)
    assert 1e-3 < abs(fit["worst_residual"]) < 1e-2
    assert fit["rms_residual"] < abs(fit["worst_residual"])


# refusals

def test_too_few_points():
    with pytest.raises(FitError, match="at least 3"):
        fit_mim([5.0, 10.0], [5.0, 10.0], [5.3e-14, 2.06e-13])
    with pytest.raises(FitError, match="at least 3"):
        fit_resistor([5.0, 10.0], [3.6e4, 7.3e4])


def test_non_positive_value():
    with pytest.raises(FitError, match="not positive"):
        fit_mim([5.0, 10.0, 20.0], [5.0, 10.0, 20.0], [5.3e-14, 0.0, 8.1e-13])
    with pytest.raises(FitError, match="not positive"):
        fit_resistor([5.0, 10.0, 20.0], [3.6e4, -7.3e4, 1.5e5])
    with pytest.raises(FitError, match="not positive"):
        fit_resistor([5.0, -10.0, 20.0], [3.6e4, 7.3e4, 1.5e5])
    with pytest.raises(FitError, match="width"):
        fit_resistor([5.0, 10.0, 20.0], [3.6e4, 7.3e4, 1.5e5], width_um=0.0)


def test_non_finite_value():
    with pytest.raises(FitError, match="not finite"):
        fit_resistor([5.0, 10.0, 20.0], [3.6e4, math.nan, 1.5e5])
    with pytest.raises(FitError, match="not finite"):
        fit_mim([5.0, 10.0, math.inf], [5.0, 10.0, 20.0], [5.3e-14, 2.06e-13, 8.1e-13])


def test_unequal_counts():
    with pytest.raises(FitError, match="for 3 points"):
        fit_mim([5.0, 10.0, 20.0, 30.0], [5.0, 10.0, 20.0], [5.3e-14, 2.06e-13, 8.1e-13])


def test_sizes_that_do_not_separate_the_terms():
    with pytest.raises(FitError, match="do not separate"):
        fit_mim([10.0, 10.0, 10.0], [10.0, 10.0, 10.0], [2.06e-13, 2.06e-13, 2.07e-13])
    with pytest.raises(FitError, match="do not separate"):
        fit_resistor([20.0, 20.0, 20.0], [1.47e5, 1.47e5, 1.48e5])


# decks

def test_one_thread_and_one_folder_a_job(tmp_path):
    jobs = passive_jobs(CORNERS, tmp_path)
    assert len(jobs) == 2 * len(CORNERS)
    assert len({job.folder for job in jobs}) == len(jobs)
    for job in jobs:
        assert "set num_threads=1" in job.deck
        assert "\ndc " not in job.deck


def test_card_temperature_model():
    card = body_temperature_card()
    assert card["model"] == "resbody"
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in card["tc1"]
    assert float(card["tc2"]) == CARD_TC2
    assert card["tnom"] == CARD_TNOM


# against the card

def test_mim_at_tt_against_the_card(tmp_path):
    mim = simulate([corner(CORNERS, "tt")], tmp_path)["tt"]["mim"]
    area = CARD_MIM_CA / 1e-15
    perimeter = area * CARD_MIM_DW_UM / 2
    index = MIM_SIZES.index((10.0, 10.0))
    assert mim["capacitances_ff"][index] == pytest.approx(area * 100 + perimeter * 2 * 20, rel=1e-3)
    assert mim["ca_ff_per_um2"] == pytest.approx(area, rel=1e-3)
    assert mim["cp_ff_per_um"] == pytest.approx(perimeter, rel=0.05)
    assert mim["worst_residual"] < 1e-3


def test_resistor_at_tt_against_the_card(tmp_path):
    resistor = simulate([corner(CORNERS, "tt")], tmp_path)["tt"]["resistor"]
    sheet = CARD_XHIGH_RS * WIDTH / WIDTH_DRAWN
    heads = 2 * CARD_HEAD / (WIDTH_DRAWN + CARD_HEAD_WIDTH)
    shrink = CARD_XHIGH_RS * CARD_LENGTH_SHRINK / WIDTH_DRAWN
    assert resistor["rsq_ohm"] == pytest.approx(sheet, rel=1e-3)
    assert resistor["rhead_ohm"] == pytest.approx(heads - shrink, abs=2.0)
    longest = RESISTOR_LENGTHS.index(100.0)
    assert resistor["resistances_ohm"][longest] == pytest.approx(sheet * 100 / WIDTH + heads - shrink, rel=1e-4)
    assert resistor["worst_residual"] < 1e-5


def test_resistor_voltage_term_against_the_card(tmp_path):
    resistor = simulate([corner(CORNERS, "tt")], tmp_path)["tt"]["resistor"]
    length = 5.0
    index = RESISTOR_LENGTHS.index(length)
    effective = length - CARD_LENGTH_SHRINK
    field = (1 + CARD_BP22 / WIDTH + CARD_BP23 * min(0.2, effective - 0.5) * math.log(effective / WIDTH)) / effective
    body = CARD_XHIGH_RS * effective / WIDTH_DRAWN
    share = body / (body + 2 * CARD_HEAD / (WIDTH_DRAWN + CARD_HEAD_WIDTH))

    def factor(volts):
        return 1 - CARD_BP2 + CARD_BP2 * math.sqrt(1 + (CARD_BQ2 * volts * share * field) ** 2)

    low, high = resistor["bias_v"], resistor["high_bias_v"]
    expected = (factor(high) / factor(low) - 1) * share
    simulated = resistor["high_bias_resistances_ohm"][index] / resistor["resistances_ohm"][index] - 1
    assert simulated == pytest.approx(expected, rel=0.02)


# every corner

def test_every_corner(tmp_path):
    result = simulate(CORNERS, tmp_path)
    assert set(result) == {item.name for item in CORNERS}
    tt, ss, ff = result["tt"], result["ss"], result["ff"]
    assert ss["mim"]["ca_ff_per_um2"] > tt["mim"]["ca_ff_per_um2"] > ff["mim"]["ca_ff_per_um2"]
    assert ss["resistor"]["rsq_ohm"] > tt["resistor"]["rsq_ohm"] > ff["resistor"]["rsq_ohm"]

    for item in CORNERS:
        resistor = result[item.name]["resistor"]
        temperature = resistor["temperature"]
        step = item.temp - CARD_TNOM
        # the card's tc1 at this corner's sheet by hand, not the tc1 that the run read back
        tc1 = -1.47e-3 - 5e-7 * CARD_XHIGH_RS_BY_RES[item.res]
        expected = 1 + tc1 * step + CARD_TC2 * step ** 2
        # ngspice leaves the behavioural body at its nominal value at every temperature
        assert temperature["rsq_tnom_ohm"] == pytest.approx(resistor["rsq_ohm"], rel=1e-6)
        assert temperature["tc1"] == pytest.approx(tc1, rel=1e-9), item.name
        assert temperature["ratio"] == pytest.approx(expected, rel=1e-6), item.name
        assert temperature["tc2"] == CARD_TC2

    assert result["tt"]["resistor"]["temperature"]["tc1"] == pytest.approx(CARD_TC1, rel=1e-9)
    assert result["ss"]["resistor"]["temperature"]["ratio"] > 1 > result["ff"]["resistor"]["temperature"]["ratio"]
