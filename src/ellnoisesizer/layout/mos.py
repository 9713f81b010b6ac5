"""Transistor rows: gates over a shared diffusion, contacted strips and gate contacts."""

from dataclasses import dataclass, field

import klayout.db as kdb

from ..kit import DEVICES as CATALOGUE
from . import rules as R
from .canvas import Canvas, LayoutError, Mirrored, box, centred
from .router import Pin
from .vias import LI_PAD_HEIGHT, MET1_PAD, licon_column, via_stack
from .wiring import PAD_CLEARANCE, Drawing

# the threshold flavour's marker layer; polarity and size limits come from the kit's catalogue
MARKERS = {"nfet_01v8": None, "pfet_01v8": None, "nfet_01v8_lvt": "lvtn.drawing", "pfet_01v8_lvt": "lvtn.drawing"}

# a gate contact's licon must clear the diffusion and the psdm around it, which reaches
# IMPLANT_ENCLOSE_DIFF beyond the diffusion
GATE_CONTACT_OFFSET = R.snap_up(max(R.POLY_LICON_DIFF_SPACE, R.POLY_LICON_PSDM_SPACE + R.IMPLANT_ENCLOSE_DIFF)) + \
    R.LICON // 2 + R.GRID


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


# free tracks beside a group's outer strips, inside its routing area
TRACKS_SIDE = 1
# track rows from the first row's strip pads down to the second row's
SECOND_ROW_PADS = 2


def mos_row(canvas: Canvas, device: str, widths: list[int], length: int, x0: int, y0: int,
            gate_nets: list[str], strip_nets: list[str], units: list[str], pitch: int) -> MosRow:
    """One row of gates over a shared diffusion, with every strip contacted on li1.

    Strip k lies at x0 + k * (length + strip) and gate k between strips k and k + 1,
    so the strips fall on a track grid of the given pitch that starts at x0.
    Gate k has the width widths[k]; its diffusion spans y0 to y0 + widths[k] from the middle
    of one strip to the middle of the next, and a strip is contacted over the narrower of
    its two gates. Gate contacts sit above the widest gate on a poly head.
    """
    if device not in MARKERS:
        raise LayoutError(f"unknown device '{device}'")
    if len(strip_nets) != len(gate_nets) + 1 or len(units) != len(gate_nets) or len(widths) != len(gate_nets):
        raise LayoutError("a row needs one more strip than gates, and one width a gate")
    if min(widths) < round(CATALOGUE[device].width_min_um * 1000) or length < R.POLY_WIDTH:
        raise LayoutError(f"{device} of W = {min(widths)} nm, L = {length} nm is below the drawn minimum")
    polarity = CATALOGUE[device].polarity
    strip = strip_width(length, pitch)
    gate_pitch = length + strip
    width = max(widths)
    row = MosRow(device, width, length)
    half = strip // 2

    left = x0 - half
    right = x0 + len(gate_nets) * gate_pitch + half
    diffusion = kdb.Region()
    for index, gate_width in enumerate(widths):
        start = left if index == 0 else x0 + index * gate_pitch
        stop = right if index == len(widths) - 1 else x0 + (index + 1) * gate_pitch
        diffusion.insert(box(start, y0, stop, y0 + gate_width))
    canvas.add_region("diff.drawing", diffusion)
    row.diffusion = box(left, y0, right, y0 + width)
    if isinstance(canvas, Mirrored):
        row.diffusion = canvas.flip(row.diffusion)

    for index, net in enumerate(strip_nets):
        x = x0 + index * gate_pitch
        contacted = min(widths[max(index - 1, 0):index + 1])
        licon_column(canvas, x, y0, y0 + contacted, R.DIFF_ENCLOSE_LICON)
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
    marker = MARKERS[device]
    if marker:
        canvas.add(marker, box(left - enclosure, y0 - R.POLY_ENDCAP - enclosure, right + enclosure, head_top + enclosure))
    row.outline = box(left, y0 - R.POLY_ENDCAP, right, head_top)
    if isinstance(canvas, Mirrored):
        row.outline = canvas.flip(row.outline)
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


def draw_group(canvas: Canvas, group, pitch: int, column: int, base_row: int = 0) -> Drawing:
    """One matched group, its strips starting on track 'column'; rings are drawn around it apart.

    The first row has its strip pads on track row 'base_row' and its gate contacts above. A second
    row is the first drawn through a mirror, with its pads two track rows lower, because
    the li1 pads of one track apart would break the li1 spacing. The free track between
    the two pad rows is left to the router. The drawing's area is the box a ring may close
    around, with one free track beside the outer strips.
    """
    length = group.length_nm
    width = max(unit.width_nm for unit in group.units)
    drawing = Drawing(parts=[])

    pad_y = base_row * pitch
    rows_up = -(-(LI_PAD_HEIGHT // 2 + R.POLY_ENDCAP + width + GATE_CONTACT_OFFSET) // pitch)
    contact_row = base_row + rows_up
    y0 = contact_row * pitch - width - GATE_CONTACT_OFFSET
    x0 = column * pitch
    for row_index, row in enumerate(group.sequence):
        target = canvas if row_index == 0 else Mirrored(canvas, pad_y - SECOND_ROW_PADS * pitch // 2)
        flip = (lambda y: y) if row_index == 0 else target.y
        units = [unit for unit in group.units if unit.row == row_index]
        gate_nets = [unit.gate for unit in units]
        devices = mos_row(target, group.device, [unit.width_nm for unit in units], length, x0, y0,
                          gate_nets, group.strips[row_index], row, pitch)
        drawing.parts.append(devices)

        # strips drop on li1 to a pad row beside the gates' far side
        for strip in devices.strips:
            strip_drop(target, strip, y0 + width // 2, pad_y)
            drawing.fixed.append(("met1", strip.net, centred(strip.x, flip(pad_y), MET1_PAD, MET1_PAD)))
            drawing.pin(strip.net, Pin("met1", strip.x // pitch, flip(pad_y) // pitch))

        # one gate contact per gate, on the track nearest its centre
        for gate in devices.gates:
            x = round((gate.x0 + gate.x1) / 2 / pitch) * pitch
            gate_contact(target, gate, x)
            gate.contact_y = flip(gate.contact_y)
            drawing.fixed.append(("met1", gate.net, centred(x, gate.contact_y, MET1_PAD, MET1_PAD)))
            drawing.pin(gate.net, Pin("met1", x // pitch, gate.contact_y // pitch))

    # the pads' li1 and the gate contacts need more room from a ring than a wire does
    pad_margin = R.snap_up(max(PAD_CLEARANCE, LI_PAD_HEIGHT // 2 + R.LI_SPACE,
                               R.LICON // 2 + R.POLY_LICON_PSDM_SPACE + R.IMPLANT_ENCLOSE_DIFF))
    bottom = pad_y - pad_margin if len(group.sequence) == 1 else pad_y - (rows_up + SECOND_ROW_PADS) * pitch - pad_margin
    drawing.area = box(x0 - TRACKS_SIDE * pitch - PAD_CLEARANCE, bottom,
                       drawing.parts[0].strips[-1].x + TRACKS_SIDE * pitch + PAD_CLEARANCE,
                       contact_row * pitch + pad_margin)
    return drawing
