"""Common-centroid check of a drawn cell, read from its GDS.

The floorplan gives the groups, their devices and unit counts. Everything else comes from
the layout: each gate (poly over diffusion) is traced through the drawn layers with KLayout's
layout-to-netlist connectivity to the labelled nets of its gate and its two diffusions, and
is called A, B or a dummy from those nets alone. Resistor segments (poly under poly.res) are
traced the same way from head to head and followed in series from one end net to the other.
In a cell drawn in regions one ring holds many groups, and each diffusion row goes to the
group whose nets it fits.
"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..errors import ToolError
from ..kit import DEVICES, RESISTORS
from . import rules as R
from .layers import layer
from .placement import DUMMY, Floorplan, Group, Resistor

# conductors from the diffusions and poly up, each joined to the next through its cut layer
CONDUCTORS = ("li1", "met1", "met2", "met3")
CUTS = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2"}
LABELLED = ("li1", "met1", "met2", "met3")
# a position or size compared between units is equal within one layout grid step
STEP = R.GRID


class CheckError(ToolError):
    pass


@dataclass
class Gate:
    x: int
    y: int
    bottom: int
    top: int
    width: int
    length: int
    vertical: bool
    gate: str
    diffusions: frozenset
    role: str = ""
    name: str = ""
    device: str = ""
    in_well: bool = False
    # the connected diffusion the gate sits on, one row of one group
    row: int = -1

    def where(self) -> str:
        return f"({self.x / 1000:g}, {self.y / 1000:g}) um"

    def size(self) -> str:
        direction = "vertical" if self.vertical else "horizontal"
        return f"W = {self.width / 1000:g} um, L = {self.length / 1000:g} um, {direction} gate"


@dataclass
class Segment:
    """A resistor body, with the nets of the heads at its two ends."""

    x: int
    y: int
    width: int
    length: int
    nets: tuple[str, str]

    def where(self) -> str:
        return f"({self.x / 1000:g}, {self.y / 1000:g}) um"


@dataclass
class Ring:
    kind: str
    net: str
    hole: kdb.Box
    in_well: bool = False
    partly_in_well: bool = False

    def where(self) -> str:
        return f"({self.hole.left / 1000:g}, {self.hole.bottom / 1000:g}) um"


@dataclass
class Drawn:
    gates: list[Gate]
    rings: list[Ring]
    segments: list[Segment] = field(default_factory=list)


@dataclass
class GroupResult:
    group: str
    units: list[Gate] = field(default_factory=list)
    rings: list[Ring] = field(default_factory=list)
    failures: list[str] = field(default_factory=list)
    segments: list[Segment] = field(default_factory=list)
    ends: tuple[str, str] = ("", "")
    rows: list[list[Gate]] = field(default_factory=list)


def read_layout(path: str | Path, cell: str | None) -> tuple[kdb.Layout, kdb.Cell]:
    """A GDS and its cell of that name, or its only top cell when no name is given."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"layout not found: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a layout KLayout can read ({str(error).splitlines()[0]})") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: holds {len(tops)} top cells, so the cell to check must be named")
        return layout, tops[0]
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{path}: holds no cell named {cell}")
    return layout, top


def drawn(layout: kdb.Layout, top: kdb.Cell, kit: str = "sky130") -> Drawn:
    """Gates with the names of their nets, and the closed tap rings, of one cell."""

    def shapes(name: str) -> kdb.RecursiveShapeIterator:
        number, datatype = layer(name, kit)
        index = layout.find_layer(number, datatype)
        if index is None:
            index = layout.layer(number, datatype)
        return kdb.RecursiveShapeIterator(layout, top, index)

    def region(name: str) -> kdb.Region:
        return kdb.Region(shapes(name)).merged()

    diffusion, poly = region("diff.drawing"), region("poly.drawing")
    extraction = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    # a resistor body is poly under poly.res, and it must not join the nets at its two heads
    nets = {"diffusion": diffusion - poly, "poly": poly - region("poly.res"), "tap": region("tap.drawing"),
            "licon": region("licon1.drawing")}
    for name in CONDUCTORS + tuple(CUTS.values()):
        nets[name] = region(f"{name}.drawing")
    for name, flat in nets.items():
        extraction.register(flat, name)
        extraction.connect(flat)
    for lower in ("diffusion", "poly", "tap"):
        extraction.connect(nets[lower], nets["licon"])
    extraction.connect(nets["licon"], nets["li1"])
    for (lower, upper), cut in CUTS.items():
        extraction.connect(nets[lower], nets[cut])
        extraction.connect(nets[cut], nets[upper])
    extraction.extract_netlist()

    names = {}
    for metal in LABELLED:
        number, datatype = layer(f"{metal}.label", kit)
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for item in kdb.RecursiveShapeIterator(layout, top, index).each():
            if not item.shape().is_text():
                continue
            point = item.trans() * item.shape().text.trans.disp
            net = extraction.probe_net(nets[metal], kdb.Point(point.x, point.y))
            if net is None:
                raise CheckError(f"label {item.shape().text.string} at ({point.x / 1000:g}, {point.y / 1000:g}) um "
                                 f"lies on no drawn {metal}")
            text = item.shape().text.string
            if names.setdefault(net.cluster_id, text) != text:
                raise CheckError(f"labels {names[net.cluster_id]} and {text} name one drawn net")

    def net_name(layer_name: str, x: int, y: int) -> str:
        net = extraction.probe_net(nets[layer_name], kdb.Point(x, y))
        if net is None:
            return "nothing"
        return names.get(net.cluster_id, f"unlabelled net {net.cluster_id}")

    wells, lvt = region("nwell.drawing"), region("lvtn.drawing")
    implants = {"p": region("psdm.drawing"), "n": region("nsdm.drawing")}

    def polarity(shape: kdb.Region) -> str:
        kinds = [kind for kind, implant in implants.items() if not (shape & implant).is_empty()]
        return kinds[0] if len(kinds) == 1 else "?"

    rows = list(diffusion.each())

    def row_of(x: int, y: int) -> int:
        point = kdb.Point(x, y)
        return next((number for number, row in enumerate(rows) if row.bbox().contains(point) and row.inside(point)), -1)

    gates = []
    for polygon in (diffusion & poly).merged().each():
        area = polygon.bbox()
        x, y = area.center().x, area.center().y
        beside = (kdb.Region(kdb.Box(area.left - 1, area.bottom, area.left, area.top)) +
                  kdb.Region(kdb.Box(area.right, area.bottom, area.right + 1, area.top)))
        vertical = not (beside & (diffusion - poly)).is_empty()
        if vertical:
            ends = ((area.left - 1, y), (area.right + 1, y))
            width, length = area.height(), area.width()
        else:
            ends = ((x, area.bottom - 1), (x, area.top + 1))
            width, length = area.width(), area.height()
        shape = kdb.Region(polygon)
        kind = polarity(shape)
        device = f"{kind}fet_01v8{'_lvt' if not (shape & lvt).is_empty() else ''}" if kind != "?" else "?"
        gates.append(Gate(x, y, area.bottom, area.top, width, length, vertical, net_name("poly", x, y),
                          frozenset(net_name("diffusion", *end) for end in ends), device=device,
                          in_well=(shape - wells).is_empty(), row=row_of(x, y)))

    # resistor bodies, each with the nets of the poly heads just beyond its two ends
    segments = []
    for polygon in (poly & region("poly.res")).merged().each():
        area = polygon.bbox()
        x, y = area.center().x, area.center().y
        if area.height() >= area.width():
            ends = ((x, area.bottom - 1), (x, area.top + 1))
            width, length = area.width(), area.height()
        else:
            ends = ((area.left - 1, y), (area.right + 1, y))
            width, length = area.height(), area.width()
        segments.append(Segment(x, y, width, length, tuple(net_name("poly", *end) for end in ends)))

    rings = []
    for polygon in region("tap.drawing").each():
        if polygon.holes() != 1:
            continue
        hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
        shape = kdb.Region(polygon)
        corner = polygon.bbox()
        rings.append(Ring(polarity(shape), net_name("tap", corner.left + 1, corner.bottom + 1), hole,
                          in_well=(shape - wells).is_empty(), partly_in_well=not (shape & wells).is_empty()))
    return Drawn(gates, rings, segments)


def role(gate: Gate, group: Group) -> str:
    """The device letter, DUMMY or '' for a gate whose nets fit no unit of the group."""
    drains = {spec["drain"] for spec in group.devices.values()}
    for letter, spec in group.devices.items():
        if gate.gate == spec["gate"] and gate.diffusions == frozenset((spec["drain"], group.source)):
            return letter
    if group.dummies and gate.gate == group.dummy and group.dummy in gate.diffusions and \
            gate.diffusions <= drains | {group.dummy}:
        return DUMMY
    return ""


def centroid(units: list[Gate]) -> tuple[float, float]:
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def centroid_failure(group: str, first: list[Gate], second: list[Gate], letters: tuple[str, str],
                     step: int = STEP) -> str | None:
    """A message when the centroids of two devices differ by more than one grid step in x or y."""
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    if abs(x1 - x0) > step or abs(y1 - y0) > step:
        return (f"group {group}: centroids: {letters[0]} at ({x0 / 1000:.4f}, {y0 / 1000:.4f}) um and "
                f"{letters[1]} at ({x1 / 1000:.4f}, {y1 / 1000:.4f}) um differ by more than {step} nm")
    return None


def rows_of(units: list[Gate]) -> list[list[Gate]]:
    """Units in rows of overlapping height, bottom row first, each from left to right."""
    rows = []
    for unit in sorted(units, key=lambda unit: unit.bottom):
        if rows and unit.bottom < max(member.top for member in rows[-1]):
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.x) for row in rows]


def check_group(group: Group, units: list[Gate], rings: list[Ring],
                rows: list[list[Gate]] | None = None) -> GroupResult:
    """One group's units against the floorplan; rows, when given, are the group's diffusions."""
    result = GroupResult(group.name, units, rings)
    fail = result.failures.append
    for unit in units:
        unit.role = role(unit, group)
    if rows is None:
        rows = rows_of(units)
    else:
        rows = [sorted(row, key=lambda unit: unit.x) for row in sorted(rows, key=lambda row: min(unit.bottom for unit in row))]
    result.rows = rows

    # names in the placement's order: rows from the first drawn (top) down, each from the left
    counters = {}
    units = [unit for row in reversed(rows) for unit in row]
    result.units = units
    for unit in units:
        letter = unit.role or "?"
        counters[letter] = counters.get(letter, 0) + 1
        unit.name = f"{letter}{counters[letter]}"

    for unit in units:
        if not unit.role:
            expected = "neither a device nor a dummy" if group.dummies else "no device (the group has no dummies)"
            fail(f"group {group.name}: unit at {unit.where()}: nets (gate {unit.gate}, diffusions "
                 f"{' and '.join(sorted(unit.diffusions))}) fit {expected}")
        if unit.device and unit.device != group.device:
            fail(f"group {group.name}: {unit.name} at {unit.where()} is drawn as {unit.device}, "
                 f"where the group is {group.device}")

    for letter, spec in group.devices.items():
        found = sum(1 for unit in units if unit.role == letter)
        if found != spec["count"]:
            fail(f"group {group.name}: device {letter} has {found} units drawn, the floorplan lists {spec['count']}")

    # every unit, dummies included, against the size most of them have
    sizes = {}
    for unit in units:
        sizes.setdefault((unit.width, unit.length, unit.vertical), []).append(unit)
    # most units, and on a tie the larger size, so the listing order never decides
    common = max(sizes, key=lambda size: (len(sizes[size]), size))
    for unit in units:
        if (unit.width, unit.length, unit.vertical) != common:
            fail(f"group {group.name}: equal units: {unit.name} at {unit.where()} is drawn {unit.size()}, "
                 f"where the group's units are {sizes[common][0].size()}")

    if len(rows) != len(group.sequence):
        fail(f"group {group.name}: drawn in {len(rows)} rows, the floorplan has {len(group.sequence)}")
    # a group drawn without dummies ends in its own units, whose nets were judged above
    if group.dummies:
        for row in rows:
            for side, unit in (("left", row[0]), ("right", row[-1])):
                if unit.role != DUMMY:
                    fail(f"group {group.name}: the row at y = {row[0].bottom / 1000:g} um has no dummy at its {side} "
                         f"end ({unit.name} at {unit.where()})")

    letters = list(group.devices)
    if len(letters) == 2:
        first = [unit for unit in units if unit.role == letters[0]]
        second = [unit for unit in units if unit.role == letters[1]]
        if first and second:
            message = centroid_failure(group.name, first, second, (letters[0], letters[1]))
            if message:
                fail(message)

    message = ring_failure("group", group.name, group.rings, rings)
    if message:
        fail(message)
    return result


def chains(start: str, segments: list[Segment]) -> list[list[Segment]]:
    """Segments in series from the net 'start', each chain followed through unlabelled nets.

    A chain stops at a labelled net, or at an unlabelled one that meets no other segment or
    more than one.
    """
    found = []
    for first in [segment for segment in segments if start in segment.nets]:
        chain, net = [first], first.nets[1] if first.nets[0] == start else first.nets[0]
        while net.startswith("unlabelled net"):
            onward = [segment for segment in segments if net in segment.nets and segment not in chain]
            if len(onward) != 1:
                break
            chain.append(onward[0])
            net = onward[0].nets[1] if onward[0].nets[0] == net else onward[0].nets[0]
        found.append(chain)
    return found


def closest_chain(candidates: list[list[Segment]], count: int) -> list[Segment]:
    """Of several chains between the same two nets, the one nearest the floorplan's count, the shorter on a tie.

    Another chain between those nets is then in series with no resistor, which fails the cell.
    """
    return min(candidates, key=lambda chain: (abs(len(chain) - count), len(chain)))


def chain_end(start: str, chain: list[Segment]) -> str:
    net = start
    for segment in chain:
        net = segment.nets[1] if segment.nets[0] == net else segment.nets[0]
    return net


def check_resistor(resistor: Resistor, chain: list[Segment], rings: list[Ring]) -> GroupResult:
    result = GroupResult(resistor.name, rings=rings, segments=chain, ends=resistor.ends)
    fail = result.failures.append
    if len(chain) != resistor.segments:
        fail(f"resistor {resistor.name}: {len(chain)} segments drawn in series from {resistor.ends[0]} to "
             f"{resistor.ends[1]}, the floorplan lists {resistor.segments}")
    width = round(RESISTORS[resistor.device].width_um * 1000)
    for index, segment in enumerate(chain, start=1):
        if (segment.width, segment.length) != (width, resistor.length_nm):
            fail(f"resistor {resistor.name}: segment {index} at {segment.where()} is drawn W = "
                 f"{segment.width / 1000:g} um, L = {segment.length / 1000:g} um, the floorplan's is W = "
                 f"{width / 1000:g} um, L = {resistor.length_nm / 1000:g} um")
    message = ring_failure("resistor", resistor.name, resistor.rings, rings)
    if message:
        fail(message)
    return result


def ring_failure(what: str, name: str, specs: list[dict], rings: list[Ring]) -> str | None:
    """A message when the closed rings drawn around a group or resistor, inside out, are not the floorplan's."""
    def describe(listed):
        return ", ".join(f"{kind} ({net})" for kind, net in listed) or "none"

    wanted = [(spec["kind"], spec["net"]) for spec in specs]
    found = [(ring.kind, ring.net) for ring in rings]
    if found == wanted:
        return None
    return (f"{what} {name}: closed guard rings around the {what}, inside out: {describe(found)}; "
            f"the floorplan has {describe(wanted)}")


def rings_at(rings: list[Ring], x: int, y: int) -> list[Ring]:
    """The closed rings around a point, inside out."""
    around = [ring for ring in rings if ring.hole.contains(kdb.Point(x, y))]
    return sorted(around, key=lambda ring: ring.hole.area())


def resistor_chain(resistor: Resistor, segments: list[Segment], used: set) -> list[Segment] | GroupResult:
    """The resistor's segments in series, or its failed result when none join its two end nets."""
    candidates = [chain for chain in chains(resistor.ends[0], segments)
                  if chain_end(resistor.ends[0], chain) == resistor.ends[1]
                  and not any(id(segment) in used for segment in chain)]
    if candidates:
        return closest_chain(candidates, resistor.segments)
    reached = [f"{len(chain)} segment{'s' if len(chain) > 1 else ''} to {chain_end(resistor.ends[0], chain)}"
               for chain in chains(resistor.ends[0], segments)]
    return GroupResult(resistor.name, ends=resistor.ends, failures=[
        f"resistor {resistor.name}: no segments in series join {resistor.ends[0]} to {resistor.ends[1]} "
        f"in the GDS (from {resistor.ends[0]}: {'; '.join(reached) or 'no segment'})"])


def found_chains(floorplan: Floorplan, cell: Drawn, used: set, results: list[GroupResult]):
    """Each resistor with its chain of segments, which are then used; a resistor with none fails into results."""
    for resistor in floorplan.resistors:
        chain = resistor_chain(resistor, cell.segments, used)
        if isinstance(chain, GroupResult):
            results.append(chain)
            continue
        used |= {id(segment) for segment in chain}
        yield resistor, chain


def stray_segments(cell: Drawn, used: set, whole: GroupResult):
    stray = [segment for segment in cell.segments if id(segment) not in used]
    if stray:
        more = f" and {len(stray) - 1} more" if len(stray) > 1 else ""
        whole.failures.append(f"resistor segment at {stray[0].where()}{more} in series with no resistor of the "
                              "floorplan")


def cell_failures(floorplan: Floorplan, cell: Drawn) -> list[str]:
    """Wells and rails: every pfet in an n-well, every nfet out of one, every ring on its rail."""
    failures = []
    for gate in cell.gates:
        if gate.device == "?":
            failures.append(f"gate at {gate.where()} has no single implant (psdm or nsdm)")
        elif gate.device.startswith("p") and not gate.in_well:
            failures.append(f"pfet gate at {gate.where()} lies outside every n-well")
        elif gate.device.startswith("n") and gate.in_well:
            failures.append(f"nfet gate at {gate.where()} lies in an n-well")
    for ring in cell.rings:
        if ring.kind == "?":
            failures.append(f"ring with its hole at {ring.where()} has no single tap implant (psdm or nsdm)")
            continue
        if ring.kind == "n" and not ring.in_well:
            failures.append(f"n ring with its hole at {ring.where()} is not inside an n-well")
        if ring.kind == "p" and ring.partly_in_well:
            failures.append(f"p ring with its hole at {ring.where()} lies partly in an n-well")
        rail = floorplan.rail(ring.kind)
        if ring.net != rail:
            failures.append(f"{ring.kind} ring with its hole at {ring.where()} is on {ring.net}, where every "
                            f"{ring.kind} ring must be on {rail}")
    return failures


def check_cell(floorplan: Floorplan, gds: str | Path) -> list[GroupResult]:
    """Every group and resistor of the floorplan against what the GDS holds.

    The first result, named "(cell)", holds the failures that belong to no group: wells, ring
    rails, and gates or segments in no ring or in a ring of no group (in a cell drawn in
    regions, rows that fit no group).
    """
    layout, top = read_layout(gds, floorplan.cell)
    cell = drawn(layout, top, floorplan.kit)
    if not cell.gates and not cell.segments:
        raise CheckError(f"{gds}: cell {floorplan.cell} holds no gate and no resistor segment, so nothing "
                         "can be checked")
    if floorplan.groups and not cell.gates:
        raise CheckError(f"{gds}: cell {floorplan.cell} holds no gate, where the floorplan has "
                         f"{len(floorplan.groups)} transistor groups")
    whole = GroupResult("(cell)", failures=cell_failures(floorplan, cell))
    if floorplan.regions is not None:
        return [whole] + check_regions(floorplan, cell, whole)

    # gates and segments by the innermost closed ring around them
    def enclosing(x: int, y: int) -> list[Ring]:
        return rings_at(cell.rings, x, y)

    def key(item) -> int | None:
        around = enclosing(item.x, item.y)
        return id(around[0]) if around else None

    clusters, held = {}, {}
    for gate in cell.gates:
        clusters.setdefault(key(gate), []).append(gate)
    for segment in cell.segments:
        held.setdefault(key(segment), []).append(segment)

    def rings_around(items: list, others: list) -> list[Ring]:
        return [ring for ring in enclosing(items[0].x, items[0].y)
                if all(ring.hole.contains(kdb.Point(item.x, item.y)) for item in items)
                and not any(ring.hole.contains(kdb.Point(item.x, item.y)) for item in others)]

    results = []
    taken, used_gates = {}, set()
    for group in floorplan.groups:
        # units of the group's own devices decide, and dummies, which many groups share, only break ties
        best, fits = None, (0, 0)
        for place, gates in clusters.items():
            roles = [role(gate, group) for gate in gates]
            count = (sum(1 for found in roles if found and found != DUMMY), sum(1 for found in roles if found))
            if count > fits:
                best, fits = place, count
        if fits[1] == 0:
            results.append(GroupResult(group.name, failures=[
                f"group {group.name}: the GDS holds no unit whose nets fit the group"]))
            continue
        if best is None:
            units = [gate for gate in clusters[None] if role(gate, group)]
            used_gates |= {id(gate) for gate in units}
            result = check_group(group, units, [])
            result.failures.insert(0, f"group {group.name}: no closed guard ring lies around its units")
            results.append(result)
            continue
        if best in taken:
            results.append(GroupResult(group.name, failures=[
                f"group {group.name}: its units share a ring with {taken[best]}"]))
            continue
        taken[best] = f"group {group.name}"
        units = clusters[best]
        others = [gate for place, gates in clusters.items() if place != best for gate in gates]
        others += [segment for segments in held.values() for segment in segments]
        results.append(check_group(group, units, rings_around(units, others)))

    used_segments = set()
    for resistor, chain in found_chains(floorplan, cell, used_segments, results):
        places = {key(segment) for segment in chain}
        if len(places) != 1:
            result = check_resistor(resistor, chain, [])
            result.failures.insert(0, f"resistor {resistor.name}: its segments lie in {len(places)} different rings")
            results.append(result)
            continue
        place = places.pop()
        if place is not None and place in taken:
            result = check_resistor(resistor, chain, [])
            result.failures.insert(0, f"resistor {resistor.name}: its segments share a ring with {taken[place]}")
            results.append(result)
            continue
        if place is not None:
            taken[place] = f"resistor {resistor.name}"
        others = [gate for gates in clusters.values() for gate in gates]
        others += [segment for segment in cell.segments if segment not in chain]
        rings = rings_around(chain, others) if place is not None else []
        results.append(check_resistor(resistor, chain, rings))

    # what no group or resistor took
    for gate in clusters.get(None, []):
        if id(gate) not in used_gates:
            whole.failures.append(f"gate at {gate.where()} lies in no ring")
    stray_segments(cell, used_segments, whole)
    for place, gates in clusters.items():
        if place is not None and place not in taken:
            whole.failures.append(f"units at {gates[0].where()} and {len(gates) - 1} more lie in a ring of no "
                                  "floorplan group")
    return [whole] + results


def fit(gates: list[Gate], group: Group) -> tuple[int, int]:
    """Gates of a row that fit the group's own devices, then those that fit its dummies."""
    roles = [role(gate, group) for gate in gates]
    return sum(1 for found in roles if found and found != DUMMY), sum(1 for found in roles if found == DUMMY)


def signature(group: Group) -> tuple:
    return (group.device, group.source, group.bulk, group.dummies, group.dummy, group.width_nm, group.length_nm,
            tuple((spec["gate"], spec["drain"]) for spec in group.devices.values()),
            tuple((ring["kind"], ring["net"]) for ring in group.rings))


def pooled(groups: list[Group]) -> list[Group]:
    """The groups, with every set of one-device groups on the same nets and sizes joined into one.

    The pool is named after its members, holds the sum of their units and all their rows.
    """
    sets = {}
    for group in groups:
        key = signature(group) if len(group.devices) == 1 else id(group)
        sets.setdefault(key, []).append(group)
    result = []
    for members in sets.values():
        if len(members) == 1:
            result.append(members[0])
            continue
        first = members[0]
        letter, spec = next(iter(first.devices.items()))
        total = sum(member.devices[next(iter(member.devices))]["count"] for member in members)
        result.append(Group(
            name=", ".join(member.name for member in members), device=first.device, width_nm=first.width_nm,
            length_nm=first.length_nm, source=first.source, bulk=first.bulk, dummy=first.dummy,
            devices={letter: dict(spec, count=total)},
            sequence=[row for member in members for row in member.sequence], rings=first.rings,
            dummies=first.dummies))
    return result


def check_regions(floorplan: Floorplan, cell: Drawn, whole: GroupResult) -> list[GroupResult]:
    """Groups and resistors of a cell drawn in regions, where one closed ring holds many groups.

    Each diffusion row in a ring goes to the group whose devices fit most of its gates, and a
    group's rings are every closed ring around all its units, so groups share rings freely.
    """
    def place(item) -> Ring | None:
        around = rings_at(cell.rings, item.x, item.y)
        return around[0] if around else None

    def describe(ring: Ring | None) -> str:
        return f"inside the {ring.kind} ring ({ring.net}) with its hole at {ring.where()}" if ring else "in no ring"

    def held(items: list) -> list[Ring]:
        return [ring for ring in rings_at(cell.rings, items[0].x, items[0].y)
                if all(ring.hole.contains(kdb.Point(item.x, item.y)) for item in items)]

    # gates split by their innermost ring, then by the diffusion they sit on
    rows, innermost = {}, {}
    for gate in cell.gates:
        ring = place(gate)
        rows.setdefault((id(ring), gate.row), []).append(gate)
        innermost[(id(ring), gate.row)] = ring
    for gates in rows.values():
        gates.sort(key=lambda gate: (gate.x, gate.y))

    # one n ring for all the pfet groups, and one outer p ring around everything
    pfets = any(DEVICES[group.device].polarity == "p" for group in floorplan.groups)
    n_rings = [ring for ring in cell.rings if ring.kind == "n"]
    if len(n_rings) != (1 if pfets else 0):
        whole.failures.append(f"the cell holds {len(n_rings)} closed n rings, where a cell drawn in regions has "
                              f"{'one around all its pfet groups' if pfets else 'none, having no pfet group'}")
    outer = [ring for ring in cell.rings if ring.kind == "p" and not any(
        other is not ring and other.hole.contains(ring.hole.p1) for other in cell.rings)]
    if len(outer) != 1:
        whole.failures.append(f"the cell holds {len(outer)} outer p rings, where a cell drawn in regions has one "
                              "around everything")

    # groups of one device on the same nets cannot be told apart in the GDS, and as they have no
    # centroid to prove they are checked together, as one pool of their units and rows
    groups = pooled(floorplan.groups)

    # each row to the group that fits most of its gates; dummies, which many groups share, only break
    # ties, and a row that two groups fit alike goes to neither rather than to the one listed first
    owned = {group.name: [] for group in groups}
    for where, gates in sorted(rows.items(), key=lambda item: (-item[1][0].y, item[1][0].x)):
        ring = innermost[where]
        scores = {group.name: fit(gates, group) for group in groups}
        best = max(scores.values(), default=(0, 0))
        if best == (0, 0):
            if ring is None:
                whole.failures.extend(f"gate at {gate.where()} lies in no ring" for gate in gates)
            else:
                whole.failures.append(f"row of {len(gates)} gates from {gates[0].where()} {describe(ring)} fits no "
                                      "group of the floorplan")
            continue
        winners = [name for name, score in scores.items() if score == best]
        if len(winners) > 1:
            whole.failures.append(f"row of {len(gates)} gates from {gates[0].where()} fits groups "
                                  f"{' and '.join(winners)} alike")
            continue
        owned[winners[0]].append((ring, gates))

    results = []
    for group in groups:
        if not owned[group.name]:
            results.append(GroupResult(group.name, failures=[
                f"group {group.name}: the GDS holds no unit whose nets fit the group"]))
            continue
        group_rows = [gates for _, gates in owned[group.name]]
        units = [gate for gates in group_rows for gate in gates]
        places = []
        for ring, _ in owned[group.name]:
            if all(ring is not other for other in places):
                places.append(ring)
        result = check_group(group, units, held(units), group_rows)
        if len(places) > 1:
            result.failures.insert(0, f"group {group.name}: its rows lie in {len(places)} places, "
                                      f"{' and '.join(describe(ring) for ring in places)}")
        elif places[0] is None:
            result.failures.insert(0, f"group {group.name}: no closed guard ring lies around its units")
        results.append(result)

    used_segments = set()
    for resistor, chain in found_chains(floorplan, cell, used_segments, results):
        segment_places = {id(place(segment)) for segment in chain}
        result = check_resistor(resistor, chain, held(chain))
        if len(segment_places) != 1:
            result.failures.insert(0, f"resistor {resistor.name}: its segments lie in {len(segment_places)} "
                                      "different rings")
        results.append(result)
    stray_segments(cell, used_segments, whole)
    return results


def report(cell: str, results: list[GroupResult]) -> tuple[list[str], bool]:
    """One line a group or resistor, then one a failure; true when nothing failed."""
    lines = []
    for result in results:
        state = "FAIL" if result.failures else "pass"
        rings = ", ".join(f"{ring.kind} ({ring.net})" for ring in result.rings) or "no ring"
        if result.units:
            letters = sorted({unit.role for unit in result.units if unit.role and unit.role != DUMMY})
            centres = "; ".join(
                "{} at ({:.3f}, {:.3f}) um".format(letter, *(value / 1000 for value in centroid(
                    [unit for unit in result.units if unit.role == letter]))) for letter in letters)
            rows = len(result.rows or rows_of(result.units))
            lines.append(f"{state}  {cell} group {result.group}: {len(result.units)} units in "
                         f"{rows} row{'s' if rows > 1 else ''}, {centres}; rings {rings}")
        elif result.segments:
            sizes = sorted({(segment.width, segment.length) for segment in result.segments})
            drawn_sizes = ", ".join(f"W = {width / 1000:g} um, L = {length / 1000:g} um" for width, length in sizes)
            lines.append(f"{state}  {cell} resistor {result.group}: {len(result.segments)} segments in series from "
                         f"{result.ends[0]} to {result.ends[1]}, {drawn_sizes}; rings {rings}")
        lines.extend(f"FAIL  {cell} {failure}" for failure in result.failures)
    return lines, bool(results) and not any(result.failures for result in results)
