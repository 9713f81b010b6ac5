from types import SimpleNamespace

import klayout.db as kdb
import pytest

from conftest import CELLS
from ellnoisesizer.layout import cells, packing
from ellnoisesizer.layout.canvas import LayoutError
from ellnoisesizer.layout.placement import FloorplanError, load_floorplan, load_sizes, parse_floorplan
from ellnoisesizer.layout.rings import RING_WIDTH

PITCH = 460
NEURON = CELLS / "lif_neuron" / "floorplan.toml"


def block(name: str, width: int, height: int, diffusion: bool = True) -> packing.Item:
    """A block of the given routing area; one with units stands for a transistor group."""
    fields = {"name": name, "device": "nfet_01v8"}
    if diffusion:
        fields["units"] = []
    return packing.Item(SimpleNamespace(**fields), kdb.Box(0, 0, width, height))


def boxes(spots) -> dict[str, kdb.Box]:
    return {spot.item.name: spot.area for spot in spots}


# one band

def test_band_puts_each_block_lowest_then_leftmost():
    tall, wide, small = block("tall", 2 * PITCH, 4 * PITCH), block("wide", 4 * PITCH, PITCH), block("small", PITCH, PITCH)
    spots, left = packing.grid_band([tall, wide, small], 6 * PITCH, PITCH, 0, 0, 100)
    placed = boxes(spots)
    assert not left
    assert placed["tall"].left == 0 and placed["tall"].bottom == 0
    assert placed["wide"].left == 2 * PITCH and placed["wide"].bottom == 0
    # the small block takes the hole beside the tall one over the wide one
    assert placed["small"].left == 2 * PITCH and placed["small"].bottom == PITCH


def test_band_keeps_the_gap_on_every_side():
    first, second = block("first", 2 * PITCH, PITCH), block("second", 2 * PITCH, PITCH)
    for gap in (0, 1, 2):
        placed = boxes(packing.grid_band([first, second], 20 * PITCH, PITCH, gap, 0, 100)[0])
        assert placed["second"].left - placed["first"].right == gap * PITCH


def test_band_limits_only_blocks_with_diffusion():
    # a 4-track block ends at track 4: it fits under highest = 4 and not under 3
    device, capacitor = block("device", PITCH, 4 * PITCH), block("capacitor", PITCH, 4 * PITCH, diffusion=False)
    assert [item.name for item in packing.grid_band([device], PITCH, PITCH, 0, 0, 4)[1]] == []
    assert [item.name for item in packing.grid_band([device], PITCH, PITCH, 0, 0, 3)[1]] == ["device"]
    assert packing.grid_band([capacitor], PITCH, PITCH, 0, 0, 3)[1] == []


def test_block_off_the_track_grid_keeps_its_remainder():
    # an area from -100 nm stands 360 nm into its first track, so 1000 nm take three tracks
    item = packing.Item(SimpleNamespace(name="offset", device="nfet_01v8", units=[]), kdb.Box(-100, -100, 900, 900))
    spot = packing.grid_band([item], 10 * PITCH, PITCH, 0, 0, 100)[0][0]
    assert spot.area.left >= 0 and spot.area.bottom >= 0
    assert spot.area.left % PITCH == PITCH - 100


# bands and their bars

def test_fill_is_the_same_in_either_order():
    items = [block(f"b{index}", (index + 1) * PITCH, (5 - index) * PITCH) for index in range(5)]
    forward = packing.grid_fill(items, 8 * PITCH, PITCH, 1, 0, ("p", "vss"), 1)
    backward = packing.grid_fill(list(reversed(items)), 8 * PITCH, PITCH, 1, 0, ("p", "vss"), 1)
    assert boxes(forward[0]) == boxes(backward[0])


def test_fill_adds_a_bar_when_a_band_is_full():
    # ten blocks of 10 um do not fit one band of the reach, so a bar goes over the first band
    items = [block(f"b{index}", 10 * PITCH, 10_000) for index in range(10)]
    spots, top, bars = packing.grid_fill(items, 10 * PITCH, PITCH, 0, 0, ("p", "vss"), 1)
    assert bars
    taps = [-RING_WIDTH // 2] + [bar.bottom + RING_WIDTH // 2 for bar in bars] + [top + PITCH + RING_WIDTH]
    for spot in spots:
        assert packing.reached(spot, taps), spot.item.name
        assert not any(bar.bottom < spot.area.top and spot.area.bottom < bar.bottom + RING_WIDTH for bar in bars)


def test_fill_refuses_a_block_taller_than_a_band():
    with pytest.raises(LayoutError, match="giant: no place within the latch-up reach"):
        packing.grid_fill([block("giant", PITCH, 40_000)], 10 * PITCH, PITCH, 0, 0, ("p", "vss"), 1)


@pytest.mark.parametrize("bottom, top, reached", [(0, 14_000, True), (0, 14_001, False), (-14_001, 0, False)])
def test_reach_just_past_the_limit(bottom, top, reached):
    spot = packing.Spot(block("b", PITCH, top - bottom), 0, 0, PITCH)
    spot.item.area = kdb.Box(0, bottom, PITCH, top)
    assert packing.reached(spot, [0]) is reached
    # a capacitor or a resistor has no diffusion and is never out of reach
    spot.item.block = SimpleNamespace(name="c", device="cap_mim_m3_1")
    assert packing.reached(spot, [0])


def test_reach_takes_the_nearer_of_two_taps_in_either_order():
    spot = packing.Spot(block("b", PITCH, 20_000), 0, 0, PITCH)
    assert packing.reached(spot, [-100, 20_100]) and packing.reached(spot, [20_100, -100])
    assert not packing.reached(spot, [-100]) and not packing.reached(spot, [20_100])


# the neuron as packed

def neuron_plan():
    floorplan = load_floorplan(NEURON)
    return cells.place(floorplan, round(floorplan.track_pitch_um * 1000), {}), floorplan


def test_neuron_regions_and_roof():
    plan, floorplan = neuron_plan()
    assert plan.packer == "grid"
    roof = [bar for bar in plan.bars if bar.roof]
    assert len(roof) == 1 and roof[0].kind == "p" and roof[0].net == "vss"
    well = plan.rings[0].inner
    for spot in plan.rows[0]:
        assert spot.area.top <= roof[0].bottom
    for spot in plan.rows[1]:
        assert well.contains(spot.area.p1) and well.contains(spot.area.p2)
        assert packing.polarity(spot.item.block) == "p"
    assert {spot.item.name for spot in plan.rows[1]} >= {"timer", "xsyn_mirror"}


def test_neuron_blocks_do_not_overlap():
    plan, _ = neuron_plan()
    areas = [(spot.item.name, spot.area) for spot in plan.spots]
    for index, (name, area) in enumerate(areas):
        for other, second in areas[index + 1:]:
            assert not area.overlaps(second), (name, other)


# the packer and the capacitor over the well in the floorplan

def test_packer_refused_when_garbled():
    text = NEURON.read_text().replace('packer = "grid"', 'packer = "skyline"')
    with pytest.raises(FloorplanError, match='packer must be "rows" or "grid"'):
        parse_floorplan(text, "neuron", load_sizes(CELLS / "lif_neuron"), CELLS / "lif_neuron")


@pytest.mark.parametrize("old, new, says", [
    ("well = true", "well = 1", "well must be true or false"),
    ('over = "xbias_r"', 'over = "xbias_r"\nwell = true', "stands in the p region"),
])
def test_capacitor_over_the_well_refused(old, new, says):
    text = NEURON.read_text()
    assert old in text
    with pytest.raises(FloorplanError, match=says):
        parse_floorplan(text.replace(old, new), "neuron", load_sizes(CELLS / "lif_neuron"), CELLS / "lif_neuron")


def test_lone_capacitor_needs_regions():
    text = (CELLS / "mim_sampler" / "floorplan.toml").read_text()
    text = text.replace("[regions]\n", "").replace("split = [4, 4]\n", "").replace('over = "r"\n', "")
    with pytest.raises(FloorplanError, match="only a cell drawn in regions allows"):
        parse_floorplan(text, "sampler", load_sizes(CELLS / "mim_sampler"))


def test_capacitor_alone_in_its_region():
    floorplan = load_floorplan(NEURON)
    membrane, timer = floorplan.capacitors
    resistor = next(part for block in floorplan.resistors for part in block.sub_arrays()
                    if cells.capacitor_of(floorplan, part) is membrane)
    assert cells.capacitor_alone(floorplan, resistor) and cells.capacitor_alone(floorplan, timer)
    # both in the p region: neither is alone
    timer.well = False
    assert not cells.capacitor_alone(floorplan, timer)
    # the MIM sampler has its pins on met3
    sampler = load_floorplan(CELLS / "mim_sampler" / "floorplan.toml")
    assert not any(cells.capacitor_alone(sampler, part) for part in cells.blocks(sampler))


# the rows packer's n region, tapped by both sides of its ring

def pfet(name: str, width: int, height: int) -> packing.Item:
    return packing.Item(SimpleNamespace(name=name, device="pfet_01v8", units=[]), kdb.Box(0, 0, width, height))


@pytest.mark.parametrize("rows, barred", [(2, False), (4, True)])
def test_n_region_bar_only_past_twice_the_reach(rows, barred):
    # rows of 8 um in a region 40 um wide: two rows lie within 14 um of one of the ring's sides, four do not
    floorplan = SimpleNamespace(supply="vdd", ground="vss", regions={"width": 40.0})
    items = [pfet(f"p{index}", 39_000, 8_000) for index in range(rows)]
    plan = packing.regions(floorplan, items + [block("n", 39_000, 2_000)], PITCH, width=40_000)
    assert any(bar.kind == "n" for bar in plan.bars) is barred


def test_lone_capacitor_margin():
    floorplan = load_floorplan(NEURON)
    timer = floorplan.capacitors[1]
    from ellnoisesizer.layout.canvas import Canvas
    from ellnoisesizer.layout import rules as R
    tight = cells.draw_block(Canvas("a", "sky130"), timer, PITCH, 0, 0, None, True).area
    full = cells.draw_block(Canvas("b", "sky130"), timer, PITCH, 0, 0, None, False).area
    # above and below the capm: the bottom plate's enclosure and a track, or capm.11's distance and a track
    assert tight.height() == timer.length_nm + 2 * (R.MET3_ENCLOSE_CAPM + PITCH)
    assert full.height() == timer.length_nm + 2 * (R.CAPM_MET3_SPACE + PITCH)
