import re
import shutil
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, MIRROR
from ellnoisesizer.__main__ import main
from ellnoisesizer.kit import layer_properties
from ellnoisesizer.layout import cells, placement
from ellnoisesizer.layout.canvas import LayoutError
from ellnoisesizer.layout.layers import LayerError, kit_layers, layer
from ellnoisesizer.layout.placement import FloorplanError, load_floorplan
from ellnoisesizer.layout.router import RouteError

INPUTS = tomllib.loads((CASES / "input_edits.toml").read_text())
EDITS, ACCEPTS = INPUTS["edit"], INPUTS["accept"]
FILES = {"template": "template.spice", "sizes": "sizes.toml", "floorplan": "floorplan.toml"}
FOLDER = Path("cells") / "mirror_synapse"
FLOORPLAN = FOLDER / "floorplan.toml"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the mirror's cell folder in a scratch project root."""
    shutil.copytree(MIRROR.parent, tmp_path / FOLDER)
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """The layer properties file of a scratch PDK_ROOT, for the test to write."""
    folder = tmp_path / "kit" / "sky130A" / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    kit_layers.cache_clear()
    yield folder / "sky130A.lyp"
    kit_layers.cache_clear()


def apply(project, edit):
    path = project / FOLDER / FILES[edit["file"]]
    text = path.read_text()
    assert text.count(edit["old"]) == 1, edit["name"]
    path.write_text(text.replace(edit["old"], edit["new"]))


def run(project, command) -> int:
    return main([command, "mirror_synapse", "--out", str(project / "out")])


def refused(project, capsys, command) -> str:
    """The one line of a refused run, which leaves no output behind."""
    assert run(project, command) == 1
    error = capsys.readouterr().err
    assert error.startswith("ellnoisesizer: ") and error.count("\n") == 1, error
    assert not (project / "out").exists() or not any((project / "out").iterdir())
    return error


# edits of the mirror through both views

@pytest.mark.parametrize("edit", EDITS, ids=[edit["name"] for edit in EDITS])
@pytest.mark.parametrize("command", ["gds", "netlist"])
def test_edit_refused(project, capsys, edit, command):
    apply(project, edit)
    error = refused(project, capsys, command)
    assert f"{FOLDER / FILES[edit.get('blames', edit['file'])]}: " in error, error
    assert edit["says"] in error, error


@pytest.mark.parametrize("edit", ACCEPTS, ids=[edit["name"] for edit in ACCEPTS])
@pytest.mark.parametrize("command", ["gds", "netlist"])
def test_edit_accepted(project, capsys, edit, command):
    apply(project, edit)
    assert run(project, command) == 0, capsys.readouterr().err


def test_track_pitch_at_the_limit(project, capsys):
    # the mirror's rings miss the tracks of a grid this coarse, so only the netlist is written
    apply(project, {"name": "2 um", "file": "floorplan", "old": "track_pitch = 0.46", "new": "track_pitch = 2.0"})
    assert load_floorplan(FLOORPLAN).track_pitch_um == 2.0
    assert run(project, "netlist") == 0, capsys.readouterr().err


# inputs that are not UTF-8

@pytest.mark.parametrize("name", ["floorplan.toml", "sizes.toml", "template.spice"])
@pytest.mark.parametrize("command", ["gds", "netlist"])
def test_latin1_input(project, capsys, name, command):
    shutil.copy(CASES / "latin1" / name, project / FOLDER / name)
    error = refused(project, capsys, command)
    assert f"{FOLDER / name}: line 1 is not UTF-8 (byte 0xb5)" in error, error


def test_latin1_layer_properties(project, kit, capsys):
    shutil.copy(CASES / "latin1" / "sky130A.lyp", kit)
    error = refused(project, capsys, "gds")
    assert f"{kit}: line 2 is not UTF-8 (byte 0xb5)" in error, error


# layer properties

@pytest.mark.parametrize("name, first, second", [("met1_twice.lyp", "68/20", "99/99"),
                                                 ("met1_twice_reversed.lyp", "99/99", "68/20")])
def test_layer_given_twice(project, kit, capsys, name, first, second):
    shutil.copy(CASES / "layers" / name, kit)
    error = refused(project, capsys, "gds")
    assert f"{kit}: met1.drawing is given twice, as {first} and {second}" in error, error


def test_ambiguous_bare_name_refused_when_looked_up():
    # the kit's own file gives the bare name "boundary" four numbers and still loads
    kit_layers.cache_clear()
    assert layer("met1.drawing") == (68, 20)
    assert layer("prBoundary.boundary") == (235, 4)
    with pytest.raises(LayerError) as raised:
        layer("boundary.drawing")
    message = str(raised.value)
    assert message.startswith(f"{layer_properties()}: layer 'boundary.drawing' is ambiguous"), message
    assert all(pair in message for pair in ("235/0", "236/0", "235/250", "235/252")), message


# refusals of the placement and the drawing name the floorplan

def test_strip_refusal_names_the_floorplan(monkeypatch):
    # abba_sequence never puts two devices about one drain strip, so the sequence is planted
    monkeypatch.setattr(placement, "abba_sequence", lambda counts, rows=1, dummies=True: [list("DABABD")])
    with pytest.raises(FloorplanError, match=f"^{re.escape(str(MIRROR))}: group 1: units beside strip 3 of "
                                             "group mirror do not share a drain$"):
        load_floorplan(MIRROR)


def test_drawing_refusal_names_the_floorplan(project, capsys):
    # vdd has pins on its strips and its ring, which the drawing only finds out when it routes
    apply(project, {"name": "no vdd", "file": "floorplan", "old": 'route_order = ["syn_in", "syn_out", "vdd"]',
                    "new": 'route_order = ["syn_in", "syn_out"]'})
    error = refused(project, capsys, "gds")
    assert error.startswith(f"ellnoisesizer: {FLOORPLAN}: vdd: "), error


@pytest.mark.parametrize("kind", [LayoutError, RouteError])
def test_drawing_refusal_keeps_its_class(project, monkeypatch, kind):
    def build(floorplan):
        raise kind("syn_in: no path from pin (3, 4)\nto the tree")
    monkeypatch.setattr(cells, "build", build)
    with pytest.raises(kind) as raised:
        cells.write_cell(FLOORPLAN, project / "out" / "mirror_synapse.gds",
                         project / "out" / "mirror_synapse.placement.json")
    assert type(raised.value) is kind
    assert str(raised.value) == f"{FLOORPLAN}: syn_in: no path from pin (3, 4) to the tree"
