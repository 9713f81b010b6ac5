import pytest

from conftest import MIRROR
from ellnoisesizer.kit import KitError, kit_root, layer_properties
from ellnoisesizer.layout.layers import LayerError, layer, parse_layer_properties
from ellnoisesizer.layout.placement import parse_floorplan



# kit name and PDK_ROOT

def test_unknown_kit_name():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit_root("nokit")


def test_floorplan_with_unknown_kit():
    text = MIRROR.read_text().replace('kit = "sky130"', 'kit = "nokit"')
    with pytest.raises(KitError, match="nokit"):
        parse_floorplan(text)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_root()


def test_pdk_root_empty(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit 'sky130' not found"):
        kit_root()
    with pytest.raises(KitError, match="not found"):
        layer_properties()


# layer properties

def test_layer_properties_not_xml():
    with pytest.raises(LayerError, match="not XML"):
        parse_layer_properties("met1.drawing - 68/20")


def test_layer_properties_without_names():
    text = "<layer-properties><properties><name>outline</name></properties></layer-properties>"
    with pytest.raises(LayerError, match="no layers"):
        parse_layer_properties(text)


@pytest.mark.parametrize("order", [("urpm - 79/20", "met1.drawing - 68/20", "met1 - 1/1"),
                                   ("met1 - 1/1", "urpm - 79/20", "met1.drawing - 68/20")])
def test_layer_without_purpose_is_its_drawing(order):
    text = "<layer-properties>" + "".join(f"<properties><name>{name}</name></properties>" for name in order) + \
        "</layer-properties>"
    # a name with its purpose wins over a bare one of the same layer, in either order
    assert parse_layer_properties(text) == {"urpm.drawing": (79, 20), "met1.drawing": (68, 20)}
    assert layer("urpm.drawing") == (79, 20)


def test_unknown_layer():
    with pytest.raises(LayerError, match="nosuch.drawing"):
        layer("nosuch.drawing")


def test_layers_from_kit():
    assert layer("met1.drawing") == (68, 20)
    assert layer("poly.drawing") == (66, 20)
