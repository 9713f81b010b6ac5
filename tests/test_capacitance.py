import pytest

from conftest import CASES, CELLS, ROOT
from ellnoisesizer import capacitance
from ellnoisesizer.capacitance import CapacitanceError, fit, hand_ff, judge, measure

STAND_IN = CASES / "mim_stand_in.spice"


def test_hand_figure_of_the_sampler():
    # 20 um x 20 um at tt: 400 um2 x 1.99953 fF/um2 + 80 um x 0.15272 fF/um
    ca, cp = fit(ROOT / "models" / "devices")
    assert hand_ff(20, 20, ca, cp) == pytest.approx(812.03, abs=0.01)


@pytest.mark.parametrize("measured, inside", [(852.5, True), (852.7, False), (771.5, True), (771.3, False)])
def test_judge_at_both_bounds(measured, inside):
    assert judge(measured, 812.0)[1] is inside


def test_judge_refuses_a_hand_figure_of_zero():
    with pytest.raises(CapacitanceError, match="not positive"):
        judge(812.0, 0.0)


def test_stand_in_reads_the_capacitance_between_the_plates(tmp_path):
    # the plate to substrate capacitors lie outside the measured path in either sense
    assert measure(STAND_IN, "mim_sampler", "top", "bottom", tmp_path / "a") == pytest.approx(812.0, rel=1e-4)
    assert measure(STAND_IN, "mim_sampler", "bottom", "top", tmp_path / "b") == pytest.approx(812.0, rel=1e-4)


def test_stand_in_off_the_fit_fails(tmp_path, capsys):
    netlist = tmp_path / "wide.spice"
    netlist.write_text(STAND_IN.read_text().replace("812f", "860f"))
    assert capacitance.main([str(netlist), "--cells", str(CELLS), "--models", str(ROOT / "models" / "devices"),
                             "--out", str(tmp_path / "run")]) == 1
    assert "FAIL  mim_sampler c: 860.00 fF" in capsys.readouterr().out


def test_missing_and_garbled_netlists_fail(tmp_path, capsys):
    common = ["--cells", str(CELLS), "--models", str(ROOT / "models" / "devices"), "--out", str(tmp_path / "run")]
    assert capacitance.main([str(tmp_path / "absent.spice")] + common) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* no subcircuit here\nR1 a b 1k\n")
    assert capacitance.main([str(garbled)] + common) == 1
    no_plate = tmp_path / "no_plate.spice"
    no_plate.write_text(STAND_IN.read_text().replace("top bottom\n", "top\n").replace("Cplates top bottom", "Cplates top vss"))
    assert capacitance.main([str(no_plate)] + common) == 1
    errors = capsys.readouterr().err
    assert "absent.spice" in errors and "no .subckt mim_sampler" in errors and "has no port bottom" in errors


def test_missing_fit_fails(tmp_path):
    (tmp_path / "passives.toml").write_text("[ss.mim]\nca_ff_per_um2 = 2.2\n")
    with pytest.raises(CapacitanceError, match=r"no \[tt.mim\] table"):
        fit(tmp_path)
