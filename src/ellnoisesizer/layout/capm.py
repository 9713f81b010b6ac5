"""Our own capm.10 check on a GDS, which sign-off does not run, and the met3 under each capm."""

from pathlib import Path

import klayout.db as kdb

from .check import CheckError, read_layout
from .layers import layer

STRADDLED = ("nwell", "diff", "tap", "poly", "li1", "met1")


def place(point: kdb.Point) -> str:
    return f"({point.x / 1000:g}, {point.y / 1000:g}) um"


def extent(area: kdb.Box) -> str:
    return f"{place(area.p1)} to {place(area.p2)}"


def crossing(capm: kdb.Polygon, shape: kdb.Polygon) -> kdb.Edge | None:
    """A piece of the capm's edge inside the shape, when the edge crosses it.

    A shape wholly inside or wholly outside the capm holds no piece of its edge. A shape that
    covers the whole capm holds all of it, with no piece outside, and passes as well, because
    no edge of the shape then lies under the capm's edge. A piece that the shape's edge runs
    along counts as neither, so a shape that only touches the capm's edge passes.
    """
    outline, area = kdb.Edges(capm), kdb.Region(shape)
    inside = outline.inside_part(area)
    if inside.is_empty():
        return None
    if (outline.outside_part(area) - (outline & area.edges())).is_empty():
        return None
    return next(inside.each())


def examine(gds: str | Path, cell: str | None = None, kit: str = "sky130") -> tuple[list[kdb.Box], list[str]]:
    """The capm boxes of a cell and every failure under them."""
    try:
        layout, top = read_layout(gds, cell)
    except CheckError as error:
        return [], [str(error)]

    def shapes(name: str):
        index = layout.find_layer(*layer(f"{name}.drawing", kit))
        if index is None:
            return []
        polygons = []
        for item in kdb.RecursiveShapeIterator(layout, top, index).each():
            polygon = item.shape().polygon
            if polygon is not None:
                polygons.append(polygon.transformed(item.trans()))
        return polygons

    capms = list(kdb.Region(shapes("capm")).merged().each())
    if not capms:
        return [], []
    regions = {name: kdb.Region(shapes(name)).merged() for name in STRADDLED}
    plates = shapes("met3")

    failures = []
    for capm in capms:
        where = f"capm {extent(capm.bbox())}"
        area = kdb.Region(capm)

        # capm.10, on each merged shape of the six layers that touches the capm
        for name in STRADDLED:
            for shape in sorted(regions[name].interacting(area).each(), key=lambda shape: shape.bbox().p1):
                edge = crossing(capm, shape)
                if edge is not None:
                    middle = kdb.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
                    failures.append(f"{where}: {name} crosses its edge at {place(middle)} "
                                    f"({name} shape {extent(shape.bbox())})")

        # met3 under the capm, read shape by shape as drawn, because a wire drawn over the
        # bottom plate merges with it
        under = [plate for plate in plates if not (kdb.Region(plate) & area).is_empty()]
        covering = [plate for plate in under if (area - kdb.Region(plate)).is_empty()]
        if not covering:
            failures.append(f"{where}: no single met3 shape covers it as its bottom plate")
        own = max(covering, key=lambda plate: plate.area()) if covering else None
        for plate in under:
            if plate is not own:
                failures.append(f"{where}: met3 {extent(plate.bbox())} passes under it and is not its bottom plate")
    return [capm.bbox() for capm in capms], failures


def capm_failures(gds: str | Path, cell: str | None = None, kit: str = "sky130") -> list[str]:
    """Every capm.10 and bottom plate failure of one cell, empty when it passes."""
    return examine(gds, cell, kit)[1]


def capm_report(gds: str | Path, cell: str | None = None, kit: str = "sky130") -> tuple[list[str], bool]:
    """One pass line, or one FAIL line a failure, in the form of the layout check's report."""
    name = cell or Path(gds).stem
    capms, failures = examine(gds, cell, kit)
    if failures:
        return [f"FAIL  {name} {failure}" for failure in failures], False
    if not capms:
        return [f"pass  {name} capm.10: no capm in the layout, nothing to check"], True
    sizes = "; ".join(f"{capm.width() / 1000:g} um x {capm.height() / 1000:g} um at {place(capm.p1)}" for capm in capms)
    return [f"pass  {name} capm.10: {len(capms)} capm ({sizes}), no edge crosses {', '.join(STRADDLED)}, "
            "and only its own bottom plate lies under it in met3"], True
