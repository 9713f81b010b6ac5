import math

import pytest

from conftest import ROOT
from ellnoisesizer.leak import (LeakError, below_floor, card_factor, deck, diode_units, figures, hand_sigma, leak_stack,
                                neuron_stack, relative_sigma, scaled_bias, sensed_bias, sheet_resistance, stack_lines)
from ellnoisesizer.spec import Corner

STACK = """* two units
x1 vmem leak_gate mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=10
x2 mid leak_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42
+ l=10
xother vmem q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
"""
CARD = {"model": "resbody", "tc1": "{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "tc2": "2.7e-6", "tnom": 25.0}


def test_stack_is_read_in_series_order():
    units = leak_stack(STACK)
    assert [unit.name for unit in units] == ["x1", "x2"]
    assert units[1].length == "10"


def test_neurons_stack_is_four_units():
    units = neuron_stack(ROOT)
    assert len(units) == 4
    assert (units[0].drain, units[-1].source) == ("vmem", "vss")


@pytest.mark.parametrize("broken, says", [
    (STACK.replace("x2 mid", "x2 other"), "0 units with their drain on mid"),
    (STACK + "x3 mid leak_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10\n", "2 units with their drain on mid"),
    (STACK.replace("+ l=10", "+ l=5"), "differ in device or size"),
    (STACK + "x4 spare leak_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10\n", "stand outside the stack"),
    (STACK.replace("+ l=10", "+ nf=1"), "has no w or l"),
    ("", "0 units with their drain on vmem"),
])
def test_a_broken_stack_is_refused(broken, says):
    with pytest.raises(LeakError, match=says):
        leak_stack(broken)


def test_stack_lines_put_the_drawn_diffusion_on_inner_strips_only():
    units = leak_stack(STACK)
    assert stack_lines(units, "top", "0", "0") == [
        "xleak1 top leak_gate xleak_1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10",
        "xleak2 xleak_1 leak_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10"]
    inner = stack_lines(units, "top", "0", "0", junctions="inner")
    assert inner[0].endswith("ad=0 as=0.1218 pd=0 ps=1") and inner[1].endswith("ad=0.1218 as=0 pd=1 ps=0")
    drawn = stack_lines(units, "top", "0", "0", junctions="all")
    assert drawn[0].endswith("ad=0.2436 as=0.1218 pd=2 ps=1")
    with pytest.raises(LeakError, match="junctions must be"):
        stack_lines(units, "top", "0", "0", junctions="some")


def test_floor_count_just_past_the_limit_in_both_orders():
    assert below_floor([64.99, 65.0, 80.0]) == (1, 64.99)
    assert below_floor([80.0, 65.0, 64.99]) == (1, 64.99)
    assert below_floor([65.0, 70.0]) == (0, 65.0)
    assert below_floor([70.0, 65.0]) == (0, 65.0)


@pytest.mark.parametrize("leaks", [[], [70.0, math.nan]])
def test_floor_count_refuses_missing_or_garbled_samples(leaks):
    with pytest.raises(LeakError):
        below_floor(leaks)


def test_relative_sigma():
    assert relative_sigma([90.0, 110.0]) == pytest.approx(math.sqrt(200.0) / 100.0)
    with pytest.raises(LeakError):
        relative_sigma([100.0])


def test_hand_sigma_by_hand():
    # a pair's 3.909 mV is 2.764 mV a unit; sqrt(1/6 + 1/4) = 0.6455; times 26.07 /V is 4.65%
    assert hand_sigma(3.909e-3, 6, 4, 26.07) == pytest.approx(0.04651, rel=1e-3)
    # one unit on a diode of 22 is the earlier design: 7.37%
    assert hand_sigma(3.909e-3, 22, 1, 26.07) == pytest.approx(0.07368, rel=1e-3)
    with pytest.raises(LeakError):
        hand_sigma(3.909e-3, 0, 4, 26.07)


def test_card_factor_against_the_kit_and_refuses_another_form():
    assert sheet_resistance("nom") == 2000.0
    assert sheet_resistance("high") == 2300.0
    assert sheet_resistance("low") == 1700.0
    # 85 C on the low sheet: 1 - 2.32e-3 x 60 + 2.7e-6 x 3600 = 0.8705
    assert card_factor(1700.0, 85.0, CARD) == pytest.approx(0.8705, abs=1e-4)
    assert card_factor(2300.0, 0.0, CARD) == pytest.approx(1.0672, abs=1e-4)
    with pytest.raises(LeakError):
        card_factor(2000.0, 27.0, dict(CARD, tc1="{-1.47e-3}"))
    with pytest.raises(LeakError):
        card_factor(2000.0, 27.0, dict(CARD, tnom=None))


def test_figures_refuse_a_missing_or_garbled_value():
    assert figures("leak_pa = 92.5\n", ("leak_pa",)) == {"leak_pa": 92.5}
    with pytest.raises(LeakError, match="printed no leak_pa"):
        figures("ibias_na = 2.5\n", ("leak_pa",))
    with pytest.raises(LeakError, match="printed leak_pa = n/a"):
        figures("leak_pa = n/a\n", ("leak_pa",))
    with pytest.raises(LeakError, match="nan"):
        figures("leak_pa = nan\n", ("leak_pa",))


def test_bias_netlist_edits():
    bias = (ROOT / "netlists" / "beta_bias.spice").read_text()
    assert diode_units(bias) == 6
    sensed = sensed_bias(bias)
    assert "vdiode leak_sense leak_gate 0" in sensed and diode_units(sensed) == 6
    assert "l=17.0644" in scaled_bias(bias, 1.06719)
    with pytest.raises(LeakError):
        sensed_bias("\n".join(line for line in bias.splitlines() if "pfet" not in line))
    with pytest.raises(LeakError):
        scaled_bias("\n".join(line for line in bias.splitlines() if "res_xhigh" not in line), 1.1)


def test_deck_reads_the_stack_apart_from_the_bias():
    bias = (ROOT / "netlists" / "beta_bias.spice").read_text()
    text = deck(bias, neuron_stack(ROOT), Corner("tt", "tt", 1.8, 27.0), 0.2, seed=3)
    assert ".option seed=3" in text and "vdiode leak_sense leak_gate 0" in text
    assert "xleak4 xleak_3 leak_gate bottom well" in text
