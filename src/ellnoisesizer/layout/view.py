"""PNG pictures of drawn cells, in the kit's layer colours."""

from pathlib import Path

import klayout.lay as lay

from ..kit import layer_properties


def write_picture(gds: str | Path, png: str | Path, kit: str = "sky130", width: int = 1600, height: int = 400):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"layout not found: {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties(kit)))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
