import os
import subprocess
import sys

import pytest

from conftest import ROOT
from ellnoisesizer.layout.router import (
    Net, Pin, RouteError, Wire, check_connected, route, wires_to_nodes,
)

SOURCE = ROOT / "src"


def assert_on_tracks(wires):
    for wire in wires:
        if wire.layer == "met1":
            assert wire.start[1] == wire.end[1]
        elif wire.layer == "met2":
            assert wire.start[0] == wire.end[0]
        else:
            assert wire.layer == "via" and wire.start == wire.end


def test_two_pin_route_on_empty_grid():
    net = Net("bias", [Pin("met1", 1, 3), Pin("met1", 8, 3)])
    wires = route(10, 6, [net])["bias"]

    assert check_connected(net, wires)
    assert_on_tracks(wires)
    assert wires == [Wire("bias", "met1", (1, 3), (8, 3))]


def test_layer_change_uses_via():
    net = Net("vout", [Pin("met1", 0, 0), Pin("met2", 5, 4)])
    wires = route(6, 5, [net])["vout"]

    assert check_connected(net, wires)
    assert_on_tracks(wires)
    assert [wire.layer for wire in wires].count("via") == 1


def test_single_pin_net_has_no_wires():
    assert route(4, 4, [Net("tap", [Pin("met2", 2, 2)])]) == {"tap": []}


def test_pin_on_other_net_fails():
    net = Net("syn_in", [Pin("met1", 3, 3), Pin("met1", 0, 0)])
    with pytest.raises(RouteError, match="syn_in"):
        route(6, 6, [net], blocked={("met1", 3, 3): "vdd"})


def test_enclosed_pin_fails():
    walls = {("met1", 1, 2): None, ("met1", 3, 2): None, ("met2", 2, 2): None}
    net = Net("syn_out", [Pin("met1", 0, 0), Pin("met1", 2, 2)])
    with pytest.raises(RouteError, match=r"^syn_out: no path from pin met1\(2,2\)"):
        route(5, 5, [net], blocked=walls)


def test_expansion_limit_is_exact():
    # A* pops the five nodes of the straight run and nothing else.
    net = Net("clk", [Pin("met1", 0, 0), Pin("met1", 4, 0)])
    with pytest.raises(RouteError, match="clk: expansion limit"):
        route(5, 1, [net], max_expansions=4)
    assert check_connected(net, route(5, 1, [net], max_expansions=5)["clk"])


def test_expansion_limit_is_per_net():
    # a pops five nodes and b seven, so a budget of five stops b alone and names it
    nets = [Net("a", [Pin("met1", 0, 0), Pin("met1", 4, 0)]),
            Net("b", [Pin("met1", 0, 1), Pin("met1", 6, 1)])]
    with pytest.raises(RouteError, match="^b: expansion limit of 5 for this net"):
        route(7, 2, nets, max_expansions=5)
    routed = route(7, 2, nets, max_expansions=7)
    assert all(check_connected(net, routed[net.name]) for net in nets)


def test_second_net_routes_around_first():
    nets = [Net("gate", [Pin("met2", 2, 1), Pin("met2", 2, 3)]),
            Net("drain", [Pin("met2", 2, 0), Pin("met2", 2, 4)])]
    result = route(5, 5, nets)

    gate = wires_to_nodes(result["gate"])
    drain = wires_to_nodes(result["drain"])
    assert not gate & drain
    for net in nets:
        assert check_connected(net, result[net.name])
        assert_on_tracks(result[net.name])
    assert [wire.layer for wire in result["drain"]].count("via") == 4


def test_pins_on_separate_pads_are_joined():
    pads = {("met1", 0, 2): "out", ("met1", 1, 2): "out",
            ("met1", 5, 2): "out", ("met1", 6, 2): "out"}
    net = Net("out", [Pin("met1", 0, 2), Pin("met1", 6, 2)])
    wires = route(8, 5, [net], blocked=pads)["out"]

    assert wires == [Wire("out", "met1", (1, 2), (5, 2))]
    assert check_connected(net, wires, owned=pads)
    assert not check_connected(net, wires)


def test_check_connected_sees_a_gap():
    net = Net("n1", [Pin("met1", 0, 0), Pin("met1", 5, 0)])
    wires = [Wire("n1", "met1", (0, 0), (2, 0)), Wire("n1", "met1", (3, 0), (5, 0))]
    assert not check_connected(net, wires)


MIXED = """
from ellnoisesizer.layout.router import Net, Pin, route
nets = [Net("vdd", [Pin("met1", 0, 0), Pin("met2", 9, 9), Pin("met1", 5, 2)]),
        Net("vss", [Pin("met2", 0, 9), Pin("met1", 9, 0), Pin("met2", 4, 4)]),
        Net("sig", [Pin("met1", 2, 7), Pin("met2", 7, 3)])]
print(route(10, 10, nets, blocked={("met1", 4, 5): None, ("met2", 6, 6): "sig"}))
"""


def test_repeatable_across_calls_and_hash_seeds():
    outputs = set()
    for seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(SOURCE))
        done = subprocess.run([sys.executable, "-c", MIXED], env=environment,
                              capture_output=True, text=True, check=True)
        outputs.add(done.stdout)
    assert len(outputs) == 1

    scope = {}
    exec(MIXED.replace("print(", "result = ("), scope)
    first = scope["result"]
    exec(MIXED.replace("print(", "result = ("), scope)
    assert scope["result"] == first
    assert repr(first) + "\n" in outputs


@pytest.mark.parametrize("nets, message", [
    ([Net("x0", [Pin("met1", 0, 0), Pin("met1", 6, 0)])], "x0: pin met1(6,0) is outside"),
    ([Net("x1", [Pin("met1", 0, 0), Pin("met3", 1, 1)])], "x1: pin met3(1,1) is on unknown layer"),
    ([Net("x2", [])], "x2: net has no pins"),
    ([Net("x3", [Pin("met1", 0, 0)]), Net("x3", [Pin("met1", 1, 1)])], "x3: duplicate net name"),
], ids=["outside", "layer", "empty", "duplicate"])
def test_garbled_input(nets, message):
    with pytest.raises(RouteError) as caught:
        route(6, 6, nets)
    assert str(caught.value).startswith(message)
