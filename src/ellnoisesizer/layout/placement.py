"""Floorplans and common-centroid placement of matched unit devices."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ToolError
from ..kit import KITS, KitError
from .primitives import DEVICES

DUMMY = "D"


class FloorplanError(ToolError):
    pass


def abba_sequence(counts: dict[str, int], rows: int = 1) -> list[list[str]]:
    """Unit order of a matched pair, ABBA repeated, with a dummy at each end of every row.

    With two rows the second row is the mirror image (BAAB), which puts the centroids
    together in both axes. A group of one device is a plain row of fingers between dummies.
    """
    if not counts:
        raise FloorplanError("a group needs at least one device")
    if len(counts) > 2:
        raise FloorplanError(f"a common-centroid group holds one or two devices, got {sorted(counts)}")
    for name, count in counts.items():
        if name == DUMMY:
            raise FloorplanError(f"'{DUMMY}' is reserved for dummies")
        if not isinstance(count, int) or isinstance(count, bool) or count <= 0:
            raise FloorplanError(f"device {name} has no units (count {count!r})")
        if count % 2:
            raise FloorplanError(f"device {name} has an odd unit count ({count}); ABBA needs an even count")
    if rows not in (1, 2):
        raise FloorplanError(f"rows must be 1 or 2, got {rows}")
    names = list(counts)
    first = names[0]
    if any(counts[name] % (2 * rows) for name in names):
        raise FloorplanError(f"unit counts {counts} do not fill {rows} rows of ABBA")
    if len(names) == 1:
        sequence = [[first] * (counts[first] // rows) for _ in range(rows)]
    else:
        second = names[1]
        if counts[first] != counts[second]:
            raise FloorplanError(
                f"devices {first} and {second} need equal unit counts, got {counts[first]} and {counts[second]}")
        pattern = [first, second, second, first] * (counts[first] // rows // 2)
        mirrored = [second if unit == first else first for unit in pattern]
        sequence = [pattern, mirrored][:rows]
    return [[DUMMY] + row + [DUMMY] for row in sequence]


def centroid(sequence: list[list[str]], unit: str) -> tuple[float, float]:
    """Centroid of one device's units, in slots (x) and rows (y)."""
    places = [(slot, row) for row, units in enumerate(sequence) for slot, name in enumerate(units) if name == unit]
    if not places:
        raise FloorplanError(f"no units of {unit} in the sequence")
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


@dataclass
class Unit:
    name: str
    device: str
    kind: str
    row: int
    slot: int
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Group:
    name: str
    device: str
    width_um: float
    length_um: float
    source: str
    bulk: str
    dummy: str
    devices: dict[str, dict]
    sequence: list[list[str]]
    rings: list[dict] = field(default_factory=list)
    units: list[Unit] = field(default_factory=list)
    strips: list[list[str]] = field(default_factory=list)


@dataclass
class Floorplan:
    cell: str
    kit: str
    ports: list[str]
    route_order: list[str]
    track_pitch_um: float
    groups: list[Group]
    pin_layer: str = "met2"


def _require(table: dict, key: str, kind, where: str):
    if key not in table:
        raise FloorplanError(f"{where}: '{key}' is missing")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise FloorplanError(f"{where}: '{key}' must be {kind.__name__}, got {value!r}")
    return value


def strip_nets(group: Group, row: list[str]) -> list[str]:
    """Net of each source or drain strip along a row.

    Even strips are sources (the outer two belong to the dummies), odd strips are the drains
    that the two units beside them share, which ABBA order always pairs.
    """
    nets = []
    for index in range(len(row) + 1):
        left = row[index - 1] if index > 0 else None
        right = row[index] if index < len(row) else None
        if index % 2 == 0:
            real = [unit for unit in (left, right) if unit and unit != DUMMY]
            nets.append(group.source if len(real) == 2 else group.dummy)
        else:
            drains = {group.devices[unit]["drain"] for unit in (left, right) if unit and unit != DUMMY}
            if len(drains) != 1:
                raise FloorplanError(f"group {group.name}: units beside strip {index} do not share a drain")
            nets.append(drains.pop())
    return nets


def place(group: Group) -> Group:
    """Assign instance names and terminals to every unit and dummy of a group."""
    counters = {}
    group.units = []
    group.strips = []
    for row_index, row in enumerate(group.sequence):
        nets = strip_nets(group, row)
        group.strips.append(nets)
        for slot, kind in enumerate(row):
            counters[kind] = counters.get(kind, 0) + 1
            left, right = nets[slot], nets[slot + 1]
            drain, source = (right, left) if slot % 2 == 0 else (left, right)
            gate = group.dummy if kind == DUMMY else group.devices[kind]["gate"]
            group.units.append(Unit(
                name=f"{group.name}_{kind}{counters[kind]}", device=group.device, kind=kind,
                row=row_index, slot=slot, drain=drain, gate=gate, source=source, bulk=group.bulk))
    return group


def parse_floorplan(text: str, where: str = "floorplan") -> Floorplan:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{where}: not valid TOML ({error})") from None

    kit = _require(data, "kit", str, where)
    if kit not in KITS:
        raise KitError(f"{where}: unknown kit '{kit}'")
    cell = _require(data, "cell", str, where)
    ports = _require(data, "ports", list, where)
    order = _require(data, "route_order", list, where)
    for name in ports + order:
        if not isinstance(name, str):
            raise FloorplanError(f"{where}: ports and route_order must list net names, got {name!r}")
    pitch = _require(data, "track_pitch", float, where)
    if pitch <= 0:
        raise FloorplanError(f"{where}: track_pitch must be positive")

    groups = []
    for index, table in enumerate(_require(data, "group", list, where)):
        place_name = f"{where}: group {index + 1}"
        if not isinstance(table, dict):
            raise FloorplanError(f"{place_name}: must be a table")
        device = _require(table, "device", str, place_name)
        if device not in DEVICES:
            raise FloorplanError(f"{place_name}: unknown device '{device}'")
        devices = _require(table, "devices", dict, place_name)
        counts = {}
        for name, spec in devices.items():
            if not isinstance(spec, dict):
                raise FloorplanError(f"{place_name}: device {name} must be a table with gate, drain and count")
            for key in ("gate", "drain"):
                _require(spec, key, str, f"{place_name}, device {name}")
            counts[name] = _require(spec, "count", int, f"{place_name}, device {name}")
        rows = _require(table, "rows", int, place_name)
        group = Group(
            name=_require(table, "name", str, place_name), device=device,
            width_um=_require(table, "width", float, place_name),
            length_um=_require(table, "length", float, place_name),
            source=_require(table, "source", str, place_name),
            bulk=_require(table, "bulk", str, place_name),
            dummy=_require(table, "dummy", str, place_name),
            devices=devices, sequence=abba_sequence(counts, rows),
            rings=_rings(table.get("ring", []), place_name))
        groups.append(place(group))
    if not groups:
        raise FloorplanError(f"{where}: no device group")

    pin_layer = data.get("pin_layer", "met2")
    if pin_layer not in ("met2", "met3"):
        raise FloorplanError(f"{where}: pin_layer must be met2 or met3, got {pin_layer!r}")

    nets = set()
    for group in groups:
        nets |= {ring["net"] for ring in group.rings}
        nets |= {unit.drain for unit in group.units} | {unit.gate for unit in group.units} | {group.source, group.bulk}
    for net in order:
        if net not in nets:
            raise FloorplanError(f"{where}: route_order names '{net}', which no device or ring uses")
    for port in ports:
        if port not in nets:
            raise FloorplanError(f"{where}: port '{port}' is on no device or ring")
    return Floorplan(cell, kit, ports, order, pitch, groups, pin_layer)


def _rings(rings, where: str) -> list[dict]:
    if not isinstance(rings, list):
        raise FloorplanError(f"{where}: 'ring' must be a list of tables")
    for ring in rings:
        if not isinstance(ring, dict) or ring.get("kind") not in ("n", "p") or not isinstance(ring.get("net"), str):
            raise FloorplanError(f"{where}: a ring needs kind 'n' or 'p' and a net")
    kinds = [ring["kind"] for ring in rings]
    if kinds not in (["p"], ["n", "p"], ["n"]):
        raise FloorplanError(f"{where}: rings must be an n ring, a p ring, or an n ring inside a p ring, got {kinds}")
    return rings


def load_floorplan(path: str | Path) -> Floorplan:
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"floorplan not found: {path}")
    return parse_floorplan(path.read_text(), str(path))
