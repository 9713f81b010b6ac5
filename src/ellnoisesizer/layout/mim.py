"""The MIM capacitor cap_mim_m3_1: met3 bottom plate, capm, a via3 array and the met4 top plate."""

from dataclasses import dataclass

import klayout.db as kdb

from . import rules as R
from .canvas import Canvas, LayoutError, box, centred, cut_positions
from .resistor import PSDM_ENCLOSE_MARKER
from .router import Pin
from .vias import MET3_PAD, VIA_STEPS, via_stack
from .wiring import PAD_CLEARANCE, Drawing

# the met2 landing of a via2, as the via stack draws it
MET2_VIA2_PAD = VIA_STEPS["met2"][0][1:]


@dataclass
class Mim:
    capm: kdb.Box
    bottom: kdb.Box
    top: kdb.Box


def mim_capacitor(canvas: Canvas, capm: kdb.Box) -> Mim:
    """One cap_mim_m3_1 whose capm is the given box, so its w and l are the box's sides.

    The top plate lies inside the capm. The caller reaches the bottom plate with met3 drawn out
    from its edge, through via2 at least CAPM_VIA2_SPACE from the capm, and keeps every other
    met3 CAPM_MET3_SPACE away from the capm.
    """
    size = f"{capm.width() / 1000:g} um x {capm.height() / 1000:g} um"
    if min(capm.width(), capm.height()) < R.CAPM_WIDTH:
        raise LayoutError(f"capm box of {size} is below the kit's minimum side of {R.CAPM_WIDTH / 1000:g} um")
    if max(capm.width(), capm.height()) > R.CAPM_MAX:
        raise LayoutError(f"capm box of {size} is above the {R.CAPM_MAX / 1000:g} um that cap_mim_m3_1 allows on a side")

    canvas.add("capm.drawing", capm)
    bottom = canvas.add("met3.drawing", capm.enlarged(R.MET3_ENCLOSE_CAPM, R.MET3_ENCLOSE_CAPM))

    columns = cut_positions(capm.left, capm.right, R.VIA3, R.VIA3_SPACE, R.CAPM_ENCLOSE_VIA3)
    rows = cut_positions(capm.bottom, capm.top, R.VIA3, R.VIA3_SPACE, R.CAPM_ENCLOSE_VIA3)
    for x in columns:
        for y in rows:
            canvas.add("via3.drawing", centred(x, y, R.VIA3, R.VIA3))
    reach = R.VIA3 // 2 + R.MET4_ENCLOSE_VIA3
    top = canvas.add("met4.drawing", box(columns[0] - reach, rows[0] - reach, columns[-1] + reach, rows[-1] + reach))
    return Mim(capm, bottom, top)


def draw_capacitor(canvas: Canvas, capacitor, over, pitch: int, alone: bool = False) -> Drawing:
    """A capacitor centred over a resistor's drawn array, with a met2 pin for each plate.

    The capm covers the whole array, heads and joins included, by at least a track, so its edge
    crosses none of the array's poly, li1 or met1 (capm.10). The bottom plate reaches a via2 on a
    met3 tab to the left. The top plate reaches a via3 and via2 on a met4 tab to the right, whose
    met3 landing keeps capm.11's distance from the capm.
    """
    array = over.parts
    marker = array.outline.enlarged(-PSDM_ENCLOSE_MARKER, -PSDM_ENCLOSE_MARKER)
    centre = marker.center()
    capm = centred(R.snap_down(centre.x), R.snap_down(centre.y), capacitor.width_nm, capacitor.length_nm)
    if not capm.contains(marker.enlarged(pitch, pitch).p1) or not capm.contains(marker.enlarged(pitch, pitch).p2):
        raise LayoutError(f"capacitor {capacitor.name} of {capacitor.width_nm / 1000:g} um x "
                          f"{capacitor.length_nm / 1000:g} um does not cover its resistor's array of "
                          f"{marker.width() / 1000:g} um x {marker.height() / 1000:g} um with a track to spare")
    return plates(canvas, capacitor, capm, pitch, alone)


def draw_lone_capacitor(canvas: Canvas, capacitor, pitch: int, column: int, base_row: int,
                        alone: bool = False) -> Drawing:
    """A capacitor over nothing but the substrate or the well, its capm's lower left corner at the given tracks."""
    x, y = column * pitch, base_row * pitch
    capm = box(x, y, x + capacitor.width_nm, y + capacitor.length_nm)
    return plates(canvas, capacitor, capm, pitch, alone)


def plates(canvas: Canvas, capacitor, capm: kdb.Box, pitch: int, alone: bool = False) -> Drawing:
    """The plates and their tabs, in a routing area that keeps capm.11's distance to other met3.

    A capacitor alone with its met3 in its region, in a cell whose pins are on met2, needs no such
    distance, and its neighbours may come up to its bottom plate.
    """
    centre = capm.center()
    mim = mim_capacitor(canvas, capm)
    drawing = Drawing(parts=mim, keep_out=[capm])
    top_net, bottom_net = capacitor.ends
    iy = round(centre.y / pitch)
    y = iy * pitch

    # bottom plate: met3 tab out to a via2
    left = (capm.left - R.CAPM_VIA2_SPACE - R.VIA2 // 2 - MET3_PAD // 2) // pitch
    x = left * pitch
    canvas.add("met3.drawing", box(x - MET3_PAD // 2, y - MET3_PAD // 2, mim.bottom.left, y + MET3_PAD // 2))
    via_stack(canvas, x, y, "met2", "met3")
    drawing.fixed.append(("met2", bottom_net, centred(x, y, *MET2_VIA2_PAD)))
    drawing.pin(bottom_net, Pin("met2", left, iy))

    # top plate: met4 tab out past the capm's met3 keep-out to a via3 over a via2
    right = -(-(capm.right + R.CAPM_MET3_SPACE + MET3_PAD // 2) // pitch)
    x = right * pitch
    canvas.add("met4.drawing", box(mim.top.right - R.MET4_WIDTH, y - MET3_PAD // 2, x + MET3_PAD // 2,
                                   y + MET3_PAD // 2))
    canvas.add("via3.drawing", centred(x, y, R.VIA3, R.VIA3))
    via_stack(canvas, x, y, "met2", "met3")
    drawing.fixed.append(("met2", top_net, centred(x, y, *MET2_VIA2_PAD)))
    drawing.pin(top_net, Pin("met2", right, iy))

    # other met3, such as a port pin, keeps capm.11's distance
    reach = (R.MET3_ENCLOSE_CAPM if alone else R.CAPM_MET3_SPACE) + pitch
    drawing.area = capm.enlarged(reach, reach) + box(left * pitch - MET3_PAD // 2 - PAD_CLEARANCE, y,
                                                    x + MET3_PAD // 2 + PAD_CLEARANCE, y)
    return drawing
