import pytest

from conftest import CELLS, MIRROR, SAMPLER
from ellnoisesizer.layout.placement import (DUMMY, FloorplanError, abba_sequence, centroid, load_floorplan, load_sizes,
                                            parse_floorplan, strip_nets)


# ABBA sequences

def test_two_units_each():
    assert abba_sequence({"A": 2, "B": 2}) == [["D", "A", "B", "B", "A", "D"]]


def test_four_units_each_share_a_centroid():
    sequence = abba_sequence({"A": 4, "B": 4})

    assert centroid(sequence, "A") == centroid(sequence, "B")
    for row in sequence:
        assert row[0] == row[-1] == DUMMY
        assert DUMMY not in row[1:-1]


def test_two_rows_mirror_each_other():
    sequence = abba_sequence({"A": 4, "B": 4}, rows=2)

    assert sequence == [["D", "A", "B", "B", "A", "D"], ["D", "B", "A", "A", "B", "D"]]
    assert centroid(sequence, "A") == centroid(sequence, "B") == (2.5, 0.5)


def test_single_device_is_a_plain_row():
    assert abba_sequence({"M": 4}) == [["D", "M", "M", "M", "M", "D"]]


@pytest.mark.parametrize("counts, rows, message", [
    ({"A": 3}, 1, r"odd unit count \(3\)"),
    ({}, 1, "at least one device"),
    ({"A": 0}, 1, r"A has no units \(count 0\)"),
    ({"A": 2, "B": 4}, 1, "equal unit counts, got 2 and 4"),
    ({"A": 2, "B": 2, "C": 2}, 1, "one or two devices"),
    ({"A": 2, "B": 2}, 3, "rows must be 1 or 2, got 3"),
    ({"D": 2}, 1, "'D' is reserved for dummies"),
], ids=["odd", "empty", "zero", "unequal", "three", "rows", "dummy-name"])
def test_sequence_refusals(counts, rows, message):
    with pytest.raises(FloorplanError, match=message):
        abba_sequence(counts, rows)


# strips and terminals of the mirror

def test_mirror_strips_and_terminals():
    group = load_floorplan(MIRROR).groups[0]
    expected = ["vdd", "syn_in", "vdd", "syn_out", "vdd", "syn_in", "vdd"]

    assert strip_nets(group, group.sequence[0]) == expected
    assert group.strips == [expected]

    kinds = [unit.kind for unit in group.units]
    assert kinds == group.sequence[0] == ["D", "A", "B", "B", "A", "D"]
    for unit in group.units:
        if unit.kind == DUMMY:
            assert (unit.gate, unit.source, unit.drain) == ("vdd", "vdd", "syn_in")
        elif unit.kind == "A":
            assert unit.drain == "syn_in"
        else:
            assert unit.drain == "syn_out"


# groups of one device without dummies

N_GROUP = 'dummy = "vss"\ndevices.M = { gate = "n_g", drain = "n_d", count = 2 }'


def sampler_edit(old: str, new: str):
    """The device sampler's floorplan with one text replaced, parsed with its own sizes."""
    text = SAMPLER.read_text()
    assert old in text, old
    return parse_floorplan(text.replace(old, new, 1), "sampler", load_sizes(SAMPLER.parent))


def test_sequence_without_dummies():
    assert abba_sequence({"M": 4}, dummies=False) == [["M", "M", "M", "M"]]
    assert abba_sequence({"M": 4}, rows=2, dummies=False) == [["M", "M"], ["M", "M"]]


def test_pair_keeps_its_dummies():
    with pytest.raises(FloorplanError, match="devices A and B are a matched pair, which keeps its end dummies"):
        abba_sequence({"A": 2, "B": 2}, dummies=False)


def test_plain_row_strips_and_terminals():
    # the outer strips carry the source, and the other groups keep their dummies
    floorplan = sampler_edit(N_GROUP, N_GROUP.replace('dummy = "vss"', "dummies = false"))
    group = floorplan.groups[0]

    assert not group.dummies and group.sequence == [["M", "M"]]
    assert strip_nets(group, group.sequence[0]) == group.strips[0] == ["vss", "n_d", "vss"]
    assert [(unit.name, unit.gate, unit.drain, unit.source) for unit in group.units] == [
        ("n_M1", "n_g", "n_d", "vss"), ("n_M2", "n_g", "n_d", "vss")]
    assert all(other.dummies and other.sequence == [["D", "M", "M", "D"]] for other in floorplan.groups[1:])


def test_plain_rows_of_the_bias_leak():
    groups = {group.name: group for group in load_floorplan(CELLS / "beta_bias" / "floorplan.toml").groups}
    assert groups["leak_1"].strips == [["vss", "leak_gate", "vss"]] * 2
    assert groups["leak_2"].strips == [["vss", "leak_gate", "vss"]]
    assert all(unit.kind == "M" for name in ("leak_1", "leak_2") for unit in groups[name].units)


def test_dummies_true_is_the_default():
    default = sampler_edit(N_GROUP, N_GROUP).groups[0]
    given = sampler_edit(N_GROUP, N_GROUP.replace('dummy = "vss"', 'dummy = "vss"\ndummies = true')).groups[0]
    assert given.dummies and (given.sequence, given.strips) == (default.sequence, default.strips)


@pytest.mark.parametrize("new, message", [
    ('dummies = "no"', "dummies must be true or false, got 'no'"),
    ('dummies = "false"', "dummies must be true or false, got 'false'"),
    ("dummies = 0", "dummies must be true or false, got 0"),
    ('dummy = "vss"\ndummies = false', "'dummy' names the net of the end dummies, and the group is drawn without them"),
], ids=["word", "quoted", "number", "dummy-net-kept"])
def test_dummies_refused(new, message):
    with pytest.raises(FloorplanError, match=f"^sampler: group 1: {message}"):
        sampler_edit(N_GROUP, N_GROUP.replace('dummy = "vss"', new))


def test_pair_without_dummies_refused(mirror_edit):
    with pytest.raises(FloorplanError, match="^mirror: group 1: devices A and B are a matched pair"):
        mirror_edit("rows = 1", "rows = 1\ndummies = false")


# garbled floorplans

@pytest.mark.parametrize("old, new, message", [
    ('cell = "mirror_synapse"', 'cell = ', "not valid TOML"),
    ('ports = ["vdd", "vss", "syn_in", "syn_out"]\n', "", "'ports' is missing"),
    ("track_pitch = 0.46", 'track_pitch = "x"', "'track_pitch' must be float, got 'x'"),
    ('device = "pfet_01v8"', 'device = "nfet_99"', "unknown device 'nfet_99'"),
    ('route_order = ["syn_in", "syn_out", "vdd"]', 'route_order = ["syn_in", "syn_out", "vdd", "vbias"]',
     "route_order names 'vbias'"),
    ('{ kind = "p", net = "vss" }', '{ kind = "q", net = "vss" }', "kind 'n' or 'p'"),
], ids=["toml", "missing-key", "type", "device", "route-order", "ring-kind"])
def test_garbled_floorplan(mirror_edit, old, new, message):
    with pytest.raises(FloorplanError, match=f"^mirror: .*{message}"):
        mirror_edit(old, new)


def test_device_entry_not_a_table(mirror_edit):
    with pytest.raises(FloorplanError, match="device A"):
        mirror_edit('devices.A = { gate = "syn_in", drain = "syn_in", count = 2 }', "devices.A = 3")


def test_missing_floorplan_file(tmp_path):
    with pytest.raises(FloorplanError, match="floorplan not found"):
        load_floorplan(tmp_path / "absent.toml")
