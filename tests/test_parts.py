import re
import shutil
from collections import Counter

import pytest

from conftest import CELLS, spice_instances
from ellnoisesizer.layout.placement import FloorplanError, load_floorplan, load_sizes, parse_floorplan
from ellnoisesizer.netlist import netlist_text

NEURON = CELLS / "lif_neuron" / "floorplan.toml"


def copied_cells(tmp_path, cell: str = "", old: str = "", new: str = "", file: str = "floorplan.toml"):
    """A copy of cells/ with one text replaced in one file of one cell."""
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    if cell:
        path = folder / cell / file
        text = path.read_text()
        assert old in text, old
        path.write_text(text.replace(old, new))
    return folder


# groups taken from the parts

def test_part_groups_take_the_instance_nets():
    floorplan = load_floorplan(NEURON)
    groups = {group.name: group for group in floorplan.groups}
    synapse = groups["xsyn_mirror"]
    assert synapse.part == "xsyn"
    assert {(unit.kind, unit.gate, unit.drain) for unit in synapse.units} == {
        ("A", "syn_in", "syn_in"), ("B", "syn_in", "vmem"), ("D", "vdd", "syn_in")}
    pair = groups["xcmp_input"]
    assert pair.devices["A"] == {"gate": "vmem", "drain": "xcmp_mirror", "count": 4}
    assert pair.devices["B"] == {"gate": "threshold", "drain": "xcmp_stage1", "count": 4}
    assert pair.source == "xcmp_tail"
    assert groups["leak1"].part == ""


def test_part_sizes_come_from_the_part():
    floorplan = load_floorplan(NEURON)
    groups = {group.name: group for group in floorplan.groups}
    comparator = load_sizes(CELLS / "spike_comparator")
    assert groups["xcmp_load"].width_nm == round(comparator["w_load"] * 1000)
    assert groups["xcmp_load"].length_nm == round(comparator["l_load"] * 1000)
    resistor = next(resistor for resistor in floorplan.resistors if resistor.name == "xbias_r")
    assert resistor.length_nm == round(load_sizes(CELLS / "beta_bias")["l_segment"] * 1000)
    assert resistor.ends == ("xbias_rs", "vss")
    assert resistor.nets()[1] == "xbias_r_1"


def test_split_of_a_part_resistor():
    floorplan = load_floorplan(NEURON)
    resistor = next(resistor for resistor in floorplan.resistors if resistor.name == "xbias_r")
    assert sum(resistor.split) == resistor.segments and len(resistor.split) == 2
    assert floorplan.capacitor_over("xbias_r").name == "membrane"


def test_netlist_keeps_the_part_instances():
    floorplan = load_floorplan(NEURON)
    lines = netlist_text(floorplan, "test").splitlines()
    assert lines[2:5] == ["xsyn vdd vss syn_in vmem mirror_synapse",
                          "xcmp vdd vss vmem threshold ibias out spike_comparator",
                          "xbias vdd vss ibias threshold leak_gate timer beta_bias"]
    # no unit of a part is listed again beside its instance
    assert not any(line.split()[0].casefold().startswith(("xxsyn", "xxcmp", "xxbias")) for line in lines)


def test_own_devices_match_the_template():
    # every device of the template beside the parts, with its nets and size, against the drawn netlist
    def devices(text: str) -> Counter:
        found = Counter()
        for fields in spice_instances(text):
            if fields[-1] in ("mirror_synapse", "spike_comparator", "beta_bias"):
                continue
            sizes = dict(field.split("=") for field in fields if "=" in field)
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            model = [field for field in fields[1:] if "=" not in field][-1]
            found[(model, *nets, float(sizes["w"]), float(sizes["l"]))] += 1
        return found

    sizes = {symbol.casefold(): value for symbol, value in load_sizes(CELLS / "lif_neuron").items()}
    template = re.sub(r"\{(\w+)\}", lambda match: f"{sizes[match.group(1).casefold()]:g}",
                      (CELLS / "lif_neuron" / "template.spice").read_text())
    drawn = devices(netlist_text(load_floorplan(NEURON), "test"))
    assert drawn == devices(template)
    assert sum(drawn.values()) == 22


@pytest.mark.parametrize("cell, old, new, file, says", [
    ("lif_neuron", 'parts = ["xsyn", "xcmp", "xbias"]', 'parts = ["xsyn", "xcmp", "xleak"]', "floorplan.toml",
     "part 'xleak' is no subcircuit instance"),
    ("lif_neuron", 'parts = ["xsyn", "xcmp", "xbias"]', 'parts = ["xsyn", "xsyn"]', "floorplan.toml",
     "'parts' lists 'xsyn' twice"),
    ("lif_neuron", 'parts = ["xsyn", "xcmp", "xbias"]', 'parts = "xsyn"', "floorplan.toml",
     "'parts' must list instances"),
    ("lif_neuron", 'parts = ["xsyn", "xcmp", "xbias"]', 'parts = ["XL1"]', "floorplan.toml",
     "part 'XL1' has parameters on its line"),
    ("lif_neuron", "xsyn vdd vss syn_in vmem mirror_synapse", "xsyn vdd vss syn_in mirror_synapse",
     "template.spice", "part 'xsyn' joins 3 nets, where mirror_synapse has 4 ports"),
    ("lif_neuron", "xsyn vdd vss syn_in vmem mirror_synapse", "xsyn vdd vss syn_in vmem mirror_synapse w=2",
     "template.spice", "has parameters on its line"),
    ("lif_neuron", "xsyn vdd vss syn_in vmem mirror_synapse", "xsyn vdd vss syn_in vmem nokit_mirror",
     "template.spice", "is a nokit_mirror, which has no floorplan"),
    ("lif_neuron", "xsyn vdd vss syn_in vmem mirror_synapse", "xsyn vss vdd syn_in vmem mirror_synapse",
     "template.spice", "has its ground on 'vdd'"),
    ("lif_neuron", "xbias_r = [24, 15]", "leak_1 = [1, 1]", "floorplan.toml",
     "'split' names 'leak_1', which is no resistor of a part"),
    ("lif_neuron", "xbias_r = [24, 15]", "xbias_r = [24, 14]", "floorplan.toml", "add up to segments = 39"),
    ("mirror_synapse", 'track_pitch = 0.46', 'track_pitch = 0.46\nsplit = 2', "floorplan.toml",
     "unknown key 'split'"),
    ("mirror_synapse", 'name = "mirror"', 'name = "mirror"\nsize = 2', "floorplan.toml", "unknown key 'size'"),
    ("mirror_synapse", 'gate = "syn_in", drain = "syn_out"', 'gate = "syn_in", drain = 3', "floorplan.toml",
     "net 3 is not a plain name"),
    ("mirror_synapse", "[[group]]", "[[group]\n", "floorplan.toml", "not valid TOML"),
], ids=["unknown-part", "twice", "not-a-list", "a-device", "short-line", "parameters", "no-floorplan", "rails",
        "split-own", "split-sum", "split-in-part", "part-key", "part-net", "part-toml"])
def test_garbled_parts_refused(tmp_path, cell, old, new, file, says):
    folder = copied_cells(tmp_path, cell, old, new, file)
    with pytest.raises(FloorplanError, match=re.escape(says)):
        load_floorplan(folder / "lif_neuron" / "floorplan.toml")


def test_split_without_parts_refused():
    text = (CELLS / "mirror_synapse" / "floorplan.toml").read_text()
    text = text.replace('track_pitch = 0.46', 'track_pitch = 0.46\n[split]\nr = [1, 1]')
    with pytest.raises(FloorplanError, match="has no parts"):
        parse_floorplan(text, "mirror", load_sizes(CELLS / "mirror_synapse"))


def test_parts_need_the_template():
    with pytest.raises(FloorplanError, match="no folder was given"):
        parse_floorplan(NEURON.read_text(), "neuron", load_sizes(CELLS / "lif_neuron"))


def test_part_with_parts_refused(tmp_path):
    # the neuron as a part of itself: a part's floorplan may not take parts of its own
    folder = copied_cells(tmp_path, "lif_neuron", "xsyn vdd vss syn_in vmem mirror_synapse",
                          "xsyn vdd vss syn_in vmem lif_neuron", "template.spice")
    with pytest.raises(FloorplanError, match="as part xsyn: unknown key 'parts'"):
        load_floorplan(folder / "lif_neuron" / "floorplan.toml")


# groups of one unit without dummies

def test_single_units_without_dummies():
    floorplan = load_floorplan(NEURON)
    groups = {group.name: group for group in floorplan.groups}
    leak = groups["leak1"]
    assert leak.sequence == [["M"]] and leak.strips == [["leak_1", "vmem"]]
    assert [(unit.drain, unit.gate, unit.source) for unit in leak.units] == [("vmem", "leak_gate", "leak_1")]


@pytest.mark.parametrize("count, dummies, fails", [(1, "false", False), (3, "false", False), (1, "true", True),
                                                   (3, "true", True)])
def test_odd_counts_only_without_dummies(count, dummies, fails):
    text = (CELLS / "device_sampler" / "floorplan.toml").read_text()
    first = text.index("[[group]]")
    group = text[first:text.index("[[group]]", first + 1)]
    edited = re.sub(r"count = \d+", f"count = {count}", group)
    edited = edited.replace('dummy = "vss"\n', "") if dummies == "false" else edited
    edited = edited.replace("rows = 1", f"rows = 1\ndummies = {dummies}")
    text = text.replace(group, edited)
    sizes = load_sizes(CELLS / "device_sampler")
    if fails:
        with pytest.raises(FloorplanError, match="odd unit count"):
            parse_floorplan(text, "sampler", sizes)
    else:
        floorplan = parse_floorplan(text, "sampler", sizes)
        assert len(floorplan.groups[0].units) == count
