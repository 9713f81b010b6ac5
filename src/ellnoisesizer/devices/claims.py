"""Two claims of Technology CAD, Sections 7.8.2.2 and 7.8.3, measured on the kit's models."""

from pathlib import Path

import numpy as np

from ..kit import Device
from ..ngspice import Job, SimulationError, corner_header, read_table
from ..spec import Corner
from .sweep import Grid, instance_lines, noise_job, read_noise

FREQUENCY = 100.0
# equal W, L and ID for the PMOS against NMOS ratio, in saturation
RATIO_SIZE = (4.0, 2.0)
RATIO_VDS = 0.9
RATIO_CURRENTS = (1e-8, 1e-6)
PAIRS = (("pfet_01v8", "nfet_01v8"), ("pfet_01v8_lvt", "nfet_01v8_lvt"))
# Figure 7.36: W 10 um, three drain voltages, VGS up to 1.1 V; L is the kit's shortest in the fits
SPREAD_SIZE = (10.0, 0.35)
SPREAD_GRID = Grid(lengths=(0.35,), widths=(10.0,), vgs=tuple(round(0.2 + 0.05 * step, 2) for step in range(19)),
                   vds=(0.05, 0.4, 0.8))
GATE_STEP = 0.001
CONDUCTING_CURRENT = 1e-9


def gate_job(device: Device, corner: Corner, folder: Path) -> Job:
    """A fine .dc sweep of the ratio size, to find the gate voltage of each current."""
    sign = -1 if device.polarity == "p" else 1
    lines = [f"* gate sweep of {device.name}, written by ellnoisesizer devices"]
    lines += corner_header(corner)
    lines += ["vg g 0 dc 0", f"vd d 0 dc {sign * RATIO_VDS:g}"]
    lines += instance_lines(device, [RATIO_SIZE])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * 1.8:g} {sign * GATE_STEP:g}", "wrdata gate.txt i(vm1)", ".endc", ".end"]
    return Job(f"gate sweep {device.name}", "\n".join(lines) + "\n", folder, ["gate.txt"])


def gate_voltages(folder: Path) -> list[float]:
    table = read_table(folder / "gate.txt", columns=["i(vm1)"], rows=int(round(1.8 / GATE_STEP)) + 1)
    gate = np.abs(table[next(iter(table))])
    current = np.abs(table["i(vm1)"])
    voltages = []
    for target in RATIO_CURRENTS:
        if not current.min() < target < current.max():
            raise SimulationError(f"{folder}: {target:g} A lies outside the gate sweep")
        voltages.append(round(float(np.interp(np.log(target), np.log(current), gate)), 4))
    return voltages


def ratio_jobs(devices: dict[str, Device], corner: Corner, root: Path, gates: dict | None) -> list[Job]:
    if gates is None:
        return [gate_job(devices[name], corner, root / "gate" / name) for pair in PAIRS for name in pair]
    jobs = []
    for pair in PAIRS:
        for name in pair:
            grid = Grid(lengths=(RATIO_SIZE[1],), widths=(RATIO_SIZE[0],), vgs=tuple(gates[name]), vds=(RATIO_VDS,))
            jobs.append(noise_job(devices[name], corner, grid, 0, root / "ratio" / name / "noise_vds0"))
    return jobs


def input_noise(table, spectra) -> np.ndarray:
    column = int(np.argmin(np.abs(table.attrs["frequency"] - FREQUENCY)))
    return spectra[:, 1, column]


def flicker_ratios(devices: dict[str, Device], root: Path, gates: dict) -> list[dict]:
    ratios = []
    for pmos, nmos in PAIRS:
        noise = {}
        for name in (pmos, nmos):
            grid = Grid(lengths=(RATIO_SIZE[1],), widths=(RATIO_SIZE[0],), vgs=tuple(gates[name]), vds=(RATIO_VDS,))
            table, spectra = read_noise(devices[name], grid, root / "ratio")
            noise[name] = (table["id"].to_numpy(), input_noise(table, spectra))
        for index, target in enumerate(RATIO_CURRENTS):
            ratios.append({"pmos": pmos, "nmos": nmos, "current": target,
                           "pmos_id": float(noise[pmos][0][index]), "nmos_id": float(noise[nmos][0][index]),
                           "pmos_noise": float(noise[pmos][1][index]), "nmos_noise": float(noise[nmos][1][index]),
                           "ratio": float(noise[pmos][1][index] / noise[nmos][1][index])})
    return ratios


def spread_jobs(devices: dict[str, Device], corner: Corner, root: Path) -> list[Job]:
    return [noise_job(device, corner, SPREAD_GRID, index, root / "spread" / device.name / f"noise_vds{index}")
            for device in devices.values() for index in range(len(SPREAD_GRID.vds))]


def spread(noise: np.ndarray, chosen: np.ndarray) -> float:
    if chosen.sum() < 2:
        return float("nan")
    return float(10 * np.log10(noise[chosen].max() / noise[chosen].min()))


def bias_spreads(devices: dict[str, Device], root: Path, threshold: dict[str, float]) -> list[dict]:
    """Spread in dB of the input-referred noise at 100 Hz over VGS, at each drain voltage.

    Below about 1 nA the drain current of the sweep's size is mostly junction leakage, so the
    spread is taken where the channel carries at least that, and again above VT0 + 0.1 V.
    """
    spreads = []
    for device in devices.values():
        table, spectra = read_noise(device, SPREAD_GRID, root / "spread")
        noise = input_noise(table, spectra)
        gates, currents = table["vgs"].to_numpy(), table["id"].to_numpy()
        for vds in SPREAD_GRID.vds:
            chosen = np.isclose(table["vds"].to_numpy(), vds)
            conducting = chosen & (currents >= CONDUCTING_CURRENT)
            above = chosen & (gates >= threshold[device.name] + 0.1)
            spreads.append({"device": device.name, "vds": vds,
                            "spread_db": spread(noise, conducting),
                            "spread_above_threshold_db": spread(noise, above),
                            "vgs_from": float(gates[conducting].min()) if conducting.any() else float("nan")})
    return spreads
