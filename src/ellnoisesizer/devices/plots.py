"""Pictures of the simulated noise spectra with the fitted forms drawn over them."""

from pathlib import Path

import matplotlib
import numpy as np
import pandas as pd

from . import fits as noise_fits
from . import noise as forms
from .dc import FitError, inversion_charge

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402  (the backend must be chosen first)

PICTURE_SIZE = (5.6, 3.8)
PICTURE_DPI = 90
SHOWN_SIZE = (4.0, 2.0)
SHOWN_VDS = 0.9
SHOWN_INVERSIONS = (0.01, 0.3, 3.0, 30.0)


def fitted_spectrum(result: dict, fit: dict, point, frequency: np.ndarray, capacitance: float,
                    temp_c: float) -> np.ndarray | None:
    inversion = noise_fits.forward_inversion(fit, point.vgs, point.vds, temp_c)
    mode = noise_fits.operating_mode(point.vds, point.vdsat, temp_c)
    region = f"{mode}_{forms.region(inversion)}"
    if region not in result["thermal"]:
        return None
    width, length = point.w * 1e-6, point.l * 1e-6
    try:
        flicker = np.array([noise_fits.flicker_density(result, point.w, point.l, point.id, inversion, mode, value)
                            for value in frequency])
    except FitError:
        return None
    charge = float(inversion_charge(fit, point.vgs, point.vds, width, length, capacitance, temp_c))
    mobility = forms.mobility_over_length2(fit["ispec"], fit["n"], width, length, capacitance, temp_c)
    thermal = forms.thermal_form(temp_c, mobility, charge, result["thermal"][region]["theta"])
    return flicker + thermal


def plot_device(result: dict, table: pd.DataFrame, spectra: np.ndarray, dc_fits: dict, temp_c: float,
                path: Path) -> None:
    frequency = table.attrs["frequency"]
    capacitance = forms.oxide_capacitance(result["card"]["toxe"])
    width, length = SHOWN_SIZE
    fit = dc_fits[(width, length)]
    chosen = table[(table["w"] == width) & (table["l"] == length) & np.isclose(table["vds"], SHOWN_VDS)]
    inversions = np.array([noise_fits.forward_inversion(fit, vgs, SHOWN_VDS, temp_c) for vgs in chosen["vgs"]])

    figure, axes = pyplot.subplots(figsize=PICTURE_SIZE, dpi=PICTURE_DPI)
    for target in SHOWN_INVERSIONS:
        index = chosen.index[int(np.argmin(np.abs(np.log10(inversions / target))))]
        point = table.loc[index]
        line, = axes.loglog(frequency, spectra[index, 0], linewidth=1.5,
                            label=f"VGS {point.vgs:.2f} V, ID {point.id:.2e} A")
        fitted = fitted_spectrum(result, fit, point, frequency, capacitance, temp_c)
        if fitted is not None:
            axes.loglog(frequency, fitted, linestyle="--", color=line.get_color(), linewidth=1.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("drain current noise (A$^2$/Hz)")
    axes.set_title(f"{result['device']}, W {width:g} um, L {length:g} um, VDS {SHOWN_VDS:g} V: "
                   "ngspice (solid), fit (dashed)", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def plot_mismatch(name: str, result: dict, path: Path) -> None:
    sizes = result["sizes"]
    area = 1.0 / np.sqrt(np.array(sizes["w"]) * np.array(sizes["l"]))
    threshold = result["threshold"]
    figure, axes = pyplot.subplots(figsize=PICTURE_SIZE, dpi=PICTURE_DPI)
    axes.plot(area, np.array(sizes["sigma_vt"]) * 1e3, "o", label=f"ngspice, {result['samples']} seeds")
    axes.plot(area, np.array(sizes["fitted_vt"]) * 1e3, "x", markersize=8, label="fit at each size")
    axes.plot(area, np.array(sizes["card_vt"]) * 1e3, "+", markersize=8, label="card's own expression")
    line = np.linspace(0.0, area.max() * 1.05, 20)
    axes.plot(line, threshold["a_vt"] * 1e3 * line, "--", linewidth=0.8,
              label=f"A_VT / sqrt(WL), A_VT {threshold['a_vt'] * 1e3:.2f} mV um")
    axes.set_xlabel("1 / sqrt(WL) (1/um)")
    axes.set_ylabel("sigma of a pair's dVT (mV)")
    axes.set_title(f"{name}: sigma(dVT) = A_VT (1 + a_L/L)(1 + a_W/W) / sqrt(WL)", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
