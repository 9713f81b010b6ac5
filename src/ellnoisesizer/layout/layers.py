"""GDS layer numbers, read from the kit's KLayout layer properties."""

import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache

from ..errors import ToolError, read_text
from ..kit import layer_properties

# "met1.drawing - 68/20"; a few layers, such as "urpm - 79/20", have no purpose and stand for their drawing
NAME_PATTERN = re.compile(r"^\s*([A-Za-z0-9_]+)(?:\.([A-Za-z0-9_]+))?\s*-\s*(\d+)/(\d+)\s*$")


class LayerError(ToolError):
    pass


class LayerTable(dict):
    """Layer and datatype by 'name.purpose', with the bare names that stand for more than one layer."""

    def __init__(self, numbers: dict, ambiguous: dict, where: str):
        super().__init__(numbers)
        self.ambiguous = ambiguous
        self.where = where


def pairs(numbers) -> str:
    """'68/20 and 99/99', or '235/0, 235/250 and 236/0'."""
    written = [f"{layer}/{datatype}" for layer, datatype in numbers]
    return " and ".join([", ".join(written[:-1]), written[-1]])


def parse_layer_properties(text: str, where: str = "layer properties") -> LayerTable:
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise LayerError(f"{where}: not XML ({error})") from None
    layers, bare = {}, {}
    for element in root.iter("name"):
        match = NAME_PATTERN.match(element.text or "")
        if not match:
            continue
        name, purpose, layer, datatype = match.groups()
        numbers = (int(layer), int(datatype))
        if not purpose:
            listed = bare.setdefault(f"{name}.drawing", [])
            if numbers not in listed:
                listed.append(numbers)
            continue
        key = f"{name}.{purpose}"
        if layers.get(key, numbers) != numbers:
            raise LayerError(f"{where}: {key} is given twice, as {pairs([layers[key], numbers])}")
        layers[key] = numbers

    # A bare name stands for its drawing unless the file names the drawing itself. The kit's own
    # file gives the bare name boundary four numbers, so an ambiguous bare name is refused only
    # when it is looked up.
    ambiguous = {}
    for key, listed in bare.items():
        if key in layers:
            continue
        if len(listed) == 1:
            layers[key] = listed[0]
        else:
            ambiguous[key] = listed
    if not layers:
        raise LayerError(f"{where}: names no layers")
    return LayerTable(layers, ambiguous, where)


@lru_cache(maxsize=None)
def kit_layers(kit: str = "sky130") -> LayerTable:
    path = layer_properties(kit)
    return parse_layer_properties(read_text(path, LayerError), str(path))


def layer(name: str, kit: str = "sky130") -> tuple[int, int]:
    """Layer and datatype of 'name.purpose', such as 'met1.drawing'."""
    layers = kit_layers(kit)
    if name in layers.ambiguous:
        raise LayerError(f"{layers.where}: layer '{name}' is ambiguous, its bare name is given as "
                         f"{pairs(layers.ambiguous[name])}")
    if name not in layers:
        raise LayerError(f"{layers.where}: layer '{name}' is not in the kit's layer properties")
    return layers[name]
