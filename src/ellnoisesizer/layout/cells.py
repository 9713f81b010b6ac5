"""Cells built from a floorplan in four steps: place, draw, route, then label and record."""

import json
from dataclasses import asdict
from pathlib import Path

import klayout.db as kdb

from ..kit import RESISTORS
from . import packing
from . import rules as R
from .canvas import Canvas, LayoutError, box, centred
from .connectivity import check_drawn
from .mim import draw_capacitor, draw_lone_capacitor
from .mos import draw_group
from .placement import Capacitor, Floorplan, Resistor, load_floorplan
from .resistor import draw_resistor
from .rings import RING_WIDTH, draw_rings, ring_gap, tap_bar
from .router import Net, Pin, RouteError, check_connected, route
from .vias import MET3_PAD, via_stack
from .wiring import VIA_REACH, WIRE, Drawing, Grid, block_nodes, draw_wires, keep_off_edges

# the pin of a ring net is a patch this wide on the ring's lower side
RING_PIN_WIDTH = 1000
MAX_EXPANSIONS = 400_000
# builds of a region cell, each with one more channel track beside the rows of the net that failed
CHANNEL_TRIES = 12


def um(value: float) -> int:
    return int(round(value * 1000))


def draw_block(canvas: Canvas, block, pitch: int, column: int, base_row: int = 0, capacitor=None,
               alone: bool = False) -> Drawing:
    """A group, a capacitor on its own, or a resistor with the capacitor that stands over it, at its tracks.

    alone marks a capacitor whose met3 is the only met3 of its region (capacitor_alone).
    """
    if isinstance(block, Capacitor):
        return draw_lone_capacitor(canvas, block, pitch, column, base_row, alone)
    if not isinstance(block, Resistor):
        return draw_group(canvas, block, pitch, column, base_row)
    width = round(RESISTORS[block.device].width_um * 1000)
    drawing = draw_resistor(canvas, block, width, pitch, column, base_row)
    if capacitor is not None:
        plates = draw_capacitor(canvas, capacitor, drawing, pitch, alone)
        drawing.fixed += plates.fixed
        for net, pins in plates.pins.items():
            for pin in pins:
                drawing.pin(net, pin)
        drawing.area += plates.area
        drawing.keep_out += plates.keep_out
    return drawing


def capacitor_of(floorplan: Floorplan, block):
    """The capacitor over a resistor, which stands over its first part when it is split."""
    if not isinstance(block, Resistor) or getattr(block, "start", 0):
        return None
    return floorplan.capacitor_over(whole(block).name)


def capacitor_alone(floorplan: Floorplan, block) -> bool:
    """Whether a block's capacitor is the only met3 of its region, in a cell whose pins are on met2.

    Only a packed cell's regions are apart, so a capacitor in a cell of rows or tiers is never alone.
    """
    capacitor = block if isinstance(block, Capacitor) else capacitor_of(floorplan, block)
    if capacitor is None or floorplan.pin_layer != "met2" or floorplan.regions is None \
            or floorplan.regions.get("packer") != "grid":
        return False
    others = [other for other in floorplan.capacitors if other is not capacitor]
    return all(packing.polarity(other) != packing.polarity(capacitor) for other in others)


def whole(block):
    return getattr(block, "whole", None) or block


def blocks(floorplan: Floorplan) -> list:
    lone = [capacitor for capacitor in floorplan.capacitors if not capacitor.over]
    return floorplan.groups + [part for resistor in floorplan.resistors for part in resistor.sub_arrays()] + lone


def place(floorplan: Floorplan, pitch: int, channels: dict[int, int]) -> packing.Plan:
    """Each block's tracks, from the routing area it takes when drawn alone."""
    scratch = Canvas("scratch", floorplan.kit)
    items = [packing.Item(block, draw_block(scratch, block, pitch, 0, 0, capacitor_of(floorplan, block),
                                            capacitor_alone(floorplan, block)).area)
             for block in blocks(floorplan)]
    if floorplan.regions is None:
        return packing.tiers(floorplan, items, pitch)
    width = floorplan.regions["width"]
    return packing.regions(floorplan, items, pitch, channels, um(width) if width is not None else None)


def draw(canvas: Canvas, floorplan: Floorplan, plan: packing.Plan, pitch: int):
    """Blocks at their spots and the planned rings; the drawings in plan order and every ring."""
    drawings, rings, fixed = [], [], []
    for spot in plan.spots:
        block = spot.item.block
        drawing = draw_block(canvas, block, pitch, spot.column, spot.base_row, capacitor_of(floorplan, block),
                             capacitor_alone(floorplan, block))
        drawings.append((spot, drawing))
        fixed.extend(drawing.fixed)
    for ring_plan in plan.rings:
        drawn, sides, _ = draw_rings(canvas, ring_plan.specs, ring_plan.inner)
        rings.extend(drawn)
        fixed.extend(sides)
    # a bar is routed to its rail like a ring
    bars = []
    for bar in plan.bars:
        bars.append(tap_bar(canvas, bar.kind, bar.net, bar.area))
        fixed.append(("met1", bar.net, bar.area))
    return drawings, rings, bars, fixed


def grid_over(plan: packing.Plan, rings, drawings, pitch: int) -> Grid:
    """One track grid over the whole cell, its top row carrying the signal pins."""
    outer = kdb.Box()
    for spot, _ in drawings:
        outer += spot.area
    for ring in rings:
        outer += ring.outer.enlarged(ring_gap(ring.kind), ring_gap(ring.kind))
    first_column, first_row, last_column = -(-outer.left // pitch), -(-outer.bottom // pitch), outer.right // pitch
    if plan.top_row is None:
        # the signal pins sit on met2 over the outer ring
        top_row = round((rings[-1].outer.top - RING_WIDTH // 2) / pitch)
    else:
        top_row = plan.top_row
    return Grid(first_column * pitch, first_row * pitch, pitch, last_column - first_column + 1, top_row - first_row + 1)


def port_pins(floorplan: Floorplan, grid: Grid, rings) -> dict[str, Pin]:
    """The signal ports on the grid's top row, four tracks apart about its middle."""
    ring_nets = {ring.net for ring in rings}
    signal_ports = [port for port in floorplan.ports if port not in ring_nets]
    return {port: Pin("met2", grid.nx // 2 + (index - len(signal_ports) // 2) * 4, grid.ny - 1)
            for index, port in enumerate(signal_ports)}


def port_stubs(canvas: Canvas, grid: Grid, ports: dict[str, Pin], drawings) -> list:
    """met2 from each port pin down to the track above the highest block, drawn before routing.

    In a region cell the rings leave the pins a single way down, which an earlier net's met2 would
    otherwise take.
    """
    top = max(spot.area.top for spot, _ in drawings)
    low = -(-(top - grid.y0) // grid.pitch)
    fixed = []
    for port, pin in ports.items():
        x = grid.x(pin.ix)
        stub = box(x - WIRE // 2, grid.y(low) - VIA_REACH, x + WIRE // 2, grid.y(pin.iy) + VIA_REACH)
        canvas.add("met2.drawing", stub)
        fixed.append(("met2", port, stub))
    return fixed


def nets_to_route(floorplan: Floorplan, grid: Grid, blocked: dict, drawings, rings, port_pins: dict):
    """Every net of route_order with its pins on the grid."""
    pitch = grid.pitch
    first_column, first_row = grid.x0 // pitch, grid.y0 // pitch
    pins = {}
    for _, drawing in drawings:
        for net, net_pins in drawing.pins.items():
            pins.setdefault(net, []).extend(Pin(pin.layer, pin.ix - first_column, pin.iy - first_row)
                                            for pin in net_pins)
    ring_nets = {ring.net for ring in rings}

    def ring_pin(ring) -> Pin:
        for ix in range(grid.nx):
            for iy in range(grid.ny):
                if blocked.get(("met1", ix, iy)) != ring.net:
                    continue
                # the node's centre on the metal, where the drawn wiring is probed
                centre = kdb.Box(grid.x(ix) - 1, grid.y(iy) - 1, grid.x(ix) + 1, grid.y(iy) + 1)
                if not (kdb.Region(centre) & ring.metal).is_empty():
                    return Pin("met1", ix, iy)
        raise LayoutError(f"{ring.net}: no track lies on its ring")

    # the parts of a split resistor are joined first, on nets that no floorplan may name
    joins = [net for resistor in floorplan.resistors for net in resistor.inner_nets() if net in pins]
    nets = [Net(net, pins[net]) for net in joins]
    for net in floorplan.route_order:
        net_pins = [ring_pin(ring) for ring in rings if ring.net == net]
        net_pins += pins.get(net, [])
        if net in port_pins:
            net_pins.append(port_pins[net])
        nets.append(Net(net, net_pins))
    for net in sorted(set(pins) | ring_nets):
        count = len(pins.get(net, [])) + sum(1 for ring in rings if ring.net == net) + (net in port_pins)
        if net not in floorplan.route_order and net not in joins and count > 1:
            raise LayoutError(f"{net}: the net has several pins but is not in route_order")
    for net in nets:
        for pin in net.pins:
            owner = blocked.get((pin.layer, pin.ix, pin.iy), "free")
            if owner not in ("free", net.name):
                raise LayoutError(f"{net.name}: pin {pin} sits on a node held by {owner!r}")
    return nets, pins


def widen(plan: packing.Plan, channels: dict[int, int], net: str, ports: dict):
    """One more track in the channels above and below every row that holds a pin of the net.

    A port's pin comes down into the channel above the last row.
    """
    for index, row in enumerate(plan.rows):
        if any(net in drawing_nets(spot.item.block) for spot in row):
            for channel in (index - 1, index):
                if channel >= 0:
                    channels[channel] = channels.get(channel, 1) + 1
    # blocks packed on the grid stand a number of tracks apart, which grows for every net that fails
    if plan.packer == "grid":
        channels["grid"] = channels.get("grid", packing.GRID_GAP) + 1
    if net in ports:
        last = len(plan.rows) - 1
        channels[last] = channels.get(last, 1) + 1


def drawing_nets(block) -> set[str]:
    if isinstance(block, (Resistor, Capacitor)):
        return set(block.ends)
    return {net for unit in block.units for net in (unit.gate, unit.drain, unit.source)}


def label(canvas: Canvas, floorplan: Floorplan, grid: Grid, port_pins: dict, pins: dict, rings):
    """Port pins on met2 or met3, a text on one pad of every inner net, and the ring nets on their rings."""
    pitch = grid.pitch
    ring_nets = {ring.net for ring in rings}
    for port, pin in port_pins.items():
        x, y = grid.x(pin.ix), grid.y(pin.iy)
        pad = centred(x, y, WIRE, 2 * VIA_REACH)
        canvas.add("met2.drawing", pad)
        if floorplan.pin_layer == "met3":
            via_stack(canvas, x, y, "met2", "met3")
            canvas.label("met3", port, centred(x, y, MET3_PAD, MET3_PAD))
        else:
            canvas.label("met2", port, pad)
    # inner nets are named by a text alone, which makes no port; a resistor's inner nets stay
    # unnamed, so that the layout check follows its segments through them
    inner = {net for resistor in floorplan.resistors for net in resistor.inner_nets()}
    for net, net_pins in sorted(pins.items()):
        if net not in port_pins and net not in ring_nets and net not in inner:
            pin = net_pins[0]
            canvas.cell.shapes(canvas.index(f"{pin.layer}.label")).insert(
                kdb.Text(net, grid.x(pin.ix), grid.y(pin.iy)))
    labelled = set()
    for ring in rings:
        if ring.net not in labelled:
            # the centre of an odd-width ring falls between grid points
            x = R.snap_down(ring.outer.center().x)
            canvas.label("met1", ring.net, box(x - RING_PIN_WIDTH // 2, ring.outer.bottom, x + RING_PIN_WIDTH // 2,
                                               ring.inner.bottom))
            labelled.add(ring.net)


def placement_record(floorplan: Floorplan, drawings, boundary: kdb.Box, grid: Grid, wires, plan) -> dict:
    units, segments, groups = [], [], []
    for spot, drawing in drawings:
        block = spot.item.block
        if isinstance(block, Capacitor):
            continue
        if isinstance(block, Resistor):
            nets = block.nets()
            segments.extend({"name": block.instance(segment.index), "resistor": whole(block).name,
                             "device": block.device, "x_um": segment.x / 1000,
                             "bottom_um": segment.bottom / 1000, "top_um": segment.top / 1000,
                             "nets": nets[segment.index:segment.index + 2]} for segment in drawing.parts.segments)
            continue
        groups.append({"name": block.name, "device": block.device, "sequence": block.sequence, "strips": block.strips})
        gates = [(gate, row.diffusion) for row in drawing.parts for gate in row.gates]
        for unit, (gate, diffusion) in zip(block.units, gates):
            units.append(dict(asdict(unit), group=block.name, x_um=(gate.x0 + gate.x1) / 2000,
                              y_um=(diffusion.bottom + diffusion.top) / 2000,
                              width_um=unit.width_nm / 1000, length_um=unit.length_nm / 1000))
    record = {
        "cell": floorplan.cell,
        "kit": floorplan.kit,
        "width_um": boundary.width() / 1000,
        "height_um": boundary.height() / 1000,
        "area_um2": round(boundary.width() * boundary.height() * 1e-6, 3),
        "groups": groups,
        "units": units,
        "segments": segments,
        "routing": {"pitch_um": grid.pitch / 1000, "columns": grid.nx, "rows": grid.ny,
                    "wires": sum(len(w) for w in wires.values())},
    }
    if floorplan.regions is not None:
        record["regions"] = {"width_um": plan.width / 1000,
                             "rows": [[spot.item.name for spot in row] for row in plan.rows]}
    return record


def build(floorplan: Floorplan):
    """Draw a floorplan's cell and return the canvas and its placement record.

    A cell without regions has its groups side by side in one or two tiers, each in its own
    rings, around one routing channel. A cell with regions packs its nfet groups and resistors
    in rows inside one p ring and its pfet groups in rows inside one n ring and well above them;
    when a net cannot be routed, the channels beside its rows get one more track and the cell
    is drawn again. The signal ports are pinned in the grid's top row.
    """
    pitch = um(floorplan.track_pitch_um)
    if pitch % R.GRID:
        raise LayoutError(f"track pitch {pitch} nm is off the {R.GRID} nm grid")

    channels = {}
    for attempt in range(CHANNEL_TRIES):
        canvas = Canvas(floorplan.cell, floorplan.kit)
        plan = place(floorplan, pitch, channels)
        drawings, rings, bars, fixed = draw(canvas, floorplan, plan, pitch)
        grid = grid_over(plan, rings, drawings, pitch)
        ports = port_pins(floorplan, grid, rings)
        if floorplan.regions is not None:
            fixed += port_stubs(canvas, grid, ports, drawings)
        blocked = block_nodes(grid, {layer: [(net, shape) for kind, net, shape in fixed if kind == layer]
                                     for layer in ("met1", "met2")})
        keep_off_edges(grid, blocked, [area for _, drawing in drawings for area in drawing.keep_out])
        nets, pins = nets_to_route(floorplan, grid, blocked, drawings, rings + bars, ports)
        try:
            wires = route(grid.nx, grid.ny, nets, blocked, MAX_EXPANSIONS)
        except RouteError as error:
            if floorplan.regions is None or attempt == CHANNEL_TRIES - 1:
                raise
            widen(plan, channels, str(error).split(":")[0], ports)
            continue
        break

    for net in nets:
        owned = [key for key, owner in blocked.items() if owner == net.name]
        if not check_connected(net, wires[net.name], owned):
            raise LayoutError(f"{net.name}: routed wires do not join every pin")
        draw_wires(canvas, grid, wires[net.name])
    check_drawn(canvas, {net.name: [(pin.layer, grid.x(pin.ix), grid.y(pin.iy)) for pin in net.pins]
                         for net in nets})

    label(canvas, floorplan, grid, ports, pins, rings)
    extent = canvas.bounding_box()
    boundary = box(R.snap_down(extent.left), R.snap_down(extent.bottom), R.snap_up(extent.right), R.snap_up(extent.top))
    canvas.add("prBoundary.boundary", boundary)
    return canvas, placement_record(floorplan, drawings, boundary, grid, wires, plan)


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
