"""Closed tap rings, which are also the only substrate and well taps."""

from dataclasses import dataclass

import klayout.db as kdb

from . import rules as R
from .canvas import Canvas, LayoutError, box, centred, cut_positions

# one column of licons with their tap enclosure on both sides
RING_WIDTH = R.LICON + 2 * R.TAP_ENCLOSE_LICON
# chosen with room to spare over the 270 nm tap spacing to a neighbouring group's ring
RING_GAP = 400
NWELL_GAP = R.NWELL_ENCLOSE_NTAP + R.NWELL_PTAP_SPACE


@dataclass
class Ring:
    kind: str
    net: str
    outer: kdb.Box
    inner: kdb.Box
    metal: kdb.Region
    sides: list


def guard_ring(canvas: Canvas, kind: str, net: str, inner: kdb.Box, width: int = RING_WIDTH) -> Ring:
    """A closed tap ring around 'inner': tap, implant, licons, li1 and met1 on all four sides.

    kind 'n' is n+ tap in the n-well, kind 'p' is p+ tap in the substrate.
    """
    if kind not in ("n", "p"):
        raise LayoutError(f"ring kind must be 'n' or 'p', not '{kind}'")
    if width < R.LICON + 2 * R.TAP_ENCLOSE_LICON:
        raise LayoutError(f"ring width {width} nm is too narrow for its contacts")
    outer = inner.enlarged(width, width)
    sides = [
        box(outer.left, outer.bottom, outer.right, inner.bottom),
        box(outer.left, inner.top, outer.right, outer.top),
        box(outer.left, inner.bottom, inner.left, inner.top),
        box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    ring = kdb.Region(outer) - kdb.Region(inner)
    for shape in ring.each():
        canvas.cell.shapes(canvas.index("tap.drawing")).insert(shape)
        canvas.cell.shapes(canvas.index("li1.drawing")).insert(shape)
    implant = "nsdm.drawing" if kind == "n" else "psdm.drawing"
    implant_ring = kdb.Region(outer.enlarged(R.IMPLANT_ENCLOSE_DIFF, R.IMPLANT_ENCLOSE_DIFF)) - kdb.Region(
        inner.enlarged(-R.IMPLANT_ENCLOSE_DIFF, -R.IMPLANT_ENCLOSE_DIFF))
    for shape in implant_ring.each():
        canvas.cell.shapes(canvas.index(implant)).insert(shape)

    middle = width // 2
    for index, side in enumerate(sides):
        if index < 2:
            y = side.bottom + middle
            for x in cut_positions(side.left, side.right, R.LICON, R.LICON_SPACE, R.TAP_ENCLOSE_LICON):
                canvas.add("licon1.drawing", centred(x, y, R.LICON, R.LICON))
            for x in cut_positions(side.left, side.right, R.MCON, R.MCON_SPACE, R.TAP_ENCLOSE_LICON):
                canvas.add("mcon.drawing", centred(x, y, R.MCON, R.MCON))
        else:
            x = side.left + middle
            for y in cut_positions(side.bottom, side.top, R.LICON, R.LICON_SPACE, R.TAP_ENCLOSE_LICON):
                canvas.add("licon1.drawing", centred(x, y, R.LICON, R.LICON))
            for y in cut_positions(side.bottom, side.top, R.MCON, R.MCON_SPACE, R.TAP_ENCLOSE_LICON):
                canvas.add("mcon.drawing", centred(x, y, R.MCON, R.MCON))
    for shape in ring.each():
        canvas.cell.shapes(canvas.index("met1.drawing")).insert(shape)
    return Ring(kind, net, outer, inner, ring, sides)


def ring_gap(kind: str) -> int:
    """Clearance outside a ring: an n ring's well and its spacing to p tap, or a plain gap."""
    return NWELL_GAP if kind == "n" else RING_GAP


def ring_thickness(specs: list[dict]) -> int:
    """Distance from a routing area to the outside of its last ring, gap included."""
    return sum(RING_WIDTH + ring_gap(spec["kind"]) for spec in specs)


def draw_rings(canvas: Canvas, specs: list[dict], inner: kdb.Box) -> tuple[list[Ring], list, kdb.Box]:
    """Rings around a box, inner first, with the n-well of each n ring; their met1 sides and the outer clearance."""
    rings, fixed = [], []
    current = inner
    for spec in specs:
        ring = guard_ring(canvas, spec["kind"], spec["net"], current, RING_WIDTH)
        rings.append(ring)
        fixed.extend(("met1", ring.net, side) for side in ring.sides)
        if spec["kind"] == "n":
            canvas.add("nwell.drawing", ring.outer.enlarged(R.NWELL_ENCLOSE_NTAP, R.NWELL_ENCLOSE_NTAP))
        current = ring.outer.enlarged(ring_gap(spec["kind"]), ring_gap(spec["kind"]))
    return rings, fixed, current


def tap_bar(canvas: Canvas, kind: str, net: str, area: kdb.Box, reach: int = RING_GAP) -> Ring:
    """A straight tap strip with its implant, licons, li1 and met1, as one side of a ring.

    Its implant runs on by 'reach' at both ends, into the implant of the ring that the strip
    stops short of, because the gap between the two would break the implant spacing.
    """
    implant = "nsdm.drawing" if kind == "n" else "psdm.drawing"
    for name in ("tap.drawing", "li1.drawing", "met1.drawing"):
        canvas.add(name, area)
    canvas.add(implant, area.enlarged(reach, R.IMPLANT_ENCLOSE_DIFF))
    y = area.center().y
    for x in cut_positions(area.left, area.right, R.LICON, R.LICON_SPACE, R.TAP_ENCLOSE_LICON):
        canvas.add("licon1.drawing", centred(x, y, R.LICON, R.LICON))
    for x in cut_positions(area.left, area.right, R.MCON, R.MCON_SPACE, R.TAP_ENCLOSE_LICON):
        canvas.add("mcon.drawing", centred(x, y, R.MCON, R.MCON))
    return Ring(kind, net, area, area, kdb.Region(area), [area])
