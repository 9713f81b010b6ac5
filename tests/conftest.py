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
