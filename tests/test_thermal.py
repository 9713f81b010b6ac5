from dataclasses import replace

import pytest

from conftest import LIMITS
from ellnoisesizer.devices import fits, noise
from ellnoisesizer.devices.characterise import CHECK_GRID
from ellnoisesizer.devices.dc import dc_job, fit_instance, read_dc
from ellnoisesizer.devices.sweep import noise_jobs, read_noise
from ellnoisesizer.kit import DEVICES
from ellnoisesizer.ngspice import run_all
from ellnoisesizer.spec import corner, load_corners

LINEAR = replace(CHECK_GRID, vds=(0.01,))

# listed misses: the pfet cards' thermal noise (tnoimod 1, rnoia 0.69) sits below the
# channel's Nyquist noise in weak and moderate inversion (signoff/pending, linear_theta rows)
MISSES = {("pfet_01v8", "weak"), ("pfet_01v8_lvt", "weak"), ("pfet_01v8_lvt", "moderate")}


def test_thermal_form_by_hand():
    # 4 x 1.380649e-23 J/K x 300.15 K x 2.5e9 /(V s) x 1e-14 C; approx needs abs=0 at this scale
    assert noise.thermal_form(27.0, 2.5e9, 1e-14) == pytest.approx(4.1440179735e-25, rel=1e-9, abs=0)


def test_thermal_form_factor_scales():
    assert noise.thermal_form(27.0, 2.5e9, 1e-14, 1.5) == pytest.approx(1.5 * 4.1440179735e-25, rel=1e-9, abs=0)


def test_mobility_from_specific_current():
    # Ispec = 2 n mu Cox (W/L) UT^2, so mu/L^2 = Ispec / (2 n Cox UT^2 W L)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    expected = 1e-7 / (2 * 1.5 * 8e-3 * thermal ** 2 * 4e-6 * 2e-6)
    assert noise.mobility_over_length2(1e-7, 1.5, 4e-6, 2e-6, 8e-3, 27.0) == pytest.approx(expected, rel=1e-12)


@pytest.fixture(scope="module")
def linear_factors(tmp_path_factory):
    root = tmp_path_factory.mktemp("linear")
    typical = corner(load_corners(LIMITS), "tt")
    devices = list(DEVICES.values())
    jobs = []
    for device in devices:
        jobs += noise_jobs(device, typical, LINEAR, root / "noise")
        jobs.append(dc_job(device, typical, LINEAR.geometries(), root / "dc" / device.name))
    run_all(jobs)
    factors = {}
    for device in devices:
        data = read_dc(device, typical, LINEAR.geometries(), root / "dc" / device.name)
        dc = {geometry: fit_instance(data["vgs"], {vds: sweep[index] for vds, sweep in data["sweeps"].items()},
                                     typical.temp)
              for index, geometry in enumerate(LINEAR.geometries())}
        table, spectra = read_noise(device, LINEAR, root / "noise")
        log = (root / "noise" / device.name / "noise_vds0" / "run.log").read_text()
        capacitance = noise.oxide_capacitance(noise.card_values(log, "toxe")[0])
        points = fits.analyse(table, spectra, table.attrs["frequency"], dc, noise.card_values(log, "ef")[0],
                              capacitance, typical.temp)
        factors[device.name] = fits.thermal_factors(points)
    return factors


# the regions that the sweep of devices-check holds at VDS = 10 mV
REGIONS = {"nfet_01v8": ("weak", "moderate"), "pfet_01v8": ("weak", "moderate", "strong"),
           "nfet_01v8_lvt": ("weak", "moderate", "strong"), "pfet_01v8_lvt": ("weak", "moderate", "strong")}
CASES = [pytest.param(name, level, marks=pytest.mark.xfail(strict=True, reason="listed miss"))
         if (name, level) in MISSES else (name, level)
         for name, levels in REGIONS.items() for level in levels]


@pytest.mark.parametrize("name, level", CASES)
def test_linear_region_thermal_factor(linear_factors, name, level):
    # at VDS = 10 mV the drain noise is the Nyquist noise of the channel, so theta is near one
    region = f"linear_{level}"
    factors = linear_factors[name]
    if region not in factors:
        pytest.fail(f"{name}: no {region} points in the linear sweep")
    assert 0.7 <= factors[region]["theta"] <= 1.3, f"{name} {region}: theta {factors[region]['theta']:.3f}"

