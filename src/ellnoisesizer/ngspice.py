"""Batch ngspice runs that are judged only by what ngspice printed and wrote."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import ToolError
from .kit import kit_root
from .spec import Corner

# a point that does not converge prints "failed" and leaves no vector, and ngspice still exits 0
BAD_LINE = re.compile(r"failed|error|fatal|aborted|singular|not converge|not available|no such",
                      re.IGNORECASE)


class SimulationError(ToolError):
    pass


@dataclass
class Job:
    name: str
    deck: str
    folder: Path
    expected: list[str] = field(default_factory=list)


def cores() -> int:
    return len(os.sched_getaffinity(0))


def executable() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def version() -> str:
    result = subprocess.run([executable(), "-v"], capture_output=True, text=True, check=False)
    found = re.search(r"ngspice-(\d+\S*)", result.stdout + result.stderr)
    if not found:
        raise SimulationError("ngspice -v printed no version")
    return f"ngspice-{found.group(1)}"


def corner_header(corner: Corner, kit: str = "sky130", seed: int | None = None) -> list[str]:
    """Model lines of one corner, in the order of the kit's own library sections.

    With a seed the kit's mismatch is switched on, as in its _mm sections, and the seed is set by
    .option seed, which repeats the draws where set rndseed in .spiceinit does not.
    """
    combined = kit_root(kit) / "libs.tech" / "combined"
    library = combined / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"model library missing: {library}")
    passive = {"nom": "typical", "low": "low", "high": "high"}
    includes = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/res_{passive[corner.res]}__cap_{passive[corner.cap]}.spice",
        f"rescap/res_{passive[corner.res]}__cap_{passive[corner.cap]}__lin.spice",
    ]
    lines = [f"* models of {library}, corner {corner.name}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0 if seed is None else 1), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for include in includes:
        path = combined / include
        if not path.is_file():
            raise SimulationError(f"model file missing: {path}")
        lines.append(f".include {path}")
    if seed is not None:
        if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
            raise SimulationError(f"a mismatch seed must be a positive whole number, not {seed!r}")
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner.temp:g}")
    return lines


def check_log(log: Path, console: str = "") -> str:
    if not log.is_file():
        raise SimulationError(f"no log written: {log}")
    text = log.read_text(errors="replace")
    for line in (text + "\n" + console).splitlines():
        if BAD_LINE.search(line):
            raise SimulationError(f"{log}: {line.strip()}")
    return text


def run(job: Job) -> str:
    """Runs one deck in its own folder, which is emptied first, and returns the log."""
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    (job.folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable(), "-b", "deck.sp", "-o", "run.log"], cwd=job.folder,
                                capture_output=True, text=True, env=environment, check=False)
    except OSError as error:
        raise SimulationError(f"{job.name}: ngspice did not start: {error}") from None
    if result.returncode != 0:
        raise SimulationError(f"{job.name}: ngspice exited with status {result.returncode} (see {job.folder}/run.log)")
    text = check_log(job.folder / "run.log", result.stdout + result.stderr)
    missing = [name for name in job.expected if not (job.folder / name).is_file()]
    if missing:
        raise SimulationError(f"{job.name}: ngspice wrote {len(job.expected) - len(missing)} of "
                              f"{len(job.expected)} expected files, first missing {job.folder / missing[0]}")
    return text


def run_all(jobs: list[Job], workers: int | None = None) -> list[str]:
    """Runs the jobs on at most one worker a core, and fails on the first job that fails."""
    if not jobs:
        return []
    count = max(1, min(workers or cores(), cores(), len(jobs)))
    with ThreadPoolExecutor(max_workers=count) as pool:
        return list(pool.map(run, jobs))


def read_table(path: Path, columns: list[str] | None = None, rows: int | None = None) -> dict[str, np.ndarray]:
    """Reads a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing ngspice output: {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SimulationError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    values = []
    for number, fields in enumerate(body, start=2):
        if len(fields) != len(header):
            raise SimulationError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            values.append([float(item) for item in fields])
        except ValueError:
            raise SimulationError(f"{path}: line {number} is not numeric") from None
    if rows is not None and len(values) != rows:
        raise SimulationError(f"{path}: {len(values)} rows, {rows} expected")
    if not values:
        raise SimulationError(f"{path}: no rows")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(header)}
    for name in columns or []:
        if name not in table:
            raise SimulationError(f"{path}: no vector {name}")
    return table
