import shutil
from collections import Counter

import pytest

from conftest import CASES, CELLS, ROOT, bench_deck, drawn_cell, figures
from ellnoisesizer.__main__ import main
from ellnoisesizer.layout.check import drawn
from ellnoisesizer.layout.placement import DUMMY, load_floorplan
from ellnoisesizer.ngspice import Job, SimulationError, run

COMPARATOR = CELLS / "spike_comparator"


def offset_case(offset_mv: float, sense: int = 1) -> list[str]:
    text = (CASES / "offset_comparator.spice").read_text()
    return [text.replace(".param offset=0 sense=1", f".param offset={offset_mv / 1000} sense={sense}")]


# the bench's trip-point reading

@pytest.mark.parametrize("offset_mv", [49.9, -49.9, 0.3])
def test_bench_reads_a_trip_point_inside_the_sweep(tmp_path, offset_mv):
    log = run(Job("inside", bench_deck("comparator.sp", offset_case(offset_mv)), tmp_path / "run"))
    assert figures(log)["vos_mv"] == pytest.approx(offset_mv, abs=0.06)


@pytest.mark.parametrize("offset_mv", [-49.0, -48.1, 1.0, 48.0])
def test_bench_reads_a_trip_point_across_the_coarse_grid(tmp_path, offset_mv):
    # -49 and -48.1 mV fall in the coarse pass's first step, whose rise ngspice's meas misplaces
    log = run(Job("coarse", bench_deck("comparator.sp", offset_case(offset_mv)), tmp_path / "run"))
    assert figures(log)["vos_mv"] == pytest.approx(offset_mv, abs=0.06)


@pytest.mark.parametrize("offset_mv", [50.1, -50.1])
def test_bench_fails_past_the_sweep(tmp_path, offset_mv):
    # a trip point outside the sweep must void the run, not report the sweep's end
    with pytest.raises(SimulationError):
        run(Job("outside", bench_deck("comparator.sp", offset_case(offset_mv)), tmp_path / "run"))


def test_bench_fails_on_an_inverted_output(tmp_path):
    with pytest.raises(SimulationError):
        run(Job("inverted", bench_deck("comparator.sp", offset_case(0.0, sense=-1)), tmp_path / "run"))


# the circuit at tt

def test_template_runs_the_bench(tmp_path):
    log = run(Job("template", bench_deck("comparator.sp", [f".include {COMPARATOR / 'template.spice'}"]),
                  tmp_path / "run"))
    # the sized netlist reads 0.35 mV here; the template has no dummies
    assert figures(log)["vos_mv"] == pytest.approx(0.35, abs=0.1)


def test_offset_is_the_trip_difference_over_the_gain(tmp_path):
    log = run(Job("stages", bench_deck("comparator_stages.sp", [f".include {ROOT / 'netlists' / 'spike_comparator.spice'}"]),
                  tmp_path / "run"))
    values = figures(log)
    # rail to rail 5 mV either side of the trip point
    assert values["out_low_v"] < 0.01 and values["out_high_v"] > 1.79
    # the swept slope against gm over gds at the operating point, two ways to the same gain
    assert values["gain_swept"] == pytest.approx(values["gain_op"], rel=0.05)
    assert values["vos_mv"] == pytest.approx(values["trip_mv"] / values["gain_swept"], abs=0.05)
    # gm of the four input units by hand: I / (n UT) with n = 1.38 of the committed EKV fit at W 2 um, L 1 um
    assert values["gm_in_ns"] == pytest.approx(values["branch_na"] / (1.38 * 0.025852), rel=0.1)


# the drawn cell

# devices of the two matched groups by their gate and drain nets in the floorplan, and the rail of their dummies
MATCHED = {"input": ("nfet_01v8", "vss", {("inp", "mirror"): "A", ("inn", "stage1"): "B"}),
           "load": ("pfet_01v8", "vdd", {("mirror", "mirror"): "A", ("mirror", "stage1"): "B"})}


@pytest.mark.parametrize("name", sorted(MATCHED))
def test_matched_groups_drawn_in_two_rows(tmp_path, name):
    # gates read back from the GDS, each named by the nets that the drawn metal gives it
    layout, top, _ = drawn_cell(load_floorplan(COMPARATOR / "floorplan.toml"), tmp_path / "spike_comparator.gds")
    kind, rail, devices = MATCHED[name]
    units = []
    for gate in drawn(layout, top).gates:
        drains = gate.diffusions & {"mirror", "stage1"}
        if gate.device != kind or not drains:
            continue
        letter = DUMMY if gate.gate == rail else devices.get((gate.gate, *drains), "?")
        units.append((letter, gate.x / 1000, gate.y / 1000))

    assert Counter(letter for letter, _, _ in units) == {"A": 4, "B": 4, DUMMY: 4}, units
    rows = sorted({y for _, _, y in units})
    assert len(rows) == 2
    for row in rows:
        letters = [letter for letter, _, y in sorted(units, key=lambda unit: unit[1]) if y == row]
        assert [letters[0], letters[-1]] == [DUMMY, DUMMY]
        assert DUMMY not in letters[1:-1]
    centres = {}
    for letter in ("A", "B"):
        chosen = [unit for unit in units if unit[0] == letter]
        centres[letter] = (sum(x for _, x, _ in chosen) / len(chosen), sum(y for _, _, y in chosen) / len(chosen))
    assert centres["A"] == pytest.approx(centres["B"], abs=1e-6)


def test_gain_stage_has_the_load_current_density():
    sizes = load_floorplan(COMPARATOR / "floorplan.toml")
    groups = {group.name: group for group in sizes.groups}
    load, gain = groups["load"], groups["gain"]
    assert load.width_nm / load.length_nm == gain.width_nm / gain.length_nm
    assert load.devices["B"]["count"] == gain.devices["M"]["count"]
    assert groups["tail"].devices["M"]["count"] == 2 * groups["bias"].devices["B"]["count"]


# the sizes file

@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(COMPARATOR, tmp_path / "cells" / "spike_comparator")
    monkeypatch.chdir(tmp_path)
    return tmp_path / "cells" / "spike_comparator"


@pytest.mark.parametrize("old, new, says", [
    ("w_in = 2.0\n", "", "template.spice: line 5 uses 'w_in', which sizes.toml does not give"),
    ("w_in = 2.0", "w_in = \"two\"", "w_in = 'two' is not a positive number"),
    ("w_in = 2.0", "w_in = [2.0", "sizes.toml: not valid TOML"),
    ("l_load = 2.0", "l_loads = 2.0", "'l_loads' is not a .param of"),
], ids=["missing", "text", "garbled", "unknown"])
@pytest.mark.parametrize("command", ["gds", "netlist"])
def test_sizes_refused(project, capsys, old, new, says, command):
    sizes = project / "sizes.toml"
    assert old in sizes.read_text()
    sizes.write_text(sizes.read_text().replace(old, new))
    assert main([command, "spike_comparator", "--out", "out"]) == 1
    error = capsys.readouterr().err
    assert says in error and error.count("\n") == 1, error


def test_sizes_file_missing(project, capsys):
    (project / "sizes.toml").unlink()
    assert main(["gds", "spike_comparator", "--out", "out"]) == 1
    assert "sizes.toml is missing" in capsys.readouterr().err
