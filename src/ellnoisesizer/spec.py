"""The specification's corners, read from the limits file that sign-off reads."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import ToolError

LIMITS = Path("signoff/lif_neuron.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_LEVELS = ("low", "high")


class SpecError(ToolError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def parse_corners(text: str, source: str = "limits") -> list[Corner]:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{source}: {error}") from None
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{source}: no [[corner]] rows")
    corners = []
    for row in rows:
        if not isinstance(row, dict):
            raise SpecError(f"{source}: a corner is not a table")
        try:
            name, process, vdd, temp = row["name"], row["process"], row["vdd"], row["temp"]
        except KeyError as missing:
            raise SpecError(f"{source}: corner {row.get('name', '?')} has no {missing.args[0]}") from None
        if process not in PROCESSES:
            raise SpecError(f"{source}: corner {name} has process '{process}', not one of {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            if not isinstance(row[key], (int, float)) or isinstance(row[key], bool):
                raise SpecError(f"{source}: corner {name} has {key} = {row[key]!r}, not a number")
        res, cap = row.get("res", "nom"), row.get("cap", "nom")
        for key, level in (("res", res), ("cap", cap)):
            if level != "nom" and level not in PASSIVE_LEVELS:
                raise SpecError(f"{source}: corner {name} has {key} = '{level}', not low or high")
        corners.append(Corner(name, process, float(vdd), float(temp), res, cap))
    if "tt" not in [corner.name for corner in corners]:
        raise SpecError(f"{source}: no corner named tt")
    return corners


def load_corners(path: str | Path = LIMITS) -> list[Corner]:
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"limits file missing: {path}")
    return parse_corners(path.read_text(), str(path))


def corner(corners: list[Corner], name: str) -> Corner:
    for item in corners:
        if item.name == name:
            return item
    raise SpecError(f"no corner named {name}")
