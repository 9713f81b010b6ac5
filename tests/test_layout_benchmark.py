import pytest

from conftest import MIRROR
from ellnoisesizer.layout.benchmark import growth, main, scaled
from ellnoisesizer.layout.placement import MAX_UNITS, FloorplanError


def test_scaled_mirror_keeps_one_row():
    group = scaled(MIRROR, 8).groups[0]
    assert group.sequence == [["D"] + ["A", "B", "B", "A"] * 4 + ["D"]]
    assert sum(unit.kind == "A" for unit in group.units) == 8
    assert sum(unit.kind == "B" for unit in group.units) == 8


def test_scaled_at_most_units():
    assert len(scaled(MIRROR, MAX_UNITS).groups[0].sequence[0]) == 2 * MAX_UNITS + 2


@pytest.mark.parametrize("units", [MAX_UNITS + 1, MAX_UNITS + 2, 0, -2, 7, "8", True, 8.0])
def test_scaled_bad_counts_fail(units):
    with pytest.raises(FloorplanError):
        scaled(MIRROR, units)


def test_scaled_missing_floorplan_fails(tmp_path):
    with pytest.raises(FloorplanError, match="not found"):
        scaled(tmp_path / "floorplan.toml", 8)


def test_main_with_garbled_floorplan_fails(tmp_path, capsys):
    (tmp_path / "floorplan.toml").write_text("cell = [\n")
    assert main([str(tmp_path / "floorplan.toml")]) == 1
    assert "benchmark:" in capsys.readouterr().err


def test_growth_takes_fewest_and_most_units():
    assert growth({8: 0.5, 32: 3.0, 64: 10.0}) == 20.0
    assert growth({64: 10.0, 32: 3.0, 8: 0.5}) == 20.0
    assert growth({8: 2.0, 64: 1.0}) == 0.5


@pytest.mark.parametrize("times", [{8: 0.0, 64: 1.0}, {8: 1.0}, {}])
def test_growth_without_two_counts_fails(times):
    with pytest.raises(ValueError):
        growth(times)
