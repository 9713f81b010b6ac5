import pytest

from conftest import MIRROR
from ellnoisesizer.layout.placement import DUMMY, FloorplanError, abba_sequence, centroid, load_floorplan, strip_nets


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
