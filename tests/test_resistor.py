import re

import pytest

from conftest import CASES, CELLS, LIMITS, drawn_cell, figures, series_chain, spice_instances
from ellnoisesizer.devices.passives import body_temperature_card
from ellnoisesizer.layout.check import chain_end, chains, drawn
from ellnoisesizer.layout.placement import FloorplanError, load_floorplan, load_sizes, parse_floorplan
from ellnoisesizer.netlist import write_netlist
from ellnoisesizer.ngspice import Job, corner_header, run
from ellnoisesizer.spec import corner, load_corners
from test_passives import CARD_HEAD, CARD_HEAD_WIDTH, CARD_LENGTH_SHRINK, CARD_XHIGH_RS, WIDTH_DRAWN

SAMPLER = CELLS / "resistor_sampler" / "floorplan.toml"


def sampler_edit(old: str, new: str):
    text = SAMPLER.read_text()
    assert old in text, old
    return parse_floorplan(text.replace(old, new), "sampler", load_sizes(SAMPLER.parent))


# the resistor table of a floorplan

@pytest.mark.parametrize("old, new, says", [
    ("segments = 4", "segments = 0", "segments = 0 is outside 1 to 64"),
    ("segments = 4", "segments = 64", None),
    ("segments = 4", "segments = 65", "segments = 65 is outside 1 to 64"),
    ('length = "l_segment"', 'length = "l_short"', "names size 'l_short'"),
    ('device = "res_xhigh_po_0p35"', 'device = "res_high_po_0p35"', "unknown resistor 'res_high_po_0p35'"),
    ('ends = ["a", "b"]', 'ends = ["a", "a"]', "'ends' must name two different nets"),
    ('ends = ["a", "b"]', 'ends = ["a"]', "'ends' must name two different nets"),
    ('ring = [{ kind = "p", net = "vss" }]', 'ring = [{ kind = "n", net = "vss" }]', "a resistor needs a p ring alone"),
    ("segments = 4", "segments = 4\nwidth = 1", "unknown key 'width'"),
], ids=["none", "at-the-limit", "too-many", "unknown-size", "device", "one-net", "one-end", "n-ring", "unknown-key"])
def test_resistor_table_refused(old, new, says):
    if says is None:
        assert sampler_edit(old, new).resistors[0].segments == 64
        return
    with pytest.raises(FloorplanError, match=re.escape(says)):
        sampler_edit(old, new)


@pytest.mark.parametrize("length, fails", [(1.99, True), (2.0, False), (100.0, False), (100.01, True)])
def test_segment_length_range(length, fails):
    text = SAMPLER.read_text()
    if fails:
        with pytest.raises(FloorplanError, match=f"L = {length} um is outside 2.0 to 100.0 um"):
            parse_floorplan(text, "sampler", {"l_segment": length})
    else:
        assert parse_floorplan(text, "sampler", {"l_segment": length}).resistors[0].length_nm == round(length * 1000)


def test_resistor_name_used_twice():
    text = SAMPLER.read_text()
    second = text[text.index("[[resistor]]"):]
    with pytest.raises(FloorplanError, match="name 'r' is used twice"):
        parse_floorplan(text + "\n" + second, "sampler", load_sizes(SAMPLER.parent))


# the drawn sampler

def test_segments_drawn_and_listed(tmp_path):
    # the chain traced through the GDS against the chain of the written netlist, read as SPICE reads it
    write_netlist(SAMPLER, tmp_path / "resistor_sampler.spice")
    listed = series_chain(resistors_of((tmp_path / "resistor_sampler.spice").read_text()), "a", "b")
    layout, top, _ = drawn_cell(load_floorplan(SAMPLER), tmp_path / "resistor_sampler.gds")
    cell = drawn(layout, top)
    traced = [chain for chain in chains("a", cell.segments) if chain_end("a", chain) == "b"]
    assert len(traced) == 1
    assert [(segment.width, segment.length) for segment in traced[0]] == [(350, 10000)] * 4
    assert [fields[-1] for fields in listed] == ["l=10"] * 4
    assert len(cell.segments) == len(listed) == 4


def test_chain_reader_refuses_the_loop_of_an_end_on_an_inner_net():
    with pytest.raises(ValueError, match="net r_2 joins 3 segments"):
        series_chain(resistors_of((CASES / "resistor_loop.spice").read_text()), "a", "b")


def resistors_of(text: str) -> list[list[str]]:
    return [fields for fields in spice_instances(text) if "res_" in fields[4]]


# resistance of the drawn segments against the card, by hand

def by_hand(length_um: float) -> float:
    """Body and both heads of one res_xhigh_po_0p35 segment at tt, from the card's own equations."""
    body = CARD_XHIGH_RS * (length_um - CARD_LENGTH_SHRINK) / WIDTH_DRAWN
    return body + 2 * CARD_HEAD / (WIDTH_DRAWN + CARD_HEAD_WIDTH)


def agrees(measured: float, expected: float, tolerance: float = 0.01) -> bool:
    return abs(measured / expected - 1.0) <= tolerance


@pytest.mark.parametrize("ratio, result", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_agreement_just_inside_and_past(ratio, result):
    assert agrees(73546.0 * ratio, 73546.0) is result


def test_sampler_resistance_by_hand(tmp_path):
    typical = corner(load_corners(LIMITS), "tt")
    deck = ["* resistor sampler at 0.1 V"] + corner_header(typical) + [
        f".include {CELLS.parent / 'netlists' / 'resistor_sampler.spice'}",
        "xdut 0 a 0 resistor_sampler", "va a 0 0.1",
        ".control", "set num_threads=1", "op", "let resistance = -0.1 / i(va)",
        'echo "resistance = $&resistance"', ".endc", ".end"]
    log = run(Job("sampler", "\n".join(deck) + "\n", tmp_path / "run"))
    measured = float(re.search(r"^resistance = (\S+)", log, re.MULTILINE).group(1))
    # four 10 um segments: 4 x (2000 x 9.9408 / 0.2712 + 2 x 188.2 / 1.6812) = 294.2 kOhm
    assert agrees(measured, 4 * by_hand(10.0))
    assert not agrees(measured, 2 * by_hand(10.0))


def test_body_has_no_temperature_coefficient_in_ngspice(tmp_path):
    # R of the sampler at tt at 0, 27 and 85 C against what the kit's card asks for (F5). Each deck also
    # evaluates the card's own tc1 and tc2 expressions at the corner it runs.
    import dataclasses
    typical = corner(load_corners(LIMITS), "tt")
    card = body_temperature_card()
    measured = {}
    for temperature in (0.0, 27.0, 85.0):
        deck = ["* resistor sampler at 0.1 V"] + corner_header(dataclasses.replace(typical, temp=temperature)) + [
            f".include {CELLS.parent / 'netlists' / 'resistor_sampler.spice'}",
            "xdut 0 a 0 resistor_sampler", "va a 0 0.1",
            f"vtc1 tc1 0 dc {card['tc1']}", f"vtc2 tc2 0 dc {card['tc2']}",
            ".control", "set num_threads=1", "op", "let resistance = -0.1 / i(va)",
            "let card_tc1 = v(tc1)", "let card_tc2 = v(tc2)",
            'echo "resistance = $&resistance"', 'echo "card_tc1 = $&card_tc1"', 'echo "card_tc2 = $&card_tc2"',
            ".endc", ".end"]
        log = run(Job(f"sampler{temperature:g}", "\n".join(deck) + "\n", tmp_path / f"run{temperature:g}"))
        measured[temperature] = figures(log)

    def card_factor(values, temperature):
        step = temperature - card["tnom"]
        return 1 + values["card_tc1"] * step + values["card_tc2"] * step ** 2

    # by hand at rs = 2000: tc1 = -2.47e-3 and tc2 = 2.7e-6 about 25 C, so over 27 C the card asks for
    # (1 - 0.1482 + 0.00972) / 0.99507 = 0.8658 at 85 C and (1 + 0.06175 + 0.00169) / 0.99507 = 1.0687 at 0 C
    by_hand = {0.0: 1.0687, 85.0: 0.8658}
    for temperature in (0.0, 85.0):
        card_ratio = card_factor(measured[temperature], temperature) / card_factor(measured[27.0], 27.0)
        # flat within 0.2% in ngspice, where the card asks for -13.4% at 85 C and +6.9% at 0 C
        ratio = measured[temperature]["resistance"] / measured[27.0]["resistance"]
        assert ratio == pytest.approx(1.0, abs=0.002)
        assert abs(card_ratio - 1.0) > 0.05
        assert card_ratio == pytest.approx(by_hand[temperature], abs=1e-3)


# a resistor split into parts

@pytest.mark.parametrize("split, says", [
    ("[2, 2]", None),
    ("[2, 3]", "add up to segments = 4, got [2, 3]"),
    ("[4, 0]", "of at least 1"),
    ("[2.0, 2]", "whole segment counts"),
    ("4", "must list whole segment counts"),
], ids=["even", "short-sum", "empty-part", "not-whole", "not-a-list"])
def test_split_refused(split, says):
    text = SAMPLER.read_text().replace("segments = 4", f"segments = 4\nsplit = {split}") + "\n[regions]\n"
    if says is None:
        assert parse_floorplan(text, "sampler", load_sizes(SAMPLER.parent)).resistors[0].split == [2, 2]
        return
    with pytest.raises(FloorplanError, match=re.escape(says)):
        parse_floorplan(text, "sampler", load_sizes(SAMPLER.parent))


def test_split_needs_regions():
    with pytest.raises(FloorplanError, match="only a cell drawn in regions allows"):
        sampler_edit("segments = 4", "segments = 4\nsplit = [2, 2]")


def test_split_parts_are_one_chain(tmp_path):
    # the MIM sampler's eight segments in two parts of four, joined on an unlabelled net
    floorplan = load_floorplan(CELLS / "mim_sampler" / "floorplan.toml")
    layout, top, record = drawn_cell(floorplan, tmp_path / "mim_sampler.gds")
    parts = floorplan.resistors[0].sub_arrays()
    assert [part.nets()[0] for part in parts] == ["a", "r_4"] and parts[1].nets()[-1] == "b"
    assert [segment["name"] for segment in record["segments"]] == [f"r_R{index}" for index in range(1, 9)]
    assert {segment["resistor"] for segment in record["segments"]} == {"r"}
    bodies = drawn(layout, top).segments
    chain = [chain for chain in chains("a", bodies) if chain_end("a", chain) == "b"]
    assert len(chain) == 1 and len(chain[0]) == 8
