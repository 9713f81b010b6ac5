from pathlib import Path

import klayout.db as kdb
import pytest

from ellnoisesizer.layout.placement import load_sizes, parse_floorplan

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = Path(__file__).resolve().parent / "cases"
MIRROR = CELLS / "mirror_synapse" / "floorplan.toml"
SAMPLER = CELLS / "device_sampler" / "floorplan.toml"
LIMITS = ROOT / "signoff" / "lif_neuron.limits.toml"


@pytest.fixture
def mirror_edit():
    """The mirror floorplan with one text replaced, parsed with the mirror's own sizes."""
    def edit(old: str, new: str, sizes: dict | None = None):
        text = MIRROR.read_text()
        assert old in text, old
        return parse_floorplan(text.replace(old, new), "mirror", sizes or load_sizes(MIRROR.parent))
    return edit


def drawn_cell(floorplan, path):
    """A floorplan drawn, written to path and read back, with its placement record."""
    from ellnoisesizer.layout import cells
    canvas, record = cells.build(floorplan)
    canvas.write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell(), record


def bench_deck(bench: str, cell_lines: list[str], corner_name: str = "tt") -> str:
    """A bench of benches/ with the models of one corner, as signoff runs it, on the given cell lines."""
    from ellnoisesizer.ngspice import corner_header
    from ellnoisesizer.spec import corner, load_corners
    chosen = corner(load_corners(LIMITS), corner_name)
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    deck = [lines[0]] + corner_header(chosen) + [".option gmin=1e-15", f".param vdd={chosen.vdd}"]
    return "\n".join(deck + cell_lines + lines[1:]) + "\n"


def figures(log: str) -> dict[str, float]:
    """Every "name = number" line that a bench printed."""
    import re
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([0-9.eE+-]+)\s*$", log, re.MULTILINE)}


def spice_instances(text: str) -> list[list[str]]:
    """Instance lines of a netlist as SPICE reads them: comments dropped, continuations joined, case folded.

    Two instances whose names are one to SPICE are refused, as ngspice refuses them.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line with no line before it")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    instances = [line.casefold().split() for line in lines if line[0] in "xX"]
    names = [fields[0] for fields in instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"instance {repeated[0]} is given twice")
    return instances


def series_chain(segments: list[list[str]], start: str, end: str) -> list[list[str]]:
    """Resistor instances in series from net start to net end, each inner net joining exactly two."""
    chain, net = [], start.casefold()
    while net != end.casefold():
        touching = [fields for fields in segments if net in fields[1:3]]
        onward = [fields for fields in touching if fields not in chain]
        if len(onward) != 1 or (chain and len(touching) != 2):
            raise ValueError(f"net {net} joins {len(touching)} segments")
        chain.append(onward[0])
        net = onward[0][2] if onward[0][1] == net else onward[0][1]
    return chain
