"""GDS layer numbers, read from the kit's KLayout layer properties."""

import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache

from ..errors import ToolError
from ..kit import layer_properties

# "met1.drawing - 68/20"; a few layers, such as "urpm - 79/20", have no purpose and stand for their drawing
NAME_PATTERN = re.compile(r"^\s*([A-Za-z0-9_]+)(?:\.([A-Za-z0-9_]+))?\s*-\s*(\d+)/(\d+)\s*$")


class LayerError(ToolError):
    pass


def parse_layer_properties(text: str) -> dict[str, tuple[int, int]]:
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise LayerError(f"layer properties are not XML: {error}") from None
    layers, bare = {}, {}
    for element in root.iter("name"):
        match = NAME_PATTERN.match(element.text or "")
        if match:
            name, purpose, layer, datatype = match.groups()
            if purpose:
                layers[f"{name}.{purpose}"] = (int(layer), int(datatype))
            else:
                bare.setdefault(f"{name}.drawing", (int(layer), int(datatype)))
    for name, numbers in bare.items():
        layers.setdefault(name, numbers)
    if not layers:
        raise LayerError("layer properties name no layers")
    return layers


@lru_cache(maxsize=None)
def kit_layers(kit: str = "sky130") -> dict[str, tuple[int, int]]:
    return parse_layer_properties(layer_properties(kit).read_text())


def layer(name: str, kit: str = "sky130") -> tuple[int, int]:
    """Layer and datatype of 'name.purpose', such as 'met1.drawing'."""
    layers = kit_layers(kit)
    if name not in layers:
        raise LayerError(f"layer '{name}' is not in the kit's layer properties")
    return layers[name]
