import heapq
import random

import klayout.db as kdb
import pytest

from ellnoisesizer.layout import wiring
from ellnoisesizer.layout import router
from ellnoisesizer.layout import rules as R
from ellnoisesizer.layout.canvas import LayoutError, centred
from ellnoisesizer.layout.wiring import Grid, block_nodes, footprint
from ellnoisesizer.layout.router import Net, Pin, RouteError, goal_distance, route

# node (2, 2) of this grid sits at (1020, 870), with a met1 footprint of 320 x 260 nm
GRID = Grid(100, -50, 460, 6, 5)
X, Y = GRID.x(2), GRID.y(2)
EDGE = X + footprint("met1", 0, 0).left
HALO_EDGE = EDGE - R.MET1_SPACE


def reference(grid, fixed):
    """Every node tested against every shape, as the blocker did before it had an index."""
    blocked = {}
    space = {"met1": R.MET1_SPACE, "met2": R.MET2_SPACE}
    for layer in ("met1", "met2"):
        shapes = fixed.get(layer, [])
        for ix in range(grid.nx):
            for iy in range(grid.ny):
                area = wiring.footprint(layer, grid.x(ix), grid.y(iy))
                halo = area.enlarged(space[layer], space[layer])
                touching = {net for net, shape in shapes if shape.overlaps(area)}
                near = {net for net, shape in shapes if shape.overlaps(halo)}
                if not near:
                    continue
                if len(touching) == 1 and near == touching:
                    blocked[(layer, ix, iy)] = touching.pop()
                else:
                    blocked[(layer, ix, iy)] = None
    return blocked


def same_as_reference(grid, fixed):
    blocked = block_nodes(grid, fixed)
    expected = reference(grid, fixed)
    assert blocked == expected
    assert list(blocked) == list(expected)
    return blocked


def left_of_node(right: int, net: str = "a") -> dict:
    """One met1 shape level with node (2, 2) whose right side is at `right`."""
    return {"met1": [(net, kdb.Box(right - 200, Y - 20, right, Y + 20))]}


# edges of the footprint and the halo

def test_shape_touching_footprint_edge_only_closes_node():
    blocked = same_as_reference(GRID, left_of_node(EDGE))
    assert blocked[("met1", 2, 2)] is None


def test_shape_overlapping_footprint_by_1_nm_owns_node():
    blocked = same_as_reference(GRID, left_of_node(EDGE + 1))
    assert blocked[("met1", 2, 2)] == "a"


def test_shape_inside_halo_only_closes_node():
    blocked = same_as_reference(GRID, left_of_node(EDGE - 60))
    assert blocked[("met1", 2, 2)] is None


def test_shape_touching_halo_edge_leaves_node_free():
    assert ("met1", 2, 2) not in same_as_reference(GRID, left_of_node(HALO_EDGE))
    assert ("met1", 2, 2) in same_as_reference(GRID, left_of_node(HALO_EDGE + 1))


def test_footprint_edges_on_every_side():
    area = footprint("met2", X, Y)
    for shape in (kdb.Box(area.right, Y, area.right + 50, Y + 10), kdb.Box(area.right - 1, Y, area.right + 50, Y + 10),
                  kdb.Box(X, area.top, X + 10, area.top + 50), kdb.Box(X, area.top - 1, X + 10, area.top + 50),
                  kdb.Box(X, area.bottom - 50, X + 10, area.bottom), kdb.Box(X, area.bottom - 50, X + 10, area.bottom + 1)):
        same_as_reference(GRID, {"met2": [("a", shape)]})


# nets

def test_node_near_two_nets_is_closed():
    fixed = left_of_node(EDGE + 1, "a")
    fixed["met1"].append(("b", kdb.Box(X + 200, Y - 20, X + 300, Y + 20)))
    blocked = same_as_reference(GRID, fixed)
    assert blocked[("met1", 2, 2)] is None


def test_two_shapes_of_one_net_own_node():
    fixed = left_of_node(EDGE + 1, "a")
    fixed["met1"].append(("a", kdb.Box(X + 200, Y - 20, X + 300, Y + 20)))
    assert same_as_reference(GRID, fixed)[("met1", 2, 2)] == "a"


def test_layers_block_apart():
    blocked = same_as_reference(GRID, left_of_node(EDGE + 1))
    assert not any(layer == "met2" for layer, _, _ in blocked)


# grid edges and odd sizes

def test_shapes_off_grid_edges():
    right, top = GRID.x(GRID.nx - 1), GRID.y(GRID.ny - 1)
    fixed = {"met1": [("a", kdb.Box(GRID.x0 - 5000, Y - 20, GRID.x0 + 10, Y + 20)),
                      ("b", kdb.Box(right - 10, top - 10, right + 5000, top + 5000)),
                      ("c", kdb.Box(GRID.x0 - 9000, GRID.y0 - 9000, GRID.x0 - 8000, GRID.y0 - 8000))],
             "met2": [("d", kdb.Box(GRID.x0 - 1000, GRID.y0 - 1000, right + 1000, top + 1000))]}
    blocked = same_as_reference(GRID, fixed)
    assert all(0 <= ix < GRID.nx and 0 <= iy < GRID.ny for _, ix, iy in blocked)
    assert sum(layer == "met2" for layer, _, _ in blocked) == GRID.nx * GRID.ny


def test_odd_widths(monkeypatch):
    # a footprint of odd width and height sits 1 nm off centre, so its two sides differ
    monkeypatch.setattr(wiring, "footprint", lambda layer, x, y: centred(x, y, 321, 259))
    grid = Grid(7, -3, 460, 5, 4)
    x, y = grid.x(2), grid.y(1)
    area = centred(x, y, 321, 259)
    assert (x - area.left, area.right - x) == (160, 161)
    for step in range(-2, 3):
        for edge in (area.left, area.right, area.left - R.MET1_SPACE, area.right + R.MET1_SPACE):
            for shape in (kdb.Box(edge + step - 30, y, edge + step, y + 5), kdb.Box(edge + step, y, edge + step + 30, y + 5)):
                same_as_reference(grid, {"met1": [("a", shape)], "met2": [("b", shape)]})
        for edge in (area.bottom, area.top, area.bottom - R.MET1_SPACE, area.top + R.MET1_SPACE):
            for shape in (kdb.Box(x, edge + step - 30, x + 5, edge + step), kdb.Box(x, edge + step, x + 5, edge + step + 30)):
                same_as_reference(grid, {"met1": [("a", shape)], "met2": [("b", shape)]})
    for width, height in ((41, 17), (13, 31)):
        shapes = [("a", centred(x + dx, y + dx // 3, width, height)) for dx in range(-321, 322, 23)]
        same_as_reference(grid, {"met1": shapes, "met2": shapes})


def test_random_shapes_match_reference():
    rng = random.Random(20240613)
    grid = Grid(-230, 115, 460, 7, 6)
    for _ in range(40):
        fixed = {}
        for layer in ("met1", "met2"):
            shapes = []
            for _ in range(rng.randint(0, 6)):
                x, y = rng.randint(-1500, 3500), rng.randint(-1000, 3300)
                shapes.append((rng.choice("abc"), kdb.Box(x, y, x + rng.randint(0, 900), y + rng.randint(0, 900))))
            fixed[layer] = shapes
        same_as_reference(grid, fixed)


def test_empty_and_missing_layers():
    assert same_as_reference(GRID, {}) == {}
    assert same_as_reference(GRID, {"met1": [("a", kdb.Box())]}) == {}


def test_pitch_not_positive_fails():
    with pytest.raises(LayoutError, match="pitch"):
        block_nodes(Grid(0, 0, 0, 3, 3), left_of_node(EDGE))


# goal estimate

def brute_distance(nx, ny, goals):
    return [[min(abs(ix - x) + abs(iy - y) for x, y in goals) for iy in range(ny)] for ix in range(nx)]


@pytest.mark.parametrize("nx, ny, goals", [
    (9, 7, [(4, 3)]),
    (9, 7, [(0, 0)]),
    (9, 7, [(8, 6)]),
    (9, 7, [(0, 0), (8, 0), (0, 6), (8, 6)]),
    (1, 1, [(0, 0)]),
    (1, 8, [(0, 7)]),
    (12, 1, [(3, 0), (10, 0)]),
    (6, 6, [(1, 4), (5, 0), (2, 2), (5, 5)]),
])
def test_goal_distance_matches_brute_force(nx, ny, goals):
    assert goal_distance(nx, ny, goals) == brute_distance(nx, ny, goals)
    assert goal_distance(nx, ny, goals[::-1]) == brute_distance(nx, ny, goals)


def test_goal_distance_random_sets():
    rng = random.Random(7)
    for _ in range(50):
        nx, ny = rng.randint(1, 15), rng.randint(1, 15)
        goals = [(rng.randrange(nx), rng.randrange(ny)) for _ in range(rng.randint(1, 8))]
        assert goal_distance(nx, ny, goals) == brute_distance(nx, ny, goals)


@pytest.mark.parametrize("goals, message", [
    ([], "no goal"),
    ([(9, 0)], "outside"),
    ([(0, 7)], "outside"),
    ([(-1, 0)], "outside"),
    ([(4, 3), (0, -1)], "outside"),
])
def test_goal_distance_bad_goals_fail(goals, message):
    with pytest.raises(ValueError, match=message):
        goal_distance(9, 7, goals)


# router against the search it replaced

class ReferenceRouter(router._Router):
    """Every tree node pushed on each search, the estimate a min over the goals, and no kept runs."""

    def drawn_run(self, node, name):
        run = {node}
        if self.drawn.get(node, router._FREE) != name:
            return run
        for direction in (0, 1):
            cursor = node
            while True:
                cursor = router._along_track(cursor)[direction]
                if not self.inside(cursor) or self.drawn.get(cursor, router._FREE) != name:
                    break
                run.add(cursor)
        return run

    def search(self, name, tree, targets, waiting):
        goals = sorted({(ix, iy) for _, ix, iy in targets})

        def estimate(node):
            return min(abs(node[1] - x) + abs(node[2] - y) for x, y in goals)

        best, came_from, heap, counter = {}, {}, [], 0
        for node in sorted(tree):
            best[node] = 0
            came_from[node] = None
            h = estimate(node)
            heap.append((h, h, counter, 0, node))
            counter += 1
        heapq.heapify(heap)
        done = set()
        searched = 0
        while heap:
            if self.expansions >= self.max_expansions:
                raise RouteError(f"{name}: expansion limit of {self.max_expansions} for this net reached "
                                 f"while routing pin {waiting[0]} to the tree")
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
            a, b = router._along_track(node)
            for neighbour, step in ((a, 1), (b, 1), (router._other_layer(node), self.via_cost)):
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
        raise RouteError(f"{name}: no path from {noun} {pins} to the tree after {searched} expansions")


def routed(base, monkeypatch, nx, ny, nets, blocked, limit, via_cost):
    """Wires and expansions of each net, or the error that stopped the routing."""
    expansions = []

    class Counted(base):
        def route_net(self, net):
            wires = super().route_net(net)
            expansions.append((net.name, self.expansions))
            return wires

    with monkeypatch.context() as patch:
        patch.setattr(router, "_Router", Counted)
        try:
            return route(nx, ny, nets, blocked, limit, via_cost), expansions
        except RouteError as error:
            return str(error), expansions


def random_case(rng):
    nx, ny = rng.randint(6, 14), rng.randint(5, 10)
    nodes = [(layer, ix, iy) for layer in ("met1", "met2") for ix in range(nx) for iy in range(ny)]
    rng.shuffle(nodes)
    blocked = {node: None for node in nodes[:len(nodes) // 20]}
    free = nodes[len(nodes) // 20:]
    nets = []
    for name in ("a", "b", "c"):
        pins = []
        # two drawn runs of the net along their layer's tracks, which the router takes whole
        for _ in range(2):
            run = [free.pop()]
            for _ in range(rng.randint(0, 4)):
                layer, ix, iy = run[-1]
                following = (layer, ix + 1, iy) if layer == "met1" else (layer, ix, iy + 1)
                if following not in free:
                    break
                free.remove(following)
                run.append(following)
            blocked.update(dict.fromkeys(run, name))
            pins.append(Pin(*rng.choice(run)))
        pins += [Pin(*free.pop()) for _ in range(rng.randint(0, 2))]
        nets.append(Net(name, pins))
    return nx, ny, nets, blocked


# a free via lets a node reached from the tree tie with the tree's own nodes
@pytest.mark.parametrize("via_cost", [4, 0])
def test_router_matches_reference(monkeypatch, via_cost):
    rng = random.Random(11)
    compared = 0
    for _ in range(60):
        nx, ny, nets, blocked = random_case(rng)
        for limit in (10, 60, 200, 10_000):
            found = routed(router._Router, monkeypatch, nx, ny, nets, blocked, limit, via_cost)
            assert found == routed(ReferenceRouter, monkeypatch, nx, ny, nets, blocked, limit, via_cost)
            compared += isinstance(found[0], dict)
    # enough cases route for the wires themselves to be compared, not only the errors
    assert compared >= 100
