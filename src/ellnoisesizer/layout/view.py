"""PNG pictures of drawn cells, in the kit's layer colours."""

from pathlib import Path

import klayout.lay as lay

from ..kit import layer_properties
from .canvas import LayoutError


def write_picture(gds: str | Path, png: str | Path, kit: str = "sky130", width: int = 1600, height: int = 400):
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
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
