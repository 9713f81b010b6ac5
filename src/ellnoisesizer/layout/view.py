"""PNG pictures of drawn cells, in the kit's layer colours."""

from pathlib import Path

import klayout.lay as lay

from ..kit import layer_properties
from .canvas import LayoutError


# room around the cell, as a share of its own size
MARGIN = 1.15


def picture_size(cell_width: float, cell_height: float, longest: int = 1600, shortest: int = 400) -> tuple[int, int]:
    """Pixels of a picture that follows the cell's shape, so a square cell is not drawn small in a wide frame."""
    if cell_width <= 0 or cell_height <= 0:
        raise LayoutError(f"a cell of {cell_width} x {cell_height} has no picture")
    if cell_width >= cell_height:
        return longest, min(longest, max(shortest, round(longest * cell_height / cell_width * MARGIN)))
    return min(longest, max(shortest, round(longest * cell_width / cell_height * MARGIN))), longest


def write_picture(gds: str | Path, png: str | Path, kit: str = "sky130"):
    if not Path(gds).is_file():
        raise LayoutError(f"layout not found: {gds}")
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: not a layout KLayout can read ({str(error).splitlines()[0]})") from None
    if view.cellview(0).layout().top_cells() == []:
        raise LayoutError(f"{gds}: holds no cell")
    view.load_layer_props(str(layer_properties(kit)))
    box = view.cellview(0).layout().top_cell().bbox()
    width, height = picture_size(box.width(), box.height())
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
