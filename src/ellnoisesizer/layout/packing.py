"""Where each block of a cell stands: in tiers with rings of its own, or packed in rows inside two regions."""

from dataclasses import dataclass, field

import klayout.db as kdb

from ..kit import DEVICES
from .canvas import LayoutError
from .rings import RING_GAP, RING_WIDTH, ring_gap, ring_thickness

# widths tried by the packer: a track at a time above the widest item, then even steps up to one row
FINE_TRIES = 100
COARSE_TRIES = 64
# LU.2 and LU.3 want every diffusion within 15 um of a tap's licon, less a margin for Magic's
# growth in 0.84 um steps
TAP_REACH = 14_000
# free tracks around every block of a region packed on the track grid, before any net has failed
GRID_GAP = 0


@dataclass
class Item:
    """A group or resistor with its routing area as drawn at track column 0 and track row 0."""

    block: object
    area: kdb.Box

    @property
    def name(self) -> str:
        return self.block.name


@dataclass
class Spot:
    item: Item
    column: int
    base_row: int
    pitch: int

    @property
    def area(self) -> kdb.Box:
        return self.item.area.moved(self.column * self.pitch, self.base_row * self.pitch)


@dataclass
class RingPlan:
    specs: list[dict]
    inner: kdb.Box


@dataclass
class Bar:
    """A tap strip across a region, for the latch-up reach of the rows above and below it."""

    kind: str
    net: str
    bottom: int
    area: kdb.Box | None = None
    # the bar under the n ring that taps the top of the nfet region
    roof: bool = False


@dataclass
class Plan:
    """Blocks at their tracks, rings to draw around boxes in order, and the track row of the signal pins.

    top_row is None when the pins go on the row over the last ring's top side.
    """

    spots: list[Spot] = field(default_factory=list)
    rings: list[RingPlan] = field(default_factory=list)
    top_row: int | None = None
    rows: list[list[Spot]] = field(default_factory=list)
    width: int = 0
    bars: list[Bar] = field(default_factory=list)
    packer: str = "rows"


def up(value: int, pitch: int) -> int:
    return -(-value // pitch)


def channel_nets(floorplan) -> int:
    """Signal nets that join two or more blocks; ring nets join through the gaps between rings."""
    blocks = floorplan.groups + floorplan.resistors
    ring_nets = {ring["net"] for block in blocks for ring in block.rings}
    groups_of = {}
    for group in floorplan.groups:
        for unit in group.units:
            for net in (unit.gate, unit.drain, unit.source):
                groups_of.setdefault(net, set()).add(group.name)
    for resistor in floorplan.resistors:
        for net in resistor.ends:
            groups_of.setdefault(net, set()).add(resistor.name)
    return sum(1 for net, groups in groups_of.items() if len(groups) > 1 and net not in ring_nets)


def tiers(floorplan, items: list[Item], pitch: int) -> Plan:
    """Blocks side by side in one or two tiers, each in its own rings, with one channel track a shared net."""
    channel = channel_nets(floorplan)
    plan = Plan()
    outer = None
    for tier in sorted({item.block.tier for item in items}):
        members = [item for item in items if item.block.tier == tier]
        base_row = 0
        if outer is not None:
            # the upper tier's lowest ring clears the channel above the lower tier
            drop = min(item.area.bottom - ring_thickness(item.block.rings) for item in members)
            base_row = up(outer.top + channel * pitch - drop, pitch)
        right = 0
        for item in members:
            thickness = ring_thickness(item.block.rings)
            column = up(right - item.area.left + thickness, pitch)
            spot = Spot(item, column, base_row, pitch)
            plan.spots.append(spot)
            plan.rings.append(RingPlan(item.block.rings, spot.area))
            extent = spot.area.enlarged(thickness, thickness)
            right = extent.right
            outer = extent if outer is None else outer + extent

    if len(items) == 1:
        plan.top_row = None
    elif len({item.block.tier for item in items}) == 1:
        plan.top_row = up(outer.top, pitch) + channel
    else:
        plan.top_row = up(outer.top, pitch)
    return plan


def polarity(block) -> str:
    """'p' for a pfet group or a capacitor over the well, which stand in the n-well region, and 'n' for the rest."""
    if getattr(block, "well", False):
        return "p"
    return DEVICES[block.device].polarity if block.device in DEVICES else "n"


def shelves(items: list[Item], width: int, pitch: int) -> list[list[Item]]:
    """Items in rows by height, tallest first, each row filled first-fit up to the width.

    An item wider than the width takes a row of its own.
    """
    order = sorted(items, key=lambda item: (-item.area.height(), -item.area.width(), item.name))
    rows, used = [], []
    for item in order:
        for index, row in enumerate(rows):
            if used[index] + item.area.width() + pitch <= width:
                row.append(item)
                used[index] += item.area.width() + pitch
                break
        else:
            rows.append([item])
            used.append(item.area.width())
    return rows


def stack(rows: list[list[Item]], pitch: int, x: int, y: int, channels: list[int],
          bar: tuple[str, str] | None = None) -> tuple[list[list[Spot]], int, list[Bar]]:
    """Rows placed upward from y with the given channel tracks above each row; the top of the last row.

    With a bar kind and net, a tap strip goes in below every row whose top would lie beyond the
    latch-up reach of the last tap, the region's ring side counting as the first.
    """
    placed, top, bars = [], y, []
    tap = y - RING_WIDTH // 2
    for index, row in enumerate(rows):
        for attempt in (0, 1):
            spots, right = [], x
            for item in row:
                column = up(right - item.area.left, pitch)
                base_row = up(y - item.area.bottom, pitch)
                spot = Spot(item, column, base_row, pitch)
                spots.append(spot)
                right = spot.area.right
            if bar is None or attempt or index == 0 or max(spot.area.top for spot in spots) - tap <= TAP_REACH:
                break
            # the bar's centre line on a track, so that a track lies wholly on its metal
            centre = up(y + RING_GAP + RING_WIDTH // 2, pitch) * pitch
            bars.append(Bar(*bar, centre - RING_WIDTH // 2))
            tap = centre
            y = centre + RING_WIDTH // 2 + RING_GAP
        placed.append(spots)
        top = max(spot.area.top for spot in spots)
        y = top + channels[index] * pitch
    return placed, top, bars


def regions(floorplan, items: list[Item], pitch: int, channels: dict[int, int] | None = None,
            width: int | None = None) -> Plan:
    """Nfet groups and resistors in rows at the bottom, then the pfet groups in rows inside one n ring,
    all inside one p ring.

    channels gives the free tracks above each row, counted over both regions from the bottom (the
    entry for the last nfet row is the channel below the n ring); rows missing from it get one.
    """
    channels = channels or {}
    lower = [item for item in items if polarity(item.block) != "p"]
    upper = [item for item in items if polarity(item.block) == "p"]
    if width is None:
        width = choose_width(floorplan, items, pitch)
    if floorplan.regions.get("packer") == "grid":
        return grid_regions(floorplan, lower, upper, pitch, channels, width)
    plan = Plan(width=width)
    supply = [{"kind": "n", "net": floorplan.supply}]

    lower_rows, upper_rows = shelves(lower, width, pitch), shelves(upper, width, pitch)
    counts = [channels.get(index, 1) for index in range(len(lower_rows) + len(upper_rows))]
    # a region narrower than twice the reach is tapped enough by its ring's sides; a block wider
    # than the packing width widens its region
    wide = max([width] + [item.area.width() for item in items]) > 2 * TAP_REACH
    placed, top, bars = stack(lower_rows, pitch, 0, 0, counts[:len(lower_rows)],
                              ("p", floorplan.ground) if wide else None)
    plan.rows.extend(placed)
    upper_bars = []
    inner = None
    if upper_rows:
        # the n ring and its well clear the channel above the last nfet row
        y = top + counts[len(lower_rows) - 1] * pitch + ring_thickness(supply) if lower_rows else 0
        placed, top, upper_bars = stack(upper_rows, pitch, 0, y, counts[len(lower_rows):])
        # the n ring's bottom and top sides both tap the well, so a bar is needed only where the two
        # lie more than twice the reach apart
        if wide and top + counts[-1] * pitch - y + RING_WIDTH > 2 * TAP_REACH:
            placed, top, upper_bars = stack(upper_rows, pitch, 0, y, counts[len(lower_rows):],
                                            ("n", floorplan.supply))
        plan.rows.extend(placed)
        inner = union(spot.area for row in placed for spot in row)
        # the last row's channel runs under the ring's top side, where the port pins come down
        inner.top = top + counts[-1] * pitch
        plan.rings.append(RingPlan(supply, inner))
    close(plan, [spot for row in plan.rows[:len(lower_rows)] for spot in row], inner, top + counts[-1] * pitch,
          bars, upper_bars, floorplan)
    return plan


def close(plan: Plan, lower: list[Spot], inner: kdb.Box | None, top: int, bars: list[Bar], upper_bars: list[Bar],
          floorplan) -> kdb.Box:
    """The outer p ring around the nfet region and the n ring, and the bars across both; the outer ring's box.

    Without an n region the outer ring's top side runs over the channel that ends at top.
    """
    supply = [{"kind": "n", "net": floorplan.supply}]
    plan.spots = [spot for row in plan.rows for spot in row]
    outer = union([spot.area for spot in lower] +
                  ([inner.enlarged(ring_thickness(supply), ring_thickness(supply))] if inner else []))
    if inner is None:
        outer.top = top
    plan.rings.append(RingPlan([{"kind": "p", "net": floorplan.ground}], outer))
    plan.top_row = None

    # bars run across their region, a ring gap short of its ring at each end
    for bars_of, span in ((bars, outer), (upper_bars, inner)):
        for strip in bars_of:
            strip.area = kdb.Box(span.left + RING_GAP, strip.bottom, span.right - RING_GAP, strip.bottom + RING_WIDTH)
            plan.bars.append(strip)
    return outer


def grid_regions(floorplan, lower: list[Item], upper: list[Item], pitch: int, channels: dict,
                 width: int) -> Plan:
    """Both regions packed block by block on the track grid, each block at its lowest and then leftmost place.

    The nfet region is one row of the plan and the pfet region another, so channels 0 and 1 are the
    tracks under the n ring and under the top side of the outer ring. Every block keeps
    channels["grid"] free tracks (GRID_GAP at first) to its neighbours. A p bar under the n ring taps
    the top of the nfet region, so that region needs bars across it only when it is taller than
    twice the latch-up reach, and the pfet region, tapped by both sides of its ring, likewise.
    """
    gap = channels.get("grid", GRID_GAP)
    plan = Plan(width=width, packer="grid")
    supply = [{"kind": "n", "net": floorplan.supply}]

    spots, top, bars = [], 0, []
    if lower:
        spots, top, bars = grid_fill(lower, width, pitch, gap, 0, ("p", floorplan.ground), channels.get(0, 1))
        plan.rows.append(spots)
    inner, upper_bars = None, []
    if upper:
        y = 0
        if lower and upper:
            # the roof bar, then the n ring and its well
            centre = up(top + channels.get(0, 1) * pitch + RING_GAP + RING_WIDTH // 2, pitch) * pitch
            bars.append(Bar("p", floorplan.ground, centre - RING_WIDTH // 2, roof=True))
            y = centre + RING_WIDTH // 2 + ring_thickness(supply)
        upper_spots, upper_top, upper_bars = grid_fill(upper, width, pitch, gap, y, ("n", floorplan.supply),
                                                       channels.get(1, 1))
        plan.rows.append(upper_spots)
        inner = union(spot.area for spot in upper_spots)
        inner.top = upper_top + channels.get(1, 1) * pitch
        plan.rings.append(RingPlan(supply, inner))
    outer = close(plan, spots, inner, top + channels.get(0, 1) * pitch, bars, upper_bars, floorplan)

    # a block taller than a band can push the tap over it out of reach of the others
    centres = [strip.bottom + RING_WIDTH // 2 for strip in bars]
    lower_taps = [outer.bottom - RING_WIDTH // 2] + centres + ([] if upper else [outer.top + RING_WIDTH // 2])
    checks = [(spots, lower_taps)]
    if inner is not None:
        checks.append((plan.rows[-1], [inner.bottom - RING_WIDTH // 2, inner.top + RING_WIDTH // 2] +
                       [strip.bottom + RING_WIDTH // 2 for strip in upper_bars]))
    for region, taps in checks:
        for spot in region:
            if not reached(spot, taps):
                raise LayoutError(f"{spot.item.name}: its diffusion lies beyond the latch-up reach of every tap")
    return plan


def reached(spot: Spot, taps: list[int]) -> bool:
    """Whether every point of a block with diffusion lies within the reach of a tap above or below it."""
    if not hasattr(spot.item.block, "units"):
        return True
    area = spot.area
    heights = list(range(area.bottom, area.top, max(1, area.height() // 16))) + [area.top]
    return all(any(abs(y - tap) <= TAP_REACH for tap in taps) for y in heights)


def grid_fill(items: list[Item], width: int, pitch: int, gap: int, y: int, rail: tuple[str, str],
              channel: int) -> tuple[list[Spot], int, list[Bar]]:
    """One region's blocks in bands from y upward; the spots, the top and the bars between the bands.

    A band runs from one tap to the next, the first tap being the ring under the region and the
    last the tap over it (a bar or the ring's top side). A block with diffusion must lie within
    twice the reach of its band's lower tap, less the clearance to the tap above, so that every
    point of it is within the reach of one of the two. Blocks that no longer fit start a new band
    over a bar.
    """
    tap = y - RING_WIDTH // 2
    remaining = sorted(items, key=lambda item: (-item.area.height(), -item.area.width(), item.name))
    spots, bars = [], []
    while remaining:
        lowest = up(y, pitch)
        # the tap over the band lands on the next track up, so one track is kept in hand
        highest = (tap + 2 * TAP_REACH - RING_WIDTH // 2 - RING_GAP - (channel + 1) * pitch) // pitch
        placed, remaining = grid_band(remaining, width, pitch, gap, lowest, highest)
        if not placed:
            raise LayoutError(f"{remaining[0].name}: no place within the latch-up reach of a tap")
        spots.extend(placed)
        if remaining:
            top = max(spot.area.top for spot in placed)
            centre = up(top + channel * pitch + RING_GAP + RING_WIDTH // 2, pitch) * pitch
            bars.append(Bar(*rail, centre - RING_WIDTH // 2))
            tap = centre
            y = centre + RING_WIDTH // 2 + RING_GAP
    return spots, max(spot.area.top for spot in spots), bars


def grid_band(items: list[Item], width: int, pitch: int, gap: int, lowest: int,
              highest: int) -> tuple[list[Spot], list[Item]]:
    """Blocks in the given order, each at the lowest and then leftmost free place of the grid of tracks
    from track row lowest, keeping gap tracks to every other block; a block with diffusion must end
    by track row highest. Returns the spots and the blocks that did not fit."""
    columns = max([width // pitch] + [up(item.area.width(), pitch) + 1 for item in items])
    rows = sum(up(item.area.height(), pitch) + 1 + gap for item in items) + 1
    taken = [[False] * columns for _ in range(rows)]
    spots, left = [], []
    for item in items:
        # the routing area stands off the tracks by the remainder of its corner
        wide = up(item.area.left % pitch + item.area.width(), pitch)
        tall = up(item.area.bottom % pitch + item.area.height(), pitch)
        limit = highest - lowest - tall if hasattr(item.block, "units") else rows - tall
        place = next(((x, row) for row in range(0, limit + 1) for x in range(columns - wide + 1)
                      if not any(any(taken[index][max(0, x - gap):x + wide + gap])
                                 for index in range(max(0, row - gap), min(rows, row + tall + gap)))), None)
        if place is None:
            left.append(item)
            continue
        x, row = place
        for index in range(row, row + tall):
            taken[index][x:x + wide] = [True] * wide
        spots.append(Spot(item, x - item.area.left // pitch, lowest + row - item.area.bottom // pitch, pitch))
    return spots, left


def union(boxes) -> kdb.Box:
    total = kdb.Box()
    for area in boxes:
        total += area
    if total.empty():
        raise LayoutError("a region holds no block")
    return total


def outline(plan: Plan) -> kdb.Box:
    last = plan.rings[-1]
    return last.inner.enlarged(ring_thickness(last.specs) - ring_gap(last.specs[-1]["kind"]),
                               ring_thickness(last.specs) - ring_gap(last.specs[-1]["kind"]))


def choose_width(floorplan, items: list[Item], pitch: int) -> int:
    """The packing width that gives the least outline, the squarer and then the narrower on a tie."""
    least = max(item.area.width() for item in items)
    most = sum(item.area.width() + pitch for item in items)
    widths = {min(least + step * pitch, most) for step in range(FINE_TRIES)}
    widths |= {least + (most - least) * step // COARSE_TRIES for step in range(COARSE_TRIES + 1)}
    best = None
    for width in sorted(widths):
        drawn = outline(regions(floorplan, items, pitch, width=width))
        score = (drawn.width() * drawn.height(), abs(drawn.width() - drawn.height()), width)
        if best is None or score < best[0]:
            best = (score, width)
    return best[1]

