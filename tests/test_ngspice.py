import numpy as np
import pytest

from conftest import CASES, LIMITS
from ellnoisesizer.ngspice import Job, SimulationError, check_log, read_table, run, run_all
from ellnoisesizer.spec import SpecError, load_corners, parse_corners


DIVIDER = """* divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op.txt v(b)
.endc
.end
"""


# runner

def test_good_deck(tmp_path):
    run(Job("divider", DIVIDER, tmp_path / "run", ["op.txt"]))
    table = read_table(tmp_path / "run" / "op.txt", columns=["v(b)"], rows=1)
    assert table["v(b)"][0] == pytest.approx(0.5)


def test_point_that_cannot_converge(tmp_path):
    # ngspice prints "failed", falls back to a transient op, writes op.txt and exits 0
    deck = (CASES / "no_convergence.sp").read_text()
    with pytest.raises(SimulationError, match="failed|singular"):
        run(Job("no convergence", deck, tmp_path / "run", ["op.txt"]))


def test_missing_output_file(tmp_path):
    with pytest.raises(SimulationError, match="1 of 2 expected files"):
        run(Job("divider", DIVIDER, tmp_path / "run", ["op.txt", "noise.txt"]))


def test_error_line_in_log(tmp_path):
    deck = DIVIDER.replace("wrdata op.txt v(b)", "wrdata op.txt v(b)\nprint v(nothere)")
    with pytest.raises(SimulationError, match="run.log"):
        run(Job("divider", deck, tmp_path / "run", ["op.txt"]))


def test_missing_log(tmp_path):
    with pytest.raises(SimulationError, match="no log"):
        check_log(tmp_path / "run.log")


def test_ngspice_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run(Job("divider", DIVIDER, tmp_path / "run", ["op.txt"]))


def test_run_all_fails_on_one_bad_job(tmp_path):
    jobs = [Job("good", DIVIDER, tmp_path / "good", ["op.txt"]),
            Job("bad", DIVIDER, tmp_path / "bad", ["missing.txt"])]
    with pytest.raises(SimulationError, match="bad"):
        run_all(jobs, workers=2)


def test_run_folder_is_emptied(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "op.txt").write_text("stale")
    deck = DIVIDER.replace("wrdata op.txt v(b)", "wrdata other.txt v(b)")
    with pytest.raises(SimulationError, match="first missing"):
        run(Job("divider", deck, folder, ["op.txt"]))


# tables

def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_back(tmp_path):
    path = write(tmp_path / "t.txt", " frequency onoise_spectrum\n 1 2e-12\n 10 1e-12\n")
    table = read_table(path, columns=["onoise_spectrum"], rows=2)
    assert np.allclose(table["frequency"], [1, 10])
    assert table["onoise_spectrum"].tolist() == [2e-12, 1e-12]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" a b\n", "no rows"),
    (" a b\n 1 2 3\n", "3 fields"),
    (" a b\n 1 x\n", "not numeric"),
    (" a b\n 1 nan\n", "not finite"),
])
def test_garbled_table(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        read_table(write(tmp_path / "t.txt", text))


def test_table_missing(tmp_path):
    with pytest.raises(SimulationError, match="missing ngspice output"):
        read_table(tmp_path / "none.txt")


def test_table_missing_vector(tmp_path):
    with pytest.raises(SimulationError, match="no vector b"):
        read_table(write(tmp_path / "t.txt", " a\n 1\n"), columns=["b"])


def test_table_row_count(tmp_path):
    with pytest.raises(SimulationError, match="1 rows, 91 expected"):
        read_table(write(tmp_path / "t.txt", " a\n 1\n"), rows=91)


# corners

def test_corners_of_the_specification():
    corners = {corner.name: corner for corner in load_corners(LIMITS)}
    assert sorted(corners) == ["ff", "fs", "sf", "ss", "tt"]
    assert corners["ss"].res == "high" and corners["ss"].temp == 0 and corners["ss"].vdd == 1.71
    assert corners["tt"].res == "nom"


@pytest.mark.parametrize("text, message", [
    ("[[corner]\n", "limits"),
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\n", "has no temp"),
    ("[[corner]]\nname = 'tt'\nprocess = 'xx'\nvdd = 1.8\ntemp = 27\n", "process 'xx'"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = '1.8'\ntemp = 27\n", "not a number"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\nres = 'mid'\n", "not low or high"),
    ("[[corner]]\nname = 'ss'\nprocess = 'ss'\nvdd = 1.8\ntemp = 27\n", "no corner named tt"),
])
def test_garbled_corners(text, message):
    with pytest.raises(SpecError, match=message):
        parse_corners(text)


def test_limits_missing(tmp_path):
    with pytest.raises(SpecError, match="limits file missing"):
        load_corners(tmp_path / "none.toml")
