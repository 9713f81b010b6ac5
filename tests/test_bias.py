import pytest

from conftest import CELLS, bench_deck, figures
from ellnoisesizer.devices.passives import body_temperature_card
from ellnoisesizer.ngspice import Job, run

TEMPLATE = CELLS / "beta_bias" / "template.spice"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
# continuous/parameters_res_{nom,high,low}.spice: the body's sheet resistance at each corner
SHEET = {"tt": 2000.0, "ss": 2300.0, "ff": 1700.0, "sf": 2000.0, "fs": 2000.0}
TEMPERATURE = {"tt": 27.0, "ss": 0.0, "ff": 85.0, "sf": 27.0, "fs": 27.0}
SEGMENT = 13.0
SEGMENTS = 48
LEAK_FLOOR_PA = 65.0


def card_factor(corner: str) -> float:
    """R of the body with the card's tc1 and tc2 over R as ngspice simulates it, which has none (F5)."""
    card = body_temperature_card()
    tc1 = -1.47e-3 - 5e-7 * SHEET[corner]
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in card["tc1"] and float(card["tc2"]) == 2.7e-6
    step = TEMPERATURE[corner] - float(card["tnom"])
    return 1.0 + tc1 * step + 2.7e-6 * step ** 2


def bias(tmp_path, corner: str, factor: float = 1.0, bench: str = "bias.sp") -> dict:
    text = TEMPLATE.read_text()
    assert f"l_segment={SEGMENT:g} " in text
    text = text.replace(f"l_segment={SEGMENT:g} ", f"l_segment={SEGMENT * factor:.4f} ")
    return figures(run(Job("bias", bench_deck(bench, [text], corner), tmp_path / "run")))


@pytest.mark.parametrize("corner", CORNERS)
def test_leak_floor_as_simulated_and_with_the_card(tmp_path, corner):
    simulated = bias(tmp_path, corner)
    card = bias(tmp_path, corner, card_factor(corner))
    assert min(simulated["leak_pa"], card["leak_pa"]) >= LEAK_FLOOR_PA
    # the start-up stack must lose to its pull-down, so the injector stays off once running
    inside = bias(tmp_path, corner, bench="bias_internals.sp")
    assert inside["injector_pa"] < 10.0 and inside["stack_pa"] < 100.0


def test_card_factor_by_hand():
    # 85 C on the low sheet: 1 - 2.32e-3 x 60 + 2.7e-6 x 3600 = 0.8705
    assert card_factor("ff") == pytest.approx(0.8705, abs=1e-4)
    assert card_factor("ss") == pytest.approx(1.0672, abs=1e-4)


def test_reference_at_tt_against_the_resistor(tmp_path):
    # I_ref = UT ln(K) / R with K = 4 and R = 48 x 95.7 kOhm is 7.8 nA; the simulation reads about 1.3
    # times that (doc/beta_bias.md), inside a factor of 2 either way
    simulated = bias(tmp_path, "tt", bench="bias_internals.sp")
    resistor = SEGMENTS * (2000.0 * (SEGMENT - 0.0592) / (0.35 - 0.056 - 0.0672 * 0.34) + 2 * 188.2 / 1.6812)
    by_hand = 0.025852 * 1.3863 / resistor * 1e9
    assert by_hand < simulated["iref_na"] < 2 * by_hand


@pytest.mark.parametrize("corner", CORNERS)
def test_start_after_both_ramps(tmp_path, corner):
    values = figures(run(Job("startup", bench_deck("bias_startup.sp", [TEMPLATE.read_text()], corner),
                             tmp_path / "run")))
    assert 0.9 <= values["ratio"] <= 1.1
    assert values["ibias_fast_na"] >= 1.0
    assert values["rs_max_mv"] < 500


def test_start_up_bench_catches_a_missing_injector(tmp_path):
    text = "\n".join(line for line in TEMPLATE.read_text().splitlines() if not line.startswith("XG"))
    values = figures(run(Job("startup", bench_deck("bias_startup.sp", [text], "tt"), tmp_path / "run")))
    assert values["ibias_fast_na"] < 1.0
