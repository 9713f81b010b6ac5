import dataclasses

import klayout.db as kdb
import pytest

from conftest import CELLS
from ellnoisesizer.layout import cells, mos, placement, rules
from ellnoisesizer.layout.check import Drawn, Gate, GroupResult, Ring, check_cell, check_regions, read_layout
from ellnoisesizer.layout.placement import load_floorplan
from test_layout_check import edited, gates_of, index, replace, ring_gap, tap_rings, write

COMPARATOR = CELLS / "spike_comparator" / "floorplan.toml"


def region_floorplan():
    floorplan = load_floorplan(COMPARATOR)
    assert floorplan.regions is not None
    return floorplan


@pytest.fixture(scope="module")
def region_gds(tmp_path_factory):
    return write(region_floorplan(), tmp_path_factory.mktemp("regions") / "spike_comparator.gds")


@pytest.fixture(scope="module")
def region_results(region_gds):
    return {result.group: result for result in check_cell(region_floorplan(), region_gds)}


def failures(gds) -> list[str]:
    return [failure for result in check_cell(region_floorplan(), gds) for failure in result.failures]


def gate_box(layout, top, unit: Gate) -> kdb.Box:
    return next(gate for gate in gates_of(layout, top) if gate.contains(kdb.Point(unit.x, unit.y)))


# the drawn region cell passes

def test_region_cell_passes(region_gds):
    floorplan = region_floorplan()
    results = check_cell(floorplan, region_gds)
    assert [failure for result in results for failure in result.failures] == []
    layout, top = read_layout(region_gds, floorplan.cell)
    assert sum(len(result.units) for result in results) == len(gates_of(layout, top))


def test_region_rings_shared(region_gds, region_results):
    # one n ring around every pfet group and one p ring around everything
    floorplan = region_floorplan()
    layout, top = read_layout(region_gds, floorplan.cell)
    assert sorted(kind for _, kind in tap_rings(layout, top)) == ["n", "p"]
    for group in floorplan.groups:
        result = region_results[group.name]
        assert [(ring.kind, ring.net) for ring in result.rings] == [(spec["kind"], spec["net"]) for spec in group.rings]
        assert len(result.rows) == len(group.sequence)
    outer = {id(region_results[group.name].rings[-1]) for group in floorplan.groups}
    assert len(outer) == 1


@pytest.fixture(scope="module")
def bias_gds(tmp_path_factory):
    return write(load_floorplan(CELLS / "beta_bias" / "floorplan.toml"),
                 tmp_path_factory.mktemp("bias") / "beta_bias.gds")


def test_resistor_shares_the_outer_p_ring(bias_gds):
    # beta_bias in regions: its resistor stands in the one p ring with the nfet groups and the n ring
    floorplan = load_floorplan(CELLS / "beta_bias" / "floorplan.toml")
    results = check_cell(floorplan, bias_gds)
    assert [failure for result in results for failure in result.failures] == []
    resistor = results[-1]
    assert resistor.group == "r" and [(ring.kind, ring.net) for ring in resistor.rings] == [("p", "vss")]
    assert {id(result.rings[-1]) for result in results[1:]} == {id(resistor.rings[0])}


def test_leak_groups_checked_as_one_pool(bias_gds):
    # two one-device groups on the same nets cannot be told apart, so their six units are counted together
    floorplan = load_floorplan(CELLS / "beta_bias" / "floorplan.toml")
    results = {result.group: result for result in check_cell(floorplan, bias_gds)}
    pool = results["leak_1, leak_2"]
    assert not pool.failures
    assert [unit.role for unit in pool.units] == ["M"] * 6 and len(pool.rows) == 3


def test_pool_missing_a_unit_fails(bias_gds, tmp_path):
    floorplan = load_floorplan(CELLS / "beta_bias" / "floorplan.toml")
    pool = next(result for result in check_cell(floorplan, bias_gds) if result.group.startswith("leak_1"))
    unit = next(unit for unit in pool.units if unit.role == "M")

    # the diffusion under one gate cut away, which leaves the poly over field and no unit
    def cut(layout, top):
        gate = kdb.Box(unit.x - unit.length // 2, unit.bottom, unit.x + unit.length // 2, unit.top)
        diffusion = kdb.Region(top.begin_shapes_rec(index(layout, "diff.drawing")))
        replace(layout, top, "diff.drawing", diffusion - kdb.Region(gate))

    changed = edited(bias_gds, tmp_path, cut)
    found = [failure for result in check_cell(floorplan, changed) for failure in result.failures]
    assert any("device M has 5 units drawn, the floorplan lists 6" in failure for failure in found), found


# planted cases, each a copy of the drawn region cell changed with klayout.db

def test_half_width_unit(region_gds, region_results, tmp_path):
    unit = next(unit for unit in region_results["input"].units if unit.name == "A1")

    def narrow(layout, top):
        gate = gate_box(layout, top, unit)
        diffusion = kdb.Region(top.begin_shapes_rec(index(layout, "diff.drawing")))
        cut = kdb.Box(gate.left, gate.bottom + gate.height() // 2, gate.right, gate.top)
        replace(layout, top, "diff.drawing", diffusion - kdb.Region(cut))
    found = failures(edited(region_gds, tmp_path, narrow))
    assert any("group input: equal units: A1" in failure and "W = 1 um" in failure for failure in found), found


def test_unit_moved_by_a_pitch(tmp_path, monkeypatch):
    # drawn by the generator with the bias pair's last A and its dummy one track further right, the
    # source strip before them widened by the track. A stretch of the drawn cell with klayout.db
    # would cross the gates of the groups stacked above and below the pair.
    bias = next(group for group in region_floorplan().groups if group.name == "bias")
    assert bias.sequence == [list("DABBAD")]
    original_row, original_block = mos.mos_row, cells.draw_block
    cut = 4

    def widened(canvas, device, widths, length, x0, y0, gate_nets, strip_nets, units, pitch):
        left = original_row(canvas, device, widths[:cut], length, x0, y0, gate_nets[:cut], strip_nets[:cut + 1],
                            units[:cut], pitch)
        step = left.strips[1].x - left.strips[0].x
        right = original_row(canvas, device, widths[cut:], length, x0 + cut * step + pitch, y0, gate_nets[cut:],
                             strip_nets[cut:], units[cut:], pitch)
        fill = kdb.Box(left.strips[-1].x, y0, right.strips[0].x, y0 + min(widths))
        canvas.add("diff.drawing", fill)
        enclosure = rules.IMPLANT_ENCLOSE_DIFF
        canvas.add("psdm.drawing" if device.startswith("p") else "nsdm.drawing", fill.enlarged(enclosure, enclosure))
        # one pad on the widened strip: with a pad on each edge the drawn vss came out in two parts
        return mos.MosRow(device, left.width, length, left.strips + right.strips[1:], left.gates + right.gates,
                          left.diffusion + right.diffusion, left.outline + right.outline)

    def draw_block(canvas, block, pitch, column, base_row=0, capacitor=None, alone=False):
        if block.name != "bias":
            return original_block(canvas, block, pitch, column, base_row, capacitor, alone)
        monkeypatch.setattr(mos, "mos_row", widened)
        try:
            return original_block(canvas, block, pitch, column, base_row, capacitor, alone)
        finally:
            monkeypatch.setattr(mos, "mos_row", original_row)
    monkeypatch.setattr(cells, "draw_block", draw_block)
    gds = write(region_floorplan(), tmp_path / "spike_comparator.gds")
    monkeypatch.setattr(cells, "draw_block", original_block)
    found = failures(gds)
    assert len(found) == 1 and found[0].startswith("group bias: centroids"), found


def test_end_dummy_removed(region_gds, region_results, tmp_path):
    # the left dummy of the input pair's upper row, D A B B A D
    top_row = region_results["input"].rows[-1]
    assert top_row[0].role == "D" and top_row[1].name == "A1"

    def remove(layout, top):
        dummy = gate_box(layout, top, top_row[0])
        poly = kdb.Region(top.begin_shapes_rec(index(layout, "poly.drawing")))
        replace(layout, top, "poly.drawing", poly - kdb.Region(dummy))
        diffusion = kdb.Region(top.begin_shapes_rec(index(layout, "diff.drawing")))
        row = next(polygon for polygon in diffusion.merged().each() if polygon.bbox().contains(dummy.center()))
        outline = row.bbox()
        replace(layout, top, "diff.drawing",
                diffusion - kdb.Region(kdb.Box(outline.left, outline.bottom, dummy.right, outline.top)))
    found = failures(edited(region_gds, tmp_path, remove))
    assert any(failure.startswith("group input: the row at") and "has no dummy at its left end (A1" in failure
               for failure in found), found


def test_gap_in_the_shared_n_ring(region_gds, tmp_path):
    found = failures(edited(region_gds, tmp_path, ring_gap("n")))
    pfets = [group.name for group in region_floorplan().groups if group.device.startswith("p")]
    for name in pfets:
        assert (f"group {name}: closed guard rings around the group, inside out: p (vss); the floorplan has "
                "n (vdd), p (vss)") in found, found
    count = "the cell holds 0 closed n rings, where a cell drawn in regions has one around all its pfet groups"
    assert count in found
    assert all(failure == count or failure.split(":")[0].split()[-1] in pfets for failure in found), found


def test_gap_in_the_shared_p_ring(region_gds, tmp_path):
    found = failures(edited(region_gds, tmp_path, ring_gap("p")))
    for group in region_floorplan().groups:
        if group.device.startswith("p"):
            assert (f"group {group.name}: closed guard rings around the group, inside out: n (vdd); the floorplan "
                    "has n (vdd), p (vss)") in found, found
        else:
            assert f"group {group.name}: no closed guard ring lies around its units" in found, found
            assert (f"group {group.name}: closed guard rings around the group, inside out: none; the floorplan "
                    "has p (vss)") in found, found


def test_wiring_of_two_units_swapped(tmp_path, monkeypatch):
    # the first units of the two rows of each four-by-four pair trade their gate and drain nets
    original = placement.abba_sequence

    def swapped(counts, rows=1, dummies=True):
        if rows == 2 and counts == {"A": 4, "B": 4}:
            return [list("DBBBAD"), list("DAAABD")]
        return original(counts, rows, dummies)
    monkeypatch.setattr(placement, "abba_sequence", swapped)
    floorplan = region_floorplan()
    monkeypatch.setattr(placement, "abba_sequence", original)
    # in the floorplan's own order the router finds no path for ibias on this cell, so ibias goes first
    floorplan.route_order = ["ibias"] + [net for net in floorplan.route_order if net != "ibias"]
    gds = write(floorplan, tmp_path / "spike_comparator.gds")
    found = failures(gds)
    assert any(failure.startswith("group input: centroids") for failure in found), found
    assert any(failure.startswith("group load: centroids") for failure in found), found


# rows given directly, in rings drawn as boxes

def ring(kind, net, left, bottom, right, top):
    return Ring(kind, net, kdb.Box(left, bottom, right, top))


def row(nets, x0, y, diffusion):
    """Vertical gates of one diffusion, one a micron apart from x0; nets are (gate, drain, source)."""
    return [Gate(x0 + 1000 * slot, y, y - 500, y + 500, 1000, 500, True, gate, frozenset({drain, source}),
                 device="pfet_01v8", row=diffusion)
            for slot, (gate, drain, source) in enumerate(nets)]


LOAD_TOP = [("vdd", "mirror", "vdd"), ("mirror", "mirror", "vdd"), ("mirror", "stage1", "vdd"),
            ("mirror", "stage1", "vdd"), ("mirror", "mirror", "vdd"), ("vdd", "mirror", "vdd")]
LOAD_BOTTOM = [("vdd", "stage1", "vdd"), ("mirror", "stage1", "vdd"), ("mirror", "mirror", "vdd"),
               ("mirror", "mirror", "vdd"), ("mirror", "stage1", "vdd"), ("vdd", "stage1", "vdd")]


def load_only():
    floorplan = region_floorplan()
    floorplan.groups = [group for group in floorplan.groups if group.name == "load"]
    return floorplan


def test_rows_in_two_rings_fail_naming_both():
    rings = [ring("n", "vdd", -1000, 0, 7000, 3000), ring("n", "vdd", -1000, -4000, 7000, -1000),
             ring("p", "vss", -2000, -5000, 8000, 4000)]
    gates = row(LOAD_TOP, 0, 1500, 0) + row(LOAD_BOTTOM, 0, -2500, 1)
    whole = GroupResult("(cell)")
    results = check_regions(load_only(), Drawn(gates, rings), whole)
    assert results[0].failures[0] == ("group load: its rows lie in 2 places, inside the n ring (vdd) with its "
                                      "hole at (-1, 0) um and inside the n ring (vdd) with its hole at (-1, -4) um")
    assert [(found.kind, found.net) for found in results[0].rings] == [("p", "vss")]


def test_rows_of_one_ring_pass_and_rings_are_every_ring_around_them():
    rings = [ring("n", "vdd", -1000, -4000, 7000, 3000), ring("p", "vss", -2000, -5000, 8000, 4000)]
    gates = row(LOAD_TOP, 0, 1500, 0) + row(LOAD_BOTTOM, 0, -2500, 1)
    whole = GroupResult("(cell)")
    results = check_regions(load_only(), Drawn(gates, rings), whole)
    assert results[0].failures == [] and whole.failures == []
    assert [unit.name for unit in results[0].units] == ["D1", "A1", "B1", "B2", "A2", "D2",
                                                        "D3", "B3", "A3", "A4", "B4", "D4"]


def test_row_fitting_no_group():
    rings = [ring("n", "vdd", -1000, -4000, 7000, 3000), ring("p", "vss", -2000, -5000, 12000, 4000)]
    stray = [("vdd", "other", "vdd"), ("x", "other", "vdd"), ("vdd", "other", "vdd")]
    gates = row(LOAD_TOP, 0, 1500, 0) + row(LOAD_BOTTOM, 0, -2500, 1) + row(stray, 8000, 1500, 2)
    whole = GroupResult("(cell)")
    results = check_regions(load_only(), Drawn(gates, rings), whole)
    assert results[0].failures == []
    assert whole.failures == ["row of 3 gates from (8, 1.5) um inside the p ring (vss) with its hole at (-2, -5) um "
                              "fits no group of the floorplan"]


def test_row_that_fits_two_groups_alike_goes_to_neither():
    # a copy of the load under another name: the listing order must not decide
    floorplan = load_only()
    floorplan.groups.append(dataclasses.replace(floorplan.groups[0], name="twin"))
    rings = [ring("n", "vdd", -1000, -4000, 7000, 3000), ring("p", "vss", -2000, -5000, 8000, 4000)]
    gates = row(LOAD_TOP, 0, 1500, 0) + row(LOAD_BOTTOM, 0, -2500, 1)
    whole = GroupResult("(cell)")
    results = check_regions(floorplan, Drawn(gates, rings), whole)
    assert whole.failures == ["row of 6 gates from (0, 1.5) um fits groups load and twin alike",
                              "row of 6 gates from (0, -2.5) um fits groups load and twin alike"]
    assert [result.failures for result in results] == [
        ["group load: the GDS holds no unit whose nets fit the group"],
        ["group twin: the GDS holds no unit whose nets fit the group"]]


def test_regions_counted():
    # one n ring for the pfet groups and one outer p ring; a second of either fails the cell
    gates = row(LOAD_TOP, 0, 1500, 0) + row(LOAD_BOTTOM, 0, -2500, 1)
    one = [ring("n", "vdd", -1000, -4000, 7000, 3000), ring("p", "vss", -2000, -5000, 8000, 4000)]
    cases = {
        "one of each": (one, []),
        "two n rings": (one + [ring("n", "vdd", 9000, -4000, 12000, 3000)],
                        ["the cell holds 2 closed n rings, where a cell drawn in regions has one around all its "
                         "pfet groups"]),
        "two outer p rings": (one + [ring("p", "vss", 9000, -5000, 12000, 4000)],
                              ["the cell holds 2 outer p rings, where a cell drawn in regions has one around "
                               "everything"]),
    }
    for name, (rings, expected) in cases.items():
        whole = GroupResult("(cell)")
        check_regions(load_only(), Drawn(gates, rings), whole)
        assert whole.failures == expected, name
