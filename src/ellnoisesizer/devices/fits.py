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
# the thermal factor and the flicker table cover the gap between the two modes as well, where a
# leak device rests at tens of mV
THERMAL_MODES = ("linear", "between", "saturation")
FLICKER_MODES = THERMAL_MODES
# the empirical form is fitted from i_f = 1 up and the subthreshold form below 0.1, and neither
# holds between them, so the sizer's flicker figure comes from a table over i_f instead
EMPIRICAL_FLOOR = 1.0
TABLE_LOW, TABLE_HIGH, TABLE_STEP = -6.0, 3.0, 0.5
# the table takes flicker wherever it stands above the thermal floor, which the split finds to
# about 1%, so that it also covers low currents in the linear region
TABLE_DOMINANCE = 1.0
# below this inversion coefficient the models' channel noise falls far under 2qID, so the
# thermal fits leave such points out
THERMAL_INVERSION_MIN = 1e-4
# a size of the grid needs this many flicker points in a region, and the empirical form a decade
# of current, for a fit of its own; fewer fit AF on noise and extrapolate far off
GRID_POINTS_MIN = 6
GRID_DECADES_MIN = 1.0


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
    valid = points[np.isfinite(points["theta"]) & points["mode"].isin(THERMAL_MODES) &
                   (points["inversion"] >= THERMAL_INVERSION_MIN)]
    for (mode, level), group in valid.groupby(["mode", "level"]):
        mean, rms, worst = summary(np.log10(group["theta"].to_numpy()))
        factors[f"{mode}_{level}"] = {"theta": 10.0 ** mean, "rms": rms, "worst": worst, "points": int(len(group))}
    if not factors:
        raise FitError("no spectrum shows a thermal floor")
    return factors


def flicker_points(spectra: np.ndarray, frequency: np.ndarray, points: pd.DataFrame,
                   dominance: float = forms.DOMINANCE) -> pd.DataFrame:
    """(ID, f, S_flicker, W, L, inversion, mode) at every FIT_STRIDE-th frequency of each flicker band."""
    rows = []
    chosen = np.arange(0, len(frequency), FIT_STRIDE)
    for index, point in enumerate(points.itertuples(index=False)):
        spectrum = spectra[index, 0]
        band = forms.flicker_band(frequency, spectrum, point.floor, point.rise, dominance)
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

    def grid_of(chosen, fitter, keys, decades):
        grid = {key: [] for key in keys + ("points",)}
        for length in lengths:
            row = {key: [] for key in keys + ("points",)}
            for width in widths:
                subset = chosen[(chosen["w"] == width) & (chosen["l"] == length)]
                span = np.log10(subset["id"].max() / subset["id"].min()) if len(subset) else 0.0
                if len(subset) >= GRID_POINTS_MIN and span >= decades:
                    fit = fitter(subset)
                else:
                    fit = {key: float("nan") for key in keys} | {"points": int(len(subset))}
                for key in keys + ("points",):
                    row[key].append(fit[key])
            for key in keys + ("points",):
                grid[key].append(row[key])
        return grid

    empirical, tables = {}, {}
    for mode in MODES:
        chosen = strong[strong["mode"] == mode]
        empirical[mode] = fit_empirical(chosen, ef, capacitance)
        tables[mode] = grid_of(chosen, lambda subset: fit_empirical(subset, ef, capacitance), ("kf", "af", "rms"),
                               GRID_DECADES_MIN)
    subthreshold = fit_subthreshold(weak, ef)
    sub_grid = grid_of(weak, lambda subset: fit_subthreshold(subset, ef), ("ksub", "rms"), 0.0)
    result = {
        "card": dict(card),
        "slope": {"fit": ef, "read_min": float(slopes.min()), "read_max": float(slopes.max()),
                  "spectra": int(len(slopes))},
        "thermal_inversion_min": THERMAL_INVERSION_MIN,
        "subthreshold_inversion_max": forms.WEAK_CEILING,
        "empirical_inversion_min": EMPIRICAL_FLOOR,
        "thermal": thermal_factors(points),
        "empirical": empirical,
        "subthreshold": subthreshold,
        "lengths": [float(value) for value in lengths],
        "widths": [float(value) for value in widths],
        "empirical_table": tables,
        "subthreshold_table": sub_grid,
    }
    covered = flicker_points(spectra, frequency, points, TABLE_DOMINANCE)
    result["flicker_table"] = flicker_table(covered, ef, lengths, widths)
    result["flicker_table_fit"] = table_residual(result, covered)
    return result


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


def flicker_table(samples: pd.DataFrame, ef: float, lengths: list, widths: list) -> dict:
    """log10 of S f^EF W L / ID^2 against log10 i_f, in half-decade bins, per mode and size.

    In weak inversion this is K_sub of the subthreshold form; above it falls as ID^(AF - 2).
    """
    table = {}
    normalised = np.log10(samples["density"] * samples["frequency"] ** ef * samples["w"] * 1e-6 *
                          samples["l"] * 1e-6 / samples["id"] ** 2)
    position = np.log10(samples["inversion"])
    edges = np.arange(TABLE_LOW, TABLE_HIGH + TABLE_STEP / 2, TABLE_STEP)
    for mode in FLICKER_MODES:
        grid = {"log_inversion": [], "log_k": []}
        for length in lengths:
            rows = {"log_inversion": [], "log_k": []}
            for width in widths:
                chosen = (samples["mode"] == mode) & (samples["w"] == width) & (samples["l"] == length)
                centres, values = [], []
                for low in edges[:-1]:
                    inside = chosen & (position >= low) & (position < low + TABLE_STEP)
                    if inside.any():
                        centres.append(float(position[inside].mean()))
                        values.append(float(normalised[inside].mean()))
                    else:
                        centres.append(float("nan"))
                        values.append(float("nan"))
                rows["log_inversion"].append(centres)
                rows["log_k"].append(values)
            for key in grid:
                grid[key].append(rows[key])
        table[mode] = grid
    return table


def table_residual(fits: dict, samples: pd.DataFrame) -> dict:
    """rms and worst of log10(table / simulation) over the points that the table covers."""
    predicted, simulated, uncovered = [], [], 0
    for row in samples.itertuples(index=False):
        try:
            predicted.append(flicker_density(fits, row.w, row.l, row.id, row.inversion, row.mode, row.frequency))
            simulated.append(row.density)
        except FitError:
            uncovered += 1
    rms, worst = forms.residual(predicted, simulated)
    return {"rms": rms, "worst": worst, "points": len(predicted), "uncovered": uncovered}


def table_value(centres: list, values: list, position: float) -> float:
    """The table at one log10 i_f; below its lowest level in weak inversion it stays flat, as K_sub does."""
    centres, values = np.array(centres, dtype=float), np.array(values, dtype=float)
    known = np.isfinite(centres) & np.isfinite(values)
    if known.sum() < 2 or position > centres[known].max():
        return float("nan")
    lowest = centres[known].min()
    if position < lowest:
        if lowest >= np.log10(forms.WEAK_CEILING):
            return float("nan")
        return float(values[known][np.argmin(centres[known])])
    return float(np.interp(position, centres[known], values[known]))


def flicker_density(fits: dict, width_um: float, length_um: float, current: float, inversion: float,
                    mode: str, frequency: float) -> float:
    """Drain-current flicker noise in A^2/Hz from the committed flicker table of one device."""
    if mode not in fits["flicker_table"]:
        raise FitError(f"no flicker table for mode {mode}")
    table = fits["flicker_table"][mode]
    position = float(np.log10(inversion))
    values = [[table_value(table["log_inversion"][row][column], table["log_k"][row][column], position)
               for column in range(len(fits["widths"]))] for row in range(len(fits["lengths"]))]
    # grid_value refuses a size whose neighbours lack the inversion level
    log_k = grid_value(fits, values, width_um, length_um, False)
    ef = fits["slope"]["fit"]
    return float(10.0 ** log_k * current ** 2 / (frequency ** ef * width_um * 1e-6 * length_um * 1e-6))


def transconductance_ratio(fits: dict, corner: str, width_um: float, length_um: float, current: float) -> float:
    """gm/ID in 1/V at a drain current, from the committed table of one corner, in saturation."""
    dc = fits["dc"][corner]
    position = float(np.log10(current * length_um / width_um))
    values = []
    for line in dc["gm_over_id"]:
        row = []
        for cell in line:
            cell = np.array(cell, dtype=float)
            known = np.isfinite(cell)
            levels = dc["density_low"] + dc["density_step"] * np.arange(cell.size)
            inside = known.sum() >= 2 and levels[known].min() <= position <= levels[known].max()
            row.append(float(np.interp(position, levels[known], cell[known])) if inside else float("nan"))
        values.append(row)
    return grid_value(fits, values, width_um, length_um, False)
