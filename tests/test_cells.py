import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from ellnoisesizer.__main__ import main
from ellnoisesizer.layout import cells
from ellnoisesizer.layout.layers import layer
from ellnoisesizer.layout.placement import load_floorplan
from ellnoisesizer.layout.canvas import Canvas, LayoutError
from ellnoisesizer.layout.mos import mos_row, strip_width
from ellnoisesizer.layout.router import RouteError
from ellnoisesizer.netlist import write_netlist

from conftest import CASES, CELLS, MIRROR, SAMPLER

TWIN_RINGS = CASES / "twin_pfet" / "floorplan.toml"


def read_gds(canvas: Canvas, path: Path):
    canvas.write(path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def texts_on(layout, top, name: str) -> set[str]:
    number, datatype = layer(name)
    index = layout.find_layer(number, datatype)
    if index is None:
        return set()
    return {shape.text_string for shape in top.shapes(index).each(kdb.Shapes.STexts)}


def region_on(layout, top, number: int, datatype: int) -> kdb.Region:
    return kdb.Region(top.begin_shapes_rec(layout.layer(number, datatype)))


# mirror synapse

def test_mirror_units_match_netlist(tmp_path):
    # the gates read back from the GDS against the instances parsed from the written netlist
    canvas, _ = cells.build(load_floorplan(MIRROR))
    layout, top = read_gds(canvas, tmp_path / "mirror_synapse.gds")
    gates = sorted((region_on(layout, top, *layer("poly.drawing")) &
                    region_on(layout, top, *layer("diff.drawing"))).merged().each(), key=lambda gate: gate.bbox().left)
    write_netlist(MIRROR, tmp_path / "mirror_synapse.spice")
    lines = [line.split() for line in (tmp_path / "mirror_synapse.spice").read_text().splitlines()
             if line.startswith("X")]

    assert len(gates) == len(lines) == 6
    for gate, fields in zip(gates, lines):
        sizes = dict(field.split("=") for field in fields[6:])
        assert gate.bbox().width() * layout.dbu == pytest.approx(float(sizes["l"]), abs=1e-9)
        assert gate.bbox().height() * layout.dbu == pytest.approx(float(sizes["w"]), abs=1e-9)
    assert [fields[0] for fields in lines] == ["Xmirror_D1", "Xmirror_A1", "Xmirror_B1", "Xmirror_B2", "Xmirror_A2",
                                               "Xmirror_D2"]


def test_mirror_gds_labels_and_gates(tmp_path):
    canvas, _ = cells.build(load_floorplan(MIRROR))
    layout, top = read_gds(canvas, tmp_path / "mirror_synapse.gds")

    labels = set()
    for index in layout.layer_indexes():
        labels |= {shape.text_string for shape in top.shapes(index).each(kdb.Shapes.STexts)}
    assert {"vdd", "vss", "syn_in", "syn_out"} <= labels

    gates = (region_on(layout, top, *layer("poly.drawing")) & region_on(layout, top, *layer("diff.drawing"))).merged()
    assert gates.count() == 6
    for gate in gates.each():
        assert gate.is_box()
        assert gate.bbox().width() * layout.dbu == pytest.approx(10.0)
        assert gate.bbox().height() * layout.dbu == pytest.approx(1.5)


def test_mirror_area_and_gate_pitch(tmp_path):
    # the area of the drawn cell read back from its GDS, against the record and the signed-off figure
    canvas, record = cells.build(load_floorplan(MIRROR))
    layout, top = read_gds(canvas, tmp_path / "mirror_synapse.gds")
    box = top.bbox()
    drawn = box.width() * layout.dbu * box.height() * layout.dbu
    gates = sorted((region_on(layout, top, *layer("poly.drawing")) &
                    region_on(layout, top, *layer("diff.drawing"))).merged().each(), key=lambda gate: gate.bbox().left)
    centres = [gate.bbox().center().x * layout.dbu for gate in gates]

    assert drawn == pytest.approx(370.975, abs=1e-3)
    assert record["area_um2"] == pytest.approx(drawn, abs=1e-3)
    assert [right - left for left, right in zip(centres, centres[1:])] == pytest.approx([10.58] * 5)


def test_strip_width_by_hand():
    # 10 um gate plus a 290 nm contacted strip needs 23 tracks of 460 nm
    assert strip_width(10000, 460) == 580

    # short gates round up to an even track count so the contact at their centre is on a track
    assert strip_width(500, 460) == 420
    assert strip_width(150, 460) == 2 * 460 - 150


# refusals

def test_multi_pin_net_left_out_of_route_order(mirror_edit):
    floorplan = mirror_edit('route_order = ["syn_in", "syn_out", "vdd"]', 'route_order = ["syn_in", "vdd"]')
    with pytest.raises(LayoutError, match="syn_out"):
        cells.build(floorplan)


def test_expansion_limit(monkeypatch):
    floorplan = load_floorplan(MIRROR)
    monkeypatch.setattr(cells, "MAX_EXPANSIONS", 10)
    with pytest.raises(RouteError, match=f"^{floorplan.route_order[0]}: expansion limit of 10"):
        cells.build(floorplan)


def test_ring_only_net_left_out_of_route_order():
    floorplan = load_floorplan(TWIN_RINGS)
    with pytest.raises(LayoutError, match="vss"):
        cells.build(floorplan)


def test_command_line_reports_route_error(monkeypatch, tmp_path, capsys):
    shutil.copytree(MIRROR.parent, tmp_path / "cells" / "mirror_synapse")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cells, "MAX_EXPANSIONS", 10)

    assert main(["gds", "mirror_synapse", "--out", str(tmp_path / "out")]) == 1
    assert "syn_in: expansion limit" in capsys.readouterr().err


def test_narrow_gate_refused():
    arguments = dict(device="nfet_01v8", length=500, x0=0, y0=0,
                     gate_nets=["g"], strip_nets=["s", "d"], units=["M1"], pitch=460)
    with pytest.raises(LayoutError, match="W = 415 nm"):
        mos_row(Canvas("narrow"), widths=[415], **arguments)
    assert len(mos_row(Canvas("least"), widths=[420], **arguments).gates) == 1


def test_unequal_gates_in_one_row(tmp_path):
    # the middle gate at half width: its channel and both its strips' contacts stay inside it
    canvas = Canvas("unequal")
    row = mos_row(canvas, "nfet_01v8", [2000, 1000, 2000], 1000, 0, 0, ["a", "b", "a"], ["s", "d", "s", "d"],
                  ["A1", "B1", "A2"], 460)
    layout, top = read_gds(canvas, tmp_path / "unequal.gds")
    gates = sorted((region_on(layout, top, *layer("poly.drawing")) &
                    region_on(layout, top, *layer("diff.drawing"))).merged().each(), key=lambda gate: gate.bbox().left)
    assert [gate.bbox().height() for gate in gates] == [2000, 1000, 2000]
    contacts = region_on(layout, top, *layer("licon1.drawing"))
    for strip in row.strips[1:3]:
        column = contacts & kdb.Region(kdb.Box(strip.x - 100, -1000, strip.x + 100, 5000))
        assert column.bbox().top <= 1000 - 40
    assert (contacts & kdb.Region(kdb.Box(row.strips[0].x - 100, -1000, row.strips[0].x + 100, 5000))).bbox().top > 1000


def test_unequal_widths_refused_when_the_count_differs():
    with pytest.raises(LayoutError, match="one width a gate"):
        mos_row(Canvas("short"), "nfet_01v8", [1000], 1000, 0, 0, ["a", "b"], ["s", "d", "s"], ["A1", "B1"], 460)


# two tiers

def tiered_comparator():
    """The comparator's groups as they stood before regions: each in its own rings, in two tiers."""
    from ellnoisesizer.layout.placement import load_sizes, parse_floorplan
    folder = CELLS / "spike_comparator"
    text = (folder / "floorplan.toml").read_text().replace("[regions]\n", "")
    for group in ("gain", "bias", "tail", "inverter_p"):
        text = text.replace(f'name = "{group}"\n', f'name = "{group}"\ntier = 2\n')
    return parse_floorplan(text, "tiered comparator", load_sizes(folder))


def test_upper_tier_stands_above_the_lower():
    floorplan = tiered_comparator()
    _, record = cells.build(floorplan)
    tiers = {group.name: group.tier for group in floorplan.groups}
    lower = [unit["y_um"] for unit in record["units"] if tiers[unit["group"]] == 1]
    upper = [unit["y_um"] for unit in record["units"] if tiers[unit["group"]] == 2]
    assert upper and lower and min(upper) > max(lower) + 4
    # the area of the comparator's design note before regions
    assert record["area_um2"] == pytest.approx(846.368, abs=0.01)


def test_sampler_unchanged_by_tiers():
    # one tier keeps the channel above the rings, and the sampler's area of doc/layout.md
    _, record = cells.build(load_floorplan(SAMPLER))
    assert record["area_um2"] == pytest.approx(194.04, abs=0.01)


# device sampler

def test_device_sampler_met3_ports(tmp_path):
    floorplan = load_floorplan(SAMPLER)
    canvas, record = cells.build(floorplan)
    layout, top = read_gds(canvas, tmp_path / "device_sampler.gds")
    signals = {"n_g", "n_d", "p_g", "p_d", "nl_g", "nl_d", "pl_g", "pl_d"}

    assert len(record["units"]) == 16
    assert texts_on(layout, top, "met3.label") == signals


def test_picture_of_missing_layout_fails(tmp_path):
    from ellnoisesizer.layout.view import write_picture

    with pytest.raises(LayoutError, match="layout not found"):
        write_picture(tmp_path / "nocell.gds", tmp_path / "nocell.png")


def test_picture_of_mirror(tmp_path):
    import klayout.lay as lay
    from ellnoisesizer.layout.view import write_picture

    canvas, _ = cells.build(load_floorplan(MIRROR))
    canvas.write(tmp_path / "mirror_synapse.gds")
    write_picture(tmp_path / "mirror_synapse.gds", tmp_path / "mirror_synapse.png")
    picture = lay.PixelBuffer.read_png(str(tmp_path / "mirror_synapse.png"))
    background = picture.pixel(0, 0)
    drawn = sum(picture.pixel(x, y) != background
                for x in range(0, picture.width(), 8) for y in range(0, picture.height(), 8))
    assert (picture.width(), picture.height()) == (1600, 400)
    assert picture.pixel(picture.width() // 2, picture.height() // 2) != background
    assert drawn > 0.05 * (picture.width() // 8) * (picture.height() // 8)


def test_picture_follows_the_cells_shape():
    from ellnoisesizer.layout.view import picture_size

    # the mirror is 67.45 um x 5.5 um, the bias 47.41 um x 41.355 um and the comparator 17.77 um x 26.86 um
    assert picture_size(67450, 5500) == (1600, 400)
    assert picture_size(47410, 41355) == (1600, 1600)
    assert picture_size(17770, 26860) == (1217, 1600)
    assert picture_size(26860, 17770) == (1600, 1217)
    with pytest.raises(LayoutError):
        picture_size(0, 5500)


# the drawn metal against the routed nets

@pytest.mark.parametrize("pitch", ["0.2", "0.3"])
def test_open_pad_caught_in_the_drawn_metal(monkeypatch, mirror_edit, pitch):
    # with the least pitch lowered below the via pads, the router's grid joins a vdd pad the metal does not
    from ellnoisesizer.layout import placement
    monkeypatch.setattr(placement, "MIN_TRACK_PITCH", 100)
    floorplan = mirror_edit("track_pitch = 0.46", f"track_pitch = {pitch}")
    with pytest.raises(LayoutError, match="^vdd: the drawn metal splits the net into 2 parts"):
        cells.build(floorplan)


def drawn(*boxes):
    from ellnoisesizer.layout.canvas import Canvas
    canvas = Canvas("probe")
    for shape in boxes:
        canvas.add("met1.drawing", kdb.Box(*shape))
    return canvas


def test_drawn_check_passes_separate_nets():
    from ellnoisesizer.layout.connectivity import check_drawn
    check_drawn(drawn((0, 0, 1000, 200), (0, 1000, 1000, 1200)),
                {"a": [("met1", 100, 100), ("met1", 900, 100)], "b": [("met1", 500, 1100)]})


def test_drawn_check_finds_a_short():
    from ellnoisesizer.layout.connectivity import check_drawn
    with pytest.raises(LayoutError, match="^b: the drawn metal joins it to a"):
        check_drawn(drawn((0, 0, 1000, 200), (0, 1000, 1000, 1200), (400, 0, 600, 1200)),
                    {"a": [("met1", 100, 100)], "b": [("met1", 500, 1100)]})


def test_drawn_check_finds_an_open_and_a_missing_pad():
    from ellnoisesizer.layout.connectivity import check_drawn
    with pytest.raises(LayoutError, match="^a: the drawn metal splits"):
        check_drawn(drawn((0, 0, 400, 200), (600, 0, 1000, 200)), {"a": [("met1", 100, 100), ("met1", 900, 100)]})
    with pytest.raises(LayoutError, match="^a: no drawn met1"):
        check_drawn(drawn((0, 0, 400, 200)), {"a": [("met1", 100, 100), ("met1", 900, 100)]})
