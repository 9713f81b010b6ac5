"""The routing track grid: nodes, the drawn shapes that block them, and the wires drawn on them."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import rules as R
from .canvas import Canvas, LayoutError, box, centred
from .router import Pin
from .vias import via_stack

# a wire is as wide as a via's met1 pad across it, so pads and runs merge
WIRE = R.VIA + 2 * R.MET1_ENCLOSE_VIA
VIA_REACH = R.VIA // 2 + R.MET1_ENCLOSE_VIA_END
# the least room between a pad and a ring or another block's routing area
PAD_CLEARANCE = WIRE // 2 + R.MET1_SPACE


@dataclass
class Drawing:
    """What drawing a block leaves for routing: met1 shapes by net, pins, and its routing area."""

    fixed: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    area: kdb.Box | None = None
    parts: object = None
    # boxes whose edge no met1 wire may cross
    keep_out: list = field(default_factory=list)

    def pin(self, net: str, pin: Pin):
        self.pins.setdefault(net, []).append(pin)


def footprint(layer: str, x: int, y: int) -> kdb.Box:
    """Largest metal that a wire or via pad can put on a node."""
    if layer == "met1":
        return centred(x, y, 2 * VIA_REACH, WIRE)
    return centred(x, y, WIRE, 2 * VIA_REACH)


class Grid:
    def __init__(self, x0: int, y0: int, pitch: int, nx: int, ny: int):
        self.x0, self.y0, self.pitch, self.nx, self.ny = x0, y0, pitch, nx, ny

    def x(self, ix: int) -> int:
        return self.x0 + ix * self.pitch

    def y(self, iy: int) -> int:
        return self.y0 + iy * self.pitch


def block_nodes(grid: Grid, fixed: dict[str, list[tuple[str, kdb.Box]]]) -> dict:
    """Owner of every node that a drawn shape touches or comes within spacing of.

    A node whose footprint overlaps a shape belongs to that shape's net. A node that only
    comes within spacing of a shape, or near shapes of two nets, is closed to every net,
    because a wire there would leave a gap narrower than the spacing rule.
    """
    if grid.pitch < 1:
        raise LayoutError(f"track pitch {grid.pitch} nm is not positive")
    blocked = {}
    space = {"met1": R.MET1_SPACE, "met2": R.MET2_SPACE}
    for layer in ("met1", "met2"):
        # the footprint is one box moved onto each node, so its reach is read once at the origin
        area = footprint(layer, 0, 0)
        halo = area.enlarged(space[layer], space[layer])
        touching, near = {}, {}
        for net, shape in fixed.get(layer, []):
            if shape.empty():
                continue
            for reach, seen in ((area, touching), (halo, near)):
                columns = node_span(shape.left, shape.right, grid.x0, grid.pitch, grid.nx, reach.left, reach.right)
                rows = node_span(shape.bottom, shape.top, grid.y0, grid.pitch, grid.ny, reach.bottom, reach.top)
                for ix in columns:
                    for iy in rows:
                        seen.setdefault((ix, iy), set()).add(net)

        # same key order as a scan over ix, then iy
        for ix, iy in sorted(near):
            nets = touching.get((ix, iy), set())
            blocked[(layer, ix, iy)] = next(iter(nets)) if len(nets) == 1 and near[(ix, iy)] == nets else None
    return blocked


def keep_off_edges(grid: Grid, blocked: dict, boxes: list[kdb.Box]):
    """Close every free met1 node whose metal, with its spacing, would cross the edge of one of the boxes.

    Those are the nodes whose halo overlaps a box without lying wholly inside it.
    """
    halo = footprint("met1", 0, 0).enlarged(R.MET1_SPACE, R.MET1_SPACE)
    for area in boxes:
        columns = node_span(area.left, area.right, grid.x0, grid.pitch, grid.nx, halo.left, halo.right)
        rows = node_span(area.bottom, area.top, grid.y0, grid.pitch, grid.ny, halo.bottom, halo.top)
        for ix in columns:
            for iy in rows:
                x, y = grid.x(ix), grid.y(iy)
                inside = (x + halo.left >= area.left and x + halo.right <= area.right
                          and y + halo.bottom >= area.bottom and y + halo.top <= area.top)
                if not inside:
                    blocked.setdefault(("met1", ix, iy), None)


def node_span(low: int, high: int, origin: int, pitch: int, count: int, start: int, stop: int) -> range:
    """Nodes on one axis whose box [node + start, node + stop] overlaps the span low to high.

    The overlap is klayout's strict one, so a box that only touches the span is left out.
    """
    first = max(0, (low - stop - origin) // pitch + 1)
    last = min(count - 1, (high - start - origin - 1) // pitch)
    return range(first, last + 1)


def draw_wires(canvas: Canvas, grid: Grid, wires):
    for wire in wires:
        (ix0, iy0), (ix1, iy1) = wire.start, wire.end
        x0, y0, x1, y1 = grid.x(ix0), grid.y(iy0), grid.x(ix1), grid.y(iy1)
        if wire.layer == "via":
            via_stack(canvas, x0, y0, "met1", "met2")
        elif wire.layer == "met1":
            canvas.add("met1.drawing", box(min(x0, x1) - VIA_REACH, y0 - WIRE // 2, max(x0, x1) + VIA_REACH, y0 + WIRE // 2))
        else:
            canvas.add("met2.drawing", box(x0 - WIRE // 2, min(y0, y1) - VIA_REACH, x0 + WIRE // 2, max(y0, y1) + VIA_REACH))
