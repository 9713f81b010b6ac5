import shutil
import tempfile
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import CASES, CELLS, MIRROR, SAMPLER
from ellnoisesizer.__main__ import main
from ellnoisesizer.layout import cells
from ellnoisesizer.layout.check import CheckError, Gate, Segment, centroid_failure, check_cell, closest_chain
from ellnoisesizer.layout.layers import layer
from ellnoisesizer.layout.placement import load_floorplan, parse_floorplan, load_sizes

COMPARATOR = CELLS / "spike_comparator" / "floorplan.toml"


def write(floorplan, path):
    canvas, _ = cells.build(floorplan)
    canvas.write(path)
    return path


@pytest.fixture(scope="module")
def mirror_gds(tmp_path_factory):
    return write(load_floorplan(MIRROR), tmp_path_factory.mktemp("mirror") / "mirror_synapse.gds")


@pytest.fixture(scope="module")
def comparator_gds(tmp_path_factory):
    return write(load_floorplan(COMPARATOR), tmp_path_factory.mktemp("comparator") / "spike_comparator.gds")


def failures(floorplan_path, gds) -> list[str]:
    return [failure for result in check_cell(load_floorplan(floorplan_path), gds) for failure in result.failures]


def edited(gds, tmp_path, change):
    """A copy of a drawn cell changed with klayout.db."""
    layout = kdb.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    copy = tmp_path / gds.name
    layout.write(str(copy))
    return copy


def index(layout, name):
    return layout.find_layer(*layer(name))


def shapes_of(layout, top, name):
    number = index(layout, name)
    return kdb.Region() if number is None else kdb.Region(top.begin_shapes_rec(number))


def gates_of(layout, top):
    diffusion, poly = shapes_of(layout, top, "diff.drawing"), shapes_of(layout, top, "poly.drawing")
    return sorted((gate.bbox() for gate in (diffusion & poly).merged().each()), key=lambda box: (box.left, box.bottom))


def replace(layout, top, name, region):
    shapes = top.shapes(index(layout, name))
    shapes.clear()
    shapes.insert(region)


# the drawn cells pass

@pytest.mark.parametrize("cell", ["mirror_synapse", "spike_comparator", "beta_bias", "device_sampler", "resistor_sampler", "mim_sampler"])
def test_drawn_cells_pass(tmp_path, cell):
    # every gate and resistor body that the GDS holds is judged by a group or resistor of the floorplan
    floorplan = load_floorplan(CELLS / cell / "floorplan.toml")
    gds = write(floorplan, tmp_path / f"{cell}.gds")
    results = check_cell(floorplan, gds)
    assert [failure for result in results for failure in result.failures] == []
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    units = sum(len(result.units) for result in results)
    segments = sum(len(result.segments) for result in results)
    assert (units, segments) == (len(gates_of(layout, top)), len(bodies(layout, top)))
    assert units + segments > 0
    # groups that share nets and size are judged as one pool, named after its members
    from ellnoisesizer.layout.check import pooled
    groups = pooled(floorplan.groups) if floorplan.regions is not None else floorplan.groups
    assert [result.group for result in results] == (
        ["(cell)"] + [group.name for group in groups] + [resistor.name for resistor in floorplan.resistors])


def test_units_named_and_assigned_from_the_nets(comparator_gds):
    results = {result.group: result for result in check_cell(load_floorplan(COMPARATOR), comparator_gds)}
    roles = [unit.role for unit in sorted(results["input"].units, key=lambda unit: (-unit.y, unit.x))]
    assert roles == list("DABBAD") + list("DBAABD")
    assert {unit.gate for unit in results["input"].units if unit.role == "A"} == {"inp"}
    assert {unit.diffusions for unit in results["load"].units if unit.role == "B"} == {frozenset({"stage1", "vdd"})}


# planted cases, each a copy of a drawn cell changed with klayout.db

def test_half_width_unit_in_the_gds_alone(mirror_gds, tmp_path):
    def narrow(layout, top):
        gate = gates_of(layout, top)[1]
        diffusion = kdb.Region(top.begin_shapes_rec(index(layout, "diff.drawing")))
        cut = kdb.Box(gate.left, gate.bottom + gate.height() // 2, gate.right, gate.top)
        replace(layout, top, "diff.drawing", diffusion - kdb.Region(cut))
    found = failures(MIRROR, edited(mirror_gds, tmp_path, narrow))
    assert any("group mirror: equal units: A1" in failure and "W = 0.75 um" in failure for failure in found), found


def stretched(layout, top, cut: int, distance: int):
    """Everything right of x = cut moves right by distance; shapes across the cut stretch."""
    def moved(point):
        return kdb.Point(point.x + distance, point.y) if point.x > cut else point
    for number in layout.layer_indexes():
        shapes = top.shapes(number)
        for shape in list(shapes.each()):
            if shape.is_text():
                if shape.text.x > cut:
                    shape.text = shape.text.moved(distance, 0)
                continue
            polygon = shape.polygon
            hull = [moved(point) for point in polygon.each_point_hull()]
            new = kdb.Polygon(hull)
            for hole in range(polygon.holes()):
                new.insert_hole([moved(point) for point in polygon.each_point_hole(hole)])
            shapes.replace(shape, new)


def cut_before_last_a(layout, top):
    # in D A B B A D, a line through the source strip between B2 and A2
    gates = gates_of(layout, top)
    return (gates[3].right + gates[4].left) // 2


def test_unit_moved_by_a_pitch(mirror_gds, tmp_path):
    found = failures(MIRROR, edited(mirror_gds, tmp_path,
                                    lambda layout, top: stretched(layout, top, cut_before_last_a(layout, top), 460)))
    assert [failure for failure in found if "centroids" in failure] == found and len(found) == 1, found


@pytest.mark.parametrize("distance, fails", [(10, False), (12, True)])
def test_centroid_just_inside_and_just_past_one_step_in_the_gds(mirror_gds, tmp_path, distance, fails):
    # A2 alone moves, so the centroid of A moves by half the distance: 5 nm passes, 6 nm fails
    found = failures(MIRROR, edited(mirror_gds, tmp_path,
                                    lambda layout, top: stretched(layout, top, cut_before_last_a(layout, top), distance)))
    assert bool([failure for failure in found if "centroids" in failure]) == fails, found


def test_end_dummy_removed(mirror_gds, tmp_path):
    def remove(layout, top):
        dummy = gates_of(layout, top)[0]
        poly = kdb.Region(top.begin_shapes_rec(index(layout, "poly.drawing")))
        stripe = kdb.Region(kdb.Box(dummy.left, poly.bbox().bottom, dummy.right, poly.bbox().top))
        replace(layout, top, "poly.drawing", poly - stripe)
        diffusion = kdb.Region(top.begin_shapes_rec(index(layout, "diff.drawing")))
        replace(layout, top, "diff.drawing", diffusion - kdb.Region(
            kdb.Box(diffusion.bbox().left, diffusion.bbox().bottom, dummy.right, diffusion.bbox().top)))
    found = failures(MIRROR, edited(mirror_gds, tmp_path, remove))
    assert any("has no dummy at its left end (A1" in failure for failure in found), found


# a group drawn without dummies, in the device sampler

def plain_sampler():
    """The sampler with its nfet group n drawn as a plain row M M, without dummies."""
    old = 'dummy = "vss"\ndevices.M = { gate = "n_g", drain = "n_d", count = 2 }'
    text = SAMPLER.read_text()
    assert old in text
    return parse_floorplan(text.replace(old, old.replace('dummy = "vss"', "dummies = false"), 1), str(SAMPLER),
                           load_sizes(SAMPLER.parent))


@pytest.fixture(scope="module")
def plain_gds(tmp_path_factory):
    return write(plain_sampler(), tmp_path_factory.mktemp("plain") / "device_sampler.gds")


def test_plain_row_passes(plain_gds):
    results = {result.group: result for result in check_cell(plain_sampler(), plain_gds)}
    assert [failure for result in results.values() for failure in result.failures] == []
    assert [unit.role for unit in results["n"].units] == ["M", "M"]
    assert [unit.role for unit in results["p"].units] == ["D", "M", "M", "D"]


def test_plain_row_fails_where_dummies_are_declared(plain_gds):
    found = failures(SAMPLER, plain_gds)
    assert len(found) == 2, found
    assert "has no dummy at its left end (M1" in found[0] and "has no dummy at its right end (M2" in found[1], found
    assert all(failure.startswith("group n: the row at") for failure in found), found


def test_dummies_drawn_where_none_are_declared(tmp_path):
    gds = write(load_floorplan(SAMPLER), tmp_path / "device_sampler.gds")
    found = [failure for result in check_cell(plain_sampler(), gds) for failure in result.failures]
    assert len(found) == 2, found
    assert all(failure.startswith("group n: unit at") and failure.endswith(
        "(gate vss, diffusions n_d and vss) fit no device (the group has no dummies)") for failure in found), found


def test_gap_in_a_ring(mirror_gds, tmp_path):
    def cut(layout, top):
        tap = kdb.Region(top.begin_shapes_rec(index(layout, "tap.drawing")))
        inner = min((polygon for polygon in tap.each()), key=lambda polygon: polygon.bbox().area()).bbox()
        gap = kdb.Box(inner.center().x - 200, inner.bottom - 10, inner.center().x + 200, inner.bottom + 1000)
        replace(layout, top, "tap.drawing", tap - kdb.Region(gap))
    found = failures(MIRROR, edited(mirror_gds, tmp_path, cut))
    assert any("closed guard rings around the group, inside out: p (vss); the floorplan has n (vdd), p (vss)"
               in failure for failure in found), found


# the centroid rule itself, in x and in y

def unit(x, y):
    return Gate(x, y, y - 500, y + 500, 1000, 500, True, "g", frozenset({"d", "s"}))


@pytest.mark.parametrize("offset, fails", [(5, False), (6, True), (-6, True)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_step(offset, fails, axis):
    first = [unit(0, 0), unit(1000, 0)]
    shift = (offset, 0) if axis == "x" else (0, offset)
    second = [unit(500 + shift[0], shift[1]), unit(500 + shift[0], shift[1])]
    assert (centroid_failure("g", first, second, ("A", "B")) is not None) == fails
    assert (centroid_failure("g", second, first, ("B", "A")) is not None) == fails


# inputs that cannot be checked

def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="layout not found"):
        check_cell(load_floorplan(MIRROR), tmp_path / "mirror_synapse.gds")


def test_gds_without_the_cell(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "mirror_synapse.gds"))
    with pytest.raises(CheckError, match="holds no cell named mirror_synapse"):
        check_cell(load_floorplan(MIRROR), tmp_path / "mirror_synapse.gds")


def test_garbled_gds(tmp_path):
    (tmp_path / "mirror_synapse.gds").write_bytes(b"not a layout")
    with pytest.raises(CheckError, match="not a layout KLayout can read"):
        check_cell(load_floorplan(MIRROR), tmp_path / "mirror_synapse.gds")


def test_group_the_gds_does_not_hold(mirror_gds):
    text = MIRROR.read_text() + """
[[group]]
name = "spare"
device = "nfet_01v8"
width = "w_mirror"
length = "l_mirror"
rows = 1
source = "vss"
bulk = "vss"
dummy = "vss"
devices.M = { gate = "syn_in", drain = "syn_out", count = 2 }
ring = [{ kind = "p", net = "vss" }]
"""
    floorplan = parse_floorplan(text, "mirror", load_sizes(MIRROR.parent))
    found = [failure for result in check_cell(floorplan, mirror_gds) for failure in result.failures]
    assert found == ["group spare: the GDS holds no unit whose nets fit the group"]


def test_command_line(tmp_path, monkeypatch, capsys, mirror_gds):
    monkeypatch.chdir(MIRROR.parents[2])
    assert main(["check", "mirror_synapse", "--gds", str(mirror_gds.parent)]) == 0
    assert capsys.readouterr().out.startswith("pass  mirror_synapse group mirror: 6 units in 1 row,")
    assert main(["check", "mirror_synapse", "--gds", str(tmp_path)]) == 1
    assert "layout not found" in capsys.readouterr().err


# the group rules on units given directly

def mirror_group():
    return load_floorplan(MIRROR).groups[0]


def mirror_units(sizes):
    roles = ["vdd", "syn_in", "syn_in", "syn_in", "syn_in", "vdd"]
    drains = ["syn_in", "syn_in", "syn_out", "syn_out", "syn_in", "syn_in"]
    return [Gate(1000 * slot, 0, -size // 2, size // 2, size, 10000, True, gate, frozenset({drain, "vdd"}))
            for slot, (gate, drain, size) in enumerate(zip(roles, drains, sizes))]


@pytest.mark.parametrize("sizes, odd", [
    ([1500] * 5 + [750], [5]),
    ([750] + [1500] * 5, [0]),
    ([1500, 1500, 750, 750, 750, 750], [0, 1]),
    ([750, 750, 750, 750, 1500, 1500], [4, 5]),
    ([1500, 1500, 1500, 750, 750, 750], [3, 4, 5]),
    ([750, 750, 750, 1500, 1500, 1500], [0, 1, 2]),
], ids=["last", "first", "two-first", "two-last", "tie-big-first", "tie-small-first"])
def test_equal_units_flags_the_odd_ones_in_either_order(sizes, odd):
    from ellnoisesizer.layout.check import check_group
    units = mirror_units(sizes)
    result = check_group(mirror_group(), units, [])
    flagged = sorted(index for index, unit in enumerate(units)
                     if any(f"equal units: {unit.name} at" in failure for failure in result.failures))
    assert flagged == odd, result.failures


def test_unit_whose_nets_fit_nothing():
    from ellnoisesizer.layout.check import check_group
    units = mirror_units([1500] * 6)
    units[2].gate = "syn_out"
    result = check_group(mirror_group(), units, [])
    assert any("nets (gate syn_out, diffusions syn_out and vdd) fit neither a device nor a dummy" in failure
               for failure in result.failures), result.failures
    assert any("device B has 1 units drawn, the floorplan lists 2" in failure for failure in result.failures)


# cases of tests/cases/layout_check_edits.toml, each failed by the command line

CHECK_CASES = tomllib.loads((CASES / "layout_check_edits.toml").read_text())["case"]
_drawn = {}


def drawn_gds(cell: str, folder) -> "Path":
    """A cell drawn once a session, copied into folder."""
    if cell not in _drawn:
        scratch = Path(tempfile.mkdtemp(prefix=f"{cell}_"))
        _drawn[cell] = write(load_floorplan(CELLS / cell / "floorplan.toml"), scratch / f"{cell}.gds")
    target = Path(folder) / f"{cell}.gds"
    shutil.copy(_drawn[cell], target)
    return target


def bodies(layout, top):
    poly, marked = shapes_of(layout, top, "poly.drawing"), shapes_of(layout, top, "poly.res")
    return sorted((body.bbox() for body in (poly & marked).merged().each()), key=lambda box: (box.left, box.bottom))


def remove_body(number):
    def change(layout, top):
        body = kdb.Region(bodies(layout, top)[number - 1])
        for name in ("poly.drawing", "poly.res"):
            replace(layout, top, name, kdb.Region(top.begin_shapes_rec(index(layout, name))) - body)
    return change


def remove_marker(number):
    def change(layout, top):
        body = kdb.Region(bodies(layout, top)[number - 1])
        replace(layout, top, "poly.res", kdb.Region(top.begin_shapes_rec(index(layout, "poly.res"))) - body)
    return change


def gate_outside(layout, top):
    # the first unit's diffusion, poly and implants, copied to the right of everything drawn
    area = gates_of(layout, top)[0].enlarged(1000, 1000)
    shift = kdb.Trans(top.bbox().width() + 5000, 0)
    for name in ("diff.drawing", "poly.drawing", "psdm.drawing", "nsdm.drawing", "nwell.drawing"):
        shapes = kdb.Region(top.begin_shapes_rec(index(layout, name))) & kdb.Region(area)
        top.shapes(index(layout, name)).insert(shapes.transformed(shift))


def well_to_ring(layout, top):
    tap = kdb.Region(top.begin_shapes_rec(index(layout, "tap.drawing"))).merged()
    wells = kdb.Region(top.begin_shapes_rec(index(layout, "nwell.drawing")))
    holes = [kdb.Polygon(list(ring.each_point_hole(0))) for ring in tap.each()
             if ring.holes() == 1 and not (kdb.Region(ring) & wells).is_empty()]
    replace(layout, top, "nwell.drawing", wells - kdb.Region(min(holes, key=lambda hole: hole.area())))


def remove_layer(name):
    def change(layout, top):
        replace(layout, top, name, kdb.Region())
    return change


def well_over_first_group(layout, top):
    # a well over the first unit's gate alone, inside its ring
    gate = gates_of(layout, top)[0]
    top.shapes(index(layout, "nwell.drawing")).insert(gate.enlarged(300, 300))


def tap_rings(layout, top):
    """Closed tap rings, each with its kind read from the n-well under it."""
    tap = kdb.Region(top.begin_shapes_rec(index(layout, "tap.drawing"))).merged()
    wells = shapes_of(layout, top, "nwell.drawing")
    return [(polygon, "n" if (kdb.Region(polygon) - wells).is_empty() else "p")
            for polygon in tap.each() if polygon.holes() == 1]


def ring_gap(kind: str | None = None):
    """A gap across the bottom side of the innermost tap shape, or of the outermost closed ring of a kind.

    The gap is cut from that ring alone, because in a cell drawn in regions the n ring can
    lie within a micron of the p ring around it.
    """
    def cut(layout, top):
        tap = kdb.Region(top.begin_shapes_rec(index(layout, "tap.drawing"))).merged()
        if kind is None:
            ring = min(tap.each(), key=lambda polygon: polygon.bbox().area())
        else:
            ring = max((polygon for polygon, found in tap_rings(layout, top) if found == kind),
                       key=lambda polygon: polygon.bbox().area())
        outline = ring.bbox()
        gap = kdb.Box(outline.center().x - 200, outline.bottom - 10, outline.center().x + 200, outline.bottom + 1000)
        replace(layout, top, "tap.drawing", tap - (kdb.Region(gap) & kdb.Region(ring)))
    return cut


def case_gds(case, folder):
    cell = case["cell"]
    if case["edit"] == "empty":
        layout = kdb.Layout()
        layout.create_cell(cell)
        layout.write(str(Path(folder) / f"{cell}.gds"))
        return
    if case["edit"] == "ring_nets":
        floorplan = load_floorplan(CELLS / cell / "floorplan.toml")
        group = next(group for group in floorplan.groups if group.name == case["group"])
        for ring, net in zip(group.rings, case["nets"]):
            ring["net"] = net
        write(floorplan, Path(folder) / f"{cell}.gds")
        return
    changes = {"remove_body": lambda: remove_body(case["segment"]), "remove_marker": lambda: remove_marker(case["segment"]),
               "gate_outside": lambda: gate_outside, "well_to_ring": lambda: well_to_ring,
               "remove_layer": lambda: remove_layer(case["layer"]), "well_over_first_group": lambda: well_over_first_group,
               "ring_gap": lambda: ring_gap(case.get("ring"))}
    source = drawn_gds(cell, Path(tempfile.mkdtemp()))
    edited(source, Path(folder), changes[case["edit"]]())


@pytest.mark.parametrize("case", CHECK_CASES, ids=[case["name"] for case in CHECK_CASES])
def test_check_case_fails(case, tmp_path, monkeypatch, capsys):
    case_gds(case, tmp_path)
    monkeypatch.chdir(CELLS.parent)
    assert main(["check", case["cell"], "--gds", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert case["says"] in captured.out + captured.err, captured.out + captured.err


def segment(x):
    return Segment(x, 0, 350, 10000, ("a", "b"))


@pytest.mark.parametrize("count, picked", [(4, 4), (3, 3), (2, 3), (5, 4), (7, 4)])
def test_closest_chain_in_either_order(count, picked):
    three, four = [segment(0)] * 3, [segment(1)] * 4
    assert len(closest_chain([three, four], count)) == picked
    assert len(closest_chain([four, three], count)) == picked


def test_closest_chain_of_equal_distance_takes_the_shorter_in_either_order():
    three, five = [segment(0)] * 3, [segment(1)] * 5
    assert closest_chain([three, five], 4) is three
    assert closest_chain([five, three], 4) is three
