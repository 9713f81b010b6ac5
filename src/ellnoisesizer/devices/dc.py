"""Charge-based (EKV) DC model of each transistor, fitted to .dc sweeps at every corner."""

from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ..errors import ToolError
from ..kit import Device
from ..ngspice import Job, SimulationError, corner_header, read_table
from ..spec import Corner
from .sweep import instance_lines

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VGS_STEP = 0.005
# below this current the drain junction's leakage bends the sweep, so the fit starts here
CURRENT_FLOOR = 1e-12
# the fit stops at this inversion coefficient, above which mobility reduction sets in
FIT_CEILING = 30.0


class FitError(ToolError):
    pass


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def interpolation(x: np.ndarray) -> np.ndarray:
    """F(v) = ln^2(1 + exp(v/2)), the normalised forward current, without overflow."""
    return np.logaddexp(0.0, x / 2.0) ** 2


def pinch_off(fit: dict, vgs, vds) -> np.ndarray:
    vds = np.asarray(vds, dtype=float)
    return (np.asarray(vgs, dtype=float) - fit["vt0"] + fit["dibl"] * vds) / fit["n"]


def ekv_current(fit: dict, vgs, vds, temp_c: float) -> np.ndarray:
    """ID = Ispec (F(vp) - F(vp - VDS)) (1 + lambda VDS), voltages normalised to UT."""
    thermal = thermal_voltage(temp_c)
    vds = np.asarray(vds, dtype=float)
    pinch = pinch_off(fit, vgs, vds)
    forward = interpolation(pinch / thermal)
    reverse = interpolation((pinch - vds) / thermal)
    return fit["ispec"] * (forward - reverse) * (1.0 + fit["lambda"] * vds)


def dc_drains(corner: Corner) -> tuple[float, float, float]:
    return (0.05, round(corner.vdd / 2, 3), corner.vdd)


def dc_job(device: Device, corner: Corner, geometries: list[tuple[float, float]], folder: Path) -> Job:
    sign = -1 if device.polarity == "p" else 1
    currents = " ".join(f"i(vm{index})" for index in range(1, len(geometries) + 1))
    lines = [f"* dc sweep of {device.name} at corner {corner.name}, written by ellnoisesizer devices"]
    lines += corner_header(corner)
    lines += ["vg g 0 dc 0", "vd d 0 dc 0"]
    lines += instance_lines(device, geometries)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    expected = []
    for index, vds in enumerate(dc_drains(corner)):
        name = f"dc_{index}.txt"
        lines += [f"alter vd dc = {sign * vds:g}", f"dc vg 0 {sign * corner.vdd:g} {sign * VGS_STEP:g}",
                  f"wrdata {name} {currents}", "destroy all"]
        expected.append(name)
    lines += [".endc", ".end"]
    return Job(f"dc {device.name} {corner.name}", "\n".join(lines) + "\n", folder, expected)


def read_dc(device: Device, corner: Corner, geometries: list[tuple[float, float]], folder: Path) -> dict:
    """Drain current magnitudes: {vds: array of shape (instances, gate points)} and the gate voltages."""
    points = int(round(corner.vdd / VGS_STEP)) + 1
    names = [f"i(vm{index})" for index in range(1, len(geometries) + 1)]
    sweeps, gate = {}, None
    for index, vds in enumerate(dc_drains(corner)):
        table = read_table(folder / f"dc_{index}.txt", columns=names, rows=points)
        scale = next(iter(table))
        gate = np.abs(table[scale])
        sweeps[vds] = np.abs(np.array([table[name] for name in names]))
    if gate is None:
        raise SimulationError(f"{folder}: no dc sweep")
    return {"vgs": gate, "sweeps": sweeps}


def exponential_range(vgs: np.ndarray, current: np.ndarray) -> np.ndarray:
    """Points above the junction floor: from where the log-slope first reaches 70% of its peak."""
    usable = current > CURRENT_FLOOR
    logs = np.log(np.maximum(current, CURRENT_FLOOR))
    slope = np.gradient(logs, vgs)
    peak = np.max(slope[usable]) if np.any(usable) else 0.0
    rising = np.nonzero(usable & (slope >= 0.7 * peak))[0]
    if peak <= 0 or rising.size == 0:
        return np.zeros_like(usable)
    mask = usable.copy()
    mask[: rising[0]] = False
    return mask


def fit_instance(vgs: np.ndarray, sweeps: dict[float, np.ndarray], temp_c: float) -> dict:
    """VT0, n, Ispec, DIBL and lambda of one instance, by least squares on log10 of the current.

    The linear and the half-supply sweep set all but lambda, from the junction floor up to an
    inversion coefficient of FIT_CEILING. lambda takes up what DIBL leaves of the ratio of the
    full-supply to the half-supply sweep.
    """
    linear, middle, full = sorted(sweeps)
    thermal = thermal_voltage(temp_c)
    floors = {vds: exponential_range(vgs, sweeps[vds]) for vds in (linear, middle)}
    if min(mask.sum() for mask in floors.values()) < 10:
        raise FitError("fewer than 10 points above the junction floor")

    current = sweeps[middle]
    selected = floors[middle]
    steepest = np.max(np.gradient(np.log(current[selected]), vgs[selected]))
    slope0 = min(max(1.0 / (steepest * thermal), 1.05), 3.0)
    start = np.array([vgs[np.argmin(np.abs(np.log(current / 1e-7)))], slope0, -6.5, 0.0])

    def as_fit(parameters, conductance=0.0):
        vt0, slope, log_ispec, dibl = parameters
        return {"vt0": vt0, "n": slope, "ispec": 10.0 ** log_ispec,
                "dibl": dibl, "lambda": conductance}

    def residual(parameters, masks):
        fit = as_fit(parameters)
        parts = []
        for vds in (linear, middle):
            model = ekv_current(fit, vgs[masks[vds]], vds, temp_c)
            parts.append(np.log10(model) - np.log10(sweeps[vds][masks[vds]]))
        return np.concatenate(parts)

    # a first pass finds Ispec, and later passes drop the points above the ceiling
    bounds = ([-0.5, 1.0, -12.0, -0.2], [1.5, 4.0, -3.0, 0.5])
    masks = floors
    for _ in range(3):
        solution = least_squares(residual, start, args=(masks,), bounds=bounds,
                                 x_scale=[0.1, 0.1, 1.0, 0.01])
        ceiling = FIT_CEILING * 10.0 ** solution.x[2]
        masks = {vds: floors[vds] & (sweeps[middle] < ceiling) for vds in (linear, middle)}
        start = solution.x
    if not solution.success:
        raise FitError(f"EKV fit did not converge: {solution.message}")
    errors = residual(solution.x, masks)
    if errors.size < 10:
        raise FitError("fewer than 10 points in the EKV fit range")

    fit = as_fit(solution.x)
    saturated = masks[middle] & (sweeps[middle] > fit["ispec"] * 0.01)
    if saturated.sum() < 3:
        saturated = masks[middle]
    gate = vgs[saturated]
    measured = sweeps[full][saturated] / sweeps[middle][saturated]
    modelled = ekv_current(fit, gate, full, temp_c) / ekv_current(fit, gate, middle, temp_c)
    # what DIBL leaves of I(full) / I(middle) is (1 + lambda full) / (1 + lambda middle)
    excess = measured / modelled
    fit["lambda"] = float(np.median((excess - 1.0) / (full - middle * excess)))
    fit = {key: float(value) for key, value in fit.items()}
    fit.update(rms=float(np.sqrt(np.mean(errors ** 2))), worst=float(errors[np.argmax(np.abs(errors))]),
               points=int(errors.size))
    return fit


def normalised_charges(fit: dict, vgs, vds, temp_c: float) -> tuple[np.ndarray, np.ndarray]:
    """Source and drain inversion charges q of the EKV fit, from i = q^2 + q."""
    thermal = thermal_voltage(temp_c)
    vds = np.asarray(vds, dtype=float)
    pinch = pinch_off(fit, vgs, vds)
    forward = interpolation(pinch / thermal)
    reverse = interpolation((pinch - vds) / thermal)
    return np.sqrt(0.25 + forward) - 0.5, np.sqrt(0.25 + reverse) - 0.5


def inversion_charge(fit: dict, vgs, vds, width_m: float, length_m: float, oxide_capacitance: float,
                     temp_c: float) -> np.ndarray:
    """Whole inversion charge under the gate, in C, integrated along the channel of the EKV fit.

    With the current constant along the channel, Q_INV = 2 n Cox UT W L times
    ((2/3)(qs^2 + qs qd + qd^2) + (qs + qd)/2) / (qs + qd + 1).
    """
    source, drain = normalised_charges(fit, vgs, vds, temp_c)
    average = ((2.0 / 3.0) * (source ** 2 + source * drain + drain ** 2) + 0.5 * (source + drain)) / \
        (source + drain + 1.0)
    return 2.0 * fit["n"] * oxide_capacitance * thermal_voltage(temp_c) * width_m * length_m * average


# gm/ID is tabulated against log10 of the drain current per square, as the sizer asks for it
DENSITY_LOW, DENSITY_HIGH, DENSITY_STEP = -13.0, -3.0, 0.5


def density_grid() -> np.ndarray:
    return np.arange(DENSITY_LOW, DENSITY_HIGH + DENSITY_STEP / 2, DENSITY_STEP)


def gm_over_id_row(gate: np.ndarray, current: np.ndarray, width_um: float, length_um: float) -> list[float]:
    """gm/ID of one size's half-supply sweep at the density grid, NaN outside the swept range.

    Read off the simulated sweep itself, so it holds where one slope factor n does not.
    """
    rising = exponential_range(gate, current)
    logs = np.log(np.maximum(current, CURRENT_FLOOR))
    slope = np.gradient(logs, gate)
    density = np.log10(current * length_um / width_um)
    chosen = rising & np.concatenate([[True], np.diff(density) > 0])
    if chosen.sum() < 3:
        raise FitError("fewer than 3 points of the sweep rise above the junction floor")
    grid = density_grid()
    inside = (grid >= density[chosen].min()) & (grid <= density[chosen].max())
    values = np.full(grid.shape, np.nan)
    values[inside] = np.interp(grid[inside], density[chosen], slope[chosen])
    return [float(value) for value in values]
