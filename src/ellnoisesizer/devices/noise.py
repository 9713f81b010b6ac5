"""The noise forms of Technology CAD, Section 7.8, and their fits to ngspice spectra."""

import re

import numpy as np
from scipy.optimize import nnls

from .dc import BOLTZMANN, FitError, thermal_voltage

VACUUM_PERMITTIVITY = 8.8541878128e-12
OXIDE_PERMITTIVITY = 3.9
# a part of a spectrum counts only where it stands 10 times above the rest
DOMINANCE = 10.0
WEAK_CEILING = 0.1
STRONG_FLOOR = 10.0


def thermal_form(temp_c: float, mobility_over_length2: float, charge: float, factor: float = 1.0) -> float:
    """Channel thermal noise S = theta 4kT mu_eff Q_INV / L^2 in A^2/Hz (7.146)."""
    return factor * 4.0 * BOLTZMANN * (temp_c + 273.15) * mobility_over_length2 * charge


def mobility_over_length2(ispec: float, slope: float, width_m: float, length_m: float,
                          oxide_capacitance: float, temp_c: float) -> float:
    """mu/L^2 from the EKV specific current Ispec = 2 n mu Cox (W/L) UT^2."""
    thermal = thermal_voltage(temp_c)
    return ispec / (2.0 * slope * oxide_capacitance * thermal ** 2 * width_m * length_m)


def oxide_capacitance(toxe_m: float) -> float:
    return OXIDE_PERMITTIVITY * VACUUM_PERMITTIVITY / toxe_m


def flicker_form(kf, af, ef, current, frequency, oxide_capacitance, width_m, length_m):
    """Empirical flicker noise S = KF ID^AF / (f^EF Cox W L) in A^2/Hz (7.149)."""
    return kf * np.asarray(current) ** af / (np.asarray(frequency) ** ef * oxide_capacitance * width_m * length_m)


def subthreshold_form(ksub, ef, current, frequency, width_m, length_m):
    """Subthreshold flicker noise S = K_sub ID^2 / (W L f^EF) in A^2/Hz (7.163e)."""
    return ksub * np.asarray(current) ** 2 / (width_m * length_m * np.asarray(frequency) ** ef)


def residual(fitted, simulated) -> tuple[float, float]:
    """rms and worst point of log10(fit / simulation)."""
    fitted, simulated = np.asarray(fitted, dtype=float), np.asarray(simulated, dtype=float)
    if fitted.size == 0 or fitted.shape != simulated.shape or not (np.all(fitted > 0) and np.all(simulated > 0)):
        raise FitError("residual of an empty or non-positive fit")
    error = np.log10(fitted) - np.log10(simulated)
    return float(np.sqrt(np.mean(error ** 2))), float(error[np.argmax(np.abs(error))])


def separate(frequency: np.ndarray, spectrum: np.ndarray, exponent: float) -> tuple[float, float, float]:
    """Splits one spectrum into A / f^exponent + B + C f^2, all three non-negative.

    B is the thermal floor. The f^2 term is the gate's capacitive coupling near 1 GHz.
    """
    basis = np.column_stack([frequency ** -exponent, np.ones_like(frequency), (frequency / frequency[-1]) ** 2])
    weights = 1.0 / spectrum
    solution, _ = nnls(basis * weights[:, None], np.ones_like(spectrum))
    flicker, floor, rise = solution
    return float(flicker), float(floor), float(rise / frequency[-1] ** 2)


def flicker_band(frequency, spectrum, floor, rise, dominance: float = DOMINANCE) -> np.ndarray:
    """Frequencies at which the spectrum less floor and rise stands dominance times above them."""
    rest = floor + rise * frequency ** 2
    return spectrum - rest > dominance * rest


def thermal_band(frequency, spectrum, flicker, exponent, rise) -> bool:
    rest = flicker * frequency ** -exponent + rise * frequency ** 2
    floor = spectrum - rest
    return bool(np.any(floor > DOMINANCE * rest))


POINTS_PER_DECADE_MIN = 11


def read_slope(frequency, spectrum, floor, rise) -> float | None:
    """The 1/f exponent read off a spectrum after its floor is taken off, over at least a decade."""
    band = flicker_band(frequency, spectrum, floor, rise)
    if band.sum() < POINTS_PER_DECADE_MIN or frequency[band].max() < 10 * frequency[band].min():
        return None
    flicker = spectrum[band] - floor - rise * frequency[band] ** 2
    slope, _ = np.polyfit(np.log10(frequency[band]), np.log10(flicker), 1)
    return float(-slope)


def fit_power_law(log_x, log_y) -> tuple[float, float]:
    """Least squares of log10 y = log10 K + exponent log10 x; returns K and the exponent."""
    log_x, log_y = np.asarray(log_x, dtype=float), np.asarray(log_y, dtype=float)
    if log_x.size < 2 or np.ptp(log_x) == 0:
        raise FitError("a power law needs at least two distinct points")
    exponent, constant = np.polyfit(log_x, log_y, 1)
    return float(10.0 ** constant), float(exponent)


def card_values(log: str, parameter: str) -> list[float]:
    """Values of one model parameter that showmod printed, one an instance, in order."""
    pattern = re.compile(rf"^\s*{re.escape(parameter)}\s+(\S+)\s*$", re.MULTILINE)
    values = []
    for match in pattern.finditer(log):
        try:
            values.append(float(match.group(1)))
        except ValueError:
            raise FitError(f"showmod printed {parameter} = {match.group(1)}") from None
    return values


def region(inversion: float) -> str:
    if inversion < WEAK_CEILING:
        return "weak"
    if inversion < STRONG_FLOOR:
        return "moderate"
    return "strong"
