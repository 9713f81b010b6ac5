"""Floorplans and common-centroid placement of matched unit devices."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import ToolError, read_text
from ..kit import CAPACITORS, DEVICES, KITS, RESISTORS, KitError
from ..kit import device as catalogue_device
from . import rules as R
from .vias import MET1_PAD

DUMMY = "D"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# units of one device in one group; a larger group is a typing error, not a design
MAX_UNITS = 64
# W and L are drawn about their centre lines, so halves must stay on the 5 nm layout grid
SIZE_GRID = 2 * R.GRID
# via pads on neighbouring tracks must keep the met1 spacing
MIN_TRACK_PITCH = MET1_PAD + R.MET1_SPACE
# gate pitches are rounded up to whole tracks, so a coarser grid only wastes area
MAX_TRACK_PITCH = 2000
TOP_KEYS = {"cell", "kit", "ports", "route_order", "track_pitch", "pin_layer", "ground", "supply", "group",
            "resistor", "regions", "capacitor", "parts", "split"}
REGION_KEYS = {"width", "packer"}
# a packing width below the widest group only wastes a try; above this it is a typing error
MAX_REGION_WIDTH = 500.0
GROUP_KEYS = {"name", "device", "width", "length", "rows", "tier", "source", "bulk", "dummy", "dummies", "devices",
              "ring"}
DEVICE_KEYS = {"gate", "drain", "count"}
RING_KEYS = {"kind", "net"}
RESISTOR_KEYS = {"name", "device", "length", "segments", "ends", "bulk", "tier", "ring", "split"}
CAPACITOR_KEYS = {"name", "device", "width", "length", "ends", "over", "well"}
# .param pairs, and the names inside the braces of other template lines
PARAM_PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([^\s=]+)(?!\S)")
PARAM_LIST = re.compile(rf"(?:\s*{PARAM_PAIR.pattern})+\s*")
BRACED = re.compile(r"\{([^{}]*)\}")
EXPRESSION_TOKEN = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[A-Za-z]*|([A-Za-z_][A-Za-z0-9_]*)(\s*\()?")
# segments of one resistor, the same bound as the units of one device
MAX_SEGMENTS = MAX_UNITS


class FloorplanError(ToolError):
    pass


def abba_sequence(counts: dict[str, int], rows: int = 1, dummies: bool = True) -> list[list[str]]:
    """Unit order of a matched pair, ABBA repeated, with a dummy at each end of every row.

    With two rows the second row is the mirror image (BAAB), which puts the centroids
    together in both axes. A group of one device is a plain row of fingers between dummies,
    or without them when it matches nothing.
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
        if count % 2 and (dummies or len(counts) == 2):
            raise FloorplanError(f"device {name} has an odd unit count ({count}); ABBA needs an even count")
    if rows not in (1, 2):
        raise FloorplanError(f"rows must be 1 or 2, got {rows}")
    if not dummies and len(counts) == 2:
        raise FloorplanError(f"devices {' and '.join(counts)} are a matched pair, which keeps its end dummies; "
                             "only a group of one device is drawn without them")
    names = list(counts)
    first = names[0]
    if any(counts[name] % (2 * rows) for name in names) and (dummies or rows == 2):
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
    if not dummies:
        return sequence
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
    width_nm: int
    length_nm: int


@dataclass
class Group:
    name: str
    device: str
    width_nm: int
    length_nm: int
    source: str
    bulk: str
    dummy: str
    devices: dict[str, dict]
    sequence: list[list[str]]
    rings: list[dict] = field(default_factory=list)
    tier: int = 1
    units: list[Unit] = field(default_factory=list)
    strips: list[list[str]] = field(default_factory=list)
    # false for a group of one device drawn without end dummies, whose outer strips carry its source
    dummies: bool = True
    # the instance of another cell that the group was taken from, or "" for the cell's own
    part: str = ""

    @property
    def width_um(self) -> float:
        return self.width_nm / 1000

    @property
    def length_um(self) -> float:
        return self.length_nm / 1000


@dataclass
class Resistor:
    """Straight segments of one poly resistor in series, between two end nets."""

    name: str
    device: str
    length_nm: int
    segments: int
    ends: tuple[str, str]
    bulk: str
    rings: list[dict]
    tier: int = 1
    # segments of each drawn part, in series from the first end, when the resistor is split
    split: list[int] = field(default_factory=list)
    part: str = ""

    def nets(self) -> list[str]:
        """The net at each end of each segment, in series from the first end to the second."""
        inner = [f"{self.name}_{index}" for index in range(1, self.segments)]
        return [self.ends[0]] + inner + [self.ends[1]]

    def instance(self, index: int) -> str:
        return f"{self.name}_R{index + 1}"

    def sub_arrays(self) -> list["Resistor"]:
        """The resistor as drawn: one array, or one a part of its split, each in series with the next."""
        if not self.split or len(self.split) == 1:
            return [self]
        parts, start = [], 0
        for index, count in enumerate(self.split):
            parts.append(SubArray(f"{self.name}.{index + 1}", self.device, self.length_nm, count,
                                  (self.nets()[start], self.nets()[start + count]), self.bulk, self.rings, self.tier,
                                  whole=self, start=start))
            start += count
        return parts

    def inner_nets(self) -> list[str]:
        return self.nets()[1:-1]


@dataclass
class SubArray(Resistor):
    """One part of a split resistor, with the whole resistor's net and instance names."""

    whole: Resistor | None = None
    start: int = 0

    def nets(self) -> list[str]:
        return self.whole.nets()[self.start:self.start + self.segments + 1]

    def instance(self, index: int) -> str:
        return self.whole.instance(self.start + index)


@dataclass
class Capacitor:
    """A MIM capacitor, its top plate on the first end net, over a resistor array or on its own when over is ""."""

    name: str
    device: str
    width_nm: int
    length_nm: int
    ends: tuple[str, str]
    over: str
    part: str = ""
    # a capacitor on its own may stand over the n-well, among the pfet groups
    well: bool = False

    @property
    def instance(self) -> str:
        return f"{self.name}_C1"


@dataclass
class Part:
    """Another cell's groups, resistors and capacitors drawn flat in this one, as its template instantiates it."""

    instance: str
    # the template's instance line, which the sized netlist keeps
    line: str


@dataclass
class Floorplan:
    cell: str
    kit: str
    ports: list[str]
    route_order: list[str]
    track_pitch_um: float
    groups: list[Group]
    pin_layer: str = "met2"
    resistors: list[Resistor] = field(default_factory=list)
    ground: str = "vss"
    supply: str = "vdd"
    # None for a cell whose groups each keep their own rings
    regions: dict | None = None
    capacitors: list[Capacitor] = field(default_factory=list)
    parts: list["Part"] = field(default_factory=list)

    def capacitor_over(self, resistor: str) -> Capacitor | None:
        return next((capacitor for capacitor in self.capacitors if capacitor.over == resistor), None)

    def rail(self, kind: str) -> str:
        """The net of every ring of a kind: p+ taps on ground, n+ taps on supply."""
        return self.ground if kind == "p" else self.supply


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

    Even strips are sources (the outer two belong to the dummies, or carry the source in a row
    without them), odd strips are the drains that the two units beside them share, which ABBA
    order always pairs.
    """
    nets = []
    for index in range(len(row) + 1):
        left = row[index - 1] if index > 0 else None
        right = row[index] if index < len(row) else None
        if index % 2 == 0:
            real = [unit for unit in (left, right) if unit and unit != DUMMY]
            nets.append(group.source if len(real) == 2 or not group.dummies else group.dummy)
        else:
            drains = {group.devices[unit]["drain"] for unit in (left, right) if unit and unit != DUMMY}
            if len(drains) != 1:
                raise FloorplanError(f"units beside strip {index} of group {group.name} do not share a drain")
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
                row=row_index, slot=slot, drain=drain, gate=gate, source=source, bulk=group.bulk,
                width_nm=group.width_nm, length_nm=group.length_nm))
    return group


def _check_keys(table: dict, allowed: set[str], where: str) -> None:
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise FloorplanError(f"{where}: unknown key '{unknown[0]}' (known: {', '.join(sorted(allowed))})")


def _name(value, what: str, where: str) -> str:
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise FloorplanError(f"{where}: {what} {value!r} is not a plain name (letters, digits and _)")
    return value


def _named_table(table, keys: set[str], catalogue: dict, names: set[str], where: str, what: str) -> tuple[str, str]:
    """Name and device of a group or resistor table, the name unused so far."""
    if not isinstance(table, dict):
        raise FloorplanError(f"{where}: must be a table")
    _check_keys(table, keys, where)
    name = _name(_require(table, "name", str, where), f"{what} name", where)
    if name.casefold() in names:
        raise FloorplanError(f"{where}: name '{name}' is used twice (SPICE reads names without case)")
    names.add(name.casefold())
    device_name = _require(table, "device", str, where)
    if device_name not in catalogue:
        raise FloorplanError(f"{where}: unknown {'device' if what == 'group' else what} '{device_name}'")
    return name, device_name


def _tier(table: dict, where: str) -> int:
    tier = table.get("tier", 1)
    if not isinstance(tier, int) or isinstance(tier, bool) or tier not in (1, 2):
        raise FloorplanError(f"{where}: tier must be 1 or 2, got {tier!r}")
    return tier


def _size(table: dict, key: str, sizes: dict[str, float] | None, where: str) -> int:
    """A size named by its symbol, resolved from sizes.toml, in nm on the layout grid."""
    symbol = _require(table, key, str, where)
    if sizes is None or symbol not in sizes:
        raise FloorplanError(f"{where}: '{key}' names size '{symbol}', which sizes.toml does not give")
    value = sizes[symbol]
    if not math.isfinite(value * 1000):
        raise FloorplanError(f"{where}: '{key}' = {symbol} = {value} um is out of range")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % SIZE_GRID:
        raise FloorplanError(f"{where}: '{key}' = {symbol} = {value} um is off the {SIZE_GRID} nm grid of "
                             "drawn sizes")
    return nm


def parse_floorplan(text: str, where: str = "floorplan", sizes: dict[str, float] | None = None,
                    folder: Path | None = None) -> Floorplan:
    """A floorplan's topology, with its sizes taken by symbol from `sizes`.

    A floorplan with parts takes their groups from the floorplans of the cells that the template in
    `folder` instantiates.
    """
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{where}: not valid TOML ({error})") from None
    _check_keys(data, TOP_KEYS, where)
    parts, owners = [], {}
    if "parts" in data:
        data, sizes, parts, owners = expand_parts(data, sizes, folder, where)
    elif "split" in data:
        raise FloorplanError(f"{where}: 'split' splits the resistors of parts, and the floorplan has no parts")

    kit = _require(data, "kit", str, where)
    if kit not in KITS:
        raise KitError(f"{where}: unknown kit '{kit}'")
    cell = _name(_require(data, "cell", str, where), "cell", where)
    ports = _require(data, "ports", list, where)
    order = _require(data, "route_order", list, where)
    if not ports:
        raise FloorplanError(f"{where}: 'ports' is empty")
    for name in ports + order:
        _name(name, "net", where)
    for listed, key in ((ports, "ports"), (order, "route_order")):
        repeated = sorted({name for name in listed if listed.count(name) > 1})
        if repeated:
            raise FloorplanError(f"{where}: '{key}' lists '{repeated[0]}' twice")
    pitch = _require(data, "track_pitch", float, where)
    if not math.isfinite(pitch):
        raise FloorplanError(f"{where}: track_pitch = {pitch} is not a number")
    if round(pitch * 1000) < MIN_TRACK_PITCH:
        raise FloorplanError(f"{where}: track_pitch = {pitch} um is below {MIN_TRACK_PITCH / 1000} um, "
                             "where via pads on neighbouring tracks keep the metal spacing")
    if round(pitch * 1000) > MAX_TRACK_PITCH:
        raise FloorplanError(f"{where}: track_pitch = {pitch} um is above {MAX_TRACK_PITCH / 1000} um, "
                             "where gate pitches rounded up to whole tracks only waste area")

    groups, names = [], set()
    for index, table in enumerate(_tables(data, "group", where)):
        place_name = f"{where}: group {index + 1}"
        name, device_name = _named_table(table, GROUP_KEYS, DEVICES, names, place_name, "group")
        width, length = _size(table, "width", sizes, place_name), _size(table, "length", sizes, place_name)
        try:
            catalogue_device(device_name, kit).check_size(width / 1000, length / 1000)
        except KitError as error:
            raise FloorplanError(f"{place_name}: {error}") from None
        devices = _require(table, "devices", dict, place_name)
        counts = {}
        for unit, spec in devices.items():
            if unit == DUMMY:
                raise FloorplanError(f"{place_name}: '{DUMMY}' is reserved for dummies")
            _name(unit, "device letter", place_name)
            if not isinstance(spec, dict):
                raise FloorplanError(f"{place_name}: device {unit} must be a table with gate, drain and count")
            _check_keys(spec, DEVICE_KEYS, f"{place_name}, device {unit}")
            for key in ("gate", "drain"):
                _name(_require(spec, key, str, f"{place_name}, device {unit}"), key, f"{place_name}, device {unit}")
            counts[unit] = _require(spec, "count", int, f"{place_name}, device {unit}")
            if counts[unit] > MAX_UNITS:
                raise FloorplanError(f"{place_name}, device {unit}: count = {counts[unit]} is above {MAX_UNITS}")
        rows = _require(table, "rows", int, place_name)
        tier = _tier(table, place_name)
        dummies = table.get("dummies", True)
        if not isinstance(dummies, bool):
            raise FloorplanError(f"{place_name}: dummies must be true or false, got {dummies!r}")
        terminals = {key: _name(_require(table, key, str, place_name), key, place_name)
                     for key in ("source", "bulk") + (("dummy",) if dummies else ())}
        polarity = DEVICES[device_name].polarity
        try:
            sequence = abba_sequence(counts, rows, dummies)
        except FloorplanError as error:
            raise FloorplanError(f"{place_name}: {error}") from None
        if not dummies and "dummy" in table:
            raise FloorplanError(f"{place_name}: 'dummy' names the net of the end dummies, and the group is drawn "
                                 "without them (dummies = false)")
        group = Group(
            name=name, device=device_name, width_nm=width, length_nm=length,
            source=terminals["source"], bulk=terminals["bulk"], dummy=terminals.get("dummy", ""),
            devices=devices, sequence=sequence,
            rings=_rings(table.get("ring", []), polarity, terminals["bulk"], place_name), tier=tier,
            dummies=dummies, part=owners.get(id(table), ""))
        try:
            groups.append(place(group))
        except FloorplanError as error:
            raise FloorplanError(f"{place_name}: {error}") from None
    resistors = []
    for index, table in enumerate(_tables(data, "resistor", where)):
        place_name = f"{where}: resistor {index + 1}"
        name, device_name = _named_table(table, RESISTOR_KEYS, RESISTORS, names, place_name, "resistor")
        length = _size(table, "length", sizes, place_name)
        try:
            RESISTORS[device_name].check_length(length / 1000)
        except KitError as error:
            raise FloorplanError(f"{place_name}: {error}") from None
        segments = _require(table, "segments", int, place_name)
        if not 1 <= segments <= MAX_SEGMENTS:
            raise FloorplanError(f"{place_name}: segments = {segments} is outside 1 to {MAX_SEGMENTS}")
        ends = _require(table, "ends", list, place_name)
        if len(ends) != 2 or ends[0] == ends[1]:
            raise FloorplanError(f"{place_name}: 'ends' must name two different nets, got {ends!r}")
        ends = tuple(_name(end, "end net", place_name) for end in ends)
        bulk = _name(_require(table, "bulk", str, place_name), "bulk", place_name)
        tier = _tier(table, place_name)
        split = table.get("split", [segments])
        if (not isinstance(split, list) or not split
                or any(not isinstance(count, int) or isinstance(count, bool) or count < 1 for count in split)
                or sum(split) != segments):
            raise FloorplanError(f"{place_name}: 'split' must list whole segment counts of at least 1 that add up "
                                 f"to segments = {segments}, got {split!r}")
        # the body lies on field oxide over the substrate, so its one ring is a p ring on the bulk
        resistors.append(Resistor(name, device_name, length, segments, ends, bulk,
                                  _rings(table.get("ring", []), "", bulk, place_name), tier, split,
                                  owners.get(id(table), "")))
    if not groups and not resistors:
        raise FloorplanError(f"{where}: no device group")

    capacitors = []
    for index, table in enumerate(_tables(data, "capacitor", where)):
        place_name = f"{where}: capacitor {index + 1}"
        name, device_name = _named_table(table, CAPACITOR_KEYS, CAPACITORS, names, place_name, "capacitor")
        width, length = _size(table, "width", sizes, place_name), _size(table, "length", sizes, place_name)
        try:
            CAPACITORS[device_name].check_size(width / 1000, length / 1000)
        except KitError as error:
            raise FloorplanError(f"{place_name}: {error}") from None
        ends = _require(table, "ends", list, place_name)
        if len(ends) != 2 or ends[0] == ends[1]:
            raise FloorplanError(f"{place_name}: 'ends' must name the top and the bottom plate's nets, got {ends!r}")
        ends = tuple(_name(end, "end net", place_name) for end in ends)
        over = table.get("over", "")
        if not isinstance(over, str):
            raise FloorplanError(f"{place_name}: 'over' must name a resistor, got {over!r}")
        if over and over not in [resistor.name for resistor in resistors]:
            raise FloorplanError(f"{place_name}: 'over' names '{over}', which is no resistor of the floorplan")
        if over and over in [capacitor.over for capacitor in capacitors]:
            raise FloorplanError(f"{place_name}: resistor '{over}' already has a capacitor over it")
        if not over and "regions" not in data:
            raise FloorplanError(f"{place_name}: a capacitor over no resistor is packed as a block of its own, "
                                 "which only a cell drawn in regions allows")
        well = table.get("well", False)
        if not isinstance(well, bool):
            raise FloorplanError(f"{place_name}: well must be true or false, got {well!r}")
        if well and over:
            raise FloorplanError(f"{place_name}: a capacitor over resistor '{over}' stands in the p region, "
                                 "not over the n-well")
        capacitors.append(Capacitor(name, device_name, width, length, ends, over, owners.get(id(table), ""), well))

    regions = _regions(data, where)
    split = [resistor.name for resistor in resistors if len(resistor.split) > 1]
    if split and regions is None:
        raise FloorplanError(f"{where}: resistor '{split[0]}' is split, which only a cell drawn in regions allows, "
                             "because the parts share one ring")
    if regions is not None:
        tiered = [block.name for block in groups + resistors if block.tier != 1]
        if tiered:
            raise FloorplanError(f"{where}: '{tiered[0]}' is given tier 2, where a cell drawn in regions is packed "
                                 "in rows by the generator")

    pin_layer = data.get("pin_layer", "met2")
    if pin_layer not in ("met2", "met3"):
        raise FloorplanError(f"{where}: pin_layer must be met2 or met3, got {pin_layer!r}")
    ground = _name(data.get("ground", "vss"), "ground", where)
    supply = _name(data.get("supply", "vdd"), "supply", where)
    if ground.casefold() == supply.casefold():
        raise FloorplanError(f"{where}: ground and supply are one net ('{ground}')")

    # every ring on the rail of its tap, outer rings included
    for block in groups + resistors:
        what = "resistor" if isinstance(block, Resistor) else "group"
        for ring in block.rings:
            rail = ground if ring["kind"] == "p" else supply
            if ring["net"] != rail:
                raise FloorplanError(f"{where}: {what} {block.name}: its {ring['kind']} ring is on '{ring['net']}', "
                                     f"where every {ring['kind']} ring must be on {rail}")

    used = set()
    for capacitor in capacitors:
        used |= set(capacitor.ends)
    for resistor in resistors:
        used |= set(resistor.ends) | {resistor.bulk} | {ring["net"] for ring in resistor.rings}
    for group in groups:
        used |= {ring["net"] for ring in group.rings} | {group.source, group.bulk}
        used |= {unit.drain for unit in group.units} | {unit.gate for unit in group.units}
    nets = used | set(ports) | set(order) | {ground, supply}
    _one_spelling(sorted(nets), "nets", where)

    # a resistor's inner nets are named after it, and must meet no other net
    inner = {}
    for resistor in resistors:
        for index, net in enumerate(resistor.nets()[1:-1], start=1):
            inner[net.casefold()] = (resistor.name, index)
    for net in sorted(nets):
        if net.casefold() in inner:
            name, index = inner[net.casefold()]
            raise FloorplanError(f"{where}: net '{net}' is also the inner net between segments {index} and "
                                 f"{index + 1} of resistor {name}; rename the net or the resistor")

    instances = [unit.name for group in groups for unit in group.units]
    instances += [resistor.instance(index) for resistor in resistors for index in range(resistor.segments)]
    instances += [capacitor.instance for capacitor in capacitors]
    _one_spelling(instances, "instances", where)

    for net in order:
        if net not in used:
            raise FloorplanError(f"{where}: route_order names '{net}', which no device or ring uses")
    for port in ports:
        if port not in used:
            raise FloorplanError(f"{where}: port '{port}' is on no device or ring")
    return Floorplan(cell, kit, ports, order, pitch, groups, pin_layer, resistors, ground, supply, regions, capacitors,
                     parts)


# a part's floorplan gives only its topology and sizes; the cell that draws it sets the rest
PART_KEYS = {"cell", "kit", "ports", "route_order", "track_pitch", "pin_layer", "ground", "supply", "group",
             "resistor", "regions", "capacitor"}


def expand_parts(data: dict, sizes: dict[str, float] | None, folder: Path | None,
                 where: str) -> tuple[dict, dict[str, float], list[Part], dict[int, str]]:
    """The floorplan's tables with every part's groups, resistors and capacitors added under the part's names.

    A part is an instance line of the cell's template. Its blocks are named INSTANCE_NAME, its ports
    take the nets of the instance line, and its other nets become INSTANCE_NET, as a flattened netlist
    names them. Its sizes come from its own sizes.toml under INSTANCE:SYMBOL.
    """
    names = data["parts"]
    if not isinstance(names, list) or not names:
        raise FloorplanError(f"{where}: 'parts' must list instances of the template, got {names!r}")
    if folder is None:
        raise FloorplanError(f"{where}: 'parts' needs the cell's template, and no folder was given")
    template = folder / "template.spice"
    if not template.is_file():
        raise FloorplanError(f"{where}: 'parts' needs {template}, which is missing")
    statements = spice_statements(read_text(template, FloorplanError), str(template))
    merged = dict(data)
    merged_sizes = dict(sizes or {})
    for key in ("group", "resistor", "capacitor"):
        merged[key] = list(_tables(data, key, where))
    parts, seen, owners = [], set(), {}
    for name in names:
        _name(name, "part", where)
        if name.casefold() in seen:
            raise FloorplanError(f"{where}: 'parts' lists '{name}' twice")
        seen.add(name.casefold())
        line = next((statement for _, statement in statements if statement.split()[0].casefold() == name.casefold()),
                    None)
        if line is None or not name.lower().startswith("x"):
            raise FloorplanError(f"{where}: part '{name}' is no subcircuit instance of {template}")
        tokens = line.split()
        if any("=" in token for token in tokens):
            raise FloorplanError(f"{where}: part '{name}' has parameters on its line in {template}; a part takes "
                                 "its sizes from its own sizes.toml")
        cell, nets = tokens[-1], tokens[1:-1]
        path = folder.parent / cell / "floorplan.toml"
        if not path.is_file():
            raise FloorplanError(f"{where}: part '{name}' is a {cell}, which has no floorplan ({path})")
        try:
            part = tomllib.loads(read_text(path, FloorplanError))
        except tomllib.TOMLDecodeError as error:
            raise FloorplanError(f"{path}: not valid TOML ({error})") from None
        _check_keys(part, PART_KEYS, f"{path}, as part {name}")
        ports = _require(part, "ports", list, str(path))
        if len(ports) != len(nets):
            raise FloorplanError(f"{where}: part '{name}' joins {len(nets)} nets, where {cell} has {len(ports)} "
                                 f"ports ({' '.join(map(str, ports))})")
        joined = dict(zip(ports, nets))

        def net_of(net, joined=joined, name=name, path=path):
            if not isinstance(net, str):
                raise FloorplanError(f"{path}: net {net!r} is not a plain name")
            return joined.get(net, f"{name}_{net}")

        for rail in ("ground", "supply"):
            default = "vss" if rail == "ground" else "vdd"
            if net_of(part.get(rail, default)) != data.get(rail, default):
                raise FloorplanError(f"{where}: part '{name}' has its {rail} on '{net_of(part.get(rail, default))}', "
                                     f"where the cell's is '{data.get(rail, default)}'")
        for symbol, value in load_sizes(path.parent).items():
            merged_sizes[f"{name}:{symbol}"] = value

        def renamed(table: dict, keys: tuple, name=name, net_of=net_of, path=path) -> dict:
            if not isinstance(table, dict):
                raise FloorplanError(f"{path}: a group, resistor or capacitor must be a table")
            copy = dict(table)
            owners[id(copy)] = name
            copy["name"] = f"{name}_{table.get('name')}"
            for key in keys:
                if key in table:
                    copy[key] = [net_of(net) for net in table[key]] if isinstance(table[key], list) \
                        else net_of(table[key])
            for key in ("width", "length"):
                if isinstance(table.get(key), str):
                    copy[key] = f"{name}:{table[key]}"
            if isinstance(table.get("ring"), list):
                copy["ring"] = [dict(ring, net=net_of(ring["net"])) if isinstance(ring, dict) and "net" in ring
                                else ring for ring in table["ring"]]
            return copy

        for table in _tables(part, "group", str(path)):
            copy = renamed(table, ("source", "bulk", "dummy"))
            if isinstance(table.get("devices"), dict):
                copy["devices"] = {letter: {key: net_of(value) if key in ("gate", "drain") else value
                                            for key, value in spec.items()} if isinstance(spec, dict) else spec
                                   for letter, spec in table["devices"].items()}
            merged["group"].append(copy)
        for table in _tables(part, "resistor", str(path)):
            merged["resistor"].append(renamed(table, ("ends", "bulk")))
        for table in _tables(part, "capacitor", str(path)):
            copy = renamed(table, ("ends",))
            if isinstance(table.get("over"), str):
                copy["over"] = f"{name}_{table['over']}"
            merged["capacitor"].append(copy)
        parts.append(Part(name, line))

    split = data.get("split", {})
    if not isinstance(split, dict):
        raise FloorplanError(f"{where}: 'split' must be a table of resistor names and segment counts")
    resistors = {table.get("name"): table for table in merged["resistor"] if id(table) in owners}
    for resistor, counts in split.items():
        if resistor not in resistors:
            raise FloorplanError(f"{where}: 'split' names '{resistor}', which is no resistor of a part")
        resistors[resistor]["split"] = counts
    merged.pop("split", None)
    return merged, merged_sizes, parts, owners


def _regions(data: dict, where: str) -> dict | None:
    """The [regions] table: every pfet group in one n-well and n ring, the rest in one p ring around both."""
    if "regions" not in data:
        return None
    table = data["regions"]
    if not isinstance(table, dict):
        raise FloorplanError(f"{where}: 'regions' must be a table")
    _check_keys(table, REGION_KEYS, f"{where}: regions")
    width = table.get("width")
    if width is not None:
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
            raise FloorplanError(f"{where}: regions: width = {width!r} is not a number")
        if not 0 < width <= MAX_REGION_WIDTH:
            raise FloorplanError(f"{where}: regions: width = {width} um is outside 0 to {MAX_REGION_WIDTH:g} um")
        width = float(width)
    packer = table.get("packer", "rows")
    if packer not in ("rows", "grid"):
        raise FloorplanError(f"{where}: regions: packer must be \"rows\" or \"grid\", got {packer!r}")
    return {"width": width, "packer": packer}


def _tables(data: dict, key: str, where: str) -> list:
    tables = data.get(key, [])
    if not isinstance(tables, list):
        raise FloorplanError(f"{where}: '{key}' must be list, got {tables!r}")
    return tables


def _one_spelling(names: list[str], what: str, where: str) -> None:
    """Refuse two names that are one to SPICE, which reads names without case."""
    seen = {}
    for name in names:
        if name.casefold() in seen:
            raise FloorplanError(f"{where}: {what} '{seen[name.casefold()]}' and '{name}' are one name to SPICE, "
                                 "which reads names without case")
        seen[name.casefold()] = name


def _rings(rings, polarity: str, bulk: str, where: str) -> list[dict]:
    """An n ring (n-well tap) around pfets inside a p ring, or a p ring alone around nfets."""
    if not isinstance(rings, list):
        raise FloorplanError(f"{where}: 'ring' must be a list of tables")
    for ring in rings:
        if not isinstance(ring, dict):
            raise FloorplanError(f"{where}: a ring needs kind 'n' or 'p' and a net")
        _check_keys(ring, RING_KEYS, f"{where}, ring")
        if ring.get("kind") not in ("n", "p") or not isinstance(ring.get("net"), str):
            raise FloorplanError(f"{where}: a ring needs kind 'n' or 'p' and a net")
        _name(ring["net"], "ring net", where)
    kinds = [ring["kind"] for ring in rings]
    wanted = ["n", "p"] if polarity == "p" else ["p"]
    if kinds != wanted:
        well = "an n ring, whose n-well holds the pfets, inside a p ring" if polarity == "p" else "a p ring alone"
        what = "resistor" if polarity == "" else f"{polarity}fet group"
        raise FloorplanError(f"{where}: a {what} needs {well}, got {kinds}")
    body = rings[0]["net"]
    if bulk != body:
        raise FloorplanError(f"{where}: bulk '{bulk}' is not the net of the {rings[0]['kind']} ring ('{body}')")
    return rings


def spice_statements(text: str, where: str) -> list[tuple[int, str]]:
    """Statements of a SPICE file with the number of their first line, '+' lines joined to the one before."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise FloorplanError(f"{where}: line {number} continues no line")
            first, joined = statements[-1]
            statements[-1] = (first, f"{joined} {stripped[1:]}")
        else:
            statements.append((number, stripped))
    return statements


def template_symbols(text: str, where: str) -> tuple[dict[str, float], dict[str, tuple[str, int]]]:
    """The .param symbols of a template with their defaults, and the symbols its other lines use in braces.

    Both are keyed in lower case, because SPICE reads names without case. A used symbol comes
    with its spelling and the line of its first use.
    """
    symbols, given, used = {}, {}, {}
    for number, statement in spice_statements(text, where):
        keyword, body = (statement.split(None, 1) + [""])[:2]
        if keyword.lower() == ".param":
            if not PARAM_LIST.fullmatch(body):
                raise FloorplanError(f"{where}: line {number}: cannot read '{statement}' as name=value pairs")
            for name, value in PARAM_PAIR.findall(body):
                key = name.casefold()
                if key in given:
                    spelling, written, line = given[key]
                    raise FloorplanError(f"{where}: .param '{name}' is given twice, as {spelling}={written} on "
                                         f"line {line} and {name}={value} on line {number}")
                given[key] = (name, value, number)
                try:
                    symbols[key] = float(value)
                except ValueError:
                    raise FloorplanError(f"{where}: .param {name} = {value} is not a number") from None
            continue

        if BRACED.sub("", statement).count("{") or BRACED.sub("", statement).count("}"):
            raise FloorplanError(f"{where}: line {number} has a brace without its pair")
        # a name before an opening parenthesis, as in max(a, b), is a function
        for expression in BRACED.findall(statement):
            for match in EXPRESSION_TOKEN.finditer(expression):
                name, call = match.groups()
                if name and not call:
                    used.setdefault(name.casefold(), (name, number))
    if not symbols:
        raise FloorplanError(f"{where}: no .param symbols")
    return symbols, used


def load_sizes(folder: Path) -> dict[str, float]:
    """sizes.toml of a cell, checked against its template.spice.

    Every size is a .param of the template, and every symbol that the template's instances use
    is a size, so the template cannot simulate a device at another size than the one drawn.
    """
    template, sizes_path = folder / "template.spice", folder / "sizes.toml"
    for path in (template, sizes_path):
        if not path.is_file():
            raise FloorplanError(f"{path} is missing")
    symbols, used = template_symbols(read_text(template, FloorplanError), str(template))
    try:
        sizes = tomllib.loads(read_text(sizes_path, FloorplanError))
    except tomllib.TOMLDecodeError as error:
        raise FloorplanError(f"{sizes_path}: not valid TOML ({error})") from None
    spellings = {}
    for symbol, value in sizes.items():
        key = symbol.casefold()
        if key in spellings:
            raise FloorplanError(f"{sizes_path}: '{spellings[key]}' and '{symbol}' are one symbol to SPICE, "
                                 "which reads names without case")
        spellings[key] = symbol
        if key not in symbols:
            raise FloorplanError(f"{sizes_path}: '{symbol}' is not a .param of {template}")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise FloorplanError(f"{sizes_path}: {symbol} = {value!r} is not a positive number")
    for key, (symbol, number) in used.items():
        if key not in spellings:
            raise FloorplanError(f"{template}: line {number} uses '{symbol}', which {sizes_path.name} does not give")
    return {symbol: float(value) for symbol, value in sizes.items()}


def load_floorplan(path: str | Path) -> Floorplan:
    """A cell's floorplan with the sizes of sizes.toml beside it: the one placement of both views."""
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"floorplan not found: {path}")
    return parse_floorplan(read_text(path, FloorplanError), str(path), load_sizes(path.parent), path.parent)
