"""Command line: ellnoisesizer netlist|gds|view|check CELL, and ellnoisesizer devices."""

import argparse
import sys
from pathlib import Path

from .errors import ToolError


def arguments_of(argv):
    parser = argparse.ArgumentParser(prog="ellnoisesizer")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the sized netlist of a cell")
    netlist.add_argument("cell")
    netlist.add_argument("--out", default="build/netlists")
    gds = commands.add_parser("gds", help="draw a cell and write its GDS and placement record")
    gds.add_argument("cell")
    gds.add_argument("--out", default="build/gds")
    picture = commands.add_parser("view", help="write a PNG picture of a drawn cell")
    picture.add_argument("cell")
    picture.add_argument("--gds", default="build/gds")
    picture.add_argument("--out", default="doc")
    check = commands.add_parser("check", help="check the common-centroid form of a drawn cell from its GDS")
    check.add_argument("cell")
    check.add_argument("--gds", default="build/gds")
    devices = commands.add_parser("devices", help="sweep the four transistors and the passives, and fit them")
    devices.add_argument("--out", default="build/devices", help="run folders")
    devices.add_argument("--models", default="models/devices", help="committed fits")
    devices.add_argument("--pictures", default="doc/devices", help="PNG pictures of the spectra and fits")
    devices.add_argument("--workers", type=int, default=None, help="at most one a core")
    devices.add_argument("--check", action="store_true",
                         help="rerun a fixed subset and compare it with the committed fits, without refitting")
    return parser.parse_args(argv)


def run(arguments) -> int:
    if arguments.command == "devices":
        from .devices.characterise import characterise, check
        if arguments.check:
            return check(Path(arguments.out), Path(arguments.models), arguments.workers)
        characterise(Path(arguments.out), Path(arguments.models), Path(arguments.pictures), arguments.workers,
                     "ellnoisesizer devices")
        return 0

    from .layout.placement import NAME
    if not NAME.fullmatch(arguments.cell):
        raise ToolError(f"cell name {arguments.cell!r} is not a plain name (letters, digits and _)")
    floorplan = Path("cells") / arguments.cell / "floorplan.toml"
    if arguments.command == "netlist":
        from .netlist import write_netlist
        target = Path(arguments.out) / f"{arguments.cell}.spice"
        write_netlist(floorplan, target)
        print(f"wrote {target}")
    elif arguments.command == "check":
        from .layout.capm import capm_report
        from .layout.check import check_cell, report
        from .layout.placement import load_floorplan
        gds = Path(arguments.gds) / f"{arguments.cell}.gds"
        lines, passed = report(arguments.cell, check_cell(load_floorplan(floorplan), gds))
        # capm.10, which the sign-off deck does not run, on every cell whether it holds a capm or not
        capm_lines, capm_passed = capm_report(gds, arguments.cell)
        print("\n".join(lines + capm_lines))
        return 0 if passed and capm_passed else 1
    elif arguments.command == "view":
        from .layout.view import write_picture
        target = Path(arguments.out) / f"{arguments.cell}.png"
        write_picture(Path(arguments.gds) / f"{arguments.cell}.gds", target)
        print(f"wrote {target}")
    else:
        from .layout.cells import write_cell
        out = Path(arguments.out)
        record = write_cell(floorplan, out / f"{arguments.cell}.gds", out / f"{arguments.cell}.placement.json")
        print(f"wrote {out / arguments.cell}.gds, {record['area_um2']} um2")
    return 0


def main(argv=None) -> int:
    arguments = arguments_of(argv)
    try:
        return run(arguments)
    except ToolError as error:
        print(f"ellnoisesizer: {error}", file=sys.stderr)
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"ellnoisesizer: {where}{error.strerror or error}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
