"""Poly resistor segments with their implant, marker and contact heads, joined in series in met1."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import rules as R
from .canvas import Canvas, LayoutError, box, centred
from .router import Pin
from .wiring import PAD_CLEARANCE, VIA_REACH, WIRE, Drawing

# a head's licon is the 0.19 um x 2.0 um contact of a precision poly resistor
HEAD_CONTACT = (190, 2000)
HEAD = HEAD_CONTACT[1] + 2 * R.POLY_ENCLOSE_LICON_END
HEAD_LI = (350, HEAD_CONTACT[1] + 2 * R.LI_ENCLOSE_LICON_END)
HEAD_MET1 = (350, HEAD_CONTACT[1] + 120)
# the marker must be 1.27 um wide, so it stands 0.46 um out from a 0.35 um body
MARKER_WIDTH = 1270
MARKER_END = 200
PSDM_ENCLOSE_MARKER = 110
NPC_ENCLOSE_MARKER = 100
LINK_HEIGHT = 350
# poly.9, a poly resistor to other poly
RESISTOR_SPACE = 480
# free tracks beside the array, inside its routing area
TRACKS_SIDE = 1


@dataclass
class Segment:
    index: int
    x: int
    bottom: int
    top: int


@dataclass
class ResistorArray:
    segments: list[Segment] = field(default_factory=list)
    ends: list[tuple[int, int]] = field(default_factory=list)
    links: list[kdb.Box] = field(default_factory=list)
    outline: kdb.Box | None = None


def head_centres(segment: Segment) -> tuple[int, int]:
    return segment.bottom - HEAD // 2, segment.top + HEAD // 2


def resistor_array(canvas: Canvas, width: int, length: int, count: int, x0: int, y0: int, pitch: int) -> ResistorArray:
    """count vertical segments of one width and body length at the given pitch, in series.

    Segment k is centred on x0 + k * pitch with its body from y0 to y0 + length. Neighbours are
    joined by a met1 link at their tops and bottoms in turn, so the ends of the chain are the
    bottom head of the first segment and a head of the last.
    """
    if count < 1:
        raise LayoutError(f"a resistor needs at least one segment, got {count}")
    if pitch < width + RESISTOR_SPACE:
        raise LayoutError(f"segment pitch {pitch} nm is below {width + RESISTOR_SPACE} nm")
    array = ResistorArray()
    for index in range(count):
        x = x0 + index * pitch
        segment = Segment(index, x, y0, y0 + length)
        array.segments.append(segment)
        canvas.add("poly.drawing", box(x - width // 2, y0 - HEAD, x - width // 2 + width, y0 + length + HEAD))
        canvas.add("poly.res", box(x - width // 2, y0, x - width // 2 + width, y0 + length))
        for y in head_centres(segment):
            canvas.add("licon1.drawing", centred(x, y, *HEAD_CONTACT))
            canvas.add("li1.drawing", centred(x, y, *HEAD_LI))
            cuts = (HEAD_CONTACT[1] - R.MCON) // (R.MCON + R.MCON_SPACE) + 1
            for cut in range(cuts):
                offset = (cut - (cuts - 1) / 2) * (R.MCON + R.MCON_SPACE)
                canvas.add("mcon.drawing", centred(x, y + round(offset), R.MCON, R.MCON))
            canvas.add("met1.drawing", centred(x, y, *HEAD_MET1))

    # series links, top after the first segment, then bottom and top in turn
    for index in range(count - 1):
        left, right = array.segments[index], array.segments[index + 1]
        y = head_centres(left)[1 if index % 2 == 0 else 0]
        link = box(left.x, y - LINK_HEIGHT // 2, right.x, y + LINK_HEIGHT // 2)
        canvas.add("met1.drawing", link)
        array.links.append(link)
    first, last = array.segments[0], array.segments[-1]
    array.ends = [(first.x, head_centres(first)[0]),
                  (last.x, head_centres(last)[0 if count % 2 == 0 else 1])]

    low, high = x0 - MARKER_WIDTH // 2, x0 + (count - 1) * pitch + MARKER_WIDTH // 2
    marker = box(low, y0 - HEAD - MARKER_END, high, y0 + length + HEAD + MARKER_END)
    canvas.add("urpm.drawing", marker)
    canvas.add("psdm.drawing", marker.enlarged(PSDM_ENCLOSE_MARKER, PSDM_ENCLOSE_MARKER))
    canvas.add("npc.drawing", marker.enlarged(NPC_ENCLOSE_MARKER, NPC_ENCLOSE_MARKER))
    array.outline = marker.enlarged(PSDM_ENCLOSE_MARKER, PSDM_ENCLOSE_MARKER)
    return array


def segment_pitch(width: int) -> int:
    """The least pitch of segments of one width: poly.9 between bodies, heads and joins included."""
    return R.snap_up(width + RESISTOR_SPACE)


def draw_resistor(canvas: Canvas, resistor, width: int, pitch: int, column: int, base_row: int = 0) -> Drawing:
    """One resistor's segments in series at their least pitch, the first on track 'column'.

    Only the two free heads are routed, so only the first segment stands on a track; the
    last one's pin is the node nearest its head, joined to it by a met1 tab.
    """
    length = resistor.length_nm
    y0 = base_row * pitch + HEAD
    array = resistor_array(canvas, width, length, resistor.segments, column * pitch, y0, segment_pitch(width))
    nets = resistor.nets()
    drawing = Drawing(parts=array)
    for segment in array.segments:
        bottom, top = head_centres(segment)
        entering, leaving = (bottom, top) if segment.index % 2 == 0 else (top, bottom)
        for y, net in ((entering, nets[segment.index]), (leaving, nets[segment.index + 1])):
            drawing.fixed.append(("met1", net, centred(segment.x, y, *HEAD_MET1)))
    for index, link in enumerate(array.links):
        drawing.fixed.append(("met1", nets[index + 1], link))
    for (x, y), net in zip(array.ends, resistor.ends):
        pin = Pin("met1", round(x / pitch), round(y / pitch))
        # a met1 tab from the head to the pin's track, so that the pin lies on drawn metal
        tab = box(min(x, pin.ix * pitch) - VIA_REACH, pin.iy * pitch - WIRE // 2,
                  max(x, pin.ix * pitch) + VIA_REACH, pin.iy * pitch + WIRE // 2)
        canvas.add("met1.drawing", tab)
        drawing.fixed.append(("met1", net, tab))
        drawing.pin(net, pin)

    margin = TRACKS_SIDE * pitch + PAD_CLEARANCE
    drawing.area = array.outline.enlarged(margin, margin)
    return drawing
