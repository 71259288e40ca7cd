"""Writes the matched demo groups to build/gds/CELL.gds: each a common-centroid array with its dummies in a ptap ring, routed and labelled."""

import argparse
import math
import time
from pathlib import Path

import klayout.db as kdb

from himpl import tech
from himpl.devices import add_text
from himpl.devices.mos_hv import nmos_hv
from himpl.devices.npn13g2 import npn13g2
from himpl.devices.rppd import rppd
from himpl.place import place, quad_pattern
from himpl.ring import guard_ring
from himpl.route import strap, via_stack

RULE = tech.RULES

# The ring's pSD keeps pSD.b from the group's pSD and EXTB.c from its EXTBlock; its Activ keeps TGO.b from ThickGateOx.
CLEARANCE = round(max(RULE["pSD.b"], RULE["EXTB.c"], RULE["TGO.b"]) + RULE["pSD.c1"], 6)

QUAD_K = 4
QUAD_NX = 2
QUAD_MEMBERS = {"A": "Q1", "B": "Q2", "C": "Q3", "D": "Q4"}
QUAD_NETS = {"Q1": ("OUTP", "LOP", "EP"), "Q2": ("OUTN", "LON", "EP"), "Q3": ("OUTP", "LON", "EN"), "Q4": ("OUTN", "LOP", "EN")}
# Metal4 tracks over each column, by offset from the unit's centre; the same in every column, so the halves mirror.
QUAD_TRACKS = {-2.8: "OUTP", -1.4: "EP", 0.0: "BASE", 1.4: "EN", 2.8: "OUTN"}
QUAD_TRACK_WIDTH = 1.0
# Buses by side and band: the two nets of a band lie one over the other, on Metal5 and Metal3, so that each
# net's wiring is the mirror image of its partner's, with the same cuts (Via3 and Via4 are alike).
QUAD_BUSES = {"OUTP": (tech.METAL5, "top", 0), "OUTN": (tech.METAL3, "top", 0),
              "LOP": (tech.METAL5, "top", 1), "LON": (tech.METAL3, "top", 1),
              "EP": (tech.METAL5, "bottom", 0), "EN": (tech.METAL3, "bottom", 0)}
QUAD_BUS_WIDTH = 1.5
BUS_SPACE = 0.4

RPPD_W = 6.0
RPPD_L = 2.04
RPPD_WIRE = 2.0

MIRROR_W = 7.5
MIRROR_L = 0.5
MIRROR_FINGERS = 2
MIRROR_PATTERN = "ABRRBA"
MIRROR_BUSES = {"REF": 5.5, "OUTA": 3.5, "OUTB": 1.5}
MIRROR_BUS_WIDTH = 1.0


def group_quad(kit=tech.KIT):
    layout = tech.new_layout(kit)
    top = layout.create_cell("group_quad")
    array = place(layout, quad_pattern(QUAD_K), lambda layout, name: npn13g2(layout, QUAD_NX, name=name), "group_quad_array")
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
        nets = QUAD_NETS[QUAD_MEMBERS[unit.member]]
        for net, box in zip(nets, (collector, base, emitter)):
            wide = kdb.DBox(centre - reach_x, box.bottom, centre + reach_x, box.top)
            _wire(top, tech.METAL3, wide)
            pads.setdefault(unit.column, []).append((net, wide))

    # Metal4 tracks down each column to buses above and below the array
    active_top = max(unit.origin.y for unit in array.units) + step_y / 2
    active_bottom = min(unit.origin.y for unit in array.units) - step_y / 2
    buses = {}
    for net, (layer, side, band) in QUAD_BUSES.items():
        if side == "top":
            low = active_top + BUS_SPACE + band * (QUAD_BUS_WIDTH + BUS_SPACE)
        else:
            low = active_bottom - (band + 1) * (QUAD_BUS_WIDTH + BUS_SPACE)
        buses[net] = (layer, round(low, 6), round(low + QUAD_BUS_WIDTH, 6))
    reach = {net: [] for net in buses}
    half = QUAD_TRACK_WIDTH / 2
    for column, column_pads in sorted(pads.items()):
        centre = column * step_x + array.units[0].device.cell.dbbox().center().x
        for offset, role in QUAD_TRACKS.items():
            x = round(centre + offset, 6)
            track = [(net, box) for net, box in column_pads if net == role or (role == "BASE" and net.startswith("LO"))]
            nets = {net for net, _ in track}
            if len(nets) != 1:
                raise RuntimeError(f"column {column}: track {role} meets nets {sorted(nets)}")
            net = nets.pop()
            layer, low, high = buses[net]
            ends = [box.bottom for _, box in track] + [box.top for _, box in track] + [low, high]
            _wire(top, tech.METAL4, kdb.DBox(x - half, min(ends), x + half, max(ends)))
            for _, box in track:
                via_stack(top, kdb.DBox(x - half, box.bottom, x + half, box.top), 2, 3)
            level = tech.METALS.index(layer)
            via_stack(top, kdb.DBox(x - half, low, x + half, high), min(level, 3), max(level, 3))
            reach[net].append(x)
    for net, (layer, low, high) in buses.items():
        _wire(top, layer, kdb.DBox(min(reach[net]) - half, low, max(reach[net]) + half, high))
        add_text(top, layer.label, net, array.centroid.x, (low + high) / 2)

    # dummies: collector, base and emitter joined on Metal2 and taken to the ring
    for site in array.dummies:
        collector, base, emitter = _npn_pads(array, site)
        via_stack(top, collector, 0, 1)
        via_stack(top, base, 0, 1)
        plate = kdb.DBox(emitter.left, base.bottom, emitter.right, collector.top)
        _wire(top, tech.METAL2, plate)
        _to_ring(top, ring, plate, site, array)

    _label_ring(top, ring)
    return layout, array


def group_rppd_pair(kit=tech.KIT):
    layout = tech.new_layout(kit)
    top = layout.create_cell("group_rppd_pair")
    array = place(layout, "ABBA", lambda layout, name: rppd(layout, RPPD_W, RPPD_L, name=name), "group_rppd_pair_array")
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    ring = guard_ring(top, array.outline, CLEARANCE)
    step = array.pitch[0]

    # ports: a Metal2 strap from each P head out under the ring
    port_y = ring.outer.bottom - 2 * RPPD_WIRE
    ports = {("A", 1): "AP", ("B", 2): "BP", ("B", 3): "BM", ("A", 4): "AM"}
    middles = {}
    for unit in sorted(array.units, key=lambda unit: unit.column):
        _, plus = array.terminal(unit, "P")
        _, minus = array.terminal(unit, "M")
        # Metal2 pads on neighbouring heads keep Mn.e
        inset = _snap_up(max(0.0, RULE["Mn.e"] - (step - plus.width())) / 2)
        for head in (plus, minus):
            via_stack(top, kdb.DBox(head.left + inset, head.bottom, head.right - inset, head.top), 0, 1)
        x = plus.center().x
        strap(top, tech.METAL2, [(x, plus.center().y), (x, port_y)], RPPD_WIRE)
        add_text(top, tech.METAL2.label, ports[(unit.member, unit.column)], x, port_y)
        middles.setdefault(unit.member, []).append((x, minus.center().y))

    # series joints of equal length: B rises one pitch higher to make up its shorter span
    rise = ring.outer.top + 2 * RPPD_WIRE
    spans = {member: max(x for x, _ in heads) - min(x for x, _ in heads) for member, heads in middles.items()}
    for member, heads in middles.items():
        (left, head_y), (right, _) = sorted(heads)
        y = rise + (max(spans.values()) - spans[member]) / 2
        for x in (left, right):
            strap(top, tech.METAL2, [(x, head_y), (x, y)], RPPD_WIRE)
            half = RPPD_WIRE / 2
            via_stack(top, kdb.DBox(x - half, y - half, x + half, y + half), 1, 2)
        strap(top, tech.METAL3, [(left, y), (right, y)], RPPD_WIRE)

    # dummies: both heads to the ring on Metal1
    for site in array.dummies:
        for name, edge in (("P", ring.inner.bottom), ("M", ring.inner.top)):
            _, head = array.terminal(site, name)
            x = head.center().x
            _wire(top, tech.METAL1, kdb.DBox(x - RPPD_WIRE, min(head.bottom, edge), x + RPPD_WIRE, max(head.top, edge)))

    _label_ring(top, ring)
    return layout, array


def group_mirror(kit=tech.KIT):
    layout = tech.new_layout(kit)
    top = layout.create_cell("group_mirror")
    array = place(layout, MIRROR_PATTERN, lambda layout, name: nmos_hv(layout, MIRROR_W, MIRROR_L, MIRROR_FINGERS, name=name),
                  "group_mirror_array")
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    ring = guard_ring(top, array.outline, CLEARANCE)
    sites = sorted(array.units + array.dummies, key=lambda site: site.column)

    # sources: one plate on Metal1 and Metal2 into the ring's lower side
    sources = [array.terminal(site, "S")[1] for site in sites]
    via_stack(top, kdb.DBox(sources[0].left, ring.outer.bottom, sources[-1].right, sources[0].top), 0, 1)

    # gates and drains: pads above their straps, Metal2 risers down to Metal3 buses over the row
    reach = {net: [] for net in MIRROR_BUSES}
    for unit in array.units:
        _, gate = array.terminal(unit, "G")
        _, drain = array.terminal(unit, "D")
        pad_top = gate.bottom + _via_pad()
        gate_pad = kdb.DBox(gate.left, gate.bottom, gate.left + _narrow(), pad_top)
        middle = drain.center().x
        drain_pad = kdb.DBox(_snap(middle - _via_pad() / 2), drain.bottom, _snap(middle + _via_pad() / 2), pad_top)
        drain_net = {"R": "REF", "A": "OUTA", "B": "OUTB"}[unit.member]
        for pad, net in ((gate_pad, "REF"), (drain_pad, drain_net)):
            via_stack(top, pad, 0, 1)
            low = MIRROR_BUSES[net]
            _wire(top, tech.METAL2, kdb.DBox(pad.left, low, pad.right, pad.top))
            via_stack(top, kdb.DBox(pad.left, low, pad.right, low + MIRROR_BUS_WIDTH), 1, 2)
            reach[net] += [pad.left, pad.right]
    for net, low in MIRROR_BUSES.items():
        _wire(top, tech.METAL3, kdb.DBox(min(reach[net]), low, max(reach[net]), low + MIRROR_BUS_WIDTH))
        add_text(top, tech.METAL3.label, net, array.centroid.x, low + MIRROR_BUS_WIDTH / 2)

    # dummies: gate and drain to the ring's upper side on Metal1
    for site in array.dummies:
        _, gate = array.terminal(site, "G")
        _, drain = array.terminal(site, "D")
        _wire(top, tech.METAL1, kdb.DBox(gate.left, gate.bottom, drain.right, ring.inner.top))

    _label_ring(top, ring)
    return layout, array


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
    _wire(cell, tech.METAL2, plate + landing)
    via_stack(cell, landing, 0, 1)


def _wire(cell, layer, box):
    """A straight strap that covers box exactly, along its longer side."""
    if box.width() >= box.height():
        half = box.height() / 2
        strap(cell, layer, [(box.left + half, box.center().y), (box.right - half, box.center().y)], box.height())
    else:
        half = box.width() / 2
        strap(cell, layer, [(box.center().x, box.bottom + half), (box.center().x, box.top - half)], box.width())


def _label_ring(cell, ring):
    layer, box = ring.terminals["VSS"]
    add_text(cell, layer.label, "VSS", box.center().x, box.center().y)


def _narrow():
    """A Metal2 riser as wide as Mn.e's width limit, so that Mn.b sets its space."""
    return tech.WIDE_LINE["Mn.e"]


def _via_pad():
    return round(RULE["V1.a"] + 2 * RULE["V1.c1"], 6)


def _snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)


def _snap_up(value):
    return round(math.ceil(round(value / tech.GRID, 6)) * tech.GRID, 6)


BUILDERS = {"group_quad": group_quad, "group_rppd_pair": group_rppd_pair, "group_mirror": group_mirror}
CELLS = {name: (lambda kit=tech.KIT, build=build: build(kit)[0]) for name, build in BUILDERS.items()}

# schematic instance names of each member, by pattern letter, and the size keys of a dummy
MEMBERS = {
    "group_quad": {letter: [f"XQ{member[1]}_{unit}" for unit in range(1, QUAD_K + 1)] for letter, member in QUAD_MEMBERS.items()},
    "group_rppd_pair": {"A": ["XRA1", "XRA2"], "B": ["XRB1", "XRB2"]},
    "group_mirror": {"R": ["XMR1", "XMR2"], "A": ["XMA1", "XMA2"], "B": ["XMB1", "XMB2"]},
}
MEMBER_NAMES = {"group_quad": QUAD_MEMBERS}


def matching_description(name, kit=tech.KIT):
    """The matching description of a group, from its placement: members by instance name, every dummy site."""
    _, array = BUILDERS[name](kit)
    names = MEMBER_NAMES.get(name, {})
    members = ", ".join(f"{names.get(letter, letter)} = [{', '.join(repr(instance).replace(chr(39), chr(34)) for instance in instances)}]"
                        for letter, instances in MEMBERS[name].items())
    kind = {"npn13G2": "npn13G2", "rppd": "rppd", "sg13_hv_nmos": "sg13_hv_nmos"}[array.model]
    sizes = {"npn13G2": lambda parameters: f"Nx = {parameters['Nx']}",
             "rppd": lambda parameters: f"w = {parameters['w']:g}, l = {parameters['l']:g}",
             "sg13_hv_nmos": lambda parameters: f"w = {parameters['w'] * parameters['ng']:g}, l = {parameters['l']:g}, ng = {parameters['ng']}"}
    lines = [f"# generated by cells/groups.py --matching from the placement of {name}; do not edit",
             f'schematic = "{name}.spice"', "", "[[group]]", f'name = "{name.removeprefix("group_")}"', f"members = {{ {members} }}",
             "dummies = ["]
    for site in array.dummies:
        centre = site.origin + site.device.cell.dbbox().center()
        lines.append(f"  {{ at = [{centre.x:.3f}, {centre.y:.3f}], kind = \"{kind}\", {sizes[array.model](site.device.parameters)} }},")
    lines.append("]")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", type=Path)
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--matching", type=Path, help="write each group's matching description into this folder instead")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args()
    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the groups are {', '.join(CELLS)}")
    if arguments.matching:
        for name in arguments.cells:
            (arguments.matching / f"{name}.matching.toml").write_text(matching_description(name, arguments.kit))
            print(f"wrote {arguments.matching / name}.matching.toml")
        return
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        start = time.perf_counter()
        try:
            layout = CELLS[name](arguments.kit)
        except ValueError as error:
            parser.error(f"{name}: {error}")
        seconds = time.perf_counter() - start
        layout.write(str(arguments.out / f"{name}.gds"))
        print(f"wrote {arguments.out / name}.gds, generated in {seconds:.3f} s")


if __name__ == "__main__":
    main()
