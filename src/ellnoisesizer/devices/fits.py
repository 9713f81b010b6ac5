"""Fits of one device's noise spectra: thermal factor per region, flicker and subthreshold forms."""

import numpy as np
import pandas as pd

from . import noise as forms
from .dc import FitError, ekv_current, interpolation, inversion_charge, pinch_off, thermal_voltage

# every tenth frequency, one point a decade, enters the flicker fits
FIT_STRIDE = 10
REFERENCE_FREQUENCY = 100.0
# the EKV fit must give the simulated current within this (log10) for a thermal point to count
DC_AGREEMENT = 0.05
SATURATION_MARGIN = 0.1
LINEAR_FRACTION = 0.2
MODES = ("linear", "saturation")
EMPIRICAL_FLOOR = forms.WEAK_CEILING
# below this inversion coefficient the models' channel noise falls far under 2qID, so the
# thermal fits leave such points out
THERMAL_INVERSION_MIN = 1e-4
# a size of the grid needs this many flicker points in a region for a fit of its own
GRID_POINTS_MIN = 4


def forward_inversion(fit: dict, vgs: float, vds: float, temp_c: float) -> float:
    return float(interpolation(pinch_off(fit, vgs, vds) / thermal_voltage(temp_c)))


def operating_mode(vds: float, vdsat: float, temp_c: float) -> str:
    if vds <= LINEAR_FRACTION * max(vdsat, 4 * thermal_voltage(temp_c)):
        return "linear"
    if vds >= vdsat + SATURATION_MARGIN:
        return "saturation"
    return "between"


def analyse(table: pd.DataFrame, spectra: np.ndarray, frequency: np.ndarray, dc_fits: dict,
            card_ef: float, oxide_capacitance: float, temp_c: float) -> pd.DataFrame:
    """One row a spectrum: thermal floor, 1/f slope read off it, thermal factor and region."""
    rows = []
    for index, point in enumerate(table.itertuples(index=False)):
        spectrum = spectra[index, 0]
        fit = dc_fits.get((point.w, point.l))
        if fit is None:
            raise FitError(f"no DC fit for W = {point.w} um, L = {point.l} um")
        width, length = point.w * 1e-6, point.l * 1e-6
        flicker, floor, rise = forms.separate(frequency, spectrum, card_ef)
        modelled = ekv_current(fit, point.vgs, point.vds, temp_c)
        theta = np.nan
        if forms.thermal_band(frequency, spectrum, flicker, card_ef, rise) and \
                abs(np.log10(modelled / point.id)) < DC_AGREEMENT:
            charge = float(inversion_charge(fit, point.vgs, point.vds, width, length, oxide_capacitance, temp_c))
            mobility = forms.mobility_over_length2(fit["ispec"], fit["n"], width, length, oxide_capacitance, temp_c)
            theta = floor / forms.thermal_form(temp_c, mobility, charge)
        inversion = forward_inversion(fit, point.vgs, point.vds, temp_c)
        rows.append({
            "w": point.w, "l": point.l, "vgs": point.vgs, "vds": point.vds, "id": point.id,
            "inversion": inversion, "level": forms.region(inversion),
            "mode": operating_mode(point.vds, point.vdsat, temp_c),
            "floor": floor, "rise": rise, "theta": theta,
            "slope": forms.read_slope(frequency, spectrum, floor, rise),
        })
    result = pd.DataFrame(rows)
    result["slope"] = result["slope"].astype(float)
    return result


def summary(logs: np.ndarray) -> tuple[float, float, float]:
    mean = float(np.mean(logs))
    error = mean - logs
    return mean, float(np.sqrt(np.mean(error ** 2))), float(error[np.argmax(np.abs(error))])


def thermal_factors(points: pd.DataFrame) -> dict:
    """Geometric-mean theta of each (mode, level) region and the residual of that one factor."""
    factors = {}
    valid = points[np.isfinite(points["theta"]) & points["mode"].isin(MODES) &
                   (points["inversion"] >= THERMAL_INVERSION_MIN)]
    for (mode, level), group in valid.groupby(["mode", "level"]):
        mean, rms, worst = summary(np.log10(group["theta"].to_numpy()))
        factors[f"{mode}_{level}"] = {"theta": 10.0 ** mean, "rms": rms, "worst": worst, "points": int(len(group))}
    if not factors:
        raise FitError("no spectrum shows a thermal floor")
    return factors


def flicker_points(spectra: np.ndarray, frequency: np.ndarray, points: pd.DataFrame) -> pd.DataFrame:
    """(ID, f, S_flicker, W, L, inversion, mode) at every FIT_STRIDE-th frequency of each flicker band."""
    rows = []
    chosen = np.arange(0, len(frequency), FIT_STRIDE)
    for index, point in enumerate(points.itertuples(index=False)):
        spectrum = spectra[index, 0]
        band = forms.flicker_band(frequency, spectrum, point.floor, point.rise)
        for column in chosen:
            if band[column]:
                value = spectrum[column] - point.floor - point.rise * frequency[column] ** 2
                rows.append((point.id, frequency[column], value, point.w, point.l, point.inversion, point.mode))
    return pd.DataFrame(rows, columns=["id", "frequency", "density", "w", "l", "inversion", "mode"])


def fit_exponent(points: pd.DataFrame) -> float:
    slopes = points["slope"].dropna()
    if slopes.empty:
        raise FitError("no spectrum has a flicker band of a decade")
    return float(np.median(slopes))


def fit_empirical(samples: pd.DataFrame, ef: float, oxide_capacitance: float) -> dict:
    """KF and AF of S = KF ID^AF / (f^EF Cox W L) with EF held, and the residual."""
    if len(samples) < 4:
        raise FitError(f"{len(samples)} points are too few for the flicker fit")
    width, length = samples["w"] * 1e-6, samples["l"] * 1e-6
    target = np.log10(samples["density"]) + ef * np.log10(samples["frequency"]) + \
        np.log10(oxide_capacitance * width * length)
    kf, af = forms.fit_power_law(np.log10(samples["id"]), target)
    fitted = forms.flicker_form(kf, af, ef, samples["id"], samples["frequency"], oxide_capacitance, width, length)
    rms, worst = forms.residual(fitted, samples["density"])
    return {"kf": kf, "af": af, "rms": rms, "worst": worst, "points": int(len(samples))}


def fit_subthreshold(samples: pd.DataFrame, ef: float) -> dict:
    """K_sub of S = K_sub ID^2 / (W L f^EF) with EF held, and the residual."""
    if len(samples) < 2:
        raise FitError(f"{len(samples)} points are too few for the subthreshold fit")
    width, length = samples["w"] * 1e-6, samples["l"] * 1e-6
    target = np.log10(samples["density"]) + ef * np.log10(samples["frequency"]) + \
        np.log10(width * length) - 2.0 * np.log10(samples["id"])
    ksub = float(10.0 ** np.mean(target))
    fitted = forms.subthreshold_form(ksub, ef, samples["id"], samples["frequency"], width, length)
    rms, worst = forms.residual(fitted, samples["density"])
    return {"ksub": ksub, "rms": rms, "worst": worst, "points": int(len(samples))}


def fit_noise(table: pd.DataFrame, spectra: np.ndarray, frequency: np.ndarray, dc_fits: dict,
              card: dict, temp_c: float) -> dict:
    """Every noise fit of one device, each with its residual, from its spectra at one corner."""
    capacitance = forms.oxide_capacitance(card["toxe"])
    points = analyse(table, spectra, frequency, dc_fits, card["ef"], capacitance, temp_c)
    ef = fit_exponent(points)
    slopes = points["slope"].dropna()
    samples = flicker_points(spectra, frequency, points)
    strong = samples[samples["inversion"] >= EMPIRICAL_FLOOR]
    weak = samples[samples["inversion"] < forms.WEAK_CEILING]

    lengths = sorted(table["l"].unique())
    widths = sorted(table["w"].unique())

    def grid_of(chosen, fitter, keys):
        grid = {key: [] for key in keys}
        for length in lengths:
            row = {key: [] for key in keys}
            for width in widths:
                subset = chosen[(chosen["w"] == width) & (chosen["l"] == length)]
                fit = fitter(subset) if len(subset) >= GRID_POINTS_MIN else {key: float("nan") for key in keys}
                for key in keys:
                    row[key].append(fit[key])
            for key in keys:
                grid[key].append(row[key])
        return grid

    empirical, tables = {}, {}
    for mode in MODES:
        chosen = strong[strong["mode"] == mode]
        empirical[mode] = fit_empirical(chosen, ef, capacitance)
        tables[mode] = grid_of(chosen, lambda subset: fit_empirical(subset, ef, capacitance), ("kf", "af", "rms"))
    subthreshold = fit_subthreshold(weak, ef)
    sub_grid = grid_of(weak, lambda subset: fit_subthreshold(subset, ef), ("ksub", "rms"))
    return {
        "card": dict(card),
        "slope": {"fit": ef, "read_min": float(slopes.min()), "read_max": float(slopes.max()),
                  "spectra": int(len(slopes))},
        "thermal_inversion_min": THERMAL_INVERSION_MIN,
        "flicker_split_inversion": forms.WEAK_CEILING,
        "thermal": thermal_factors(points),
        "empirical": empirical,
        "subthreshold": subthreshold,
        "lengths": [float(value) for value in lengths],
        "widths": [float(value) for value in widths],
        "empirical_table": tables,
        "subthreshold_table": sub_grid,
    }


def grid_value(fits: dict, table: list, width_um: float, length_um: float, logarithmic: bool) -> float:
    """Bilinear interpolation of a per-size table in log W and log L, inside the grid only."""
    lengths, widths = np.array(fits["lengths"]), np.array(fits["widths"])
    if not (lengths[0] <= length_um <= lengths[-1] and widths[0] <= width_um <= widths[-1]):
        raise FitError(f"W = {width_um} um, L = {length_um} um is outside the fitted grid "
                       f"(W {widths[0]:g} to {widths[-1]:g} um, L {lengths[0]:g} to {lengths[-1]:g} um)")
    values = np.array(table, dtype=float)
    if logarithmic:
        values = np.log10(values)
    row = min(np.searchsorted(lengths, length_um, side="right") - 1, len(lengths) - 2)
    column = min(np.searchsorted(widths, width_um, side="right") - 1, len(widths) - 2)
    corner = values[row:row + 2, column:column + 2]
    if not np.all(np.isfinite(corner)):
        raise FitError(f"no fit of this region near W = {width_um} um, L = {length_um} um")
    along_l = (np.log10(length_um) - np.log10(lengths[row])) / (np.log10(lengths[row + 1]) - np.log10(lengths[row]))
    along_w = (np.log10(width_um) - np.log10(widths[column])) / (np.log10(widths[column + 1]) - np.log10(widths[column]))
    value = (corner[0, 0] * (1 - along_l) * (1 - along_w) + corner[1, 0] * along_l * (1 - along_w) +
             corner[0, 1] * (1 - along_l) * along_w + corner[1, 1] * along_l * along_w)
    return float(10.0 ** value) if logarithmic else float(value)


def flicker_density(fits: dict, width_um: float, length_um: float, current: float, inversion: float,
                    mode: str, frequency: float) -> float:
    """Drain-current flicker noise in A^2/Hz from the committed fits of one device."""
    ef = fits["slope"]["fit"]
    width, length = width_um * 1e-6, length_um * 1e-6
    if inversion < forms.WEAK_CEILING:
        ksub = grid_value(fits, fits["subthreshold_table"]["ksub"], width_um, length_um, True)
        return float(forms.subthreshold_form(ksub, ef, current, frequency, width, length))
    if mode not in MODES:
        raise FitError(f"the empirical flicker form is fitted in {' and '.join(MODES)} only, not {mode}")
    table = fits["empirical_table"][mode]
    kf = grid_value(fits, table["kf"], width_um, length_um, True)
    af = grid_value(fits, table["af"], width_um, length_um, False)
    capacitance = forms.oxide_capacitance(fits["card"]["toxe"])
    return float(forms.flicker_form(kf, af, ef, current, frequency, capacitance, width, length))
