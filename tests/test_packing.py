from types import SimpleNamespace

import klayout.db as kdb
import pytest

from conftest import CELLS
from ellnoisesizer.layout import cells, packing
from ellnoisesizer.layout.placement import load_floorplan, load_sizes, parse_floorplan
from ellnoisesizer.layout.rings import RING_WIDTH

PITCH = 460
COMPARATOR = CELLS / "spike_comparator" / "floorplan.toml"
BIAS = CELLS / "beta_bias" / "floorplan.toml"


def item(name: str, width: int, height: int) -> packing.Item:
    return packing.Item(SimpleNamespace(name=name, device="nfet_01v8"), kdb.Box(0, 0, width, height))


def names(rows) -> list[list[str]]:
    return [[member.name for member in row] for row in rows]


# rows by height

def test_shelves_put_the_tallest_first_in_either_order():
    tall, short, middle = item("tall", 4000, 9000), item("short", 4000, 2000), item("middle", 4000, 5000)
    for order in ([tall, short, middle], [short, middle, tall]):
        assert names(packing.shelves(order, 9000, PITCH)) == [["tall", "middle"], ["short"]]


def test_shelves_keep_to_the_width():
    first, second = item("first", 4000, 2000), item("second", 4000, 2000)
    # one pitch between neighbours: 8460 nm fits, 8459 nm does not
    assert names(packing.shelves([first, second], 4000 + 4000 + PITCH, PITCH)) == [["first", "second"]]
    assert names(packing.shelves([first, second], 4000 + 4000 + PITCH - 1, PITCH)) == [["first"], ["second"]]


def test_shelves_give_a_wider_item_a_row_of_its_own():
    wide, small = item("wide", 20000, 2000), item("small", 2000, 2000)
    assert names(packing.shelves([small, wide], 10000, PITCH)) == [["wide"], ["small"]]


def test_stack_puts_each_row_above_the_last_with_its_channel():
    rows = [[item("lower", 4000, 2000)], [item("upper", 4000, 3000)]]
    placed, top, bars = packing.stack(rows, PITCH, 0, 0, [2, 1])
    lower, upper = placed[0][0].area, placed[1][0].area
    assert upper.bottom - lower.top >= 2 * PITCH
    assert top == upper.top and not bars


def test_stack_adds_a_tap_bar_only_past_the_reach():
    # each row 5 um tall with one track above it: the third row's top lies past 14 um from the ring
    rows = [[item(f"row{index}", 4000, 5000)] for index in range(4)]
    placed, _, bars = packing.stack(rows, PITCH, 0, 0, [1] * 4, ("p", "vss"))
    assert len(bars) >= 1
    taps = [-RING_WIDTH // 2] + [bar.bottom + RING_WIDTH // 2 for bar in bars]
    for row in placed:
        for spot in row:
            below = max(tap for tap in taps if tap < spot.area.bottom)
            assert spot.area.top - below <= packing.TAP_REACH
    _, _, none = packing.stack(rows, PITCH, 0, 0, [1] * 4)
    assert not none


# regions on the drawn cells

@pytest.mark.parametrize("path", [COMPARATOR, BIAS], ids=["comparator", "bias"])
def test_pfets_stand_in_one_well_above_the_rest(path):
    floorplan = load_floorplan(path)
    canvas, record = cells.build(floorplan)
    devices = {group.name: group.device for group in floorplan.groups}
    pfets = [unit for unit in record["units"] if devices[unit["group"]].startswith("p")]
    others = [unit for unit in record["units"] if not devices[unit["group"]].startswith("p")]
    assert pfets and others
    assert min(unit["y_um"] for unit in pfets) > max(unit["y_um"] for unit in others)

    # one n-well, and every pfet gate in it
    wells = canvas.region("nwell.drawing").merged()
    assert wells.count() == 1
    for unit in pfets:
        point = kdb.Point(round(unit["x_um"] * 1000), round(unit["y_um"] * 1000))
        assert wells.bbox().contains(point)
    placed = [name for row in record["regions"]["rows"] for name in row]
    assert sorted(placed) == sorted(group.name for group in floorplan.groups + floorplan.resistors)


def test_packer_picks_the_least_outline():
    floorplan = load_floorplan(COMPARATOR)
    scratch = cells.Canvas("scratch")
    items = [packing.Item(block, cells.draw_block(scratch, block, PITCH, 0).area)
             for block in floorplan.groups + floorplan.resistors]
    chosen = packing.choose_width(floorplan, items, PITCH)
    best = packing.outline(packing.regions(floorplan, items, PITCH, width=chosen))
    widest = sum(member.area.width() + PITCH for member in items)
    for width in (max(member.area.width() for member in items), widest):
        other = packing.outline(packing.regions(floorplan, items, PITCH, width=width))
        assert best.area() <= other.area()


def test_bias_rows_lie_within_the_tap_reach():
    floorplan = load_floorplan(BIAS)
    plan = cells.place(floorplan, PITCH, {})
    assert plan.bars, "the bias region is wider than twice the reach"
    devices = {group.name: group.device for group in floorplan.groups}
    taps = [plan.rings[-1].inner.bottom - RING_WIDTH // 2]
    taps += [bar.area.center().y for bar in plan.bars if bar.kind == "p"]
    for spot in plan.spots:
        if devices.get(spot.item.name, "").startswith("n"):
            below = max(tap for tap in taps if tap < spot.area.bottom)
            assert spot.area.top - below <= packing.TAP_REACH, spot.item.name


def test_bias_draws_at_a_width_that_puts_its_ring_centre_off_the_grid():
    # at 44 um the outer ring is an odd number of nm wide, and its label once fell between grid points
    text = BIAS.read_text().replace("[regions]\n", "[regions]\nwidth = 44.0\n", 1)
    floorplan = parse_floorplan(text, "bias", load_sizes(BIAS.parent))
    canvas, _ = cells.build(floorplan)
    labels = [shape for shape in canvas.cell.shapes(canvas.index("met1.pin")).each()]
    assert labels and all(shape.box.left % 5 == 0 for shape in labels)
