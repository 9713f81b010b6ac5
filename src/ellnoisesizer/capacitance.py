"""The capacitance between a MIM's plates on a netlist, simulated at tt, against the committed fit."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from .errors import ToolError, read_text
from .ngspice import Job, corner_header, run
from .spec import Corner

# the sampler's extracted figure must lie this close to area times ca plus perimeter times cp
TOLERANCE = 0.05
FREQUENCY_HZ = 1e3
FIGURE = re.compile(r"^c_ff\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
TYPICAL = Corner(name="tt", process="tt", vdd=1.8, temp=27.0)


class CapacitanceError(ToolError):
    pass


def fit(models: Path, corner: str = "tt") -> tuple[float, float]:
    """ca in fF/um2 and cp in fF/um of the committed MIM fit at a corner."""
    path = Path(models) / "passives.toml"
    if not path.is_file():
        raise CapacitanceError(f"fit not found: {path}")
    try:
        table = tomllib.loads(read_text(path, CapacitanceError))[corner]["mim"]
        return float(table["ca_ff_per_um2"]), float(table["cp_ff_per_um"])
    except tomllib.TOMLDecodeError as error:
        raise CapacitanceError(f"{path}: not valid TOML ({error})") from None
    except (KeyError, TypeError, ValueError):
        raise CapacitanceError(f"{path}: no [{corner}.mim] table with ca_ff_per_um2 and cp_ff_per_um") from None


def hand_ff(width_um: float, length_um: float, ca: float, cp: float) -> float:
    return width_um * length_um * ca + 2 * (width_um + length_um) * cp


def subcircuit(text: str, cell: str, where: str) -> list[str]:
    """The ports of the cell's .subckt line."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            return [field for field in fields[2:] if "=" not in field]
    raise CapacitanceError(f"{where}: no .subckt {cell}")


def deck(netlist: Path, cell: str, top: str, bottom: str) -> str:
    """The top plate driven with 1 V at 1 kHz, every other port grounded, the bottom plate's current read."""
    if not Path(netlist).is_file():
        raise CapacitanceError(f"netlist not found: {netlist}")
    text = read_text(netlist, CapacitanceError)
    ports = subcircuit(text, cell, str(netlist))
    for plate in (top, bottom):
        if plate not in ports:
            raise CapacitanceError(f"{netlist}: .subckt {cell} has no port {plate} (ports {' '.join(ports)})")
    lines = [f"* {cell}: capacitance from {top} to {bottom}"] + corner_header(TYPICAL)
    lines += [".option gmin=1e-15", text, f"Xdut {' '.join(ports)} {cell}"]
    for port in ports:
        source = "dc 0 ac 1" if port == top else "0"
        lines.append(f"V{port} {port} 0 {source}")
    lines += [".control", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
              f"let c = imag(i(v{bottom})) / (2 * 3.141592653589793 * {FREQUENCY_HZ:g})",
              "echo c_ff = $&c", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(netlist: Path, cell: str, top: str, bottom: str, folder: Path) -> float:
    """The capacitance from top to bottom in fF."""
    log = run(Job(f"capacitance of {cell}", deck(netlist, cell, top, bottom), Path(folder)))
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise CapacitanceError(f"{cell}: the run printed {len(found)} capacitance figures, not one")
    value = float(found[0]) * 1e15
    if not math.isfinite(value) or value <= 0:
        raise CapacitanceError(f"{cell}: the capacitance from {top} to {bottom} is {value:.4g} fF, not positive")
    return value


def judge(measured: float, hand: float, tolerance: float = TOLERANCE) -> tuple[float, bool]:
    """The ratio of measured to hand figure, and whether it lies within the tolerance."""
    if not hand > 0:
        raise CapacitanceError(f"the hand figure {hand:.4g} fF is not positive")
    ratio = measured / hand
    return ratio, abs(ratio - 1) <= tolerance


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ellnoisesizer.capacitance")
    parser.add_argument("netlist", help="an extracted or sized netlist of the cell")
    parser.add_argument("--cell", default="mim_sampler")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--models", default="models/devices")
    parser.add_argument("--out", default="build/capacitance")
    arguments = parser.parse_args(argv)
    prefix = "ellnoisesizer.capacitance"
    try:
        from .layout.placement import load_floorplan
        floorplan = load_floorplan(Path(arguments.cells) / arguments.cell / "floorplan.toml")
        if len(floorplan.capacitors) != 1:
            raise CapacitanceError(f"{arguments.cell}: the floorplan has {len(floorplan.capacitors)} capacitors, "
                                   "not one")
        capacitor = floorplan.capacitors[0]
        width, length = capacitor.width_nm / 1000, capacitor.length_nm / 1000
        ca, cp = fit(Path(arguments.models))
        hand = hand_ff(width, length, ca, cp)
        top, bottom = capacitor.ends
        measured = measure(Path(arguments.netlist), arguments.cell, top, bottom, Path(arguments.out))
        ratio, inside = judge(measured, hand)
    except ToolError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    state = "pass" if inside else "FAIL"
    print(f"{state}  {arguments.cell} {capacitor.name}: {measured:.2f} fF at tt from {top} to {bottom} in "
          f"{arguments.netlist}, against {hand:.2f} fF by hand ({width:g} um x {length:g} um, {ca:g} fF/um2 and "
          f"{cp:g} fF/um): ratio {ratio:.4f}, allowed {1 - TOLERANCE:g} to {1 + TOLERANCE:g}")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
