import pytest

from conftest import CELLS, ROOT, bench_deck, figures
from ellnoisesizer.leak import card_factor, leak_stack, neuron_stack, sheet_resistance, stack_lines
from ellnoisesizer.ngspice import Job, run
from ellnoisesizer.spec import corner, load_corners

TEMPLATE = CELLS / "beta_bias" / "template.spice"
BENCH = ROOT / "benches" / "bias.sp"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SEGMENT = 15.99
SEGMENTS = 39
LEAK_FLOOR_PA = 65.0


def corner_card_factor(name: str) -> float:
    chosen = corner(load_corners(ROOT / "signoff" / "lif_neuron.limits.toml"), name)
    return card_factor(sheet_resistance(chosen.res), chosen.temp)


def bias(tmp_path, corner: str, factor: float = 1.0, bench: str = "bias.sp") -> dict:
    text = TEMPLATE.read_text()
    assert f"l_segment={SEGMENT:g} " in text
    text = text.replace(f"l_segment={SEGMENT:g} ", f"l_segment={SEGMENT * factor:.4f} ")
    return figures(run(Job("bias", bench_deck(bench, [text], corner), tmp_path / "run")))


def deck_with_stack(units: int) -> str:
    """The bias bench at tt on the template, with its leak stack at another count of the neuron's unit."""
    lines = BENCH.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("xleak")]
    at = lines.index(next(line for line in lines if line.startswith("xleak")))
    stack = stack_lines(neuron_stack(ROOT)[:1] * units, "vmem", "0", "0")
    bench = "\n".join(kept[:at] + stack + kept[at:]) + "\n"
    deck = bench_deck("bias.sp", [TEMPLATE.read_text()])
    return deck.replace(BENCH.read_text().split("\n", 1)[1], bench.split("\n", 1)[1])


@pytest.mark.parametrize("corner", CORNERS)
def test_leak_floor_as_simulated_and_with_the_card(tmp_path, corner):
    simulated = bias(tmp_path, corner)
    card = bias(tmp_path, corner, corner_card_factor(corner))
    assert min(simulated["leak_pa"], card["leak_pa"]) >= LEAK_FLOOR_PA
    # the start-up stack must lose to its pull-down, so the injector stays off once running
    inside = bias(tmp_path, corner, bench="bias_internals.sp")
    assert inside["injector_pa"] < 10.0 and inside["stack_pa"] < 100.0


def test_card_factor_by_hand():
    # 85 C on the low sheet: 1 - 2.32e-3 x 60 + 2.7e-6 x 3600 = 0.8705
    assert corner_card_factor("ff") == pytest.approx(0.8705, abs=1e-4)
    assert corner_card_factor("ss") == pytest.approx(1.0672, abs=1e-4)


def test_bias_bench_holds_the_neurons_stack():
    bench = leak_stack(BENCH.read_text(), top="vmem", ground="0")
    neuron = neuron_stack(ROOT)
    assert len(bench) == len(neuron) == 4
    assert {(unit.model, unit.width, unit.length) for unit in bench} == \
        {(unit.model, unit.width, unit.length) for unit in neuron}


def test_a_stack_of_five_reads_a_fifth_lower(tmp_path):
    # a stack carries about the harmonic sum of its units, so five units take 4/5 of four
    assert deck_with_stack(4) == bench_deck("bias.sp", [TEMPLATE.read_text()])
    four = figures(run(Job("four", deck_with_stack(4), tmp_path / "four")))
    five = figures(run(Job("five", deck_with_stack(5), tmp_path / "five")))
    assert 0.76 < five["leak_pa"] / four["leak_pa"] < 0.84
    # one unit on the six-unit diode, as the bench read it before the stack, is over three times the stack
    single = figures(run(Job("one", deck_with_stack(1), tmp_path / "one")))
    assert single["leak_pa"] > 3 * four["leak_pa"]


def test_reference_at_tt_against_the_resistor(tmp_path):
    # I_ref = UT ln(K) / R with K = 4 and R = 39 x 117.7 kOhm is 7.8 nA; the simulation reads about 1.3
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
