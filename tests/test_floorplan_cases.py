import shutil
import tomllib

import pytest

from conftest import CASES, CELLS, MIRROR, drawn_cell, spice_instances
from ellnoisesizer.__main__ import main
from ellnoisesizer.layout.layers import kit_layers
from ellnoisesizer.layout.placement import load_floorplan

EDITS = tomllib.loads((CASES / "floorplan_edits.toml").read_text())["edit"]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the mirror's cell folder in a scratch project root."""
    shutil.copytree(MIRROR.parent, tmp_path / "cells" / "mirror_synapse")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def apply(project, edit):
    folder = project / "cells" / "mirror_synapse"
    path = folder / ("sizes.toml" if edit["file"] == "sizes" else "floorplan.toml")
    text = path.read_text()
    assert edit["old"] in text, edit["name"]
    path.write_text(text.replace(edit["old"], edit["new"], 1))
    if "sizes" in edit:
        sizes = folder / "sizes.toml"
        key = edit["sizes"].split("=")[0].strip()
        lines = [line for line in sizes.read_text().splitlines() if not line.startswith(key)]
        sizes.write_text("\n".join(lines + [edit["sizes"]]) + "\n")


@pytest.mark.parametrize("edit", EDITS, ids=[edit["name"] for edit in EDITS])
@pytest.mark.parametrize("command", ["gds", "netlist"])
def test_refused_by_both_views(project, capsys, edit, command):
    apply(project, edit)
    assert main([command, "mirror_synapse", "--out", str(project / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("ellnoisesizer: ") and error.count("\n") == 1, error
    assert edit["says"] in error, error
    assert not any((project / "out").glob("mirror_synapse*")) if (project / "out").exists() else True


# cell names

@pytest.mark.parametrize("name", ["../x", "/tmp/x", "mirror_synapse/", "a b", "", "mirror_synapse\n"])
def test_cell_name_is_a_plain_name(project, capsys, name):
    assert main(["gds", name, "--out", str(project / "out")]) == 1
    assert "is not a plain name" in capsys.readouterr().err
    assert not (project / "out").exists()


# outputs

def test_out_that_is_a_file(project, capsys):
    (project / "out").write_text("not a folder")
    assert main(["gds", "mirror_synapse", "--out", str(project / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("ellnoisesizer: ") and error.count("\n") == 1


def test_failed_run_leaves_no_earlier_output(project, capsys):
    out = project / "out"
    assert main(["gds", "mirror_synapse", "--out", str(out)]) == 0
    assert main(["netlist", "mirror_synapse", "--out", str(out)]) == 0
    assert {path.name for path in out.iterdir()} == {"mirror_synapse.gds", "mirror_synapse.placement.json",
                                                     "mirror_synapse.spice"}
    apply(project, EDITS[0])
    assert main(["gds", "mirror_synapse", "--out", str(out)]) == 1
    assert main(["netlist", "mirror_synapse", "--out", str(out)]) == 1
    assert list(out.iterdir()) == []


def test_placement_record_not_writable(project, capsys):
    out = project / "out"
    (out / "mirror_synapse.placement.json.partial").mkdir(parents=True)
    assert main(["gds", "mirror_synapse", "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("ellnoisesizer: ")
    assert not (out / "mirror_synapse.gds").exists()


def test_netlist_default_is_build(project, capsys):
    assert main(["netlist", "mirror_synapse"]) == 0
    assert (project / "build" / "netlists" / "mirror_synapse.spice").is_file()
    assert not (project / "netlists").exists()


# pictures and layer properties

def test_picture_into_a_missing_folder(project, capsys):
    assert main(["gds", "mirror_synapse", "--out", str(project / "gds")]) == 0
    assert main(["view", "mirror_synapse", "--gds", str(project / "gds"), "--out", str(project / "a" / "b")]) == 0
    assert (project / "a" / "b" / "mirror_synapse.png").is_file()


def test_picture_of_a_garbled_gds(project, capsys):
    (project / "gds").mkdir()
    (project / "gds" / "mirror_synapse.gds").write_bytes(b"\x00\x06garbage" * 10)
    assert main(["view", "mirror_synapse", "--gds", str(project / "gds"), "--out", str(project)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("ellnoisesizer: ") and error.count("\n") == 1


def test_broken_layer_properties(project, capsys, monkeypatch, tmp_path):
    kit = tmp_path / "kit" / "sky130A" / "libs.tech" / "klayout" / "tech"
    kit.mkdir(parents=True)
    (kit / "sky130A.lyp").write_text("<layer-properties><properties><name>broken")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    kit_layers.cache_clear()
    assert main(["gds", "mirror_synapse", "--out", str(project / "out")]) == 1
    error = capsys.readouterr().err
    kit_layers.cache_clear()
    assert error.startswith("ellnoisesizer: ") and "not XML" in error and error.count("\n") == 1


# the drawn views agree with the placement

@pytest.mark.parametrize("cell", ["mirror_synapse", "spike_comparator", "beta_bias", "device_sampler",
                                  "resistor_sampler"])
def test_one_placement_feeds_both_views(tmp_path, cell):
    # gates and resistor bodies read back from the GDS against the written netlist, read as SPICE reads it
    from collections import Counter
    from ellnoisesizer.layout.check import drawn
    from ellnoisesizer.netlist import write_netlist
    write_netlist(CELLS / cell / "floorplan.toml", tmp_path / f"{cell}.spice")
    listed = spice_instances((tmp_path / f"{cell}.spice").read_text())
    layout, top, _ = drawn_cell(load_floorplan(CELLS / cell / "floorplan.toml"), tmp_path / f"{cell}.gds")
    shapes = drawn(layout, top)

    def size(fields, key):
        return round(float(next(field for field in fields if field.startswith(f"{key}="))[2:]) * 1000)

    transistors = Counter((fields[5].removeprefix("sky130_fd_pr__"), size(fields, "w"), size(fields, "l"))
                          for fields in listed if "fet_" in fields[5])
    resistors = Counter(size(fields, "l") for fields in listed if "res_" in fields[4])
    assert transistors == Counter((gate.device, gate.width, gate.length) for gate in shapes.gates)
    assert resistors == Counter(segment.length for segment in shapes.segments)
    assert sum(transistors.values()) + sum(resistors.values()) == len(listed) > 0


def test_refusal_reaches_the_command_line_as_one_line(project, capsys):
    # an odd unit count raised deep in the placement, read back from what the command prints
    apply(project, {"name": "odd", "file": "floorplan", "old": "count = 2 }", "new": "count = 3 }"})
    assert main(["gds", "mirror_synapse", "--out", str(project / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("ellnoisesizer: cells/mirror_synapse/floorplan.toml: ") and error.count("\n") == 1, error
    assert "Traceback" not in error


# names that SPICE would read apart from the drawing, and rings off their rail

NAME_EDITS = tomllib.loads((CASES / "name_edits.toml").read_text())["edit"]


@pytest.mark.parametrize("edit", NAME_EDITS, ids=[edit["name"] for edit in NAME_EDITS])
@pytest.mark.parametrize("command", ["gds", "netlist"])
def test_name_refused_by_both_views(tmp_path, monkeypatch, capsys, edit, command):
    folder = tmp_path / "cells" / edit["cell"]
    shutil.copytree(CELLS / edit["cell"], folder)
    monkeypatch.chdir(tmp_path)
    path = folder / "floorplan.toml"
    text = path.read_text()
    for old, new in [(edit["old"], edit["new"])] + ([tuple(edit["also"])] if "also" in edit else []):
        assert old in text, edit["name"]
        text = text.replace(old, new)
    path.write_text(text)
    assert main([command, edit["cell"], "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"ellnoisesizer: cells/{edit['cell']}/floorplan.toml: ") and error.count("\n") == 1, error
    assert edit["says"] in error, error
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())


def test_mirror_draws_at_an_accepted_pitch(project, capsys):
    # a listed miss before the build was split into steps; the mirror now draws at every pitch from 0.43 um to 0.75 um
    apply(project, {"name": "pitch", "file": "floorplan", "old": "track_pitch = 0.46", "new": "track_pitch = 0.69"})
    assert main(["gds", "mirror_synapse", "--out", str(project / "out")]) == 0, capsys.readouterr().err


@pytest.mark.xfail(strict=True, reason="listed miss ellnoisesizer:layout:track_pitch_range")
def test_mirror_draws_at_a_wide_pitch(project, capsys):
    apply(project, {"name": "pitch", "file": "floorplan", "old": "track_pitch = 0.46", "new": "track_pitch = 0.76"})
    assert main(["gds", "mirror_synapse", "--out", str(project / "out")]) == 0, capsys.readouterr().err
