"""Noise and DC sweeps of one transistor type, every (W, L) instance of the grid in one deck."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from ..kit import Device
from ..ngspice import Job, SimulationError, corner_header, read_table
from ..spec import Corner

OPERATING_POINT = ("id", "gm", "gds", "qs", "qd", "vth", "vdsat")
FREQUENCY_START = 1.0
FREQUENCY_STOP = 1e9
POINTS_PER_DECADE = 10
FREQUENCY_POINTS = 9 * POINTS_PER_DECADE + 1


@dataclass(frozen=True)
class Grid:
    lengths: tuple[float, ...]
    widths: tuple[float, ...]
    vgs: tuple[float, ...]
    vds: tuple[float, ...]

    def geometries(self) -> list[tuple[float, float]]:
        return [(width, length) for length in self.lengths for width in self.widths]


# W 0.42 um and L 18.5 um reach the narrowest and longest devices that the catalogue allows at
# every width, which the neuron's start-up stack and leak use, and VGS runs to 1.8 V so that the
# pfets reach strong inversion
NOISE_GRID = Grid(
    lengths=(0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 18.5),
    widths=(0.42, 1.0, 4.0, 10.0),
    vgs=tuple(round(0.10 + 0.05 * step, 2) for step in range(35)),
    vds=(0.01, 0.05, 0.4, 0.9, 1.8),
)


def instance_lines(device: Device, geometries: list[tuple[float, float]]) -> list[str]:
    """Each instance's drain current flows through its own 0 V source into a unit transresistance."""
    lines = []
    for index, (width, length) in enumerate(geometries, start=1):
        device.check_size(width, length)
        lines += [
            f"vm{index} d d{index} 0",
            f"x{index} d{index} g 0 0 {device.model} w={width:g} l={length:g}",
            f"h{index} out{index} 0 vm{index} 1",
        ]
    return lines


def probe(device: Device, index: int, parameter: str) -> str:
    return f"@m.x{index}.m{device.model}[{parameter}]"


def noise_job(device: Device, corner: Corner, grid: Grid, vds_index: int, folder: Path) -> Job:
    """One deck for one drain voltage: every gate voltage, and a .noise of every instance at each."""
    sign = -1 if device.polarity == "p" else 1
    geometries = grid.geometries()
    probes = " ".join(probe(device, index, parameter)
                      for index in range(1, len(geometries) + 1) for parameter in OPERATING_POINT)
    vds = grid.vds[vds_index]
    lines = [f"* noise sweep of {device.name} at VDS = {vds:g} V, written by ellnoisesizer devices"]
    lines += corner_header(corner)
    lines += [f"vg g 0 dc {sign * grid.vgs[0]:g} ac 1", f"vd d 0 dc {sign * vds:g}"]
    lines += instance_lines(device, geometries)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    expected = []
    for vgs_index, vgs in enumerate(grid.vgs):
        name = f"op_{vgs_index}.txt"
        lines += [f"alter vg dc = {sign * vgs:g}", "op", f"wrdata {name} {probes}", "destroy all"]
        expected.append(name)
        for index in range(1, len(geometries) + 1):
            name = f"noise_{vgs_index}_{index}.txt"
            lines += [f"noise v(out{index}) vg dec {POINTS_PER_DECADE} {FREQUENCY_START:g} {FREQUENCY_STOP:g}",
                      "setplot noise1", f"wrdata {name} onoise_spectrum inoise_spectrum", "destroy all"]
            expected.append(name)
    lines += [f"showmod m.x{index}.m{device.model} : ef af kf toxe" for index in range(1, len(geometries) + 1)]
    lines += [".endc", ".end"]
    return Job(f"noise {device.name} vds {vds:g}", "\n".join(lines) + "\n", folder, expected)


def noise_jobs(device: Device, corner: Corner, grid: Grid, root: Path) -> list[Job]:
    return [noise_job(device, corner, grid, vds_index, root / device.name / f"noise_vds{vds_index}")
            for vds_index in range(len(grid.vds))]


def read_noise(device: Device, grid: Grid, root: Path) -> tuple[pd.DataFrame, np.ndarray]:
    """Operating points (one row a bias and instance) and the drain-current noise spectra beside them.

    Returns the table and an array of shape (rows, 2, frequencies): drain-current noise in A^2/Hz
    and input-referred gate noise in V^2/Hz.
    """
    geometries = grid.geometries()
    rows, spectra, frequency = [], [], None
    for vds_index, vds in enumerate(grid.vds):
        folder = root / device.name / f"noise_vds{vds_index}"
        for vgs_index, vgs in enumerate(grid.vgs):
            point = read_table(folder / f"op_{vgs_index}.txt", rows=1)
            for index, (width, length) in enumerate(geometries, start=1):
                values = {}
                for parameter in OPERATING_POINT:
                    name = probe(device, index, parameter)
                    if name not in point:
                        raise SimulationError(f"{folder / f'op_{vgs_index}.txt'}: no vector {name}")
                    values[parameter] = float(point[name][0])
                spectrum = read_table(folder / f"noise_{vgs_index}_{index}.txt",
                                      columns=["frequency", "onoise_spectrum", "inoise_spectrum"],
                                      rows=FREQUENCY_POINTS)
                if frequency is None:
                    frequency = spectrum["frequency"]
                spectra.append([spectrum["onoise_spectrum"] ** 2, spectrum["inoise_spectrum"] ** 2])
                rows.append({"w": width, "l": length, "vgs": vgs, "vds": vds,
                             "id": abs(values["id"]), "gm": values["gm"], "gds": values["gds"],
                             "qinv": abs(values["qs"] + values["qd"]), "vth": abs(values["vth"]),
                             "vdsat": abs(values["vdsat"])})
    table = pd.DataFrame(rows)
    table.attrs["frequency"] = frequency
    return table, np.array(spectra)
