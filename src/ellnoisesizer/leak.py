"""The neuron's leak stack on the bias's leak diode: tracking over corners, junction leakage and mismatch."""

import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from .devices.dc import thermal_voltage
from .devices.passives import body_temperature_card
from .devices.pelgrom import Mismatch
from .devices.store import read_fit
from .errors import ToolError, read_text
from .kit import kit_root
from .netlist import template_netlist_text
from .ngspice import Job, corner_header, run_all
from .spec import Corner, load_corners

FLOOR_PA = 65.0
GATE = "leak_gate"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
# a shared strip as Magic extracts it in the bias's diode rows: 0.29 um x 0.42 um, split between
# the two units beside it
STRIP_AREA_UM2 = 0.2436
STRIP_PERIMETER_UM = 2.0
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
INSTANCE = re.compile(r"^[xX]\S*\s")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class LeakError(ToolError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    drain: str
    source: str
    bulk: str
    model: str
    width: str
    length: str


def _instances(text: str) -> list[list[str]]:
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines if INSTANCE.match(line + " ")]


def leak_stack(text: str, top: str = "vmem", ground: str = "vss") -> list[Unit]:
    """Units of the leak stack from top to ground, each gated by leak_gate, in series order."""
    units = []
    for fields in _instances(text):
        if len(fields) < 6 or fields[2].casefold() != GATE:
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise LeakError(f"leak unit {fields[0]} has no w or l")
        units.append(Unit(fields[0], fields[1].casefold(), fields[3].casefold(), fields[4].casefold(),
                          fields[5], sizes["w"], sizes["l"]))
    chain, net = [], top.casefold()
    while net != ground.casefold():
        onward = [unit for unit in units if unit.drain == net and unit not in chain]
        if len(onward) != 1:
            raise LeakError(f"the leak stack has {len(onward)} units with their drain on {net}, one expected")
        chain.append(onward[0])
        net = onward[0].source
        if len(chain) > len(units):
            raise LeakError("the leak stack closes on itself")
    if len(chain) != len(units):
        raise LeakError(f"{len(units) - len(chain)} units on {GATE} stand outside the stack from {top} to {ground}")
    if len({(unit.model, unit.width, unit.length) for unit in chain}) != 1:
        raise LeakError("the units of the leak stack differ in device or size")
    return chain


def neuron_stack(root: Path = Path(".")) -> list[Unit]:
    return leak_stack(template_netlist_text(root / "cells" / "lif_neuron", "ellnoisesizer.leak"))


def diode_units(text: str) -> int:
    """Units of the bias's diode: nfets with gate and drain on leak_gate."""
    return sum(1 for fields in _instances(text)
               if len(fields) >= 6 and fields[1].casefold() == GATE and fields[2].casefold() == GATE
               and "nfet" in fields[5])


JUNCTIONS = ("none", "inner", "all")


def stack_lines(units: list[Unit], drain: str, source: str, bulk: str, prefix: str = "xleak",
                junctions: str = "none") -> list[str]:
    """The stack as a deck's instances, with the drawn diffusion on no strip, the inner strips or all strips."""
    if junctions not in JUNCTIONS:
        raise LeakError(f"junctions must be one of {', '.join(JUNCTIONS)}, not {junctions!r}")
    lines = []
    for index, unit in enumerate(units):
        top = drain if index == 0 else f"{prefix}_{index}"
        bottom = source if index == len(units) - 1 else f"{prefix}_{index + 1}"
        extra = ""
        if junctions != "none":
            # the stack's two end strips are its own, every inner strip is shared by two units
            end = 1.0 if junctions == "all" else 0.0
            drain_share = end if index == 0 else 0.5
            source_share = end if index == len(units) - 1 else 0.5
            extra = (f" ad={STRIP_AREA_UM2 * drain_share:g} as={STRIP_AREA_UM2 * source_share:g}"
                     f" pd={STRIP_PERIMETER_UM * drain_share:g} ps={STRIP_PERIMETER_UM * source_share:g}")
        lines.append(f"{prefix}{index + 1} {top} {GATE} {bottom} {bulk} {unit.model} w={unit.width} l={unit.length}{extra}")
    return lines


def sheet_resistance(level: str, kit: str = "sky130") -> float:
    """The body's sheet resistance at a passive level, from the kit's corner parameters."""
    path = kit_root(kit) / "libs.tech" / "combined" / "continuous" / f"parameters_res_{level}.spice"
    text = read_text(path)
    found = re.search(rf"^\.param\s+{SHEET_PARAMETER}\s*=\s*\{{\s*([0-9.]+)\s*\+\s*corner_factor\s*\*\s*(-?[0-9.]+)\s*\}}",
                      text, re.MULTILINE)
    if not found:
        raise LeakError(f"{path}: no value of {SHEET_PARAMETER}")
    return float(found.group(1)) + float(found.group(2))


def card_factor(sheet: float, temp: float, card: dict | None = None) -> float:
    """R of the body with the card's tc1 and tc2 over R as ngspice simulates it, which has none."""
    card = card or body_temperature_card()
    found = re.fullmatch(rf"\{{\s*({NUMBER})\s*-\s*({NUMBER})\s*\*\s*{SHEET_PARAMETER}\s*\}}", str(card["tc1"]))
    if not found or card.get("tc2") is None or card.get("tnom") is None:
        raise LeakError(f"the body's temperature card is not of the form read here: {card}")
    tc1 = float(found.group(1)) - float(found.group(2)) * sheet
    tc2 = float(card["tc2"])
    step = temp - float(card["tnom"])
    return 1.0 + tc1 * step + tc2 * step ** 2


def scaled_bias(text: str, factor: float) -> str:
    """The bias netlist with every resistor segment's length times factor."""
    def scale(match):
        return f"{match.group(1)}l={float(match.group(2)) * factor:.6g}"
    pattern = re.compile(rf"({RESISTOR}\s+)l=([0-9.eE+-]+)")
    scaled, count = pattern.subn(scale, text)
    if count == 0:
        raise LeakError("the bias netlist has no resistor segment to scale")
    return scaled


def sensed_bias(text: str) -> str:
    """The bias netlist with the pfet outputs into the diode moved onto a sense node, so the diode's current is read."""
    lines, moved = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and len(fields) > 5 and "pfet" in fields[5] and fields[1] == GATE:
            fields[1] = "leak_sense"
            line, moved = " ".join(fields), moved + 1
        if line.strip().casefold().startswith(".ends"):
            lines.append(f"vdiode leak_sense {GATE} 0")
        lines.append(line)
    if not moved:
        raise LeakError("no pfet output drives the leak diode")
    return "\n".join(lines) + "\n"


def deck(bias: str, units: list[Unit], condition: Corner, drain_v: float, factor: float = 1.0,
         seed: int | None = None, junctions: str = "none", gate_v: float | None = None) -> str:
    """The bias cell driving the stack at drain_v, with the stack's source and bulk read apart."""
    stack = [*stack_lines(units, "top", "bottom", "well", junctions=junctions), f"vtop top 0 {drain_v}",
             "vbottom bottom 0 0", "vwell well 0 0"]
    if gate_v is None:
        body = ["xdut vdd 0 ibias threshold leak_gate timer beta_bias", *stack, f"vdd vdd 0 {condition.vdd}",
                "vcomparator ibias 0 0.6", "vthreshold threshold 0 0.8", "vtimer timer 0 0.9"]
    else:
        # the stack alone on a fixed gate, for its gm/ID
        body = [*stack, f"vgate {GATE} 0 {gate_v}"]
    control = [".control", "set num_threads=1", "op",
               "let leak = -i(vtop) * 1e12", "let out = i(vbottom) * 1e12", "let junction = i(vwell) * 1e12",
               'echo "leak_pa = $&leak"', 'echo "source_pa = $&out"', 'echo "junction_pa = $&junction"']
    if gate_v is None:
        control += ["let tail = i(vcomparator) * 1e9", "let diode = i(v.xdut.vdiode) * 1e12", f"let gate = v({GATE})",
                    'echo "ibias_na = $&tail"', 'echo "diode_pa = $&diode"', 'echo "gate_v = $&gate"']
    lines = [f"* leak stack of {len(units)} units, {condition.name}"] + corner_header(condition, seed=seed)
    lines += [".option gmin=1e-15"]
    if gate_v is None:
        lines += [sensed_bias(scaled_bias(bias, factor))]
    lines += body + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(log: str, names: tuple[str, ...]) -> dict[str, float]:
    printed = dict(FIGURE.findall(log))
    found = {}
    for name in names:
        if name not in printed:
            raise LeakError(f"the run printed no {name}")
        try:
            found[name] = float(printed[name])
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise LeakError(f"the run printed {name} = {printed[name]}")
    return found


BIAS_FIGURES = ("leak_pa", "source_pa", "junction_pa", "ibias_na", "diode_pa", "gate_v")


def below_floor(leaks: list[float], floor: float = FLOOR_PA) -> tuple[int, float]:
    """How many leaks lie under the floor, and the lowest."""
    if not leaks:
        raise LeakError("no samples")
    if any(not math.isfinite(value) for value in leaks):
        raise LeakError("a sample's leak is not a number")
    return sum(1 for value in leaks if value < floor), min(leaks)


def relative_sigma(values: list[float]) -> float:
    if len(values) < 2:
        raise LeakError("a sigma needs two samples or more")
    return statistics.stdev(values) / statistics.fmean(values)


def hand_sigma(sigma_pair_v: float, diode: int, stack: int, gm_over_id: float) -> float:
    """Relative sigma of the stack's current over the diode's, from one unit's threshold mismatch.

    A diode of N parallel units averages N thresholds, and a weak-inversion stack of S units carries
    about the harmonic sum of its units' currents, which averages S thresholds.
    """
    if diode < 1 or stack < 1 or sigma_pair_v <= 0 or gm_over_id <= 0:
        raise LeakError("the hand figure needs positive unit counts, sigma and gm/ID")
    unit = sigma_pair_v / math.sqrt(2.0)
    return gm_over_id * unit * math.sqrt(1.0 / diode + 1.0 / stack)


# the conditions of the tracking table: the specification's five corners and three crossings
MISMATCH = Corner("fs_cold_high_sheet", "fs", 1.71, 0.0, "high", "high")
CROSSINGS = [Corner("fs_cold_low_supply", "fs", 1.71, 0.0), MISMATCH, Corner("ff_hot_low_supply", "ff", 1.71, 85.0, "low", "low")]
DRAINS = (0.2, 0.8)
SEEDS = range(1, 81)


def conditions(limits: Path) -> list[Corner]:
    return load_corners(limits) + CROSSINGS


def tracking(root: Path, out: Path, workers: int | None) -> list[dict]:
    bias = read_text(root / "netlists" / "beta_bias.spice")
    units = neuron_stack(root)
    card = body_temperature_card()
    jobs, keys = [], []
    for condition in conditions(root / "signoff" / "lif_neuron.limits.toml"):
        factors = {"simulated": 1.0, "card": card_factor(sheet_resistance(condition.res), condition.temp, card)}
        for drain_v in DRAINS:
            for label, factor in factors.items():
                for junctions in JUNCTIONS:
                    keys.append((condition, drain_v, label, junctions))
                    folder = out / "tracking" / f"{condition.name}_{drain_v:g}_{label}_{junctions}"
                    jobs.append(Job(folder.name, deck(bias, units, condition, drain_v, factor, junctions=junctions), folder))
    rows = []
    for (condition, drain_v, label, junctions), log in zip(keys, run_all(jobs, workers)):
        values = figures(log, BIAS_FIGURES)
        rows.append({"condition": condition.name, "process": condition.process, "vdd": condition.vdd,
                     "temp": condition.temp, "res": condition.res, "drain_v": drain_v, "resistor": label,
                     "junctions": junctions, **values, "leak_over_ibias": values["leak_pa"] / (values["ibias_na"] * 1e3)})
    return rows


def mismatch(root: Path, out: Path, workers: int | None) -> dict:
    bias = read_text(root / "netlists" / "beta_bias.spice")
    units = neuron_stack(root)
    factor = card_factor(sheet_resistance(MISMATCH.res), MISMATCH.temp)
    jobs = [Job(f"seed_{seed}", deck(bias, units, MISMATCH, DRAINS[0], factor, seed=seed), out / "mismatch" / f"seed_{seed}")
            for seed in SEEDS]
    nominal = figures(run_all([Job("nominal", deck(bias, units, MISMATCH, DRAINS[0], factor), out / "mismatch" / "nominal")])[0],
                      BIAS_FIGURES)
    step = 1e-3
    slopes = run_all([Job(f"gate_{sign}", deck(bias, units, MISMATCH, DRAINS[0], gate_v=nominal["gate_v"] + sign * step),
                          out / "mismatch" / f"gate_{sign:+d}") for sign in (-1, 1)])
    low, high = (figures(log, ("leak_pa",))["leak_pa"] for log in slopes)
    gm_over_id = math.log(high / low) / (2 * step)
    samples = [figures(log, BIAS_FIGURES) for log in run_all(jobs, workers)]
    leaks = [sample["leak_pa"] for sample in samples]
    ratios = [sample["leak_pa"] / sample["diode_pa"] for sample in samples]
    count, lowest = below_floor(leaks)
    fit = read_fit(root / "models" / "devices" / "pelgrom.toml")["nfet_01v8"]
    unit = units[0]
    sigma_pair = Mismatch("nfet_01v8", fit).sigma_threshold(float(unit.width), float(unit.length))
    diode = diode_units(bias)
    return {"condition": MISMATCH.name, "card_factor": factor, "samples": len(samples), "nominal_pa": nominal["leak_pa"],
            "below_floor": count, "lowest_pa": lowest, "highest_pa": max(leaks), "sigma_leak": relative_sigma(leaks),
            "sigma_ratio": relative_sigma(ratios), "gm_over_id": gm_over_id, "n_ut_mv": 1e3 / gm_over_id,
            "thermal_mv": 1e3 * thermal_voltage(MISMATCH.temp), "sigma_pair_mv": 1e3 * sigma_pair,
            "diode_units": diode, "stack_units": len(units),
            "hand_ratio": hand_sigma(sigma_pair, diode, len(units), gm_over_id)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ellnoisesizer.leak")
    parser.add_argument("study", choices=["tracking", "mismatch"])
    parser.add_argument("--out", type=Path, default=Path("build/leak"))
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)
    try:
        if arguments.study == "tracking":
            rows = tracking(Path("."), arguments.out, arguments.workers)
            columns = list(rows[0])
            lines = [",".join(columns)] + [",".join(f"{row[column]:.6g}" if isinstance(row[column], float) else str(row[column])
                                                     for column in columns) for row in rows]
            (arguments.out / "tracking.csv").write_text("\n".join(lines) + "\n")
            print("\n".join(lines))
        else:
            result = mismatch(Path("."), arguments.out, arguments.workers)
            for key, value in result.items():
                print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    except ToolError as error:
        print(f"ellnoisesizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
