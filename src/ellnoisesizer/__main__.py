"""Command line: ellnoisesizer netlist|gds|view CELL."""

import argparse
import sys
from pathlib import Path

from .kit import KitError
from .layout.placement import FloorplanError
from .layout.primitives import LayoutError
from .layout.router import RouteError
from .netlist import NetlistError


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ellnoisesizer")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="write the sized netlist of a cell")
    netlist.add_argument("cell")
    netlist.add_argument("--out", default="netlists")
    gds = commands.add_parser("gds", help="draw a cell and write its GDS and placement record")
    gds.add_argument("cell")
    gds.add_argument("--out", default="build/gds")
    picture = commands.add_parser("view", help="write a PNG picture of a drawn cell")
    picture.add_argument("cell")
    picture.add_argument("--gds", default="build/gds")
    picture.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    floorplan = Path("cells") / arguments.cell / "floorplan.toml"
    try:
        if arguments.command == "netlist":
            from .netlist import write_netlist
            target = Path(arguments.out) / f"{arguments.cell}.spice"
            write_netlist(floorplan, target)
            print(f"wrote {target}")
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
    except (FloorplanError, LayoutError, RouteError, NetlistError, KitError, FileNotFoundError) as error:
        print(f"ellnoisesizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
