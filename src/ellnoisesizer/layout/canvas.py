"""A top cell drawn into by layer name, in integer nm, and the helpers every generator uses."""

import klayout.db as kdb

from ..errors import ToolError
from . import rules as R
from .layers import layer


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

    def add_region(self, name: str, region: kdb.Region) -> kdb.Region:
        merged = region.merged()
        for polygon in merged.each():
            for point in polygon.each_point_hull():
                if point.x % R.GRID or point.y % R.GRID:
                    raise LayoutError(f"shape on {name} is off the {R.GRID} nm grid: {polygon}")
            self.cell.shapes(self.index(name)).insert(polygon)
        return merged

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


class Mirrored:
    """A canvas seen through a mirror about the line y = axis: shapes drawn at y land at 2 axis - y."""

    def __init__(self, canvas: Canvas, axis: int):
        if axis % R.GRID:
            raise LayoutError(f"mirror line y = {axis} is off the {R.GRID} nm grid")
        self.canvas, self.axis = canvas, axis

    def y(self, value: int) -> int:
        return 2 * self.axis - value

    def flip(self, shape: kdb.Box) -> kdb.Box:
        return box(shape.left, self.y(shape.top), shape.right, self.y(shape.bottom))

    def add(self, name: str, shape: kdb.Box) -> kdb.Box:
        return self.canvas.add(name, self.flip(shape))

    def add_region(self, name: str, region: kdb.Region) -> kdb.Region:
        return self.canvas.add_region(name, region.transformed(kdb.Trans(0, True, 0, 2 * self.axis)))


def contact_count(length: int, cut: int, space: int, enclosure: int) -> int:
    return max(1, (length - 2 * enclosure + space) // (cut + space))


def cut_positions(start: int, stop: int, cut: int, space: int, enclosure: int) -> list[int]:
    """Centres of a row of cuts fitted between start and stop with the given end enclosure."""
    count = contact_count(stop - start, cut, space, enclosure)
    span = count * cut + (count - 1) * space
    first = R.snap_down(start + (stop - start - span) // 2)
    return [first + cut // 2 + index * (cut + space) for index in range(count)]
