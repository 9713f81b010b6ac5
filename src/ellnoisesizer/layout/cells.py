"""Cells built from a floorplan: placement, devices, rings, routing and pins."""

import json
from dataclasses import asdict
from pathlib import Path

import klayout.db as kdb

from ..kit import RESISTORS
from . import rules as R
from .placement import Floorplan, Resistor, load_floorplan
from .canvas import Canvas, LayoutError, Mirrored, box, centred
from .connectivity import check_drawn
from .mos import GATE_CONTACT_OFFSET, gate_contact, mos_row, strip_drop
from .resistor import HEAD, HEAD_MET1, MARKER_WIDTH, PSDM_ENCLOSE_MARKER, head_centres, resistor_array
from .rings import RING_WIDTH, guard_ring
from .router import Net, Pin, RouteError, check_connected, route
from .vias import LI_PAD_HEIGHT, MET1_PAD, MET3_PAD, via_stack

# a wire is as wide as a via's met1 pad across it, so pads and runs merge
WIRE = R.VIA + 2 * R.MET1_ENCLOSE_VIA
VIA_REACH = R.VIA // 2 + R.MET1_ENCLOSE_VIA_END
TRACKS_SIDE = 1
# chosen with room to spare over the 270 nm tap spacing to a neighbouring group's ring
RING_GAP = 400
NWELL_GAP = R.NWELL_ENCLOSE_NTAP + R.NWELL_PTAP_SPACE
# the pin of a ring net is a patch this wide on the ring's lower side
RING_PIN_WIDTH = 1000
MAX_EXPANSIONS = 400_000
# track rows from the first row's strip pads down to the second row's
SECOND_ROW_PADS = 2
# resistor segments stand two tracks apart, above the 0.83 um that poly.9 asks for
SEGMENT_TRACKS = 2


def um(value: float) -> int:
    return int(round(value * 1000))


def footprint(layer: str, x: int, y: int) -> kdb.Box:
    """Largest metal that a wire or via pad can put on a node."""
    if layer == "met1":
        return centred(x, y, 2 * VIA_REACH, WIRE)
    return centred(x, y, WIRE, 2 * VIA_REACH)


class Grid:
    def __init__(self, x0: int, y0: int, pitch: int, nx: int, ny: int):
        self.x0, self.y0, self.pitch, self.nx, self.ny = x0, y0, pitch, nx, ny

    def x(self, ix: int) -> int:
        return self.x0 + ix * self.pitch

    def y(self, iy: int) -> int:
        return self.y0 + iy * self.pitch


def block_nodes(grid: Grid, fixed: dict[str, list[tuple[str, kdb.Box]]]) -> dict:
    """Owner of every node that a drawn shape touches or comes within spacing of.

    A node whose footprint overlaps a shape belongs to that shape's net. A node that only
    comes within spacing of a shape, or near shapes of two nets, is closed to every net,
    because a wire there would leave a gap narrower than the spacing rule.
    """
    if grid.pitch < 1:
        raise LayoutError(f"track pitch {grid.pitch} nm is not positive")
    blocked = {}
    space = {"met1": R.MET1_SPACE, "met2": R.MET2_SPACE}
    for layer in ("met1", "met2"):
        # the footprint is one box moved onto each node, so its reach is read once at the origin
        area = footprint(layer, 0, 0)
        halo = area.enlarged(space[layer], space[layer])
        touching, near = {}, {}
        for net, shape in fixed.get(layer, []):
            if shape.empty():
                continue
            for reach, seen in ((area, touching), (halo, near)):
                columns = node_span(shape.left, shape.right, grid.x0, grid.pitch, grid.nx, reach.left, reach.right)
                rows = node_span(shape.bottom, shape.top, grid.y0, grid.pitch, grid.ny, reach.bottom, reach.top)
                for ix in columns:
                    for iy in rows:
                        seen.setdefault((ix, iy), set()).add(net)

        # same key order as a scan over ix, then iy
        for ix, iy in sorted(near):
            nets = touching.get((ix, iy), set())
            blocked[(layer, ix, iy)] = next(iter(nets)) if len(nets) == 1 and near[(ix, iy)] == nets else None
    return blocked


def node_span(low: int, high: int, origin: int, pitch: int, count: int, start: int, stop: int) -> range:
    """Nodes on one axis whose box [node + start, node + stop] overlaps the span low to high.

    The overlap is klayout's strict one, so a box that only touches the span is left out.
    """
    first = max(0, (low - stop - origin) // pitch + 1)
    last = min(count - 1, (high - start - origin - 1) // pitch)
    return range(first, last + 1)


def draw_wires(canvas: Canvas, grid: Grid, wires):
    for wire in wires:
        (ix0, iy0), (ix1, iy1) = wire.start, wire.end
        x0, y0, x1, y1 = grid.x(ix0), grid.y(iy0), grid.x(ix1), grid.y(iy1)
        if wire.layer == "via":
            via_stack(canvas, x0, y0, "met1", "met2")
        elif wire.layer == "met1":
            canvas.add("met1.drawing", box(min(x0, x1) - VIA_REACH, y0 - WIRE // 2, max(x0, x1) + VIA_REACH, y0 + WIRE // 2))
        else:
            canvas.add("met2.drawing", box(x0 - WIRE // 2, min(y0, y1) - VIA_REACH, x0 + WIRE // 2, max(y0, y1) + VIA_REACH))


def ring_gap(kind: str) -> int:
    """Clearance outside a ring: an n ring's well and its spacing to p tap, or a plain gap."""
    return NWELL_GAP if kind == "n" else RING_GAP


def ring_thickness(specs: list[dict]) -> int:
    """Distance from a group's routing area to the outside of its last ring, gap included."""
    return sum(RING_WIDTH + ring_gap(spec["kind"]) for spec in specs)


def draw_group(canvas: Canvas, group, pitch: int, column: int, base_row: int = 0):
    """One matched group with its rings; strips start on track 'column'.

    The first row has its strip pads on track row 'base_row' and its gate contacts above. A second
    row is the first drawn through a mirror, with its pads two track rows lower, because
    the li1 pads of one track apart would break the li1 spacing. The free track between
    the two pad rows is left to the router.
    """
    length = um(group.length_um)
    width = max(unit.width_nm for unit in group.units)
    fixed = []
    pins = {}
    rows = []

    pad_y = base_row * pitch
    rows_up = -(-(LI_PAD_HEIGHT // 2 + R.POLY_ENDCAP + width + GATE_CONTACT_OFFSET) // pitch)
    contact_row = base_row + rows_up
    y0 = contact_row * pitch - width - GATE_CONTACT_OFFSET
    x0 = column * pitch
    for row_index, row in enumerate(group.sequence):
        target = canvas if row_index == 0 else Mirrored(canvas, pad_y - SECOND_ROW_PADS * pitch // 2)
        flip = (lambda y: y) if row_index == 0 else target.y
        units = [unit for unit in group.units if unit.row == row_index]
        gate_nets = [unit.gate for unit in units]
        devices = mos_row(target, group.device, [unit.width_nm for unit in units], length, x0, y0,
                          gate_nets, group.strips[row_index], row, pitch)
        rows.append(devices)

        # strips drop on li1 to a pad row beside the gates' far side
        for strip in devices.strips:
            strip_drop(target, strip, y0 + width // 2, pad_y)
            fixed.append(("met1", strip.net, centred(strip.x, flip(pad_y), MET1_PAD, MET1_PAD)))
            pins.setdefault(strip.net, []).append(Pin("met1", strip.x // pitch, flip(pad_y) // pitch))

        # one gate contact per gate, on the track nearest its centre
        for gate in devices.gates:
            x = round((gate.x0 + gate.x1) / 2 / pitch) * pitch
            gate_contact(target, gate, x)
            gate.contact_y = flip(gate.contact_y)
            fixed.append(("met1", gate.net, centred(x, gate.contact_y, MET1_PAD, MET1_PAD)))
            pins.setdefault(gate.net, []).append(Pin("met1", x // pitch, gate.contact_y // pitch))

    # guard rings, inner first; an n ring lies in its own well
    # the pads' li1 and the gate contacts need more room from the ring than a wire does
    margin = WIRE // 2 + R.MET1_SPACE
    pad_margin = R.snap_up(max(margin, LI_PAD_HEIGHT // 2 + R.LI_SPACE, R.LICON // 2 + R.POLY_LICON_PSDM_SPACE + R.IMPLANT_ENCLOSE_DIFF))
    bottom = pad_y - pad_margin if len(rows) == 1 else pad_y - (rows_up + SECOND_ROW_PADS) * pitch - pad_margin
    current = box(x0 - TRACKS_SIDE * pitch - margin, bottom,
                  rows[0].strips[-1].x + TRACKS_SIDE * pitch + margin, contact_row * pitch + pad_margin)
    rings = []
    for spec in group.rings:
        ring = guard_ring(canvas, spec["kind"], spec["net"], current, RING_WIDTH)
        rings.append(ring)
        fixed.extend(("met1", ring.net, side) for side in ring.sides)
        if spec["kind"] == "n":
            canvas.add("nwell.drawing", ring.outer.enlarged(R.NWELL_ENCLOSE_NTAP, R.NWELL_ENCLOSE_NTAP))
        current = ring.outer.enlarged(ring_gap(spec["kind"]), ring_gap(spec["kind"]))
    return rows, rings, fixed, pins, current


def draw_resistor(canvas: Canvas, resistor: Resistor, pitch: int, column: int, base_row: int = 0):
    """One resistor's segments in series inside its ring; segment centres stand on tracks."""
    length = resistor.length_nm
    y0 = base_row * pitch + HEAD
    width = round(RESISTORS[resistor.device].width_um * 1000)
    array = resistor_array(canvas, width, length, resistor.segments, column * pitch, y0, SEGMENT_TRACKS * pitch)
    nets = resistor.nets()
    fixed, pins = [], {}
    for segment in array.segments:
        bottom, top = head_centres(segment)
        entering, leaving = (bottom, top) if segment.index % 2 == 0 else (top, bottom)
        for y, net in ((entering, nets[segment.index]), (leaving, nets[segment.index + 1])):
            fixed.append(("met1", net, centred(segment.x, y, *HEAD_MET1)))
    for index, link in enumerate(array.links):
        fixed.append(("met1", nets[index + 1], link))
    for (x, y), net in zip(array.ends, resistor.ends):
        pins.setdefault(net, []).append(Pin("met1", x // pitch, round(y / pitch)))

    margin = TRACKS_SIDE * pitch + WIRE // 2 + R.MET1_SPACE
    current = array.outline.enlarged(margin, margin)
    rings = []
    for spec in resistor.rings:
        ring = guard_ring(canvas, spec["kind"], spec["net"], current, RING_WIDTH)
        rings.append(ring)
        fixed.extend(("met1", ring.net, side) for side in ring.sides)
        current = ring.outer.enlarged(ring_gap(spec["kind"]), ring_gap(spec["kind"]))
    return array, rings, fixed, pins, current


def draw_block(canvas: Canvas, block, pitch: int, column: int, base_row: int = 0):
    if isinstance(block, Resistor):
        return draw_resistor(canvas, block, pitch, column, base_row)
    return draw_group(canvas, block, pitch, column, base_row)


def build(floorplan: Floorplan):
    """Draw a floorplan's cell and return the canvas and its placement record.

    Groups stand side by side in one or two tiers, each in its own rings, and share one track
    grid. A channel for the nets between groups runs above a single tier or between two. The
    signal ports are pinned on met2 in the grid's top row, over the outer ring of a lone group
    or above the rings of several.
    """
    canvas = Canvas(floorplan.cell, floorplan.kit)
    pitch = um(floorplan.track_pitch_um)
    if pitch % R.GRID:
        raise LayoutError(f"track pitch {pitch} nm is off the {R.GRID} nm grid")

    # a channel of one track for each signal net that joins groups; ring nets join through
    # the gaps between the rings
    blocks = floorplan.groups + floorplan.resistors
    ring_nets = {ring["net"] for block in blocks for ring in block.rings}
    groups_of = {}
    for group in floorplan.groups:
        for unit in group.units:
            for net in (unit.gate, unit.drain, unit.source):
                groups_of.setdefault(net, set()).add(group.name)
    for resistor in floorplan.resistors:
        for net in resistor.ends:
            groups_of.setdefault(net, set()).add(resistor.name)
    channel = sum(1 for net, groups in groups_of.items() if len(groups) > 1 and net not in ring_nets)

    fixed, pins, placed, all_rings = [], {}, [], []
    outer = None
    for tier in sorted({block.tier for block in blocks}):
        members = [block for block in blocks if block.tier == tier]
        base_row = 0
        if outer is not None:
            # the upper tier's lowest ring clears the channel above the lower tier
            drop = min(draw_block(Canvas("scratch", floorplan.kit), block, pitch, 0)[4].bottom for block in members)
            base_row = -(-(outer.top + channel * pitch - drop) // pitch)
        right = None
        for block in members:
            reach = TRACKS_SIDE * pitch + WIRE // 2 + R.MET1_SPACE + ring_thickness(block.rings)
            if isinstance(block, Resistor):
                # the marker and implant stand out from the first segment's centre
                reach += MARKER_WIDTH // 2 + PSDM_ENCLOSE_MARKER
            column = -(-((right if right is not None else 0) + reach) // pitch)
            drawn, rings, block_fixed, block_pins, extent = draw_block(canvas, block, pitch, column, base_row)
            placed.append((block, drawn))
            all_rings.extend(rings)
            fixed.extend(block_fixed)
            for net, net_pins in block_pins.items():
                pins.setdefault(net, []).extend(net_pins)
            right = extent.right
            outer = extent if outer is None else outer + extent

    # track grid over the whole cell, with a row above the rings for the signal pins
    first_column = -(-outer.left // pitch)
    first_row = -(-outer.bottom // pitch)
    last_column = outer.right // pitch
    if len(blocks) == 1:
        # one group needs no track above its rings: the signal pins sit on met2 over the outer ring
        top_row = round((all_rings[-1].outer.top - RING_WIDTH // 2) / pitch)
    elif len({block.tier for block in blocks}) == 1:
        top_row = -(-outer.top // pitch) + channel
    else:
        top_row = -(-outer.top // pitch)
    grid = Grid(first_column * pitch, first_row * pitch, pitch, last_column - first_column + 1, top_row - first_row + 1)
    blocked = block_nodes(grid, {layer: [(net, shape) for kind, net, shape in fixed if kind == layer]
                                 for layer in ("met1", "met2")})

    def node(pin: Pin) -> Pin:
        return Pin(pin.layer, pin.ix - first_column, pin.iy - first_row)

    def ring_pin(ring) -> Pin:
        for ix in range(grid.nx):
            for iy in range(grid.ny):
                if blocked.get(("met1", ix, iy)) != ring.net:
                    continue
                area = footprint("met1", grid.x(ix), grid.y(iy))
                if not (kdb.Region(area) & ring.metal).is_empty():
                    return Pin("met1", ix, iy)
        raise LayoutError(f"{ring.net}: no track lies on its ring")

    signal_ports = [port for port in floorplan.ports if port not in ring_nets]
    port_pins = {}
    for index, port in enumerate(signal_ports):
        ix = grid.nx // 2 + (index - len(signal_ports) // 2) * 4
        port_pins[port] = Pin("met2", ix, grid.ny - 1)

    nets = []
    for net in floorplan.route_order:
        net_pins = [ring_pin(ring) for ring in all_rings if ring.net == net]
        net_pins += [node(pin) for pin in pins.get(net, [])]
        if net in port_pins:
            net_pins.append(port_pins[net])
        nets.append(Net(net, net_pins))
    for net in sorted(set(pins) | ring_nets):
        count = len(pins.get(net, [])) + sum(1 for ring in all_rings if ring.net == net) + (net in port_pins)
        if net not in floorplan.route_order and count > 1:
            raise LayoutError(f"{net}: the net has several pins but is not in route_order")
    for net in nets:
        for pin in net.pins:
            owner = blocked.get((pin.layer, pin.ix, pin.iy), "free")
            if owner not in ("free", net.name):
                raise LayoutError(f"{net.name}: pin {pin} sits on a node held by {owner!r}")

    wires = route(grid.nx, grid.ny, nets, blocked, MAX_EXPANSIONS)
    for net in nets:
        owned = [key for key, owner in blocked.items() if owner == net.name]
        if not check_connected(net, wires[net.name], owned):
            raise LayoutError(f"{net.name}: routed wires do not join every pin")
        draw_wires(canvas, grid, wires[net.name])

    check_drawn(canvas, {net.name: [(pin.layer, grid.x(pin.ix), grid.y(pin.iy)) for pin in net.pins]
                         for net in nets})

    # pins and labels
    for port, pin in port_pins.items():
        x, y = grid.x(pin.ix), grid.y(pin.iy)
        pad = centred(x, y, WIRE, 2 * VIA_REACH)
        canvas.add("met2.drawing", pad)
        if floorplan.pin_layer == "met3":
            via_stack(canvas, x, y, "met2", "met3")
            canvas.label("met3", port, centred(x, y, MET3_PAD, MET3_PAD))
        else:
            canvas.label("met2", port, pad)
    # inner nets are named by a text alone, which makes no port
    for net, net_pins in sorted(pins.items()):
        if net not in port_pins and net not in ring_nets:
            pin = net_pins[0]
            canvas.cell.shapes(canvas.index(f"{pin.layer}.label")).insert(kdb.Text(net, pin.ix * pitch, pin.iy * pitch))
    labelled = set()
    for ring in all_rings:
        if ring.net not in labelled:
            x = ring.outer.center().x
            canvas.label("met1", ring.net, box(x - RING_PIN_WIDTH // 2, ring.outer.bottom, x + RING_PIN_WIDTH // 2, ring.inner.bottom))
            labelled.add(ring.net)

    extent = canvas.bounding_box()
    boundary = box(R.snap_down(extent.left), R.snap_down(extent.bottom), R.snap_up(extent.right), R.snap_up(extent.top))
    canvas.add("prBoundary.boundary", boundary)

    units, segments = [], []
    for group, rows in placed:
        if isinstance(group, Resistor):
            nets = group.nets()
            segments.extend({"name": group.instance(segment.index), "resistor": group.name,
                             "device": group.device, "x_um": segment.x / 1000,
                             "bottom_um": segment.bottom / 1000, "top_um": segment.top / 1000,
                             "nets": nets[segment.index:segment.index + 2]} for segment in rows.segments)
            continue
        gates = [(gate, row.diffusion) for row in rows for gate in row.gates]
        for unit, (gate, diffusion) in zip(group.units, gates):
            units.append(dict(asdict(unit), group=group.name, x_um=(gate.x0 + gate.x1) / 2000,
                              y_um=(diffusion.bottom + diffusion.top) / 2000,
                              width_um=unit.width_nm / 1000, length_um=unit.length_nm / 1000))
    record = {
        "cell": floorplan.cell,
        "kit": floorplan.kit,
        "width_um": boundary.width() / 1000,
        "height_um": boundary.height() / 1000,
        "area_um2": round(boundary.width() * boundary.height() * 1e-6, 3),
        "groups": [{"name": group.name, "device": group.device, "sequence": group.sequence, "strips": group.strips}
                   for group, _ in placed if not isinstance(group, Resistor)],
        "units": units,
        "segments": segments,
        "routing": {"pitch_um": pitch / 1000, "columns": grid.nx, "rows": grid.ny,
                    "wires": sum(len(w) for w in wires.values())},
    }
    return canvas, record


def write_cell(floorplan_path: str | Path, gds_path: str | Path, placement_path: str | Path):
    """Draw a cell; the GDS and its placement record appear together or not at all."""
    gds_path, placement_path = Path(gds_path), Path(placement_path)
    for path in (gds_path, placement_path):
        path.unlink(missing_ok=True)
    floorplan = load_floorplan(floorplan_path)
    try:
        canvas, record = build(floorplan)
    except (LayoutError, RouteError) as error:
        raise type(error)(" ".join(f"{floorplan_path}: {error}".split())) from None
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    partial_gds = gds_path.with_name(gds_path.name + ".partial")
    partial_record = placement_path.with_name(placement_path.name + ".partial")
    try:
        canvas.write(partial_gds)
        partial_record.write_text(json.dumps(record, indent=1) + "\n")
        partial_gds.replace(gds_path)
        partial_record.replace(placement_path)
    finally:
        for path in (partial_gds, partial_record):
            path.unlink(missing_ok=True)
    return record
