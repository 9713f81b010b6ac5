"""Device, contact, tap and ring generators drawn with klayout.db, in nm."""

from dataclasses import dataclass, field

import klayout.db as kdb

from ..errors import ToolError
from . import rules as R
from .layers import layer

DEVICES = {
    "nfet_01v8": {"polarity": "n", "marker": None},
    "pfet_01v8": {"polarity": "p", "marker": None},
    "nfet_01v8_lvt": {"polarity": "n", "marker": "lvtn.drawing"},
    "pfet_01v8_lvt": {"polarity": "p", "marker": "lvtn.drawing"},
}

STACK = ["li1", "met1", "met2", "met3"]

# landing pads of the via stack: li1 is taller than wide, met1 square for its area rule
LI_PAD_HEIGHT = 350
MET1_PAD = 290
MET3_PAD = 490

# a gate contact's licon centre lies this far above the diffusion, clear of diff and psdm
GATE_CONTACT_OFFSET = R.snap_up(max(R.POLY_LICON_DIFF_SPACE, 235)) + R.LICON // 2 + R.GRID


class LayoutError(ToolError):
    pass


def box(x0, y0, x1, y1) -> kdb.Box:
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(x, y, width, height) -> kdb.Box:
    return kdb.Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


class Canvas:
    """A top cell that shapes are drawn into by layer name."""

    def __init__(self, name: str, kit: str = "sky130"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.kit = kit
        self._indices = {}

    def index(self, name: str) -> int:
        if name not in self._indices:
            number, datatype = layer(name, self.kit)
            self._indices[name] = self.layout.layer(number, datatype)
        return self._indices[name]

    def add(self, name: str, shape: kdb.Box) -> kdb.Box:
        if shape.width() <= 0 or shape.height() <= 0:
            raise LayoutError(f"empty shape on {name}: {shape}")
        for value in (shape.left, shape.bottom, shape.right, shape.top):
            if value % R.GRID:
                raise LayoutError(f"shape on {name} is off the {R.GRID} nm grid: {shape}")
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def region(self, name: str) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.index(name)))

    def label(self, metal: str, text: str, area: kdb.Box):
        self.add(f"{metal}.pin", area)
        self.cell.shapes(self.index(f"{metal}.label")).insert(kdb.Text(text, area.center().x, area.center().y))

    def bounding_box(self) -> kdb.Box:
        return self.cell.bbox()

    def write(self, path: str):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)


def contact_count(length: int, cut: int, space: int, enclosure: int) -> int:
    return max(1, (length - 2 * enclosure + space) // (cut + space))


def cut_positions(start: int, stop: int, cut: int, space: int, enclosure: int) -> list[int]:
    """Centres of a row of cuts fitted between start and stop with the given end enclosure."""
    count = contact_count(stop - start, cut, space, enclosure)
    span = count * cut + (count - 1) * space
    first = R.snap_down(start + (stop - start - span) // 2)
    return [first + cut // 2 + index * (cut + space) for index in range(count)]


# via stack

def via_stack(canvas: Canvas, x: int, y: int, bottom: str, top: str):
    """Cuts and landing pads from li1 (or the layer under it) up to a metal, centred on (x, y).

    Each landing pad is drawn at the size that meets the enclosure, width and area rules,
    with the longer enclosure along x on met1 and met3 and along y on li1 and met2.
    """
    if bottom not in STACK or top not in STACK or STACK.index(top) <= STACK.index(bottom):
        raise LayoutError(f"no via stack from {bottom} to {top}")
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        if lower == "li1":
            canvas.add("li1.drawing", centred(x, y, R.LI_WIDTH, LI_PAD_HEIGHT))
            canvas.add("mcon.drawing", centred(x, y, R.MCON, R.MCON))
            canvas.add("met1.drawing", centred(x, y, MET1_PAD, MET1_PAD))
        elif lower == "met1":
            canvas.add("met1.drawing", centred(x, y, R.VIA + 2 * R.MET1_ENCLOSE_VIA_END, R.VIA + 2 * R.MET1_ENCLOSE_VIA))
            canvas.add("via.drawing", centred(x, y, R.VIA, R.VIA))
            canvas.add("met2.drawing", centred(x, y, R.VIA + 2 * R.MET2_ENCLOSE_VIA, R.VIA + 2 * R.MET2_ENCLOSE_VIA_END))
        elif lower == "met2":
            canvas.add("met2.drawing", centred(x, y, R.VIA2 + 2 * R.MET2_ENCLOSE_VIA2, R.VIA2 + 2 * R.MET2_ENCLOSE_VIA2_END))
            canvas.add("via2.drawing", centred(x, y, R.VIA2, R.VIA2))
            canvas.add("met3.drawing", centred(x, y, MET3_PAD, MET3_PAD))


def licon_column(canvas: Canvas, x: int, y0: int, y1: int, enclosure: int) -> list[int]:
    """A column of licons centred on x between y0 and y1, with li1 over them."""
    centres = cut_positions(y0, y1, R.LICON, R.LICON_SPACE, enclosure)
    for y in centres:
        canvas.add("licon1.drawing", centred(x, y, R.LICON, R.LICON))
    low = centres[0] - R.LICON // 2 - R.LI_ENCLOSE_LICON_END
    high = centres[-1] + R.LICON // 2 + R.LI_ENCLOSE_LICON_END
    canvas.add("li1.drawing", box(x - R.LI_WIDTH // 2, low, x + R.LI_WIDTH // 2, high))
    return centres


def licon_row(canvas: Canvas, y: int, x0: int, x1: int, enclosure: int) -> list[int]:
    centres = cut_positions(x0, x1, R.LICON, R.LICON_SPACE, enclosure)
    for x in centres:
        canvas.add("licon1.drawing", centred(x, y, R.LICON, R.LICON))
    return centres


# transistor rows

@dataclass
class Strip:
    """A source or drain diffusion between two gates, contacted by a licon column."""

    index: int
    x: int
    net: str


@dataclass
class Gate:
    index: int
    x0: int
    x1: int
    net: str
    unit: str
    contact_x: int = 0
    contact_y: int = 0


@dataclass
class MosRow:
    device: str
    width: int
    length: int
    strips: list[Strip] = field(default_factory=list)
    gates: list[Gate] = field(default_factory=list)
    diffusion: kdb.Box | None = None
    outline: kdb.Box | None = None


def strip_width(length: int, pitch: int) -> int:
    """Width of a source or drain strip such that the gate pitch is a whole number of tracks."""
    least = R.LICON + 2 * max(R.LICON_GATE_SPACE, R.DIFF_ENCLOSE_LICON_END)
    least = max(least, R.snap_up(2 * R.POLY_DIFF_SPACE))
    tracks = -(-(length + least) // pitch)
    contact_head = R.LICON + 2 * R.POLY_ENCLOSE_LICON_END
    if length < contact_head + pitch and tracks % 2:
        # a short gate takes its contact at its centre, which then has to fall on a track
        tracks += 1
    return tracks * pitch - length


def mos_row(canvas: Canvas, device: str, width: int, length: int, x0: int, y0: int,
            gate_nets: list[str], strip_nets: list[str], units: list[str], pitch: int) -> MosRow:
    """One row of gates over a shared diffusion, with every strip contacted on li1.

    Strip k lies at x0 + k * (length + strip) and gate k between strips k and k + 1,
    so the strips fall on a track grid of the given pitch that starts at x0.
    The diffusion spans y0 to y0 + width; gate contacts sit above it on a poly head.
    """
    if device not in DEVICES:
        raise LayoutError(f"unknown device '{device}'")
    if len(strip_nets) != len(gate_nets) + 1 or len(units) != len(gate_nets):
        raise LayoutError("a row needs one more strip than gates")
    if width < 420 or length < 150:
        raise LayoutError(f"{device} of W = {width} nm, L = {length} nm is below the drawn minimum")
    polarity = DEVICES[device]["polarity"]
    strip = strip_width(length, pitch)
    gate_pitch = length + strip
    row = MosRow(device, width, length)
    half = strip // 2

    left = x0 - half
    right = x0 + len(gate_nets) * gate_pitch + half
    row.diffusion = canvas.add("diff.drawing", box(left, y0, right, y0 + width))

    for index, net in enumerate(strip_nets):
        x = x0 + index * gate_pitch
        licon_column(canvas, x, y0, y0 + width, R.DIFF_ENCLOSE_LICON)
        row.strips.append(Strip(index, x, net))

    licon_y = y0 + width + GATE_CONTACT_OFFSET
    head_top = licon_y + R.LICON // 2 + R.POLY_ENCLOSE_LICON_END
    for index, (net, unit) in enumerate(zip(gate_nets, units)):
        gx0 = x0 + index * gate_pitch + half
        gx1 = gx0 + length
        canvas.add("poly.drawing", box(gx0, y0 - R.POLY_ENDCAP, gx1, head_top))
        row.gates.append(Gate(index, gx0, gx1, net, unit, 0, licon_y))

    implant = "psdm.drawing" if polarity == "p" else "nsdm.drawing"
    enclosure = R.IMPLANT_ENCLOSE_DIFF
    canvas.add(implant, box(left - enclosure, y0 - enclosure, right + enclosure, y0 + width + enclosure))
    marker = DEVICES[device]["marker"]
    if marker:
        canvas.add(marker, box(left - enclosure, y0 - R.POLY_ENDCAP - enclosure, right + enclosure, head_top + enclosure))
    row.outline = box(left, y0 - R.POLY_ENDCAP, right, head_top)
    return row


def gate_contact(canvas: Canvas, gate: Gate, x: int):
    """Poly contact on the head of a gate at x, up to met1."""
    y = gate.contact_y
    if x - R.LICON // 2 - R.POLY_ENCLOSE_LICON_END < gate.x0 or x + R.LICON // 2 + R.POLY_ENCLOSE_LICON_END > gate.x1:
        raise LayoutError(f"gate contact at x = {x} does not fit on gate {gate.index}")
    canvas.add("licon1.drawing", centred(x, y, R.LICON, R.LICON))
    npc = R.LICON + 2 * R.NPC_ENCLOSE_LICON
    canvas.add("npc.drawing", centred(x, y, max(npc, R.NPC_WIDTH), npc))
    canvas.add("li1.drawing", centred(x, y, R.LICON + 2 * R.LI_ENCLOSE_LICON_END, R.LICON + 2 * R.LI_ENCLOSE_LICON_END))
    via_stack(canvas, x, y, "li1", "met1")
    gate.contact_x = x


def strip_drop(canvas: Canvas, strip: Strip, y_top: int, y_pad: int):
    """li1 from a strip's contacts down to a met1 pad at y_pad."""
    canvas.add("li1.drawing", box(strip.x - R.LI_WIDTH // 2, y_pad, strip.x + R.LI_WIDTH // 2, y_top))
    via_stack(canvas, strip.x, y_pad, "li1", "met1")


# taps and guard rings

@dataclass
class Ring:
    kind: str
    net: str
    outer: kdb.Box
    inner: kdb.Box
    metal: kdb.Region
    sides: list


def guard_ring(canvas: Canvas, kind: str, net: str, inner: kdb.Box, width: int = 410) -> Ring:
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
