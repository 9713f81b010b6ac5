"""Contacts and via stacks, from one table of cuts and landing pads."""

from . import rules as R
from .canvas import Canvas, LayoutError, box, centred, cut_positions

STACK = ["li1", "met1", "met2", "met3"]

# landing pads of the via stack: li1 is taller than wide, met1 square for its area rule
LI_PAD_HEIGHT = 350
MET1_PAD = 290
MET3_PAD = 490

# each step up from a layer: lower pad, cut and upper pad as (layer, width along x, height along y),
# with the longer enclosure along x on met1 and met3 and along y on li1 and met2
VIA_STEPS = {
    "li1": (("li1.drawing", R.LI_WIDTH, LI_PAD_HEIGHT), ("mcon.drawing", R.MCON, R.MCON),
            ("met1.drawing", MET1_PAD, MET1_PAD)),
    "met1": (("met1.drawing", R.VIA + 2 * R.MET1_ENCLOSE_VIA_END, R.VIA + 2 * R.MET1_ENCLOSE_VIA),
             ("via.drawing", R.VIA, R.VIA),
             ("met2.drawing", R.VIA + 2 * R.MET2_ENCLOSE_VIA, R.VIA + 2 * R.MET2_ENCLOSE_VIA_END)),
    "met2": (("met2.drawing", R.VIA2 + 2 * R.MET2_ENCLOSE_VIA2, R.VIA2 + 2 * R.MET2_ENCLOSE_VIA2_END),
             ("via2.drawing", R.VIA2, R.VIA2), ("met3.drawing", MET3_PAD, MET3_PAD)),
}


def via_stack(canvas: Canvas, x: int, y: int, bottom: str, top: str):
    """Cuts and landing pads from one metal up to another, centred on (x, y)."""
    if bottom not in STACK or top not in STACK or STACK.index(top) <= STACK.index(bottom):
        raise LayoutError(f"no via stack from {bottom} to {top}")
    for lower in STACK[STACK.index(bottom):STACK.index(top)]:
        for name, width, height in VIA_STEPS[lower]:
            canvas.add(name, centred(x, y, width, height))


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
