"""Post scripts of the neuron's benches.

A spike is a rise of the spike port above 0.9 VDD after which vmem falls below 0.1 V. The noise bench
gives its figure only where the neuron rests: vmem under 0.2 V and the spike port under 0.1 VDD.
"""

import argparse
import math
import os
import sys
from collections.abc import Callable
from pathlib import Path

import numpy as np

from .errors import ToolError
from .ngspice import read_table

SPIKE_FRACTION = 0.9
RESET_LEVEL = 0.1
PERIODS = 3
# the supply counts as up once it is within this fraction of its final value
SUPPLY_UP = 0.999
RECOVERY_WINDOW = 5e-3
# the noise bench's rest point (design review, C3)
REST_VMEM_MAX = 0.2
SPIKE_LOW_FRACTION = 0.1


class SpikeError(ToolError):
    pass


def read_waveforms(path: Path, names: list[str], currents: tuple[str, ...] = ()) -> dict[str, np.ndarray]:
    """Voltages (under the node's name) and source currents (under i(NAME)) that a bench wrote with
    wrdata on one time scale."""
    table = read_table(path, ["time"] + [f"v({name})" for name in names] + [f"i({name})" for name in currents])
    if np.any(np.diff(table["time"]) <= 0):
        raise SpikeError(f"{path}: time does not rise")
    if len(table["time"]) < 2:
        raise SpikeError(f"{path}: fewer than two time points")
    return {"time": table["time"], **{name: table[f"v({name})"] for name in names},
            **{f"i({name})": table[f"i({name})"] for name in currents}}


def crossings(time, spike, vdd: float) -> tuple[np.ndarray, np.ndarray, Callable]:
    """Indices before each rise and each fall of the spike port through 0.9 VDD, and the interpolated time
    of a crossing at such an index."""
    level = SPIKE_FRACTION * vdd
    rises = np.flatnonzero((spike[:-1] <= level) & (spike[1:] > level))
    falls = np.flatnonzero((spike[:-1] > level) & (spike[1:] <= level))

    def when(index):
        share = (level - spike[index]) / (spike[index + 1] - spike[index])
        return time[index] + share * (time[index + 1] - time[index])

    return rises, falls, when


def spike_times(time, vmem, spike, vdd: float) -> np.ndarray:
    """Times at which the spike port rises through 0.9 VDD, kept only where vmem then falls below 0.1 V
    before the next rise."""
    rises, _, when = crossings(time, spike, vdd)
    times = []
    for order, index in enumerate(rises):
        end = rises[order + 1] if order + 1 < len(rises) else len(time) - 1
        if np.any(vmem[index + 1:end + 1] < RESET_LEVEL):
            times.append(when(index))
    return np.array(times)


def widths(time, spike, vdd: float) -> np.ndarray:
    """How long the spike port stays above 0.9 VDD each time it rises there, for pulses that also fall."""
    rises, falls, when = crossings(time, spike, vdd)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append(when(later[0]) - when(rise))
    return np.array(found)


def rate(times: np.ndarray, start: float = 0.0) -> float | None:
    """Rate over the first three whole periods that begin at or after start, or None with fewer spikes."""
    after = times[times >= start]
    if len(after) < PERIODS + 1:
        return None
    return PERIODS / (after[PERIODS] - after[0])


def supply_up(time, supply, vdd: float) -> float:
    """The last time at which the supply came up to its final value."""
    below = np.flatnonzero(supply < SUPPLY_UP * vdd)
    if len(below) == 0:
        return float(time[0])
    if below[-1] == len(time) - 1:
        raise SpikeError("the supply is not up at the end of the run")
    return float(time[below[-1] + 1])


def firing(folder: Path, vdd: float) -> list[str]:
    wave = read_waveforms(folder / "firing.txt", ["vmem", "spike"])
    times = spike_times(wave["time"], wave["vmem"], wave["spike"], vdd)
    lines = [f"spikes = {len(times)}"]
    pulses = widths(wave["time"], wave["spike"], vdd)
    if len(pulses):
        lines.append(f"width_min_us = {pulses.min() * 1e6:.4g}")
    found = rate(times)
    if found is None:
        raise SpikeError(f"{len(times)} spikes, fewer than the {PERIODS + 1} that {PERIODS} periods need")
    return lines + [f"rate_hz = {found:.6g}"]


def recovery(folder: Path, vdd: float) -> list[str]:
    wave = read_waveforms(folder / "recovery.txt", ["vmem", "spike"])
    if wave["time"][-1] < RECOVERY_WINDOW * (1 - 1e-9):
        raise SpikeError(f"the run ends at {wave['time'][-1] * 1e3:.3f} ms, before the 5 ms window")
    times = spike_times(wave["time"], wave["vmem"], wave["spike"], vdd)
    return [f"spikes = {np.count_nonzero(times <= RECOVERY_WINDOW)}"]


def startup(folder: Path, vdd: float) -> list[str]:
    """Rates after a fast ramp, a slow ramp and a power cycle, each from the end of its own last ramp."""
    rates, lines = {}, []
    for case in ("fast", "slow", "cycle"):
        wave = read_waveforms(folder / f"{case}.txt", [f"{case}_vmem", f"{case}_spike", case])
        start = supply_up(wave["time"], wave[case], vdd)
        found = rate(spike_times(wave["time"], wave[f"{case}_vmem"], wave[f"{case}_spike"], vdd), start)
        if found is None:
            raise SpikeError(f"{case}: fewer than {PERIODS + 1} spikes after the supply came up at "
                             f"{start * 1e3:.3f} ms")
        rates[case] = found
        lines.append(f"rate_{case}_hz = {found:.6g}")
    # both ratios go out under one name, so the one row judges each
    return lines + [f"rate_ratio = {rates['slow'] / rates['fast']:.6g}",
                    f"rate_ratio = {rates['cycle'] / rates['fast']:.6g}"]


def average(time, values, start: float, end: float) -> float:
    """Mean of a sampled waveform from start to end, trapezoidal, with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise SpikeError(f"{start:.6g} s to {end:.6g} s lies outside the run's {time[0]:.6g} s to {time[-1]:.6g} s")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, values), points) / (end - start))


def power(folder: Path, vdd: float) -> list[str]:
    """Rate and mean supply current over the first whole period, from the first spike to the second."""
    wave = read_waveforms(folder / "power.txt", ["vmem", "spike"], ("vdd",))
    times = spike_times(wave["time"], wave["vmem"], wave["spike"], vdd)
    if len(times) < 2:
        raise SpikeError(f"{len(times)} spikes, fewer than the 2 that one period needs")
    first, second = times[0], times[1]
    # the source's current flows into its positive node, so the supply delivers -i(vdd)
    supply = -average(wave["time"], wave["i(vdd)"], first, second)
    return [f"spikes = {len(times)}", f"rate_hz = {1 / (second - first):.6g}", f"idd_avg_na = {supply * 1e9:.6g}"]


def noise(folder: Path, vdd: float) -> list[str]:
    """The integrated membrane noise, only from a neuron that rests with vmem low and the spike port low."""
    rest = read_table(folder / "rest.txt", ["v(vmem)", "v(spike)"], rows=1)
    vmem, spike = float(rest["v(vmem)"][0]), float(rest["v(spike)"][0])
    if not vmem < REST_VMEM_MAX:
        raise SpikeError(f"the membrane rests at {vmem:.4g} V, not under {REST_VMEM_MAX} V, so the run is void")
    if not spike < SPIKE_LOW_FRACTION * vdd:
        raise SpikeError(f"the spike port rests at {spike:.4g} V, not under {SPIKE_LOW_FRACTION} VDD, "
                         "so the run is void")
    total = float(read_table(folder / "noise.txt", ["onoise_total"], rows=1)["onoise_total"][0])
    if not total > 0:
        raise SpikeError(f"the integrated noise is {total:.4g} V, not a positive figure")
    return [f"rest_vmem_v = {vmem:.6g}", f"vmem_rms_mv = {total * 1e3:.6g}"]


BENCHES = {"firing": firing, "noise": noise, "power": power, "recovery": recovery, "startup": startup}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ellnoisesizer.spikes")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.dir is None or arguments.vdd is None:
            raise SpikeError("the run's folder and VDD are needed (SIGNOFF_DIR and SIGNOFF_VDD)")
        if not math.isfinite(arguments.vdd) or arguments.vdd <= 0:
            raise SpikeError(f"VDD {arguments.vdd} is not a positive number")
        lines = BENCHES[arguments.bench](Path(arguments.dir), arguments.vdd)
    except ToolError as error:
        print(f"ellnoisesizer.spikes {arguments.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
