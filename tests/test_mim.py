import re

import klayout.db as kdb
import pytest

from conftest import CELLS, drawn_cell
from ellnoisesizer.layout import cells
from ellnoisesizer.layout.canvas import LayoutError
from ellnoisesizer.layout.placement import FloorplanError, load_floorplan, load_sizes, parse_floorplan
from ellnoisesizer.layout.wiring import Grid, footprint, keep_off_edges
from ellnoisesizer.netlist import netlist_text

SAMPLER = CELLS / "mim_sampler" / "floorplan.toml"


def sampler_edit(old: str, new: str, sizes: dict | None = None):
    text = SAMPLER.read_text()
    assert old in text, old
    return parse_floorplan(text.replace(old, new), "mim sampler", sizes or load_sizes(SAMPLER.parent))


# the capacitor table of a floorplan

@pytest.mark.parametrize("old, new, says", [
    ('over = "r"', 'over = "s"', "'over' names 's', which is no resistor of the floorplan"),
    ('ends = ["top", "bottom"]', 'ends = ["top", "top"]', "'ends' must name the top and the bottom plate's nets"),
    ('device = "cap_mim_m3_1"', 'device = "cap_mim_m4_2"', "unknown capacitor 'cap_mim_m4_2'"),
    ('over = "r"', 'over = "r"\nheight = 3', "unknown key 'height'"),
    ('width = "w_cap"', 'width = "w_plate"', "names size 'w_plate'"),
], ids=["unknown-resistor", "one-net", "device", "unknown-key", "unknown-size"])
def test_capacitor_table_refused(old, new, says):
    with pytest.raises(FloorplanError, match=re.escape(says)):
        sampler_edit(old, new)


def test_second_capacitor_over_one_resistor_refused():
    text = SAMPLER.read_text()
    second = text[text.index("[[capacitor]]"):].replace('name = "c"', 'name = "d"')
    with pytest.raises(FloorplanError, match="resistor 'r' already has a capacitor over it"):
        parse_floorplan(text + "\n" + second, "mim sampler", load_sizes(SAMPLER.parent))


@pytest.mark.parametrize("side, fails", [(1.99, True), (2.0, False), (30.0, False), (30.01, True)])
def test_capacitor_side_range(side, fails):
    sizes = dict(load_sizes(SAMPLER.parent), w_cap=side)
    if fails:
        with pytest.raises(FloorplanError, match=f"W = {side} um is outside 2.0 to 30.0 um"):
            sampler_edit("", "", sizes)
    else:
        assert sampler_edit("", "", sizes).capacitors[0].width_nm == round(side * 1000)


def test_netlist_lists_the_capacitor_top_plate_first():
    lines = netlist_text(load_floorplan(SAMPLER), "test").splitlines()
    assert "Xc_C1 top bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20" in lines


# drawing

def test_capacitor_too_small_for_its_array_refused():
    # 4 um covers the 2.84 um array of four segments, but not with a track to spare on each side
    floorplan = sampler_edit("", "", dict(load_sizes(SAMPLER.parent), w_cap=4.0))
    with pytest.raises(LayoutError, match="does not cover its resistor's array"):
        cells.build(floorplan)


def test_no_met1_crosses_the_capm_edge(tmp_path):
    layout, top, _ = drawn_cell(load_floorplan(SAMPLER), tmp_path / "mim_sampler.gds")

    def region(number, datatype):
        return kdb.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()

    capm, met1 = region(89, 44), region(68, 20)
    assert capm.count() == 1
    edge = kdb.Region(capm.bbox().enlarged(5, 5)) - kdb.Region(capm.bbox().enlarged(-5, -5))
    assert met1.interacting(edge).is_empty()


def test_keep_off_edges_closes_only_straddling_nodes():
    grid = Grid(0, 0, 460, 20, 20)
    area = kdb.Box(2000, 2000, 6000, 6000)
    blocked = {("met1", 0, 0): "owned"}
    keep_off_edges(grid, blocked, [area])
    assert blocked[("met1", 0, 0)] == "owned"
    # every closed node's metal, with its spacing, lies partly inside and partly outside the box
    for (layer, ix, iy), owner in blocked.items():
        if owner is None:
            metal = kdb.Region(footprint(layer, grid.x(ix), grid.y(iy)).enlarged(140, 140))
            assert not (metal & kdb.Region(area)).is_empty() and not (metal - kdb.Region(area)).is_empty()
    # a node in the middle and one far outside stay open, one on the edge is closed
    assert ("met1", 9, 9) not in blocked
    assert ("met1", 18, 18) not in blocked
    assert blocked[("met1", 13, 9)] is None
