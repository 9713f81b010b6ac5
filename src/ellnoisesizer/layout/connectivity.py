"""Connectivity of the drawn metal, extracted with KLayout, against the nets that were routed."""

import klayout.db as kdb

from .canvas import Canvas, LayoutError

# conductors from li1 up, each joined to the next through its cut layer
STACK = ("li1", "mcon", "met1", "via", "met2", "via2", "met3")


def drawn_nets(canvas: Canvas) -> tuple[kdb.LayoutToNetlist, dict[str, kdb.Region]]:
    extraction = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(canvas.layout, canvas.cell, []))
    regions = {name: extraction.make_layer(canvas.index(f"{name}.drawing"), name) for name in STACK}
    for name in STACK:
        extraction.connect(regions[name])
    for lower, upper in zip(STACK, STACK[1:]):
        extraction.connect(regions[lower], regions[upper])
    extraction.extract_netlist()
    return extraction, regions


def check_drawn(canvas: Canvas, points: dict[str, list[tuple[str, int, int]]]) -> None:
    """Every pin of a net must lie on one drawn net, and no two nets on the same one.

    points maps each net to its pins as (layer, x, y) in nm.
    """
    extraction, regions = drawn_nets(canvas)
    owners = {}
    for net, pins in points.items():
        found = set()
        for layer, x, y in pins:
            drawn = extraction.probe_net(regions[layer], kdb.Point(x, y))
            if drawn is None:
                raise LayoutError(f"{net}: no drawn {layer} at the pin at ({x / 1000}, {y / 1000}) um")
            found.add(drawn.cluster_id)
        if len(found) > 1:
            raise LayoutError(f"{net}: the drawn metal splits the net into {len(found)} parts")
        cluster = found.pop()
        if cluster in owners:
            raise LayoutError(f"{net}: the drawn metal joins it to {owners[cluster]}")
        owners[cluster] = net
