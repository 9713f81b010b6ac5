import numpy as np
import pandas as pd
import pytest

from conftest import CASES
from ellnoisesizer.devices import fits, noise
from ellnoisesizer.devices.dc import FitError

SYNTHETIC = CASES / "synthetic_flicker.csv"


@pytest.fixture
def synthetic():
    return pd.read_csv(SYNTHETIC, comment="#")


# recovery of known values (AF = 1.6, ID over two decades)

def test_empirical_recovers_kf_and_af(synthetic):
    assert synthetic["id"].max() / synthetic["id"].min() == pytest.approx(100.0)
    fit = fits.fit_empirical(synthetic, 0.9, 8.3e-3)
    assert fit["af"] == pytest.approx(1.6, rel=0.01)
    assert fit["kf"] == pytest.approx(3.0e-25, rel=0.01, abs=0)
    assert fit["rms"] < 1e-9


def test_empirical_with_a_wrong_exponent_leaves_a_residual(synthetic):
    fit = fits.fit_empirical(synthetic, 1.0, 8.3e-3)
    assert fit["rms"] > 0.1


def test_subthreshold_recovers_ksub():
    frequency = np.array([1.0, 10.0, 100.0] * 3)
    current = np.repeat([1e-11, 1e-10, 1e-9], 3)
    density = 2e-19 * current ** 2 / (4e-6 * 2e-6 * frequency ** 0.84)
    samples = pd.DataFrame({"id": current, "frequency": frequency, "density": density, "w": 4.0, "l": 2.0})
    fit = fits.fit_subthreshold(samples, 0.84)
    assert fit["ksub"] == pytest.approx(2e-19, rel=1e-9, abs=0)


def test_too_few_points():
    samples = pd.DataFrame({"id": [1e-6], "frequency": [1.0], "density": [1e-20], "w": [4.0], "l": [2.0]})
    with pytest.raises(FitError, match="too few"):
        fits.fit_empirical(samples, 1.0, 8e-3)
    with pytest.raises(FitError, match="too few"):
        fits.fit_subthreshold(samples, 1.0)


def test_power_law_needs_two_currents():
    with pytest.raises(FitError, match="two distinct"):
        noise.fit_power_law([1.0, 1.0], [2.0, 3.0])


# residual: rms and the worst point, whichever side it lies

def test_worst_point_in_both_orders():
    assert noise.residual([10.0, 1.0], [1.0, 2.0])[1] == pytest.approx(1.0)
    assert noise.residual([1.0, 10.0], [2.0, 1.0])[1] == pytest.approx(1.0)
    assert noise.residual([1.0, 10.0], [100.0, 20.0])[1] == pytest.approx(-2.0)
    assert noise.residual([10.0, 1.0], [20.0, 100.0])[1] == pytest.approx(-2.0)


def test_residual_refuses_empty_and_negative():
    with pytest.raises(FitError):
        noise.residual([], [])
    with pytest.raises(FitError):
        noise.residual([1.0, -1.0], [1.0, 1.0])


# spectrum split and slope

def spectrum(frequency, flicker, floor, exponent):
    return flicker / frequency ** exponent + floor


def test_split_finds_the_floor():
    frequency = np.logspace(0, 9, 91)
    flicker, floor, rise = noise.separate(frequency, spectrum(frequency, 1e-20, 1e-26, 0.84), 0.84)
    assert floor == pytest.approx(1e-26, rel=1e-6, abs=0)
    assert flicker == pytest.approx(1e-20, rel=1e-6, abs=0)
    # the f^2 term is judged where it is largest, at 1 GHz, against a millionth of the floor
    assert rise * frequency[-1] ** 2 == pytest.approx(0.0, abs=1e-6 * 1e-26)


@pytest.mark.parametrize("exponent", [0.84, 1.0, 1.2])
def test_slope_read_off(exponent):
    frequency = np.logspace(0, 9, 91)
    values = spectrum(frequency, 1e-20, 1e-26, exponent)
    assert noise.read_slope(frequency, values, 1e-26, 0.0) == pytest.approx(exponent, abs=1e-6)


def test_no_slope_without_a_decade_of_flicker():
    frequency = np.logspace(0, 9, 91)
    values = spectrum(frequency, 1e-26, 1e-26, 1.0)
    assert noise.read_slope(frequency, values, 1e-26, 0.0) is None


# card values read from showmod

def test_card_values():
    log = "      model   x1:nshort_model.37\n\n         ef                  0.84\n         af  1\n"
    assert noise.card_values(log, "ef") == [0.84]


def test_card_value_garbled():
    with pytest.raises(FitError, match="ef = abc"):
        noise.card_values("   ef   abc\n", "ef")


# interpolation of per-size fits

GRID = {"lengths": [1.0, 4.0], "widths": [1.0, 10.0]}


def test_grid_value_at_nodes_and_between():
    table = [[1e-25, 1e-24], [1e-26, 1e-25]]
    assert fits.grid_value(GRID, table, 1.0, 1.0, True) == pytest.approx(1e-25, abs=0)
    assert fits.grid_value(GRID, table, 10.0, 4.0, True) == pytest.approx(1e-25, abs=0)
    assert fits.grid_value(GRID, table, 10.0, 2.0, True) == pytest.approx(10 ** -24.5, abs=0)


@pytest.mark.parametrize("width, length", [(0.9, 2.0), (11.0, 2.0), (2.0, 0.9), (2.0, 4.5)])
def test_grid_value_outside(width, length):
    with pytest.raises(FitError, match="outside the fitted grid"):
        fits.grid_value(GRID, [[1.0, 1.0], [1.0, 1.0]], width, length, False)


def test_grid_value_without_a_fit():
    with pytest.raises(FitError, match="no fit"):
        fits.grid_value(GRID, [[1.0, float("nan")], [1.0, 1.0]], 2.0, 2.0, False)


# regions

@pytest.mark.parametrize("inversion, level", [(0.0999, "weak"), (0.1001, "moderate"), (9.99, "moderate"),
                                              (10.01, "strong")])
def test_levels(inversion, level):
    assert noise.region(inversion) == level


@pytest.mark.parametrize("vds, vdsat, mode", [(0.01, 0.05, "linear"), (0.05, 0.3, "linear"),
                                              (0.05, 0.05, "between"), (0.4, 0.05, "saturation"),
                                              (0.4, 0.35, "between")])
def test_modes(vds, vdsat, mode):
    assert fits.operating_mode(vds, vdsat, 27.0) == mode


# flicker table over the inversion coefficient

def test_table_value_inside_and_outside():
    centres, values = [-3.0, -2.0, -1.0], [-19.0, -19.0, -19.5]
    assert fits.table_value(centres, values, -1.5) == pytest.approx(-19.25)
    assert np.isnan(fits.table_value(centres, values, -0.5))


def test_table_stays_flat_below_its_weak_levels():
    # the subthreshold form has S / ID^2 constant, so a lower i_f takes the lowest level
    assert fits.table_value([-3.0, -2.0], [-19.0, -19.2], -5.0) == pytest.approx(-19.0)
    assert np.isnan(fits.table_value([-0.5, 0.5], [-19.0, -20.0], -2.0))


def test_table_needs_two_levels():
    assert np.isnan(fits.table_value([-2.0, float("nan")], [-19.0, float("nan")], -2.0))


def test_density_from_the_table():
    table = {"log_inversion": [[[-3.0, -1.0]] * 2] * 2, "log_k": [[[-19.0, -19.0]] * 2] * 2}
    committed = {"lengths": [1.0, 4.0], "widths": [1.0, 10.0], "slope": {"fit": 1.0},
                 "flicker_table": {"saturation": table}}
    density = fits.flicker_density(committed, 2.0, 2.0, 1e-9, 0.01, "saturation", 100.0)
    assert density == pytest.approx(1e-19 * 1e-18 / (100.0 * 4e-12), rel=1e-9, abs=0)
    with pytest.raises(FitError, match="no flicker table"):
        fits.flicker_density(committed, 2.0, 2.0, 1e-9, 0.01, "linear", 100.0)
