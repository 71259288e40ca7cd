"""The project's own extracted netlist of a block: the kit's devices, its own wire resistance and a capacitance engine.

Devices and nets come from the kit's KLayout LVS deck, run flat with --no_simplify against the schematic, so that
every unit stays a device of its own and takes its schematic name from the cross-reference. The deck's net shapes
give each net's wire and via resistance (wires.py). Capacitance comes from klayout-pex where it is installed and
from the own area and fringe model (caps.py) where it is not; the netlist's header names the engine.
"""

import argparse
import re
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import cdl, tech
from ..check import lvs
from ..check.deck import DECK, CheckError, read_layout, run_deck
from . import caps, kpex, report, wires
from .stack import CONDUCTORS, CUTS

CONTACTS = {"Cont": "Metal1", "EmWind": "Metal1", "Vmim": "TopMetal1"}
LAYERS = {layer.name: layer for layer in
          [conductor.layer for conductor in CONDUCTORS] + [cut.layer for cut in CUTS] + [tech.CONT, tech.EMWIND, tech.VMIM]}
# terminal names in the deck's device classes, in the order of the kit's subcircuits
TERMINALS = {"npn13G2": ("C", "B", "E", "S"), "rppd": ("rppd_1", "rppd_2", "rppd_sub"),
             "cap_cmim": ("mim_top", "mim_btm"), "sg13_hv_nmos": ("D", "G", "S", "B"), "sg13_hv_pmos": ("D", "G", "S", "B")}
BULK_OF = {"npn13G2": "S", "rppd": "rppd_sub", "sg13_hv_nmos": "B", "sg13_hv_pmos": "B"}
EXCHANGEABLE = {"rppd": ("rppd_1", "rppd_2"), "sg13_hv_nmos": ("D", "S"), "sg13_hv_pmos": ("D", "S")}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
FINGER = "_finger"
SUBSTRATE = "VSUBS"
SHORT = 1e-3  # ohms; a wire resistor under this is drawn as a short
STAR = 6      # wires at most at a node that the netlist eliminates


class ExtractionError(Exception):
    """The block cannot be extracted."""


@dataclass
class Extraction:
    name: str
    ports: tuple
    devices: list                                   # (name, model, nodes, parameters)
    networks: dict = field(default_factory=dict)    # net -> (wires.Network, {network node: netlist node})
    capacitors: list = field(default_factory=list)  # (net, net or "0", farads)
    engine: str = ""
    islands: dict = field(default_factory=dict)     # net -> count of metal islands joined through the devices
    model: dict = field(default_factory=dict)       # net -> farads to substrate by the own model
    terminals: dict = field(default_factory=dict)   # (device, terminal) -> netlist node
    seconds: dict = field(default_factory=dict)


def extract(gds, schematic, folder, kpex_program=None):
    """The extraction of the top cell of gds, whose schematic is the SPICE netlist schematic."""
    gds, schematic, folder = Path(gds), Path(schematic), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise ExtractionError(f"{gds} does not exist")

    # devices and nets
    start = time.monotonic()
    try:
        spice = cdl.read(schematic.read_text(), str(schematic), calls=True)
        circuit = cdl.from_schematic(spice)
    except (OSError, cdl.NetlistError) as error:
        raise ExtractionError(f"cannot read the schematic {schematic}: {error}") from None
    spice_names = {converted.name: original.name for original, converted in zip(spice.devices, circuit.devices)}
    reference = deck_circuit(circuit)
    netlist = folder / "deck.cdl"
    netlist.write_text(cdl.text(reference, schematic))
    try:
        run = run_deck(gds, DECK, folder / "deck", f"--netlist={netlist.resolve()}", "--run_mode=flat", "--no_simplify")
        database = lvs.read_report(circuit.name, run.report)
        verdict = lvs.read_result(circuit.name, run, len(reference.devices), database)
    except CheckError as error:
        raise ExtractionError(str(error)) from None
    if not verdict.matched:
        raise ExtractionError(f"{gds} does not match {schematic} in the kit's LVS deck: {verdict.detail}")
    result = Extraction(circuit.name, circuit.ports, [])
    result.seconds["deck"] = time.monotonic() - start

    # wires
    start = time.monotonic()
    try:
        layout, drawing = read_layout(gds)
    except CheckError as error:
        raise ExtractionError(str(error)) from None
    layers = deck_layers(database, drawing)
    top = _top_circuit(database)
    names = _schematic_names(circuit)
    pair = next(database.xref().each_circuit_pair())
    net_name = {}
    for net_pair in database.xref().each_net_pair(pair):
        if net_pair.first() is not None and net_pair.second() is not None:
            net_name[net_pair.first().cluster_id] = names[net_pair.second().name.upper()]
    unnamed = [net.expanded_name() for net in top.each_net()
               if net.cluster_id not in net_name and _has_shapes(database, net, layers)]
    if unnamed:
        raise ExtractionError(f"the layout nets {', '.join(unnamed)} have no schematic net in the cross-reference")
    shapes = {net_name[net.cluster_id]: {name: database.shapes_of_net(net, region, True) for name, region in layers.items()}
              for net in top.each_net() if net.cluster_id in net_name}
    groups = _groups(database, top, circuit, spice_names, _region(drawing, tech.ACTIV), net_name)
    attachments, bulk = _terminals(database, top, net_name, shapes, _region(drawing, tech.GATPOLY), groups)
    labels = _labels(drawing, shapes)

    for net in sorted(shapes):
        points = attachments.get(net, []) + [(("label", text, index), layer, x, y)
                                             for index, (text, layer, x, y) in enumerate(labels.get(net, []))]
        try:
            wiring = {name: region for name, region in shapes[net].items() if name not in CONTACTS}
            network = wires.network(wiring, points, where=f"net {net}")
        except wires.WireError as error:
            raise ExtractionError(str(error)) from None
        naming, result.islands[net] = _name_nodes(net, network)
        result.networks[net] = (network, naming)
        for key, node in network.at.items():
            if key[0] != "label":
                result.terminals.setdefault(key[:2], naming[node])
    result.terminals.update(bulk)
    result.devices = _devices(circuit, spice_names, top, groups, result.terminals)
    result.seconds["wires"] = time.monotonic() - start

    # capacitance
    start = time.monotonic()
    conductors = {net: {name: region for name, region in each.items() if name in caps.COEFFICIENTS}
                  for net, each in shapes.items()}
    result.model = caps.ground_capacitance(conductors)
    if kpex_program and kpex.available(kpex_program):
        try:
            found = kpex.run(gds, netlist, folder / "kpex", kpex=kpex_program)
        except kpex.KpexError as error:
            raise ExtractionError(f"klayout-pex failed: {error}") from None
        substrate = {net for net in bulk.values()}
        if len(substrate) != 1:
            raise ExtractionError(f"the bulk terminals are on {len(substrate)} nets, so the substrate has no one net")
        result.capacitors = _kpex_capacitors(found, shapes, substrate.pop())
        result.engine = f"klayout-pex {kpex.VERSION} (2.5D, mode CC, cap_cmim black-boxed)"
    else:
        result.capacitors = [(net, "0", farads) for net, farads in sorted(result.model.items()) if farads > 0]
        result.engine = "the own area and fringe model to substrate (himpl/pex/caps.py), klayout-pex being missing"
    result.seconds["capacitance"] = time.monotonic() - start
    return result


def deck_circuit(circuit):
    """The schematic for the deck: shorted dummies left out, as the deck drops them, and each MOS finger a device."""
    devices = []
    for device in circuit.devices:
        if len({net.upper() for net in device.nets}) == 1:
            continue
        parameters = dict(device.parameters)
        count = int(cdl.number(parameters.get("ng", "1")))
        if device.model in MOS and count > 1:
            width = cdl.number(parameters["w"]) / count
            for finger in range(1, count + 1):
                name = f"{device.name}{FINGER}{finger}"
                changed = {**parameters, "w": cdl._number_text(width), "ng": "1"}
                devices.append(cdl.Device(name, device.nets, device.model, tuple(changed.items())))
        else:
            devices.append(device)
    return cdl.Circuit(circuit.name, circuit.ports, tuple(devices))


def deck_layers(database, drawing):
    """The deck's layer of each conductor, via and contact: the one that holds the same shapes as the GDS and carries
    the nets (the deck keeps a drawn layer and the layer derived from it for its connections, often alike)."""
    drawn = {name: _region(drawing, layer) for name, layer in LAYERS.items()}
    nets = [net for net in _top_circuit(database).each_net()]
    found = {}
    for name in database.layer_names():
        region = database.layer_by_name(name)
        if region is None:
            continue
        merged = region.merged()
        if merged.is_empty():
            continue
        for layer, shapes in drawn.items():
            if layer in found or shapes.is_empty() or abs(shapes.area() - merged.area()) > 1 or not (shapes ^ merged).is_empty():
                continue
            if any(not database.shapes_of_net(net, region, True).is_empty() for net in nets):
                found[layer] = region
    missing = [layer for layer, shapes in drawn.items() if not shapes.is_empty() and layer not in found]
    if missing:
        raise ExtractionError(f"the kit's LVS deck keeps no connected layer with the shapes of {', '.join(missing)}")
    return found


def _region(top, layer):
    index = top.layout().find_layer(layer.number, layer.datatype)
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()


def _top_circuit(database):
    circuits = [each for each in database.netlist().each_circuit() if any(True for _ in each.each_device())]
    if len(circuits) != 1:
        raise ExtractionError(f"the flat run of the deck left devices in {len(circuits)} circuits")
    return circuits[0]


def _schematic_names(circuit):
    names = {}
    for net in [*circuit.ports, *(net for device in circuit.devices for net in device.nets)]:
        names.setdefault(net.upper(), net)
    return names


def _has_shapes(database, net, layers):
    return any(not database.shapes_of_net(net, region, True).is_empty() for region in layers.values())


def _terminals(database, top, net_name, shapes, poly, groups):
    """Where each device terminal meets the wiring, and which terminals are bulk.

    Returns {net: [((device, terminal, cluster), layer, x, y)]} and {(device, terminal): net} for bulk terminals,
    with device the schematic instance and terminal the schematic's terminal.
    """
    found, bulk = defaultdict(list), {}
    for device in top.each_device():
        model = device.device_class().name
        name, renamed = groups[device.id()]
        regions = _terminal_regions(database, device)
        for definition in device.device_class().terminal_definitions():
            terminal = definition.name
            net = net_name[device.net_for_terminal(definition.id()).cluster_id]
            schematic_terminal = renamed.get(terminal, terminal)
            if terminal == BULK_OF.get(model):
                bulk[name, schematic_terminal] = net
                continue
            points = _contact_points(model, terminal, regions, shapes[net], poly)
            if not points:
                raise ExtractionError(f"terminal {terminal} of {name} at {_um_box(regions[terminal].bbox())} meets no "
                                      f"contact of net {net}")
            for layer, x, y in points:
                found[net].append(((name, schematic_terminal, len(found[net])), layer, x, y))
    return found, bulk


def _terminal_regions(database, device):
    regions = {definition.name: kdb.Region() for definition in device.device_class().terminal_definitions()}
    for definition in device.device_class().terminal_definitions():
        net = device.net_for_terminal(definition.id())
        for reference in net.each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == definition.id():
                for region in database.shapes_of_terminal(reference, kdb.ICplxTrans()).values():
                    regions[definition.name] += region
    return regions


def _contact_points(model, terminal, regions, net_shapes, poly):
    """Points on the conductor above the terminal's contacts, one for each piece of that conductor."""
    region = regions[terminal]
    if model == "npn13G2" and terminal in ("C", "B"):
        # The deck gives collector and base one region, inside the collector contacts; the device's outline holds both.
        region = regions["S"]
    if model == "cap_cmim" and terminal == "mim_btm":
        plate = net_shapes["Metal5"] & region
        return [("Metal5", *_inside(plate, piece)) for piece in plate.each_merged()] if not plate.is_empty() else []

    chosen = {name: net_shapes[name].interacting(region.sized(1)) for name in CONTACTS if name in net_shapes}
    if all(found.is_empty() for found in chosen.values()):
        # A resistor's end and a gate meet their contacts through poly: take the contacts on the poly they touch,
        # for a resistor those nearer to this end than to the other.
        bodies = poly.interacting(region.sized(1))
        others = [regions[other] for other in EXCHANGEABLE.get(model, ()) if other != terminal and model == "rppd"]
        chosen = {}
        for name in CONTACTS:
            if name not in net_shapes:
                continue
            cuts = [cut for cut in net_shapes[name].inside(bodies).each()
                    if all(_distance(cut, region) <= _distance(cut, other) for other in others)]
            chosen[name] = kdb.Region(cuts)

    # one point a tile of each piece of the conductor above, so that a long row of contacts meets it all along
    points = []
    for name, cuts in chosen.items():
        above = net_shapes[CONTACTS[name]]
        for piece in above.interacting(cuts).each_merged():
            tiles = defaultdict(list)
            for cut in cuts.interacting(kdb.Region(piece)).each():
                centre = cut.bbox().center()
                tiles[centre.x // wires.ARRAY_TILE, centre.y // wires.ARRAY_TILE].append(centre)
            for key in sorted(tiles):
                x = round(sum(centre.x for centre in tiles[key]) / len(tiles[key]))
                y = round(sum(centre.y for centre in tiles[key]) / len(tiles[key]))
                if not piece.inside(kdb.Point(x, y)):
                    x, y = min(((centre.x, centre.y) for centre in tiles[key]), key=lambda point: (point[0] - x) ** 2 + (point[1] - y) ** 2)
                points.append((CONTACTS[name], x, y))
    return points


def _inside(region, polygon):
    """A point inside polygon: the centre of the largest rectangle of its decomposition."""
    pieces = [piece.bbox() for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]
    box = max(pieces, key=lambda each: each.area())
    return box.center().x, box.center().y


def _distance(cut, region):
    centre = cut.bbox().center()
    box = region.bbox()
    dx = max(box.left - centre.x, 0, centre.x - box.right)
    dy = max(box.bottom - centre.y, 0, centre.y - box.top)
    return (dx * dx + dy * dy) ** 0.5


def _labels(top, shapes):
    """The labels on metal in the top cell, by net: {net: [(text, layer, x, y)]}."""
    layout = top.layout()
    found = defaultdict(list)
    for name, layer in LAYERS.items():
        if name not in CONTACTS and not name.startswith(("Via", "TopVia")):
            for datatype in sorted({layer.datatype, layer.pin.datatype, layer.label.datatype}):
                index = layout.find_layer(layer.number, datatype)
                if index is None:
                    continue
                for shape in top.shapes(index).each(kdb.Shapes.STexts):
                    point = shape.text.trans.disp
                    owners = [net for net in shapes if name in shapes[net] and
                              not shapes[net][name].interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()]
                    if len(owners) == 1:
                        found[owners[0]].append((shape.text.string, name, point.x, point.y))
    return found


def _groups(database, top, circuit, spice_names, activ, net_name):
    """Each layout device's schematic instance and the renaming of its exchangeable terminals.

    The cross-reference names every device but the MOS fingers, which the deck pairs with fingers of the
    schematic's MOS in any order; the fingers on one Activ form one device, matched to a schematic MOS of
    as many fingers on the same nets, in order of position.
    """
    pair = next(database.xref().each_circuit_pair())
    # The deck reads the device letter off each CDL name, so names are unique only with the model.
    letters = {(device.model.upper(), device.name[1:].upper()): device for device in circuit.devices}
    schematic = {}
    for device_pair in database.xref().each_device_pair(pair):
        other = device_pair.second()
        schematic[device_pair.first().id()] = (other.device_class().name.upper(), other.name.upper())

    groups, fingers = {}, defaultdict(list)
    for device in top.each_device():
        model = device.device_class().name
        if model in MOS:
            gate = _terminal_regions(database, device)["G"].bbox().center()
            island = next((polygon for polygon in activ.each() if polygon.inside(gate)), None)
            if island is None:
                raise ExtractionError(f"the MOS finger {device.expanded_name()} lies on no Activ")
            fingers[island.bbox().left, island.bbox().bottom, island.bbox().right, island.bbox().top].append(device)
            continue
        found = letters.get(schematic.get(device.id()))
        if found is None:
            raise ExtractionError(f"layout device {device.expanded_name()} has no schematic device in the cross-reference")
        groups[device.id()] = (spice_names[found.name], _renaming(device, found, net_name))

    # MOS fingers on one Activ
    wanted = defaultdict(list)
    for device in circuit.devices:
        if device.model in MOS and len({net.upper() for net in device.nets}) > 1:
            count = int(cdl.number(dict(device.parameters).get("ng", "1")))
            wanted[_mos_signature(device.nets[:3], device.model), count].append(device)
    found = defaultdict(list)
    for box, members in sorted(fingers.items()):
        first = members[0]
        nets = [_net_name(first, name, net_name) for name in ("D", "G", "S")]
        for other in members[1:]:
            others = [_net_name(other, name, net_name) for name in ("D", "G", "S")]
            if _mos_signature(others, "") != _mos_signature(nets, ""):
                raise ExtractionError(f"the fingers on the Activ at {_um_box(kdb.Box(*box))} are not on the same nets")
        found[_mos_signature(nets, first.device_class().name), len(members)].append(members)
    for key, lists in found.items():
        candidates = sorted(wanted.get(key, []), key=lambda device: _natural(device.name))
        if len(candidates) != len(lists):
            raise ExtractionError(f"{len(lists)} MOS of {key[1]} fingers on nets {key[0][1]} in the layout, "
                                  f"{len(candidates)} in the schematic")
        for members, device in zip(lists, candidates):
            for member in members:
                groups[member.id()] = (spice_names[device.name], _renaming(member, device, net_name))
    return groups


def _mos_signature(nets, model):
    drain, gate, source = (net.upper() for net in nets)
    return model, (gate, *sorted((drain, source)))


def _renaming(device, schematic, net_name):
    """Layout terminal -> schematic terminal, for the exchangeable pair of a resistor or a MOS."""
    model = device.device_class().name
    pair = EXCHANGEABLE.get(model)
    if not pair:
        return {}
    order = TERMINALS[model]
    wanted = {terminal: schematic.nets[order.index(terminal)].upper() for terminal in pair}
    have = {terminal: _net_name(device, terminal, net_name) for terminal in pair}
    if have[pair[0]] == wanted[pair[1]] and have[pair[1]] == wanted[pair[0]] and have[pair[0]] != have[pair[1]]:
        return {pair[0]: pair[1], pair[1]: pair[0]}
    return {}


def _net_name(device, terminal, net_name):
    return net_name[device.net_for_terminal(device.device_class().terminal_id(terminal)).cluster_id].upper()


def _natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def _um_box(box):
    return f"({box.left * tech.DBU:.3f}, {box.bottom * tech.DBU:.3f}; {box.right * tech.DBU:.3f}, {box.top * tech.DBU:.3f}) um"


def _name_nodes(net, network):
    """Netlist node names of a net's network nodes: the net's name at its label, NET__N elsewhere.

    Attachments of one device terminal are joined, as the device joins them, and so is each further metal island
    that carries an attachment: the net's pieces meet through poly, diffusion or substrate, which the wires do not
    follow. Islands with nothing attached get no names, and their wires are left out.
    """
    joined = wires.Joined()
    join, root = joined.join, joined.root

    labels = sorted((key, node) for key, node in network.at.items() if key[0] == "label" and key[1].upper() == net.upper())
    terminals = sorted((key, node) for key, node in network.at.items() if key[0] != "label")
    if not labels and not terminals:
        return {}, 0
    main = (labels or terminals)[0][1]
    first_of = {}
    for key, node in terminals:
        if key[:2] in first_of:
            join(first_of[key[:2]], node)
        first_of.setdefault(key[:2], node)

    attached = {node for _, node in labels + terminals}
    islands = 0
    component_of = {}
    for number, component in enumerate(network.components()):
        for node in component:
            component_of[node] = number
    kept = set()
    for component in network.components():
        ties = sorted(node for node in component if node in attached)
        if not ties:
            continue
        kept.add(component_of[ties[0]])
        if component_of[main] != component_of[ties[0]]:
            join(main, ties[0])
            islands += 1

    naming, count = {}, 0
    roots = {}
    for node in range(len(network.points)):
        if component_of[node] not in kept:
            continue
        top = root(node)
        if top not in roots:
            roots[top] = net if top == root(main) else None
        naming[node] = roots[top]
    for node in sorted(naming):
        if naming[node] is None:
            count += 1
            name = f"{net}__{count}"
            top = root(node)
            roots[top] = name
            for other in naming:
                if naming[other] is None and root(other) == top:
                    naming[other] = name
    return naming, islands


def _devices(circuit, spice_names, top, groups, terminals):
    """Device lines (name, model, nodes, parameters) in the schematic's order, sized as drawn."""
    drawn = defaultdict(list)
    for device in top.each_device():
        drawn[groups[device.id()][0]].append(device)
    lines = []
    for device in circuit.devices:
        name = spice_names[device.name]
        order = TERMINALS[device.model]
        if len({net.upper() for net in device.nets}) == 1:
            parameters = [(key, value) for key, value in device.parameters if key.lower() not in ("m", "le", "we")]
            lines.append((name, device.model, [device.nets[0]] * len(order), parameters))
            continue
        units = drawn.get(name)
        if not units:
            raise ExtractionError(f"{name} of the schematic is not drawn")
        try:
            nodes = [terminals[name, terminal] for terminal in order]
        except KeyError as error:
            raise ExtractionError(f"terminal {error.args[0][1]} of {name} has no node") from None
        lines.append((name, device.model, nodes, _sizes(device.model, units, groups)))
    return lines


def _sizes(model, units, groups):
    first = units[0]
    value = {definition.name: first.parameter(definition.id()) for definition in first.device_class().parameter_definitions()}
    if len(units) > 1 and model not in MOS:
        raise ExtractionError(f"{groups[first.id()][0]} is drawn as {len(units)} devices")
    if model == "npn13G2":
        return [("Nx", f"{round(value['Nx'])}")]
    if model == "rppd":
        return [("w", _micro(value["w"])), ("l", _micro(value["l"])), ("b", f"{round(value['b'])}")]
    if model == "cap_cmim":
        return [("w", _micro(value["w"])), ("l", _micro(value["l"]))]
    total = defaultdict(float)
    for unit in units:
        each = {definition.name: unit.parameter(definition.id()) for definition in unit.device_class().parameter_definitions()}
        swapped = groups[unit.id()][1].get("D") == "S"
        for key in ("W", "AS", "AD", "PS", "PD"):
            total[{"AS": "AD", "AD": "AS", "PS": "PD", "PD": "PS"}.get(key, key) if swapped else key] += each[key]
    return [("w", _micro(total["W"])), ("l", _micro(value["L"])), ("ng", str(len(units))),
            ("as", _pico(total["AS"])), ("ad", _pico(total["AD"])), ("ps", _micro(total["PS"])), ("pd", _micro(total["PD"]))]


def _micro(value):
    return f"{value:.6g}u"


def _pico(value):
    return f"{value:.6g}p"


def _kpex_capacitors(found, shapes, substrate):
    """klayout-pex's capacitors on the own nets, found by a point of each of its nets; its substrate is the bulk net."""
    probes = kpex.probes(found.lvsdb)
    owner = {}
    for name, (layer, x, y) in probes.items():
        point = kdb.Region(kdb.Box(round(x / tech.DBU) - 1, round(y / tech.DBU) - 1, round(x / tech.DBU) + 1, round(y / tech.DBU) + 1))
        owners = [net for net in shapes if layer in shapes[net] and not shapes[net][layer].interacting(point).is_empty()]
        if len(owners) != 1:
            raise ExtractionError(f"klayout-pex's net {name} lies on {len(owners)} own nets at ({x:.3f}, {y:.3f}) um on {layer}")
        owner[name] = owners[0]
    owner[SUBSTRATE] = substrate
    total = defaultdict(float)
    for first, second, farads in found.capacitances:
        if first not in owner or second not in owner:
            raise ExtractionError(f"klayout-pex's net {first if first not in owner else second} has no point to find it by")
        pair = tuple(sorted((owner[first], owner[second])))
        if pair[0] != pair[1]:
            total[pair] += farads
    return [(first, second, farads) for (first, second), farads in sorted(total.items())]


def _reduced(resistors, keep):
    """Wire resistors with shorts merged and the nodes that only wires touch eliminated where that is exact."""
    joined = wires.Joined()
    root = joined.root

    def rank(node):
        return ("__" not in node, node in keep)

    edges = []
    for first, second, ohms in resistors:
        if ohms >= SHORT:
            edges.append((first, second, ohms))
            continue
        joined.join(first, second, key=lambda node: (not rank(node)[0], not rank(node)[1], node))
    keep = {root(node) for node in keep}
    edges = [(root(first), root(second), ohms) for first, second, ohms in edges]
    edges = [(first, second, ohms) for first, second, ohms in edges if first != second]

    # A node that only wires touch goes where that adds no wire: the wires to it are replaced by their star-mesh
    # equivalent among its neighbours, which is exact.
    graph = defaultdict(dict)

    def add(first, second, conductance):
        if first != second:
            graph[first][second] = graph[first].get(second, 0.0) + conductance
            graph[second][first] = graph[second].get(first, 0.0) + conductance

    for first, second, ohms in edges:
        add(first, second, 1.0 / ohms)
    waiting = sorted(node for node in graph if node not in keep)[::-1]
    while waiting:
        node = waiting.pop()
        if node not in graph or not _cheap(graph, node):
            continue
        neighbours = sorted(graph.pop(node).items())
        total = sum(conductance for _, conductance in neighbours)
        for other, _ in neighbours:
            del graph[other][node]
        for index, (first, first_conductance) in enumerate(neighbours):
            for second, second_conductance in neighbours[index + 1:]:
                add(first, second, first_conductance * second_conductance / total)
        waiting += [other for other, _ in neighbours if other not in keep and _cheap(graph, other)]
    edges = [(first, second, 1.0 / conductance) for first in sorted(graph) for second, conductance in sorted(graph[first].items())
             if first < second]
    return edges, {node: root(node) for node in list(joined.parent)}


def _cheap(graph, node):
    """Whether eliminating node adds no wire: its neighbours lack no more joins than it has wires."""
    neighbours = list(graph[node])
    if len(neighbours) > STAR:
        return False
    missing = sum(1 for index, first in enumerate(neighbours) for second in neighbours[index + 1:] if second not in graph[first])
    return missing <= len(neighbours)


def text(result, source, reduce=True):
    """The netlist of an extraction; unreduced, it keeps every wire resistor, shorts included, and every node."""
    lines = [f"* {result.name}, extracted by the project (himpl/pex/extract.py) from {source}; generated, do not edit",
             "* devices and nets: the kit's KLayout LVS deck, flat, --no_simplify, named through its cross-reference",
             "* wire and via resistance: himpl/pex/wires.py at the kit's nominal sheet and cut values",
             f"* capacitance: {result.engine}",
             f".subckt {result.name} {' '.join(result.ports)}"]
    if not reduce:
        lines.insert(4, "* unreduced: every wire resistor and node, no shorts merged and no node eliminated; "
                        "for comparison with the reduced netlist only")

    # wires, reduced where exact
    keep = set(result.ports) | set(result.terminals.values())
    resistors = []
    for net, (network, naming) in sorted(result.networks.items()):
        keep.add(net)
        for resistor in network.resistors:
            first, second = naming.get(resistor.first), naming.get(resistor.second)
            if first is not None and second is not None and first != second:
                resistors.append((first, second, resistor.ohms("nominal")))
    edges, moved = _reduced(resistors, keep) if reduce else (resistors, {})

    for name, model, nodes, parameters in result.devices:
        nodes = [moved.get(node, node) for node in nodes]
        lines.append(" ".join([name, *nodes, model, *(f"{key}={value}" for key, value in parameters)]))
    for number, (first, second, ohms) in enumerate(sorted(edges, key=lambda edge: (_natural(edge[0]), _natural(edge[1])))):
        lines.append(f"R{number} {first} {second} {ohms:.6g}")
    for number, (first, second, farads) in enumerate(result.capacitors):
        lines.append(f"C{number} {moved.get(first, first)} {moved.get(second, second)} {farads:.6g}")
    lines.append(f".ends {result.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The project's own extracted netlist of a block.")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path, help="the netlist to write")
    parser.add_argument("--build", required=True, type=Path, help="a folder for the deck's and klayout-pex's runs")
    parser.add_argument("--kpex", default=kpex.PROGRAM, help="klayout-pex's kpex; where it is missing, the own model gives C")
    parser.add_argument("--unreduced", type=Path, help="also the netlist with every wire resistor, to hold the reduction to")
    parser.add_argument("--report", type=Path, help="the report to write, comparing with --magic")
    parser.add_argument("--magic", type=Path, help="Magic's RC netlist of the same layout, from signoff extract")
    arguments = parser.parse_args(argv)
    try:
        result = extract(arguments.gds, arguments.schematic, arguments.build, arguments.kpex)
    except ExtractionError as error:
        print(f"himpl.pex: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text(result, arguments.gds))
    if arguments.unreduced:
        arguments.unreduced.parent.mkdir(parents=True, exist_ok=True)
        arguments.unreduced.write_text(text(result, arguments.gds, reduce=False))
    if arguments.report:
        if not arguments.magic or not arguments.magic.is_file():
            print(f"himpl.pex: no Magic netlist {arguments.magic} to compare with (run signoff extract)", file=sys.stderr)
            return 1
        try:
            verdicts = report.write(result, arguments.out, arguments.magic, arguments.report, arguments.build,
                                    arguments.kpex, result.model)
        except (ValueError, wires.WireError, kpex.KpexError) as error:
            print(f"himpl.pex: the report failed: {error}", file=sys.stderr)
            return 1
        missed = [name for name, passed in verdicts if not passed]
        print(f"wrote {arguments.report}: {len(verdicts) - len(missed)} of {len(verdicts)} comparisons within tolerance"
              + (f"; outside: {', '.join(missed)}" if missed else ""))
    seconds = ", ".join(f"{step} {value:.1f} s" for step, value in result.seconds.items())
    print(f"wrote {arguments.out}: {len(result.devices)} devices; capacitance from {result.engine}; {seconds}")
    if arguments.unreduced:
        print(f"wrote {arguments.unreduced}: every wire resistor, for comparison with {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
