"""Two-layer Manhattan maze router on a track grid."""

from __future__ import annotations

import heapq
from dataclasses import dataclass
from typing import Iterable

import numpy

from ..errors import ToolError

LAYERS = ("met1", "met2")
VIA = "via"

Node = tuple[str, int, int]

_FREE = object()


class RouteError(ToolError):
    pass


@dataclass(frozen=True)
class Pin:
    layer: str
    ix: int
    iy: int

    @property
    def node(self) -> Node:
        return (self.layer, self.ix, self.iy)

    def __str__(self) -> str:
        return f"{self.layer}({self.ix},{self.iy})"


@dataclass
class Net:
    name: str
    pins: list[Pin]


@dataclass
class Wire:
    net: str
    layer: str
    start: tuple[int, int]
    end: tuple[int, int]


def _along_track(node: Node) -> tuple[Node, Node]:
    layer, ix, iy = node
    if layer == "met1":
        return (layer, ix - 1, iy), (layer, ix + 1, iy)
    return (layer, ix, iy - 1), (layer, ix, iy + 1)


def _other_layer(node: Node) -> Node:
    layer, ix, iy = node
    return ("met2" if layer == "met1" else "met1", ix, iy)


def _wire_nodes(wire: Wire) -> list[Node]:
    (x0, y0), (x1, y1) = wire.start, wire.end
    if wire.layer == VIA:
        if (x0, y0) != (x1, y1):
            raise ValueError(f"{wire.net}: via from {wire.start} to {wire.end} is not a single node")
        return [("met1", x0, y0), ("met2", x0, y0)]
    if wire.layer == "met1" and y0 == y1:
        return [("met1", ix, y0) for ix in range(min(x0, x1), max(x0, x1) + 1)]
    if wire.layer == "met2" and x0 == x1:
        return [("met2", x0, iy) for iy in range(min(y0, y1), max(y0, y1) + 1)]
    raise ValueError(f"{wire.net}: {wire.layer} wire from {wire.start} to {wire.end} "
                     "is not along the layer's direction")


def wires_to_nodes(wires: Iterable[Wire]) -> set[Node]:
    nodes = set()
    for wire in wires:
        nodes.update(_wire_nodes(wire))
    return nodes


def check_connected(net: Net, wires: Iterable[Wire], owned: Iterable[Node] = ()) -> bool:
    """True when the wires, with any nodes the net owned before routing, join every pin.

    Owned nodes count as joined to their neighbours along the layer's direction only,
    the same rule the router applies to pads and earlier drawn wires.
    """
    parent: dict[Node, Node] = {}

    def find(node: Node) -> Node:
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(a: Node, b: Node) -> None:
        parent[find(a)] = find(b)

    for wire in wires:
        nodes = _wire_nodes(wire)
        for a, b in zip(nodes, nodes[1:]):
            join(a, b)

    owned = set(owned)
    for node in owned:
        for neighbour in _along_track(node):
            if neighbour in owned:
                join(node, neighbour)

    roots = {find(pin.node) for pin in net.pins}
    return len(roots) <= 1


def _merge_runs(name: str, steps: dict[str, set[tuple[int, int]]],
                vias: set[tuple[int, int]]) -> list[Wire]:
    wires = []

    # met1 steps are keyed (iy, lower ix), met2 steps (ix, lower iy)
    for layer in LAYERS:
        run_start = None
        ordered = sorted(steps[layer])
        for index, (track, low) in enumerate(ordered):
            if run_start is None:
                run_start = low
            following = ordered[index + 1] if index + 1 < len(ordered) else None
            if following != (track, low + 1):
                if layer == "met1":
                    wires.append(Wire(name, layer, (run_start, track), (low + 1, track)))
                else:
                    wires.append(Wire(name, layer, (track, run_start), (track, low + 1)))
                run_start = None

    for ix, iy in sorted(vias):
        wires.append(Wire(name, VIA, (ix, iy), (ix, iy)))
    return wires


def goal_distance(nx: int, ny: int, goals: Iterable[tuple[int, int]]) -> list[list[int]]:
    """Least Manhattan distance from every node of the grid to a goal, as distance[ix][iy].

    The transform runs along x and then along y, which is exact for the Manhattan metric.
    Along each axis a running minimum of (value - index) gives the distance from the goals
    below a node, and of (value + index) taken from the far end the distance from above.
    """
    goals = list(goals)
    if not goals:
        raise ValueError("no goal to measure a distance to")
    for ix, iy in goals:
        if not (0 <= ix < nx and 0 <= iy < ny):
            raise ValueError(f"goal ({ix}, {iy}) is outside the {nx} x {ny} grid")

    # any real distance on the grid is shorter than nx + ny
    distance = numpy.full((nx, ny), nx + ny, dtype=numpy.int64)
    columns, rows = zip(*goals)
    distance[list(columns), list(rows)] = 0
    for axis, count in ((0, nx), (1, ny)):
        index = numpy.arange(count).reshape((-1, 1) if axis == 0 else (1, -1))
        distance = numpy.minimum.accumulate(distance - index, axis=axis) + index
        backward = numpy.flip(distance + index, axis=axis)
        distance = numpy.flip(numpy.minimum.accumulate(backward, axis=axis), axis=axis) - index
    return distance.tolist()


class _Router:
    def __init__(self, nx: int, ny: int, blocked: dict, max_expansions: int, via_cost: int):
        self.nx = nx
        self.ny = ny
        self.drawn = blocked
        self.owner = dict(blocked)
        self.max_expansions = max_expansions
        self.via_cost = via_cost
        self.expansions = 0
        self.runs: dict[tuple[Node, str], frozenset[Node]] = {}

    def inside(self, node: Node) -> bool:
        _, ix, iy = node
        return 0 <= ix < self.nx and 0 <= iy < self.ny

    def usable(self, node: Node, name: str) -> bool:
        if not self.inside(node):
            return False
        holder = self.owner.get(node, _FREE)
        return holder is _FREE or holder == name

    def drawn_run(self, node: Node, name: str) -> frozenset[Node]:
        """The node plus the straight run of nodes the net already had drawn through it."""
        if self.drawn.get(node, _FREE) != name:
            return frozenset((node,))

        # every node of a run has the same run, and the drawn nodes never change while routing
        if (node, name) in self.runs:
            return self.runs[(node, name)]
        run = {node}
        for direction in (0, 1):
            cursor = node
            while True:
                cursor = _along_track(cursor)[direction]
                if not self.inside(cursor) or self.drawn.get(cursor, _FREE) != name:
                    break
                run.add(cursor)
        run = frozenset(run)
        for member in run:
            self.runs[(member, name)] = run
        return run

    def check_pins(self, net: Net) -> None:
        if not isinstance(net.name, str) or not net.name:
            raise RouteError(f"{net.name!r}: net name must be a non-empty string")
        if not net.pins:
            raise RouteError(f"{net.name}: net has no pins")
        for pin in net.pins:
            if pin.layer not in LAYERS:
                raise RouteError(f"{net.name}: pin {pin} is on unknown layer '{pin.layer}', "
                                 f"expected one of {', '.join(LAYERS)}")
            if not all(isinstance(value, int) and not isinstance(value, bool)
                       for value in (pin.ix, pin.iy)):
                raise RouteError(f"{net.name}: pin {pin} has non-integer coordinates")
            if not self.inside(pin.node):
                raise RouteError(f"{net.name}: pin {pin} is outside the {self.nx} x {self.ny} grid")
            holder = self.owner.get(pin.node, _FREE)
            if holder is None:
                raise RouteError(f"{net.name}: pin {pin} sits on an obstacle")
            if holder is not _FREE and holder != net.name:
                raise RouteError(f"{net.name}: pin {pin} sits on a node owned by net '{holder}'")

    def search(self, name: str, tree: set[Node], targets: dict[Node, Pin],
               waiting: list[Pin]) -> list[Node]:
        distance = goal_distance(self.nx, self.ny, {(ix, iy) for _, ix, iy in targets})

        def estimate(node: Node) -> int:
            return distance[node[1]][node[2]]

        # heap entries sort on (f, h, counter); the counter settles all remaining ties
        best: dict[Node, int] = dict.fromkeys(tree, 0)
        came_from: dict[Node, Node | None] = dict.fromkeys(tree)
        heap = []

        # Tree nodes skip the heap. Each would enter as (h, h, its index in seeds, 0, node), so they
        # wait in that order in a list whose head is weighed against the heap's top at every pop.
        # The pops are those of the full heap, but a search no longer pays for the whole tree.
        seeds = sorted(tree)
        heights = [distance[ix][iy] for _, ix, iy in seeds]
        order = sorted(range(len(seeds)), key=heights.__getitem__)
        next_seed = 0
        counter = len(seeds)

        done = set()
        searched = 0
        while heap or next_seed < len(order):
            if self.expansions >= self.max_expansions:
                raise RouteError(f"{name}: expansion limit of {self.max_expansions} for this net reached "
                                 f"while routing pin {waiting[0]} to the tree")
            seed = order[next_seed] if next_seed < len(order) else None
            if seed is not None and (not heap or (heights[seed], heights[seed], seed) < heap[0][:3]):
                cost, node = 0, seeds[seed]
                next_seed += 1
            else:
                _, _, _, cost, node = heapq.heappop(heap)
            self.expansions += 1
            searched += 1
            if node in done or cost > best[node]:
                continue
            done.add(node)

            if node in targets:
                path = [node]
                while came_from[path[-1]] is not None:
                    path.append(came_from[path[-1]])
                return path[::-1]

            a, b = _along_track(node)
            for neighbour, step in ((a, 1), (b, 1), (_other_layer(node), self.via_cost)):
                if neighbour in done or not self.usable(neighbour, name):
                    continue
                reached = cost + step
                if reached < best.get(neighbour, reached + 1):
                    best[neighbour] = reached
                    came_from[neighbour] = node
                    h = estimate(neighbour)
                    heapq.heappush(heap, (reached + h, h, counter, reached, neighbour))
                    counter += 1

        pins = ", ".join(str(pin) for pin in waiting)
        noun = "pin" if len(waiting) == 1 else "pins"
        raise RouteError(f"{name}: no path from {noun} {pins} to the tree "
                         f"after {searched} expansions")

    def route_net(self, net: Net) -> list[Wire]:
        name = net.name
        # the budget is per net, so the net that runs out is the one named
        self.expansions = 0
        tree = set(self.drawn_run(net.pins[0].node, name))
        waiting = list(net.pins[1:])
        steps: dict[str, set[tuple[int, int]]] = {layer: set() for layer in LAYERS}
        vias: set[tuple[int, int]] = set()

        while True:
            waiting = [pin for pin in waiting if pin.node not in tree]
            if not waiting:
                break

            targets: dict[Node, Pin] = {}
            for pin in waiting:
                for node in sorted(self.drawn_run(pin.node, name)):
                    targets.setdefault(node, pin)
            path = self.search(name, tree, targets, waiting)

            for node in path:
                tree |= self.drawn_run(node, name)
            for (layer, x0, y0), (other, x1, y1) in zip(path, path[1:]):
                if layer != other:
                    vias.add((x0, y0))
                elif layer == "met1":
                    steps[layer].add((y0, min(x0, x1)))
                else:
                    steps[layer].add((x0, min(y0, y1)))

        for node in tree:
            self.owner[node] = name
        return _merge_runs(name, steps, vias)


def route(nx: int, ny: int, nets: list[Net], blocked: dict | None = None,
          max_expansions: int = 200_000, via_cost: int = 4) -> dict[str, list[Wire]]:
    """Route the nets in the given order; met1 runs along x, met2 along y.

    `blocked` maps (layer, ix, iy) to the owning net's name, or to None for an obstacle.
    Each net's result holds merged straight runs per layer and one via wire per via.
    """
    if nx < 1 or ny < 1:
        raise ValueError(f"grid must be at least 1 x 1, got {nx} x {ny}")
    if max_expansions < 0:
        raise ValueError(f"max_expansions must not be negative, got {max_expansions}")
    if via_cost < 0:
        raise ValueError(f"via_cost must not be negative, got {via_cost}")

    router = _Router(nx, ny, dict(blocked or {}), max_expansions, via_cost)

    # input checks
    seen = set()
    for net in nets:
        if net.name in seen:
            raise RouteError(f"{net.name}: duplicate net name")
        seen.add(net.name)
        router.check_pins(net)

    # Reserve every pin before routing so an early net cannot run over a later net's pin.
    for net in nets:
        for pin in net.pins:
            holder = router.owner.get(pin.node, _FREE)
            if holder is not _FREE and holder != net.name:
                raise RouteError(f"{net.name}: pin {pin} is also a pin of net '{holder}'")
            router.owner[pin.node] = net.name

    return {net.name: router.route_net(net) for net in nets}
