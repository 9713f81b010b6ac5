import numpy as np
import pytest

from conftest import CASES, bench_deck
from ellnoisesizer import spikes
from ellnoisesizer.ngspice import Job, run
from ellnoisesizer.spikes import (REST_VMEM_MAX, RESET_LEVEL, SPIKE_FRACTION, SPIKE_LOW_FRACTION, SpikeError, main, rate,
                                 spike_times, supply_up)

VDD = 1.8


def train(peaks: list[float], spike_top: float = VDD, vmem_low: float = 0.0, length: float = 5e-3):
    """A membrane ramp of 1 V a millisecond reset at each peak time, with a 20 us spike pulse there."""
    time = np.arange(0, length, 1e-6)
    vmem, spike = np.minimum(time * 1e3, 0.8), np.zeros_like(time)
    for peak in peaks:
        pulse = (time >= peak) & (time < peak + 20e-6)
        spike[pulse] = spike_top
        vmem[pulse] = vmem_low
        after = time >= peak + 20e-6
        vmem[after] = np.minimum((time[after] - peak - 20e-6) * 1e3, 0.8)
    return time, vmem, spike


def write(path, columns: dict[str, np.ndarray]):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows))


def test_rate_of_four_clean_spikes():
    time, vmem, spike = train([1e-3, 2e-3, 3e-3, 4e-3])
    times = spike_times(time, vmem, spike, VDD)
    assert len(times) == 4
    assert rate(times) == pytest.approx(1000, rel=1e-3)


@pytest.mark.parametrize("top, counted", [(SPIKE_FRACTION * VDD + 0.01, 4), (SPIKE_FRACTION * VDD - 0.01, 0)])
def test_spike_must_pass_nine_tenths_of_the_supply(top, counted):
    time, vmem, spike = train([1e-3, 2e-3, 3e-3, 4e-3], spike_top=top)
    assert len(spike_times(time, vmem, spike, VDD)) == counted


@pytest.mark.parametrize("low, counted", [(RESET_LEVEL - 0.005, 4), (RESET_LEVEL + 0.005, 0)])
def test_membrane_must_fall_below_the_reset_level(low, counted):
    time, vmem, spike = train([1e-3, 2e-3, 3e-3, 4e-3], vmem_low=low)
    vmem = np.maximum(vmem, low)
    assert len(spike_times(time, vmem, spike, VDD)) == counted


def test_three_periods_need_four_spikes():
    assert rate(np.array([1e-3, 2e-3, 3e-3])) is None
    assert rate(np.array([1e-3, 2e-3, 3e-3, 5e-3]), start=1.5e-3) is None


def test_rate_takes_the_first_periods_after_the_start():
    # unequal periods in both orders, so that a rate over the wrong spikes shows
    times = np.array([1e-3, 2e-3, 3e-3, 4e-3, 6e-3, 8e-3, 10e-3])
    assert rate(times) == pytest.approx(1000)
    assert rate(times, start=3.5e-3) == pytest.approx(500)
    slow_first = np.array([1e-3, 3e-3, 5e-3, 7e-3, 8e-3, 9e-3, 10e-3])
    assert rate(slow_first) == pytest.approx(500)
    assert rate(slow_first, start=6e-3) == pytest.approx(1000)


def test_supply_up_is_the_last_rise():
    time = np.linspace(0, 10e-3, 1001)
    supply = np.where((time > 3e-3) & (time < 4e-3), 0.0, VDD)
    supply[0] = 0.0
    assert supply_up(time, supply, VDD) == pytest.approx(4e-3, abs=1e-5)
    supply[-1] = 1.0
    with pytest.raises(SpikeError, match="not up at the end"):
        supply_up(time, supply, VDD)


def test_firing_from_a_file(tmp_path):
    time, vmem, spike = train([0.5e-3, 1.5e-3, 2.5e-3, 3.5e-3])
    write(tmp_path / "firing.txt", {"time": time, "v(vmem)": vmem, "v(spike)": spike})
    figures = dict(line.split(" = ") for line in spikes.firing(tmp_path, VDD))
    assert figures["spikes"] == "4"
    assert float(figures["width_min_us"]) == pytest.approx(20, abs=1)
    assert float(figures["rate_hz"]) == pytest.approx(1000, rel=1e-3)


def test_recovery_counts_only_the_first_five_milliseconds(tmp_path):
    time, vmem, spike = train([1e-3, 4.9e-3, 5.5e-3], length=6e-3)
    write(tmp_path / "recovery.txt", {"time": time, "v(vmem)": vmem, "v(spike)": spike})
    assert spikes.recovery(tmp_path, VDD) == ["spikes = 2"]
    short = time < 4e-3
    write(tmp_path / "recovery.txt", {"time": time[short], "v(vmem)": vmem[short], "v(spike)": spike[short]})
    with pytest.raises(SpikeError, match="before the 5 ms window"):
        spikes.recovery(tmp_path, VDD)


def test_startup_prints_both_ratios(tmp_path):
    for case, peaks in (("fast", [1e-3, 2e-3, 3e-3, 4e-3]), ("slow", [5e-3, 6.1e-3, 7.2e-3, 8.3e-3]),
                        ("cycle", [5e-3, 6e-3, 7e-3, 8e-3])):
        time, vmem, spike = train(peaks, length=9e-3)
        supply = np.where(time < 4.5e-3, 1.0, VDD) if case != "fast" else np.full_like(time, VDD)
        write(tmp_path / f"{case}.txt", {"time": time, f"v({case}_vmem)": vmem, f"v({case}_spike)": spike,
                                          f"v({case})": supply})
    lines = spikes.startup(tmp_path, VDD)
    ratios = [float(line.split("=")[1]) for line in lines if line.startswith("rate_ratio")]
    assert ratios == pytest.approx([1 / 1.1, 1.0], rel=1e-3)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(vmem) v(spike)\n0 0 0\n1e-6 0.1\n", "line 3 has 2 fields"),
    ("time v(vmem) v(spike)\n0 0 0\n1e-6 0.1 x\n", "not numeric"),
    ("time v(vmem)\n0 0\n1e-6 0.1\n", r"no vector v\(spike\)"),
    ("time v(vmem) v(spike)\n1e-6 0 0\n0 0.1 0\n", "time does not rise"),
])
def test_garbled_waveforms_fail(tmp_path, text, message):
    (tmp_path / "firing.txt").write_text(text)
    with pytest.raises(Exception, match=message):
        spikes.firing(tmp_path, VDD)


def test_missing_waveform_or_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["firing", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "missing" in capsys.readouterr().err
    assert main(["firing", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


# the benches on behavioural stand-ins, simulated outside the signed-off cell

def bench_on(tmp_path, bench: str, stand_in: str) -> str:
    deck = bench_deck(f"{bench}.sp", [f".include {CASES / stand_in}"])
    run(Job(bench, deck, tmp_path / bench))
    return tmp_path / bench


def test_firing_stand_in_matches_its_hand_rate(tmp_path):
    # 1 nA into 1 pF from the switch's release at 0.05 V up to 0.8 V takes 750 us; the ideal switch's
    # events fall between the bench's time points, which moved the rate by 2% between step options
    folder = bench_on(tmp_path, "firing", "neuron_fires.spice")
    figures = dict(line.split(" = ") for line in spikes.firing(folder, VDD))
    assert float(figures["rate_hz"]) == pytest.approx(1 / 750e-6, rel=0.03)
    recovery = bench_on(tmp_path, "recovery", "neuron_fires.spice")
    assert spikes.recovery(recovery, VDD) == ["spikes = 6"]


@pytest.mark.parametrize("stand_in", ["neuron_hangs.spice", "neuron_rests_high.spice"])
def test_a_neuron_that_hangs_or_rests_high_fails_firing_and_recovery(tmp_path, stand_in):
    with pytest.raises(SpikeError, match="fewer than the 4"):
        spikes.firing(bench_on(tmp_path, "firing", stand_in), VDD)
    count = int(spikes.recovery(bench_on(tmp_path, "recovery", stand_in), VDD)[0].split(" = ")[1])
    assert count < 2


def test_width_is_the_shortest_whole_pulse():
    # pulses of 20 us and 12 us in both orders, and one still high at the end, which has no width
    time = np.arange(0, 1e-3, 1e-7)
    for first, second in ((20e-6, 12e-6), (12e-6, 20e-6)):
        spike = np.zeros_like(time)
        spike[(time >= 100e-6) & (time < 100e-6 + first)] = VDD
        spike[(time >= 400e-6) & (time < 400e-6 + second)] = VDD
        spike[time >= 900e-6] = VDD
        found = spikes.widths(time, spike, VDD)
        assert found == pytest.approx([first, second], abs=2e-7)
        assert found.min() == pytest.approx(12e-6, abs=2e-7)


# the supply bench's period and average

def supply_train(peaks: list[float], level: float = 30e-9, charge: float = 5e-12, length: float = 30e-3):
    """A spike train with a steady supply current and a pulse of charge 10 us wide at each spike, as
    -i(vdd) would show it."""
    time, vmem, spike = train(peaks, length=length)
    supply = np.full_like(time, level)
    for peak in peaks:
        supply[(time >= peak) & (time < peak + 10e-6)] += charge / 10e-6
    return time, vmem, spike, -supply


def test_power_averages_over_the_first_whole_period(tmp_path):
    # periods of 10 ms and 5 ms in both orders: the first one counts, and its one pulse of charge with it
    for peaks, period in (([2e-3, 12e-3, 17e-3], 10e-3), ([2e-3, 7e-3, 17e-3], 5e-3)):
        time, vmem, spike, current = supply_train(peaks)
        write(tmp_path / "power.txt", {"time": time, "v(vmem)": vmem, "v(spike)": spike, "i(vdd)": current})
        figures = dict(line.split(" = ") for line in spikes.power(tmp_path, VDD))
        assert float(figures["rate_hz"]) == pytest.approx(1 / period, rel=1e-3)
        assert float(figures["idd_avg_na"]) == pytest.approx(30 + 5e-12 / period * 1e9, rel=2e-3)


def test_power_needs_two_spikes_and_its_current(tmp_path):
    time, vmem, spike, current = supply_train([2e-3])
    write(tmp_path / "power.txt", {"time": time, "v(vmem)": vmem, "v(spike)": spike, "i(vdd)": current})
    with pytest.raises(SpikeError, match="fewer than the 2"):
        spikes.power(tmp_path, VDD)
    write(tmp_path / "power.txt", {"time": time, "v(vmem)": vmem, "v(spike)": spike})
    with pytest.raises(Exception, match=r"no vector i\(vdd\)"):
        spikes.power(tmp_path, VDD)


def test_average_refuses_a_span_outside_the_run():
    time = np.linspace(0, 1e-3, 11)
    assert spikes.average(time, time * 0 + 2.0, 0.15e-3, 0.85e-3) == pytest.approx(2.0)
    assert spikes.average(time, time, 0.25e-3, 0.75e-3) == pytest.approx(0.5e-3)
    with pytest.raises(SpikeError, match="outside the run"):
        spikes.average(time, time, 0.5e-3, 1.1e-3)


# the noise bench's rest point

def rest_files(folder, vmem: float, spike: float, total: float = 80e-6):
    write(folder / "rest.txt", {"syn_in": np.array([1.15]), "v(vmem)": np.array([vmem]),
                                "v(spike)": np.array([spike])})
    write(folder / "noise.txt", {"onoise_total": np.array([total])})


@pytest.mark.parametrize("vmem, spike, void", [
    (REST_VMEM_MAX - 0.005, 0.0, False), (REST_VMEM_MAX + 0.005, 0.0, True),
    (0.013, SPIKE_LOW_FRACTION * VDD - 0.01, False), (0.013, SPIKE_LOW_FRACTION * VDD + 0.01, True),
])
def test_noise_counts_only_at_rest(tmp_path, vmem, spike, void):
    rest_files(tmp_path, vmem, spike)
    if void:
        with pytest.raises(SpikeError, match="so the run is void"):
            spikes.noise(tmp_path, VDD)
    else:
        assert spikes.noise(tmp_path, VDD)[-1] == "vmem_rms_mv = 0.08"


def test_noise_refuses_a_missing_garbled_or_empty_figure(tmp_path):
    rest_files(tmp_path, 0.013, 0.0, total=0.0)
    with pytest.raises(SpikeError, match="not a positive figure"):
        spikes.noise(tmp_path, VDD)
    (tmp_path / "noise.txt").write_text("onoise_total\n8e-05\n8e-05\n")
    with pytest.raises(Exception, match="2 rows, 1 expected"):
        spikes.noise(tmp_path, VDD)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(Exception, match="missing"):
        spikes.noise(tmp_path, VDD)


def test_noise_bench_gives_kt_over_c_of_an_rc_membrane(tmp_path):
    # 1 GOhm and 1 pF: kT/C times the share of the pole's band from 1 Hz to 10 kHz
    figures = dict(line.split(" = ") for line in spikes.noise(bench_on(tmp_path, "noise", "neuron_quiet.spice"), VDD))
    pole = 2 * np.pi * 1e9 * 1e-12
    share = 2 / np.pi * (np.arctan(pole * 10e3) - np.arctan(pole * 1.0))
    expected = np.sqrt(1.380649e-23 * 300.15 / 1e-12 * share)
    assert float(figures["vmem_rms_mv"]) == pytest.approx(expected * 1e3, rel=0.01)


@pytest.mark.parametrize("stand_in, message", [("neuron_rests_mid.spice", "membrane rests at 0.5"),
                                               ("neuron_spike_high.spice", "spike port rests at 1.8")])
def test_noise_bench_is_void_away_from_rest(tmp_path, stand_in, message):
    with pytest.raises(SpikeError, match=message):
        spikes.noise(bench_on(tmp_path, "noise", stand_in), VDD)


def test_power_bench_sets_100_hz_and_meters_a_known_supply(tmp_path):
    # 175 pA in less 100 pA of leak fills 1 pF from 0.05 V to 0.8 V in 10 ms; the supply is the 30 nA
    # of the resistor and the input twice, once through each side of the mirror
    folder = bench_on(tmp_path, "power", "neuron_metered.spice")
    figures = dict(line.split(" = ") for line in spikes.power(folder, VDD))
    assert float(figures["rate_hz"]) == pytest.approx(100, abs=2)
    assert float(figures["idd_avg_na"]) == pytest.approx(30 + 2 * 0.175, rel=0.005)


def test_power_bench_sets_100_hz_when_the_leak_rises_along_the_ramp(tmp_path):
    # 60 pA plus 100 pA a volt: the net current falls from 115 pA to 35 pA along the ramp at 175 pA in,
    # so a net current read at half the threshold alone misjudges the period
    folder = bench_on(tmp_path, "power", "neuron_metered_sloped.spice")
    figures = dict(line.split(" = ") for line in spikes.power(folder, VDD))
    assert float(figures["rate_hz"]) == pytest.approx(100, abs=2)
