import re

import klayout.db as kdb
import pytest

from conftest import CASES
from ellnoisesizer.layout import rules as R
from ellnoisesizer.layout.canvas import Canvas, LayoutError, box
from ellnoisesizer.layout.capm import capm_failures, capm_report
from ellnoisesizer.layout.mim import mim_capacitor
from ellnoisesizer.layout.resistor import resistor_array

# four 10 um segments at two tracks, as in the resistor sampler; their poly spans
# x -0.175 to 2.935 um and y -2.16 to 12.16 um with the heads
PITCH = 920
SEGMENTS = [0, 920, 1840, 2760]
WHOLE = box(-2000, -4000, 5000, 14000)
# one plain spot inside WHOLE, left of the resistor's marker
SPOT_Y = 5000


def drawn(tmp_path, capm: kdb.Box, extra=()):
    canvas = Canvas("capm_case")
    array = resistor_array(canvas, 350, 10000, len(SEGMENTS), 0, 0, PITCH)
    mim = mim_capacitor(canvas, capm)
    for name, shape in extra:
        canvas.add(name, shape)
    path = tmp_path / "capm_case.gds"
    canvas.write(path)
    return path, array, mim


def across_left_edge(capm: kdb.Box, inside: int, outside: int) -> kdb.Box:
    """A 1 um tall box from 'outside' nm left of the capm's left edge to 'inside' nm right of it."""
    return box(capm.left - outside, SPOT_Y, capm.left + inside, SPOT_Y + 1000)


# the primitive

def test_mim_follows_the_kit_rules(tmp_path):
    path, _, mim = drawn(tmp_path, WHOLE)
    layout = kdb.Layout()
    layout.read(str(path))

    def region(number, datatype):
        return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, datatype)))

    capm, met3, via3, met4 = region(89, 44), region(70, 20), region(70, 44), region(71, 20)
    assert mim.capm == WHOLE and capm.bbox() == WHOLE
    assert mim.bottom == WHOLE.enlarged(140, 140) and met3.bbox() == mim.bottom
    assert via3.count() > 1 and all(cut.bbox().width() == cut.bbox().height() == 200 for cut in via3.each())
    assert (via3 - capm.sized(-140)).is_empty()
    assert via3.space_check(200).count() == 0
    assert (via3.sized(65) - met4).is_empty()
    assert (met4 - capm).is_empty() and met4.bbox() == mim.top


@pytest.mark.parametrize("width, height, says", [
    (30005, 20000, "capm box of 30.005 um x 20 um is above the 30 um"),
    (20000, 995, "capm box of 20 um x 0.995 um is below the kit's minimum side of 1 um"),
])
def test_mim_refuses_a_size(width, height, says):
    with pytest.raises(LayoutError, match=re.escape(says)):
        mim_capacitor(Canvas("capm_case"), box(0, 0, width, height))


def test_mim_at_its_limits_draws():
    for side in (R.CAPM_WIDTH, R.CAPM_MAX):
        assert mim_capacitor(Canvas("capm_case"), box(0, 0, side, side)).capm.width() == side


# capm.10 over the resistor array

def test_capm_over_the_whole_array_passes(tmp_path):
    path, array, _ = drawn(tmp_path, WHOLE)
    assert all(WHOLE.contains(link.p1) and WHOLE.contains(link.p2) for link in array.links)
    assert capm_failures(path) == []
    lines, passed = capm_report(path, "capm_case")
    assert passed and lines[0].startswith("pass  capm_case capm.10: 1 capm (7 um x 18 um")


def test_join_across_the_edge_fails(tmp_path):
    # the right edge runs down the gap between the second and third strips, where the bottom join crosses it
    path, array, _ = drawn(tmp_path, box(-2000, -4000, 1380, 14000))
    failures = capm_failures(path)
    assert len(failures) == 1
    assert "met1 crosses its edge at (1.38, -1.08) um" in failures[0]


def test_strips_across_the_edge_fail(tmp_path):
    path, _, _ = drawn(tmp_path, box(-2000, -4000, 5000, 5000))
    failures = capm_failures(path)
    assert [re.search(r"(\w+) crosses its edge at \(([-\d.]+), 5\) um", failure).groups() for failure in failures] == [
        ("poly", f"{x / 1000:g}") for x in SEGMENTS]


@pytest.mark.parametrize("name", ["nwell", "diff", "tap", "poly", "li1", "met1"])
def test_planted_straddle_fails(tmp_path, name):
    path, _, _ = drawn(tmp_path, WHOLE, [(f"{name}.drawing", across_left_edge(WHOLE, 500, 500))])
    failures = capm_failures(path)
    assert len(failures) == 1
    assert f"{name} crosses its edge at (-2, 5.5) um" in failures[0]


@pytest.mark.parametrize("inside, outside, fails", [
    (-5, 1000, False),
    (0, 1000, False),
    (5, 1000, True),
    (1000, 5, True),
    (1000, 0, False),
    (1000, -5, False),
], ids=["5nm-outside", "touching-outside", "5nm-across", "5nm-out-from-inside", "touching-inside", "5nm-inside"])
@pytest.mark.parametrize("name", ["nwell", "diff", "tap", "poly", "li1", "met1"])
def test_shape_by_the_edge(tmp_path, name, inside, outside, fails):
    path, _, _ = drawn(tmp_path, WHOLE, [(f"{name}.drawing", across_left_edge(WHOLE, inside, outside))])
    failures = capm_failures(path)
    assert len(failures) == fails
    assert all(f"{name} crosses" in failure for failure in failures)


def test_shape_under_the_whole_capm_passes(tmp_path):
    path, _, _ = drawn(tmp_path, WHOLE, [("nwell.drawing", WHOLE.enlarged(2000, 2000))])
    assert capm_failures(path) == []


# met3 under the capm

def test_met3_wire_under_the_capm_fails(tmp_path):
    wire = box(WHOLE.left - 2000, SPOT_Y, WHOLE.right + 2000, SPOT_Y + 300)
    path, _, _ = drawn(tmp_path, WHOLE, [("met3.drawing", wire)])
    assert capm_failures(path) == [
        "capm (-2, -4) um to (5, 14) um: met3 (-4, 5) um to (7, 5.3) um passes under it and is not its bottom plate"]


def test_capm_without_a_bottom_plate_fails(tmp_path):
    canvas = Canvas("capm_case")
    canvas.add("capm.drawing", WHOLE)
    path = tmp_path / "capm_case.gds"
    canvas.write(path)
    assert capm_failures(path) == ["capm (-2, -4) um to (5, 14) um: no single met3 shape covers it as its bottom plate"]


# what has nothing to check, and what cannot be read

def test_layout_without_capm_passes(tmp_path):
    canvas = Canvas("capm_case")
    resistor_array(canvas, 350, 10000, 4, 0, 0, PITCH)
    path = tmp_path / "capm_case.gds"
    canvas.write(path)
    assert capm_failures(path) == []
    assert capm_report(path, "capm_case") == (["pass  capm_case capm.10: no capm in the layout, nothing to check"], True)


def test_missing_layout_fails(tmp_path):
    path = tmp_path / "absent.gds"
    assert capm_failures(path) == [f"layout not found: {path}"]
    lines, passed = capm_report(path)
    assert not passed and lines[0].startswith("FAIL  absent layout not found")


def test_garbled_layouts_fail(tmp_path):
    failures = capm_failures(CASES / "capm_garbled_gds.txt")
    assert len(failures) == 1 and "not a layout KLayout can read" in failures[0]

    path, _, _ = drawn(tmp_path, WHOLE)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    failures = capm_failures(cut)
    assert len(failures) == 1 and "not a layout KLayout can read" in failures[0]


def test_cell_not_in_the_layout_fails(tmp_path):
    path, _, _ = drawn(tmp_path, WHOLE)
    assert capm_failures(path, "mim_over_resistor") == [f"{path}: holds no cell named mim_over_resistor"]
