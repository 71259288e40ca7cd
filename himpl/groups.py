import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .devices.mos_hv import nmos_hv
from .devices.npn13g2 import npn13g2
from .devices.rppd import rppd
from .place import DummySite, Unit, pitch, place
from .ring import guard_ring
from .route import strap, via_stack

RULE = tech.RULES

# The ring's pSD keeps pSD.b from the group's pSD and EXTB.c from its EXTBlock; its Activ keeps TGO.b from ThickGateOx.
CLEARANCE = round(max(RULE["pSD.b"], RULE["EXTB.c"], RULE["TGO.b"]) + RULE["pSD.c1"], 6)

TRACK_WIDTH = 1.0
BUS_WIDTH = 1.5
BUS_SPACE = 0.4
RPPD_WIRE = 2.0
MIRROR_BUS_WIDTH = 1.0


@dataclass
class Group:
    """A matched group drawn into cell: its array, its ring, and each net's wire as a layer and a box, in µm."""

    cell: kdb.Cell
    array: object
    ring: object
    ports: dict = field(default_factory=dict)


def npn_array(top, pattern, nx, nets, tracks, buses, name, track_width=TRACK_WIDTH, bus_width=BUS_WIDTH):
    """A common-centroid npn13G2 array in a ptap ring, each unit's collector, base and emitter taken to a bus.

    nets maps each pattern letter to its (collector, base, emitter) nets. Metal3 pads as wide as each site join a
    unit's terminals to Metal4 tracks over its column; tracks maps an offset from the column's centre to the nets that
    the track may carry. buses maps a net to its bus (layer, "top" or "bottom", band), above or below the units, with
    an optional fourth entry for its width; a band is as wide as its widest bus. Dummies have collector, base and
    emitter joined to the ring on Metal2.
    """
    layout = top.layout()
    array = place(layout, pattern, lambda layout, unit: npn13g2(layout, nx, name=unit), f"{name}_array")
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    ring = guard_ring(top, array.outline, CLEARANCE)
    step_x, step_y = array.pitch

    # collector, base and emitter pads on Metal3, each as wide as its site
    pads = {}
    reach_x = (step_x - RULE["Mn.e"] - 2 * tech.GRID) / 2
    for unit in array.units:
        collector, base, emitter = _npn_pads(array, unit)
        via_stack(top, collector, 0, 2)
        via_stack(top, base, 0, 2)
        via_stack(top, emitter, 1, 2)
        centre = collector.center().x
        for net, box in zip(nets[unit.member], (collector, base, emitter)):
            wide = kdb.DBox(centre - reach_x, box.bottom, centre + reach_x, box.top)
            wire(top, tech.METAL3, wide)
            pads.setdefault(unit.column, []).append((net, wide))

    # Metal4 tracks down each column to buses above and below the array
    active_top = max(unit.origin.y for unit in array.units) + step_y / 2
    active_bottom = min(unit.origin.y for unit in array.units) - step_y / 2
    widths = {net: entry[3] if len(entry) > 3 else bus_width for net, entry in buses.items()}
    bands = {}
    for net, (layer, side, band, *_) in buses.items():
        bands[side, band] = max(bands.get((side, band), 0.0), widths[net])
    levels = {}
    for net, (layer, side, band, *_) in buses.items():
        below = sum(bands.get((side, inner), 0.0) + BUS_SPACE for inner in range(band))
        if side == "top":
            low = active_top + BUS_SPACE + below
        else:
            low = active_bottom - below - BUS_SPACE - widths[net]
        levels[net] = (layer, round(low, 6), round(low + widths[net], 6))
    reach = {net: [] for net in levels}
    half = track_width / 2
    for column, column_pads in sorted(pads.items()):
        centre = column * step_x + array.units[0].device.cell.dbbox().center().x
        for offset, carried in tracks.items():
            x = round(centre + offset, 6)
            track = [(net, box) for net, box in column_pads if net in carried]
            if not track:
                continue
            found = {net for net, _ in track}
            if len(found) != 1:
                raise RuntimeError(f"column {column}: the track at {offset:+g} µm meets nets {sorted(found)}")
            net = found.pop()
            layer, low, high = levels[net]
            ends = [box.bottom for _, box in track] + [box.top for _, box in track] + [low, high]
            wire(top, tech.METAL4, kdb.DBox(x - half, min(ends), x + half, max(ends)))
            for _, box in track:
                via_stack(top, kdb.DBox(x - half, box.bottom, x + half, box.top), 2, 3)
            level = tech.METALS.index(layer)
            via_stack(top, kdb.DBox(x - half, low, x + half, high), min(level, 3), max(level, 3))
            reach[net].append(x)
    ports = {}
    for net, (layer, low, high) in levels.items():
        box = kdb.DBox(min(reach[net]) - half, low, max(reach[net]) + half, high)
        wire(top, layer, box)
        ports[net] = (layer, box)

    # dummies: collector, base and emitter joined on Metal2 and taken to the ring
    for site in array.dummies:
        collector, base, emitter = _npn_pads(array, site)
        via_stack(top, collector, 0, 1)
        via_stack(top, base, 0, 1)
        plate = kdb.DBox(emitter.left, base.bottom, emitter.right, collector.top)
        wire(top, tech.METAL2, plate)
        _to_ring(top, ring, plate, site, array)

    ports["VSS"] = ring.terminals["VSS"]
    return Group(top, array, ring, ports)


def rppd_pair(top, w, l, name, ports=("AP", "BP", "BM", "AM"), middles=None):
    """Two resistors of two series halves each, in an ABBA row with end dummies in a ptap ring.

    Each half's P head runs down on a Metal2 strap under the ring, to the port named in ports (left to right);
    each resistor's M heads are joined on Metal3 over the ring by wires of equal length. middles names the joints.
    Dummies have both heads on the ring.
    """
    layout = top.layout()
    array = place(layout, "ABBA", lambda layout, unit: rppd(layout, w, l, name=unit), f"{name}_array")
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    ring = guard_ring(top, array.outline, CLEARANCE)
    step = array.pitch[0]
    group = Group(top, array, ring)

    # ports: a Metal2 strap from each P head out under the ring
    port_y = ring.outer.bottom - 2 * RPPD_WIRE
    heads = {}
    for unit, port in zip(sorted(array.units, key=lambda unit: unit.column), ports):
        _, plus = array.terminal(unit, "P")
        _, minus = array.terminal(unit, "M")
        # Metal2 pads on neighbouring heads keep Mn.e
        inset = _snap_up(max(0.0, RULE["Mn.e"] - (step - plus.width())) / 2)
        for head in (plus, minus):
            via_stack(top, kdb.DBox(head.left + inset, head.bottom, head.right - inset, head.top), 0, 1)
        x = plus.center().x
        boxes = strap(top, tech.METAL2, [(x, plus.center().y), (x, port_y)], RPPD_WIRE)
        group.ports[port] = (tech.METAL2, boxes[0])
        heads.setdefault(unit.member, []).append((x, minus.center().y))

    # series joints of equal length: B rises one pitch higher to make up its shorter span
    rise = ring.outer.top + 2 * RPPD_WIRE
    spans = {member: max(x for x, _ in points) - min(x for x, _ in points) for member, points in heads.items()}
    for member, points in heads.items():
        (left, head_y), (right, _) = sorted(points)
        y = rise + (max(spans.values()) - spans[member]) / 2
        for x in (left, right):
            strap(top, tech.METAL2, [(x, head_y), (x, y)], RPPD_WIRE)
            half = RPPD_WIRE / 2
            via_stack(top, kdb.DBox(x - half, y - half, x + half, y + half), 1, 2)
        joint = strap(top, tech.METAL3, [(left, y), (right, y)], RPPD_WIRE)
        if middles:
            group.ports[middles[member]] = (tech.METAL3, joint[0])

    # dummies: both heads to the ring on Metal1
    for site in array.dummies:
        for head_name, edge in (("P", ring.inner.bottom), ("M", ring.inner.top)):
            _, head = array.terminal(site, head_name)
            x = head.center().x
            wire(top, tech.METAL1, kdb.DBox(x - RPPD_WIRE, min(head.bottom, edge), x + RPPD_WIRE, max(head.top, edge)))

    group.ports["VSS"] = ring.terminals["VSS"]
    return group


def mirror(top, pattern, w, l, fingers, ratio, buses, drains, name):
    """An sg13_hv_nmos mirror in one row of equal units, in a ptap ring; see mirror_row for the wiring."""
    layout = top.layout()
    array = place(layout, pattern, lambda layout, unit: nmos_hv(layout, w, l, fingers, name=unit), f"{name}_array", ratio=ratio)
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    return _wire_mirror(top, array, buses, drains)


def mirror_row(top, sites, name):
    """A row of sg13_hv_nmos units of one width and length but any finger count, left to right, in a ptap ring.

    sites is a list of (member, device); member None makes a dummy. Each step is the pitch of the device on its
    left, so a narrower reference can stand at the centre of a row of output units.
    """
    layout = top.layout()
    cell = layout.create_cell(f"{name}_array")
    units, dummies = [], []
    x = 0.0
    for column, (member, device) in enumerate(sites):
        origin = kdb.DPoint(x, 0.0)
        cell.insert(kdb.DCellInstArray(device.cell.cell_index(), kdb.DTrans(origin.x, origin.y)))
        if member:
            units.append(Unit(member, 0, column, origin, device))
        else:
            dummies.append(DummySite(0, column, origin, device))
        x = round(x + pitch(device)[0], 6)
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    return cell, units, dummies


def wire_mirror(top, cell, units, dummies, buses, drains):
    """Wiring of a mirror row: see _wire_mirror."""
    array = _Row(cell, units, dummies)
    return _wire_mirror(top, array, buses, drains)


@dataclass
class _Row:
    cell: kdb.Cell
    units: list
    dummies: list

    @property
    def outline(self):
        return self.cell.dbbox()

    @property
    def centroid(self):
        return self.outline.center()

    def terminal(self, site, name):
        layer, box = site.device.terminals[name]
        return layer, box.moved(kdb.DVector(site.origin.x, site.origin.y))


def _wire_mirror(top, array, buses, drains):
    """Sources on one Metal1 and Metal2 plate into the ring's lower side; gates and drains up on Metal2 risers to
    Metal3 buses over the row, buses mapping a net to the bottom of its bus and drains a member to its drain's net;
    the gate bus is the first. Dummies have gate and drain on the ring's upper side."""
    ring = guard_ring(top, array.outline, CLEARANCE)
    sites = sorted(array.units + array.dummies, key=lambda site: site.column)
    gate_net = next(iter(buses))

    # sources: one plate on Metal1 and Metal2 into the ring's lower side
    sources = [array.terminal(site, "S")[1] for site in sites]
    via_stack(top, kdb.DBox(sources[0].left, ring.outer.bottom, sources[-1].right, sources[0].top), 0, 1)

    # gates and drains: pads above their straps, Metal2 risers up to Metal3 buses over the row
    reach = {net: [] for net in buses}
    for unit in array.units:
        _, gate = array.terminal(unit, "G")
        _, drain = array.terminal(unit, "D")
        pad_top = gate.bottom + _via_pad()
        gate_pad = kdb.DBox(gate.left, gate.bottom, gate.left + _narrow(), pad_top)
        middle = drain.center().x
        drain_pad = kdb.DBox(_snap(middle - _via_pad() / 2), drain.bottom, _snap(middle + _via_pad() / 2), pad_top)
        for pad, net in ((gate_pad, gate_net), (drain_pad, drains[unit.member])):
            via_stack(top, pad, 0, 1)
            low = buses[net]
            wire(top, tech.METAL2, kdb.DBox(pad.left, low, pad.right, pad.top))
            via_stack(top, kdb.DBox(pad.left, low, pad.right, low + MIRROR_BUS_WIDTH), 1, 2)
            reach[net] += [pad.left, pad.right]
    ports = {}
    for net, low in buses.items():
        box = kdb.DBox(min(reach[net]), low, max(reach[net]), low + MIRROR_BUS_WIDTH)
        wire(top, tech.METAL3, box)
        ports[net] = (tech.METAL3, box)

    # dummies: gate and drain to the ring's upper side on Metal1
    for site in array.dummies:
        _, gate = array.terminal(site, "G")
        _, drain = array.terminal(site, "D")
        wire(top, tech.METAL1, kdb.DBox(gate.left, gate.bottom, drain.right, ring.inner.top))

    ports["VSS"] = ring.terminals["VSS"]
    return Group(top, array, ring, ports)


def wire(cell, layer, box):
    """A straight strap that covers box exactly, along its longer side."""
    if box.width() >= box.height():
        half = box.height() / 2
        strap(cell, layer, [(box.left + half, box.center().y), (box.right - half, box.center().y)], box.height())
    else:
        half = box.width() / 2
        strap(cell, layer, [(box.center().x, box.bottom + half), (box.center().x, box.top - half)], box.width())


def _npn_pads(array, site):
    """Collector, base and emitter pads of a unit: the collector and emitter bars, and a base pad grown down from its bar."""
    _, collector = array.terminal(site, "C")
    _, base = array.terminal(site, "B")
    _, emitter = array.terminal(site, "E")
    top = emitter.bottom - RULE["Mn.e"] - tech.GRID
    height = 2 * (RULE["V1.a"] + RULE["V1.c1"]) + RULE["V1.b"]
    return collector, kdb.DBox(base.left, round(top - height, 6), base.right, round(top, 6)), emitter


def _to_ring(cell, ring, plate, site, array):
    """A Metal2 strap from a dummy's plate to the nearest side of the ring, and a via stack onto the ring's Metal1."""
    last_row = max(dummy.row for dummy in array.dummies)
    last_column = max(dummy.column for dummy in array.dummies)
    if site.row == 0:
        landing = kdb.DBox(plate.left, ring.inner.top, plate.right, ring.outer.top)
    elif site.row == last_row:
        landing = kdb.DBox(plate.left, ring.outer.bottom, plate.right, ring.inner.bottom)
    elif site.column == 0:
        landing = kdb.DBox(ring.outer.left, plate.bottom, ring.inner.left, plate.top)
    elif site.column == last_column:
        landing = kdb.DBox(ring.inner.right, plate.bottom, ring.outer.right, plate.top)
    else:
        raise RuntimeError(f"dummy at row {site.row}, column {site.column} is not on the border")
    wire(cell, tech.METAL2, plate + landing)
    via_stack(cell, landing, 0, 1)


def _narrow():
    """A Metal2 riser as wide as Mn.e's width limit, so that Mn.b sets its space."""
    return tech.WIDE_LINE["Mn.e"]


def _via_pad():
    return round(RULE["V1.a"] + 2 * RULE["V1.c1"], 6)


def _snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)


def _snap_up(value):
    return round(math.ceil(round(value / tech.GRID, 6)) * tech.GRID, 6)
