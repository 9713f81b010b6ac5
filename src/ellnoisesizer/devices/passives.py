"""Area and perimeter fit of the MIM capacitor and sheet fit of the 2 kOhm/sq poly resistor, per corner."""

import math
import re
from pathlib import Path

import numpy as np

from ..kit import kit_root
from ..ngspice import Job, SimulationError, corner_header, read_table
from ..spec import Corner
from .dc import FitError

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIZES = ((5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (10.0, 40.0), (30.0, 30.0))
MIM_FREQUENCY = 1e6

RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_WIDTH = 0.35
RESISTOR_LENGTHS = (5.0, 10.0, 20.0, 50.0, 100.0)
LOW_BIAS = 0.1
HIGH_BIAS = 0.9

# the wrapper names the resistor, the card it calls holds the body and its temperature model
WRAPPER_FILE = "rescap/sky130_fd_pr__model__res.model.spice"
CARD_FILE = "continuous/models_resistors.spice"
BODY_ELEMENT = "rbody"
# ngspice's nominal temperature when a model gives no tnom
DEFAULT_TNOM = 27.0

POINTS_MIN = 3
FEMTO = 1e-15


# fits

def _checked(name: str, values, count: int | None = None) -> np.ndarray:
    array = np.asarray(values, dtype=float).ravel()
    if count is not None and array.size != count:
        raise FitError(f"{array.size} {name} for {count} points")
    if array.size < POINTS_MIN:
        raise FitError(f"{array.size} {name}, at least {POINTS_MIN} needed")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    if np.any(array <= 0):
        raise FitError(f"{name} holds a value that is not positive: {array.min():g}")
    return array


def _relative_fit(columns: np.ndarray, values: np.ndarray, what: str) -> tuple[np.ndarray, np.ndarray]:
    """Least squares with each row divided by its value, so that it minimises the relative residual."""
    scaled = columns / values[:, None]
    if np.linalg.matrix_rank(scaled) < columns.shape[1]:
        raise FitError(f"the {what} sizes do not separate the {columns.shape[1]} terms of the fit")
    coefficients, _, _, _ = np.linalg.lstsq(scaled, np.ones_like(values), rcond=None)
    if not np.all(np.isfinite(coefficients)):
        raise FitError(f"the {what} fit is not finite")
    residuals = columns @ coefficients / values - 1.0
    return coefficients, residuals


def _residual_figures(residuals: np.ndarray) -> dict:
    return {"rms_residual": float(np.sqrt(np.mean(residuals ** 2))),
            "worst_residual": float(residuals[np.argmax(np.abs(residuals))])}


def fit_mim(widths, lengths, capacitances) -> dict:
    """C = Ca * W*L + Cp * 2*(W+L), sizes in um and capacitances in F; Ca in fF/um^2, Cp in fF/um."""
    capacitances = _checked("capacitances", capacitances)
    widths = _checked("widths", widths, capacitances.size)
    lengths = _checked("lengths", lengths, capacitances.size)
    femtofarads = capacitances / FEMTO
    columns = np.column_stack([widths * lengths, 2.0 * (widths + lengths)])
    (area, perimeter), residuals = _relative_fit(columns, femtofarads, "capacitor")
    if area <= 0:
        raise FitError(f"the capacitor fit gives an area term of {area:g} fF/um^2")
    return {"ca_ff_per_um2": float(area), "cp_ff_per_um": float(perimeter), **_residual_figures(residuals)}


def fit_resistor(lengths, resistances, width_um: float = RESISTOR_WIDTH) -> dict:
    """R = Rsq * L/W + Rhead, lengths in um and resistances in ohm; Rhead holds both heads."""
    if not (math.isfinite(width_um) and width_um > 0):
        raise FitError(f"resistor width {width_um} um is not positive")
    resistances = _checked("resistances", resistances)
    lengths = _checked("lengths", lengths, resistances.size)
    columns = np.column_stack([lengths / width_um, np.ones_like(lengths)])
    (sheet, head), residuals = _relative_fit(columns, resistances, "resistor")
    if sheet <= 0:
        raise FitError(f"the resistor fit gives a sheet resistance of {sheet:g} ohm/sq")
    return {"rsq_ohm": float(sheet), "rhead_ohm": float(head), **_residual_figures(residuals)}


# temperature model of the resistor body

def _statements(path: Path) -> list[str]:
    if not path.is_file():
        raise SimulationError(f"model file missing: {path}")
    statements = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and statements:
            statements[-1] += " " + line.lstrip()[1:]
        else:
            statements.append(line.strip())
    return statements


def _subcircuit(statements: list[str], name: str, path: Path) -> list[str]:
    for start, statement in enumerate(statements):
        fields = statement.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            for end in range(start + 1, len(statements)):
                if statements[end].split()[0].lower() == ".ends":
                    return statements[start + 1:end]
            raise SimulationError(f"{path}: subcircuit {name} has no .ends")
    raise SimulationError(f"{path}: no subcircuit {name}")


def body_temperature_card(kit: str = "sky130") -> dict:
    """tc1, tc2 (as the card writes them) and tnom of the body model, None where the card has none."""
    combined = kit_root(kit) / "libs.tech" / "combined"
    wrapper_path, card_path = combined / WRAPPER_FILE, combined / CARD_FILE

    calls = [statement.split() for statement in _subcircuit(_statements(wrapper_path), RESISTOR_MODEL, wrapper_path)
             if statement.lower().startswith("x")]
    if len(calls) != 1:
        raise SimulationError(f"{wrapper_path}: {RESISTOR_MODEL} calls {len(calls)} subcircuits, one expected")
    inner = [field for field in calls[0][1:] if "=" not in field][-1]

    body = _subcircuit(_statements(card_path), inner, card_path)
    elements = [statement.split() for statement in body if statement.split()[0].lower() == BODY_ELEMENT]
    if len(elements) != 1 or len(elements[0]) < 4:
        raise SimulationError(f"{card_path}: {inner} has no body element {BODY_ELEMENT}")
    model = elements[0][3].lower()

    found = {"model": model, "tc1": None, "tc2": None, "tnom": None}
    for statement in body:
        fields = statement.split()
        if len(fields) > 3 and fields[0].lower() == ".model" and fields[1].lower() == model:
            pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", statement.split(None, 3)[3])
            for key, value in pairs:
                if key.lower() in ("tc1", "tc2", "tnom"):
                    found[key.lower()] = value
    if found["tnom"] is not None:
        found["tnom"] = float(found["tnom"])
    elif has_coefficients(found):
        found["tnom"] = DEFAULT_TNOM
    return found


def has_coefficients(card: dict) -> bool:
    return card["tc1"] is not None or card["tc2"] is not None


# decks

def _header(corner: Corner, what: str) -> list[str]:
    return [f"* {what} at corner {corner.name}, written by ellnoisesizer devices", *corner_header(corner)]


def mim_job(corner: Corner, folder: Path) -> Job:
    lines = _header(corner, MIM_MODEL)
    lines.append("vdrive drive 0 dc 0 ac 1")
    for index, (width, length) in enumerate(MIM_SIZES, start=1):
        lines += [f"x{index} drive c{index} {MIM_MODEL} w={width:g} l={length:g}",
                  f"vm{index} c{index} 0 0"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}"]
    lines += [f"let cap{index} = mag(i(vm{index})) / (2 * pi * {MIM_FREQUENCY:g})"
              for index in range(1, len(MIM_SIZES) + 1)]
    lines += ["wrdata mim.txt " + " ".join(f"cap{index}" for index in range(1, len(MIM_SIZES) + 1)),
              ".endc", ".end"]
    return Job(f"mim {corner.name}", "\n".join(lines) + "\n", folder, ["mim.txt"])


def resistor_job(corner: Corner, folder: Path, card: dict) -> Job:
    lines = _header(corner, RESISTOR_MODEL)
    lines.append(f"vbias bias 0 dc {LOW_BIAS:g}")
    # r1 is the grounded end: the card's substrate term reads v(sub, r1) only, so it stays at one
    for index, length in enumerate(RESISTOR_LENGTHS, start=1):
        lines += [f"vm{index} bias r{index} 0",
                  f"x{index} r{index} 0 0 {RESISTOR_MODEL} l={length:g}"]
    probes = ["v(bias)"] + [f"i(vm{index})" for index in range(1, len(RESISTOR_LENGTHS) + 1)]

    # ngspice evaluates the card's own tc expressions with this corner's parameters
    for key in ("tc1", "tc2"):
        if card[key] is not None:
            lines.append(f"v{key} {key} 0 dc {card[key]}")
            probes.append(f"v({key})")

    # One op a bias, never a dc sweep: a sweep step starts from the previous point and converges
    # before the body's voltage term has settled, so 5 um at 0.9 V would read 0.07% high.
    write = " ".join(probes)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", f"wrdata low.txt {write}", "destroy all",
              f"alter vbias dc={HIGH_BIAS:g}", "op", f"wrdata high.txt {write}"]
    expected = ["low.txt", "high.txt"]
    if has_coefficients(card):
        lines += ["destroy all", f"alter vbias dc={LOW_BIAS:g}", f"option temp={card['tnom']:g}",
                  "op", f"wrdata tnom.txt {write}"]
        expected.append("tnom.txt")
    lines += [".endc", ".end"]
    return Job(f"resistor {corner.name}", "\n".join(lines) + "\n", folder, expected)


def _folder(root: Path, corner: Corner, what: str) -> Path:
    return Path(root) / corner.name / what


def passive_jobs(corners: list[Corner], root: Path) -> list[Job]:
    card = body_temperature_card()
    jobs = []
    for corner in corners:
        jobs.append(mim_job(corner, _folder(root, corner, "mim")))
        jobs.append(resistor_job(corner, _folder(root, corner, "resistor"), card))
    return jobs


# read-back

def _scale(table: dict, expected: list[float], path: Path) -> None:
    scale = next(iter(table.values()))
    if not np.allclose(scale, expected, rtol=1e-9, atol=0):
        raise SimulationError(f"{path}: scale {scale.tolist()}, {expected} expected")


def read_mim(corner: Corner, folder: Path) -> dict:
    path = Path(folder) / "mim.txt"
    names = [f"cap{index}" for index in range(1, len(MIM_SIZES) + 1)]
    table = read_table(path, columns=names, rows=1)
    _scale(table, [MIM_FREQUENCY], path)
    widths = np.array([width for width, _ in MIM_SIZES])
    lengths = np.array([length for _, length in MIM_SIZES])
    capacitances = np.array([table[name][0] for name in names])
    fit = fit_mim(widths, lengths, capacitances)
    return {**fit, "widths_um": widths.tolist(), "lengths_um": lengths.tolist(),
            "capacitances_ff": (capacitances / FEMTO).tolist()}


def _resistances(path: Path, bias: float) -> tuple[np.ndarray, dict]:
    names = [f"i(vm{index})" for index in range(1, len(RESISTOR_LENGTHS) + 1)]
    table = read_table(path, columns=["v(bias)", *names], rows=1)
    if not math.isclose(table["v(bias)"][0], bias, rel_tol=1e-9):
        raise SimulationError(f"{path}: bias {table['v(bias)'][0]:g} V, {bias:g} V expected")
    currents = np.array([table[name][0] for name in names])
    if np.any(currents <= 0):
        raise SimulationError(f"{path}: a resistor current is not positive")
    return bias / currents, table


def _card_value(table: dict, key: str, path: Path) -> float:
    column = f"v({key})"
    if column not in table:
        raise SimulationError(f"{path}: no vector {column}")
    return float(table[column][0])


def read_resistor(corner: Corner, folder: Path, card: dict) -> dict:
    folder = Path(folder)
    low, table = _resistances(folder / "low.txt", LOW_BIAS)
    high, _ = _resistances(folder / "high.txt", HIGH_BIAS)
    lengths = np.array(RESISTOR_LENGTHS)
    fit = fit_resistor(lengths, low)

    temperature = {"model": card["model"], "tc1": None, "tc2": None, "tnom": card["tnom"],
                   "rsq_tnom_ohm": None, "rsq_implied_ohm": None, "ratio": None}
    if has_coefficients(card):
        for key in ("tc1", "tc2"):
            if card[key] is not None:
                temperature[key] = _card_value(table, key, folder / "low.txt")
        reference, _ = _resistances(folder / "tnom.txt", LOW_BIAS)
        sheet_tnom = fit_resistor(lengths, reference)["rsq_ohm"]
        step = corner.temp - card["tnom"]
        implied = sheet_tnom * (1.0 + (temperature["tc1"] or 0.0) * step + (temperature["tc2"] or 0.0) * step ** 2)
        temperature.update(rsq_tnom_ohm=sheet_tnom, rsq_implied_ohm=implied, ratio=implied / fit["rsq_ohm"])

    return {**fit, "width_um": RESISTOR_WIDTH, "bias_v": LOW_BIAS, "lengths_um": lengths.tolist(),
            "resistances_ohm": low.tolist(), "high_bias_v": HIGH_BIAS, "high_bias_resistances_ohm": high.tolist(),
            "voltage_coefficient_per_v": ((high / low - 1.0) / (HIGH_BIAS - LOW_BIAS)).tolist(),
            "rsq_high_bias_ohm": fit_resistor(lengths, high)["rsq_ohm"], "temperature": temperature}


def read_passives(corners: list[Corner], root: Path) -> dict:
    card = body_temperature_card()
    return {corner.name: {"mim": read_mim(corner, _folder(root, corner, "mim")),
                          "resistor": read_resistor(corner, _folder(root, corner, "resistor"), card)}
            for corner in corners}
