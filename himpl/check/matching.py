"""Matched groups and shielded twins of a layout, read from its geometry, against a matching description."""

import argparse
import functools
import math
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import cdl, tech
from . import lvs
from .deck import DECK, CheckError, run_deck

TOLERANCE = tech.GRID
REPORT = "report.txt"

# size keys of each device kind that a dummy site names
KINDS = {
    "npn13G2": ("Nx",),
    "rppd": ("w", "l"),
    "cap_cmim": ("w", "l"),
    "sg13_hv_nmos": ("w", "l", "ng"),
    "sg13_hv_pmos": ("w", "l", "ng"),
}

LABEL_DATATYPE = 25
SHIELD_REACH = 100.0


@dataclass(frozen=True)
class Site:
    point: tuple
    kind: str
    size: tuple


@dataclass(frozen=True)
class Group:
    name: str
    members: tuple
    dummies: tuple
    tolerance: float


@dataclass(frozen=True)
class TwinSpec:
    name: str
    layer: tech.Layer
    nets: tuple
    points: tuple
    tolerance: float


@dataclass(frozen=True)
class Description:
    path: Path
    schematic: Path
    groups: tuple
    twins: tuple


@dataclass(frozen=True)
class Unit:
    member: str
    centre: tuple
    box: kdb.DBox


@dataclass(frozen=True)
class Found:
    kind: str
    size: dict
    box: kdb.DBox


@dataclass(frozen=True)
class Row:
    owner: str
    figure: str
    value: str
    limit: str
    miss: str = ""
    note: str = ""


# description

def read_description(path):
    path = Path(path)
    try:
        settings = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckError(f"cannot read the matching description {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    _require_keys(settings, {"schematic", "group", "twin"}, str(path))
    groups = tuple(_group(entry, index, path) for index, entry in enumerate(_list(settings, "group", path)))
    twins = tuple(_twin(entry, index, path) for index, entry in enumerate(_list(settings, "twin", path)))
    if not groups and not twins:
        raise CheckError(f"{path} describes no group and no twin")
    names = [group.name for group in groups] + [twin.name for twin in twins]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CheckError(f"{path}: the name {', '.join(repeated)} is given twice")
    schematic = settings.get("schematic")
    if groups and not isinstance(schematic, str):
        raise CheckError(f"{path}: a description with groups names its schematic (schematic = \"FILE\")")
    return Description(path, path.parent / schematic if schematic else None, groups, twins)


def _group(entry, index, path):
    where = f"{path}: group {index + 1}"
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is not a table")
    _require_keys(entry, {"name", "members", "dummies", "tolerance"}, where)
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CheckError(f"{where} has no name")
    where = f"{path}: group {name}"
    members = entry.get("members")
    if not isinstance(members, dict) or not members:
        raise CheckError(f"{where} has no devices: members = {{ NAME = [\"INSTANCE\", ...] }} lists them")
    for member, instances in members.items():
        if (not isinstance(instances, list) or not instances
                or not all(isinstance(instance, str) and instance for instance in instances)):
            raise CheckError(f"{where}: member {member} is not a list of schematic instance names")
    dummies = entry.get("dummies", [])
    if not isinstance(dummies, list):
        raise CheckError(f"{where}: dummies is not a list of sites")
    return Group(name, tuple((member, tuple(instances)) for member, instances in members.items()),
                 tuple(_site(site, where) for site in dummies), _tolerance(entry, where))


def _site(site, where):
    if not isinstance(site, dict) or site.get("kind") not in KINDS:
        raise CheckError(f"{where}: a dummy site needs a kind out of {', '.join(KINDS)}: {site!r}")
    kind = site["kind"]
    keys = KINDS[kind]
    _require_keys(site, {"at", "kind", *keys}, where)
    point = _point(site.get("at"), where)
    size = []
    for key in keys:
        value = site.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CheckError(f"{where}: the {kind} dummy at {point} needs {' and '.join(keys)}: {site!r}")
        size.append((key, value))
    return Site(point, kind, tuple(size))


def _twin(entry, index, path):
    where = f"{path}: twin {index + 1}"
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is not a table")
    _require_keys(entry, {"name", "layer", "nets", "points", "tolerance"}, where)
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CheckError(f"{where} has no name")
    where = f"{path}: twin {name}"
    layers = {metal.name: metal for metal in tech.METALS}
    if entry.get("layer") not in layers:
        raise CheckError(f"{where}: layer is one of {', '.join(layers)}")
    nets, points = entry.get("nets"), entry.get("points")
    if (nets is None) == (points is None):
        raise CheckError(f"{where} names its halves either by nets = [\"P\", \"N\"] or by points = [[x, y], [x, y]]")
    if nets is not None and (not isinstance(nets, list) or len(nets) != 2
                             or not all(isinstance(net, str) and net for net in nets)):
        raise CheckError(f"{where}: nets is a list of two label names")
    if points is not None and (not isinstance(points, list) or len(points) != 2):
        raise CheckError(f"{where}: points is a list of two points")
    return TwinSpec(name, layers[entry["layer"]], tuple(nets or ()),
                    tuple(_point(point, where) for point in points or ()), _tolerance(entry, where))


def _list(settings, key, path):
    value = settings.get(key, [])
    if not isinstance(value, list):
        raise CheckError(f"{path}: {key} is not a list of tables ([[{key}]])")
    return value


def _tolerance(entry, where):
    value = entry.get("tolerance", TOLERANCE)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise CheckError(f"{where}: tolerance is a distance in µm, not {value!r}")
    return float(value)


def _point(value, where):
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in value)):
        raise CheckError(f"{where}: a point is [x, y] in µm, not {value!r}")
    return (float(value[0]), float(value[1]))


def _require_keys(table, allowed, where):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise CheckError(f"{where}: unknown key {', '.join(unknown)}")


# schematic

def read_schematic(path):
    """The CDL circuit of a CDL netlist or a SPICE schematic, and each instance's CDL name by every name it goes by."""
    if path is None or not Path(path).is_file():
        raise CheckError(f"the schematic {path} does not exist")
    text = Path(path).read_text()
    try:
        circuit = cdl.read(text, str(path), calls=False)
        names = {device.name.upper(): device.name for device in circuit.devices}
    except cdl.NetlistError as error:
        try:
            spice = cdl.read(text, str(path), calls=True)
        except cdl.NetlistError:
            raise CheckError(str(error)) from None
        circuit = cdl.from_schematic(spice)
        names = {}
        for original, converted in zip(spice.devices, circuit.devices):
            names[original.name.upper()] = converted.name
            names[converted.name.upper()] = converted.name
    return circuit, names


def member_instances(groups, circuit, names):
    """Each CDL instance name of a group's members, mapped to (group, member)."""
    owners = {}
    for group in groups:
        for member, instances in group.members:
            for instance in instances:
                found = names.get(instance.upper())
                if found is None:
                    raise CheckError(f"group {group.name}, member {member}: unknown instance name {instance}; "
                                     f"{circuit.name} has no such device")
                if _shorted(next(device for device in circuit.devices if device.name == found)):
                    raise CheckError(f"group {group.name}, member {member}: {instance} has every terminal on one net, "
                                     f"so it is a dummy")
                if found in owners:
                    raise CheckError(f"the instance {instance} is listed twice: in group {owners[found][0]}, "
                                     f"member {owners[found][1]}, and in group {group.name}, member {member}")
                owners[found] = (group.name, member)
    return owners


# units through the kit's LVS deck

def extract_units(gds, schematic, circuit, owners, deck, folder):
    """Every unit of every layout device, with the member that its terminal nets assign it to (None outside groups).

    The deck runs flat, because only then does it drop a dummy whose terminals are all on one net:
    in deep mode it purges devices before their nets are joined above their own cell.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{circuit.name}.cdl"

    # A schematic may list its dummies or leave them out; the deck drops them from the layout either way.
    circuit = cdl.Circuit(circuit.name, circuit.ports, tuple(device for device in circuit.devices if not _shorted(device)))
    netlist.write_text(cdl.text(circuit, schematic))
    run = run_deck(gds, deck, folder / "deck", f"--netlist={netlist.resolve()}", "--run_mode=flat")

    database = lvs.read_report(circuit.name, run.report)
    layout_netlist, reference, pairs = database.netlist(), database.reference, database.xref()
    result = lvs.read_result(circuit.name, run, lvs.device_count(reference), database)
    if not result.matched:
        raise CheckError(f"the layout does not match {schematic} in the kit's LVS deck: {result.detail}")

    combined = combine(circuit, reference)
    expected = sorted(signature for signature, _ in combined)
    joined = sorted(_signature(device, lambda net: net.name) for each in reference.each_circuit()
                    for device in each.each_device())
    if expected != joined:
        raise CheckError(f"the deck joins the devices of {schematic} otherwise than parallel units and series "
                         f"rppd would be joined, so its devices cannot be traced to instances")

    circuits = [each for each in layout_netlist.each_circuit() if any(True for _ in each.each_device())]
    if len(circuits) > 1:
        raise CheckError(f"the flat run of the deck left devices in {len(circuits)} circuits")
    internal = database.internal_layout()
    units = []
    for device in (circuits[0].each_device() if circuits else []):
        signature = _signature(device, lambda net: _schematic_net(pairs, net, device))
        instances = [names for key, names in combined if key == signature]
        if not instances:
            raise CheckError(f"layout device {device.expanded_name()} at {device.trans.disp} has no counterpart "
                             f"among the schematic's devices")
        members = {owners.get(name, (None, None)) for names in instances for name in names}
        if len(members) > 1:
            listed = ", ".join(sorted(name for names in instances for name in names))
            raise CheckError(f"the deck joins {listed} into one device, across members or with devices outside them; "
                             f"give each member nets of its own")
        _, member = members.pop()
        for transformation, abstract in _parts(device):
            box = transformation * internal.cell(abstract.cell_index()).dbbox()
            units.append(Unit(member, (box.center().x, box.center().y), box))
    return units


def combine(circuit, reference):
    """The schematic's devices joined as the deck joins them: (signature, instance names) for each joined device."""
    classes = {device_class.name.upper() for device_class in reference.each_device_class()}
    for device in circuit.devices:
        if device.model.upper() not in classes:
            raise CheckError(f"the deck knows no device class {device.model} of {device.name}")
    return [(lvs.device_key(model, nets), frozenset(names)) for model, nets, _, names in lvs.combine(circuit)]


def _signature(device, name_of):
    device_class = device.device_class()
    nets = []
    for definition in device_class.terminal_definitions():
        net = device.net_for_terminal(definition.id())
        nets.append(name_of(net).upper() if net is not None else "")
    return lvs.device_key(device_class.name, nets)


def _schematic_net(pairs, net, device):
    other = pairs.other_net_for(net)
    if other is None:
        raise CheckError(f"the net {net.expanded_name()} of layout device {device.expanded_name()} has no schematic net "
                         f"in the cross-reference")
    return other.name


def _shorted(device):
    return len({net.upper() for net in device.nets}) == 1


def _parts(device):
    yield device.trans, device.device_abstract
    for reference in device.each_combined_abstract():
        yield device.trans * reference.trans, reference.device_abstract


# geometry

class Geometry:
    """The top cell's shapes, flattened, and the devices that its layers show."""

    def __init__(self, gds):
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise CheckError(f"{gds} is not a readable layout: {str(error).splitlines()[0]}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{gds} has {len(tops)} top cells, not one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.regions = {}
        self.devices = self._devices()

    def region(self, layer, merged=True):
        key = (layer.number, layer.datatype, merged)
        if key not in self.regions:
            index = self.layout.find_layer(layer.number, layer.datatype)
            region = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            self.regions[key] = region.merged() if merged else region
        return self.regions[key]

    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer.number, datatype)
        if index is None:
            return []
        found = []
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans * kdb.Point()
                found.append((shape.text.string, kdb.DPoint(point.x * self.dbu, point.y * self.dbu)))
            shapes.next()
        return found

    def to_um(self, box):
        return box.to_dtype(self.dbu)

    def _devices(self):
        found = []
        # one TRANS shape a transistor, as the kit draws it, even where two of them touch
        emitters = self.region(tech.EMWIND)
        for trans in self.region(tech.TRANS, merged=False).each():
            found.append(Found("npn13G2", {"Nx": emitters.interacting(kdb.Region(trans)).count()},
                               self.to_um(trans.bbox())))
        poly = self.region(tech.GATPOLY)
        for body in (self.region(tech.POLYRES) & poly).each():
            box = body.bbox()
            reach = poly.interacting(kdb.Region(body)).bbox()
            along_y = reach.height() - box.height() >= reach.width() - box.width()
            width, length = (box.width(), box.height()) if along_y else (box.height(), box.width())
            found.append(Found("rppd", {"w": width * self.dbu, "l": length * self.dbu}, self.to_um(box)))
        for plate in self.region(tech.MIM).each():
            box = plate.bbox()
            found.append(Found("cap_cmim", {"w": box.width() * self.dbu, "l": box.height() * self.dbu}, self.to_um(box)))
        gates_all = self.region(tech.GATPOLY) & self.region(tech.ACTIV)
        wells = self.region(tech.NWELL)
        for activ in self.region(tech.ACTIV).interacting(self.region(tech.THICKGATEOX)).interacting(gates_all).each():
            gates = gates_all & kdb.Region(activ)
            box, gate = activ.bbox(), next(iter(gates.each())).bbox()
            across_y = gate.height() >= box.height()
            width, length = (gate.height(), gate.width()) if across_y else (gate.width(), gate.height())
            kind = "sg13_hv_pmos" if wells.interacting(kdb.Region(activ)).count() else "sg13_hv_nmos"
            # w as the kit's schematic gives it: all fingers together
            found.append(Found(kind, {"w": width * gates.count() * self.dbu, "l": length * self.dbu, "ng": gates.count()},
                               self.to_um(box)))
        return found

    def devices_at(self, point):
        return [device for device in self.devices if device.box.contains(kdb.DPoint(*point))]

    @functools.cached_property
    def ptap(self):
        """Activ in pSD, outside NWell, under Metal1, merged; only pieces that hold a Cont."""
        region = (self.region(tech.ACTIV) & self.region(tech.PSD) & self.region(tech.METAL1)) - self.region(tech.NWELL)
        return region.merged().interacting(self.region(tech.CONT))


# figures

def centroid_error(members):
    """The member farthest from the group's centroid and its distance; members maps a name to its units' centres."""
    every = [point for points in members.values() for point in points]
    centre = _mean(every)
    distances = {name: math.dist(_mean(points), centre) for name, points in members.items()}
    worst = max(distances, key=distances.get)
    return worst, distances[worst]


def _mean(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def group_rows(group, units, geometry, foreign):
    members = {member: [unit.centre for unit in units if unit.member == member] for member, _ in group.members}
    empty = [member for member, points in members.items() if not points]
    if len(empty) == len(members):
        raise CheckError(f"group {group.name} has no devices in the layout")
    if empty:
        raise CheckError(f"group {group.name}: member {', '.join(empty)} has no device in the layout")
    counts = ", ".join(f"{member} {len(points)}" for member, points in members.items())
    rows = [Row(group.name, "units", str(sum(map(len, members.values()))), "-", note=counts)]

    worst, error = centroid_error(members)
    limit = f"{group.tolerance:.4f}"
    if error > group.tolerance + 1e-9:
        rows.append(Row(group.name, "centroid error", f"{error:.4f}", limit,
                        f"member {worst} is {error:.4f} µm from the group's centroid"))
    else:
        rows.append(Row(group.name, "centroid error", f"{error:.4f}", limit, note=f"largest at {worst}"))

    missing = [problem for site in group.dummies if (problem := dummy_problem(site, geometry, units))]
    held = f"{len(group.dummies)} sites held" if group.dummies else "no dummy sites listed"
    rows.append(Row(group.name, "missing dummy", str(len(missing)), "0", "; ".join(missing), "" if missing else held))

    own = [(unit.member, unit.box) for unit in units if unit.member in members]
    own += [(f"dummy at {_at(site.point)}", box) for site in group.dummies
            for box in [_site_box(site, geometry)] if box is not None]
    rows += ring_rows(group.name, geometry.ptap, own, foreign, geometry.dbu)
    return rows


def dummy_problem(site, geometry, units):
    expected = " ".join(f"{key}={value:g}" for key, value in site.size)
    there = geometry.devices_at(site.point)
    if not there:
        return f"no {site.kind} {expected} at {_at(site.point)}"
    fits = [device for device in there if device.kind == site.kind
            and all(abs(device.size[key] - value) < 0.5 * geometry.dbu for key, value in site.size)]
    if not fits:
        held = ", ".join(f"{device.kind} " + " ".join(f"{key}={value:g}" for key, value in device.size.items())
                         for device in there)
        return f"{_at(site.point)} holds {held}, not {site.kind} {expected}"
    live = [unit for unit in units if fits[0].box.contains(kdb.DPoint(*unit.centre))]
    if live:
        return f"{_at(site.point)} holds a connected {site.kind} ({live[0].member or 'outside the groups'}), not a dummy"
    return ""


def _site_box(site, geometry):
    fits = [device for device in geometry.devices_at(site.point) if device.kind == site.kind]
    return fits[0].box if fits else None


def ring_rows(name, ptap, own, foreign, dbu):
    """The innermost closed ptap loop whose hole holds the group's devices: closed, and holding no other group's."""
    centres = [kdb.DPoint(box.center().x, box.center().y) for _, box in own]
    holes = []
    for polygon in ptap.each():
        for index in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
            if all(_inside(hole, point, dbu) for point in centres):
                holes.append((hole.area(), hole, polygon))
    if not holes:
        gap = Row(name, "ring gap", "open", "closed", "no closed ptap loop holds the whole group")
        return [gap, Row(name, "ring contents", "-", "0", "", "no ring to hold them")]
    _, hole, loop = min(holes, key=lambda entry: entry[0])

    # pieces of an open loop between the group and the ring, which together reach round the group
    extent = kdb.Region()
    for _, box in own:
        extent.insert(box.to_itype(dbu))
    pieces = kdb.Region([polygon for polygon in ptap.each() if not polygon.holes()]).inside(hole)
    pieces = pieces.not_interacting(kdb.Region(extent.bbox()))
    reach = pieces.bbox()
    where = _box_text(loop.bbox().to_dtype(dbu))
    if not pieces.is_empty() and any(reach.contains(_units(point, dbu)) for point in centres):
        inner = _box_text(reach.to_dtype(dbu))
        rows = [Row(name, "ring gap", "open", "closed",
                    f"the ptap loop around the group at {inner} is open; the closed loop at {where} outside it "
                    f"does not stand in for it")]
    else:
        rows = [Row(name, "ring gap", "closed", "closed", note=f"loop at {where}")]

    outside = [label for label, box in own if not (kdb.Region(box.to_itype(dbu)) - hole).is_empty()]
    held = {}
    for group, label, box in foreign:
        if _inside(hole, box.center(), dbu):
            held.setdefault(group, []).append(label)
    problems = [f"leaves {', '.join(_counted(outside))} outside its hole"] if outside else []
    problems += [f"also holds group {group}: {', '.join(_counted(labels))}" for group, labels in held.items()]
    count = len(outside) + sum(map(len, held.values()))
    miss = f"the ring at {where} " + "; ".join(problems) if problems else ""
    return rows + [Row(name, "ring contents", str(count), "0", miss)]


def _counted(labels):
    counted = []
    for label in dict.fromkeys(labels):
        count = labels.count(label)
        if label == "dummy":
            counted.append(f"{count} dumm{'y' if count == 1 else 'ies'}")
        else:
            counted.append(label if count == 1 else f"{label} ({count} units)")
    return counted


def _inside(region, point, dbu):
    return (_spot(point, dbu) - region).is_empty()


def _spot(point, dbu):
    centre = _units(point, dbu)
    return kdb.Region(kdb.Box(centre, centre).enlarged(1, 1))


def _units(point, dbu):
    return kdb.Point(round(point.x / dbu), round(point.y / dbu))


def twin_rows(spec, geometry):
    metal = geometry.region(spec.layer)
    if spec.nets:
        labels = geometry.texts(spec.layer, LABEL_DATATYPE)
        points = []
        for net in spec.nets:
            found = [point for text, point in labels if text == net]
            if len(found) != 1:
                raise CheckError(f"twin {spec.name}: {len(found)} labels {net} on {spec.layer.name}, not one")
            points.append(found[0])
        names = spec.nets
    else:
        points = [kdb.DPoint(*point) for point in spec.points]
        names = tuple(_at(point) for point in spec.points)
    halves = []
    for name, point in zip(names, points):
        shapes = metal.interacting(_spot(point, geometry.dbu))
        if shapes.count() != 1:
            raise CheckError(f"twin {spec.name}: {name} at {_at((point.x, point.y))} is on no {spec.layer.name} shape")
        halves.append(shapes)
    if (halves[0] & halves[1]).area():
        raise CheckError(f"twin {spec.name}: {names[0]} and {names[1]} lie on one {spec.layer.name} shape")

    lengths, widths = zip(*(_wire(half, geometry.dbu) for half in halves))
    difference = abs(lengths[0] - lengths[1])
    lengths_text = f"{names[0]} {lengths[0]:.3f} µm, {names[1]} {lengths[1]:.3f} µm"
    rows = [Row(spec.name, "twin length", f"{difference:.4f}", f"{spec.tolerance:.4f}",
                f"the halves differ: {lengths_text}" if difference > spec.tolerance + 1e-9 else "", lengths_text)]

    vias = [sum((geometry.region(cut) & half).count() for cut in tech.CUTS) for half in halves]
    vias_text = f"{names[0]} {vias[0]}, {names[1]} {vias[1]}"
    rows.append(Row(spec.name, "twin vias", str(abs(vias[0] - vias[1])), "0",
                    f"the halves differ: {vias_text}" if vias[0] != vias[1] else "", vias_text))

    # a band along each half as far out as the gap between the halves, one probe wide, must lie under a shield
    reach = round(SHIELD_REACH / geometry.dbu)
    pairs = halves[0].separation_check(halves[1], reach)
    if pairs.is_empty():
        raise CheckError(f"twin {spec.name}: the halves are more than {SHIELD_REACH:g} µm apart")
    gap = min(pair.distance() for pair in pairs.each())
    rule = tech.RULES["M1.a"] if spec.layer == tech.METAL1 else tech.RULES["Mn.a"]
    probe = round(rule / 2 / geometry.dbu)
    others = metal - halves[0] - halves[1]
    uncovered = []
    for half, other, width in zip(halves, reversed(halves), widths):
        band = half.sized(gap + probe) - half.sized(gap) - other
        ends = kdb.Edges([edge for edge in half.edges().each() if edge.length() <= round(width / geometry.dbu) + 1])
        band -= ends.extended(gap + probe, gap + probe, gap + probe, gap + probe, False)
        uncovered.append((band - others).area() * geometry.dbu ** 2 / (probe * geometry.dbu))
    worst = max(range(2), key=lambda index: uncovered[index])
    shield_text = f"{names[0]} side {uncovered[0]:.2f} µm, {names[1]} side {uncovered[1]:.2f} µm"
    miss = f"{uncovered[worst]:.2f} µm beside {names[worst]} has no shield" if uncovered[worst] > tech.GRID else ""
    rows.append(Row(spec.name, "twin shield", f"{uncovered[worst]:.2f}", "0", miss, "unshielded: " + shield_text))
    return rows


def _wire(region, dbu):
    """Length and width of a wire of one width, squared ends and corners: half its perimeter is length plus width."""
    polygon = next(iter(region.each()))
    half = polygon.perimeter() / 2
    area = region.area()
    root = math.sqrt(max(half * half - 4 * area, 0.0))
    return (half + root) / 2 * dbu, (half - root) / 2 * dbu


def _at(point):
    return f"({point[0]:g}, {point[1]:g})"


def _box_text(box):
    return f"({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g})"


# the check

def check(gds, description, deck=DECK, build="build/check-matching"):
    """The rows of every group and twin; a CheckError when the check cannot run."""
    description = read_description(description)
    geometry = Geometry(gds)
    rows = []
    if description.groups:
        circuit, names = read_schematic(description.schematic)
        owners = member_instances(description.groups, circuit, names)
        if geometry.top.name.upper() != circuit.name.upper():
            raise CheckError(f"the top cell of {gds} is {geometry.top.name}, the schematic's circuit is {circuit.name}")
        units = extract_units(gds, description.schematic, circuit, owners, deck, build)
        for group in description.groups:
            foreign = []
            for other in description.groups:
                if other is group:
                    continue
                members = {member for member, _ in other.members}
                foreign += [(other.name, unit.member, unit.box) for unit in units if unit.member in members]
                foreign += [(other.name, "dummy", box) for site in other.dummies
                            for box in [_site_box(site, geometry)] if box is not None]
            rows += group_rows(group, units, geometry, foreign)
    for twin in description.twins:
        rows += twin_rows(twin, geometry)
    return rows


def table(rows):
    header = ("group", "figure", "value", "limit", "result")
    lines = [(row.owner, row.figure, row.value, row.limit,
              f"MISS {row.figure}: {row.miss}" if row.miss else "pass" + (f" ({row.note})" if row.note else ""))
             for row in rows]
    widths = [max(len(line[column]) for line in [header] + lines) for column in range(4)]
    return "\n".join("  ".join([cell.ljust(width) for cell, width in zip(line, widths)] + [line[4]])
                     for line in [header] + lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("description", type=Path)
    parser.add_argument("--build", type=Path, help="run folder, which keeps the report; build/check-matching/GDS-NAME unless given")
    parser.add_argument("--deck", default=DECK)
    arguments = parser.parse_args(argv)
    build = arguments.build or Path("build/check-matching") / arguments.gds.name.split(".")[0]
    kept = build / REPORT
    kept.unlink(missing_ok=True)
    start = time.monotonic()
    try:
        rows = check(arguments.gds, arguments.description, arguments.deck, build)
    except CheckError as error:
        print(f"check-matching: cannot run: {error}", file=sys.stderr)
        return 2

    lines = [table(rows)]
    misses = [row for row in rows if row.miss]
    seconds = time.monotonic() - start
    if misses:
        named = "; ".join(f"{row.figure} in {row.owner}" for row in misses)
        lines.append(f"check-matching: FAIL: {named}; {arguments.gds}, {seconds:.1f} s")
    else:
        lines.append(f"check-matching: PASS: {arguments.gds}, {seconds:.1f} s")
    print("\n".join(lines))
    build.mkdir(parents=True, exist_ok=True)
    kept.write_text("\n".join(lines) + "\n")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
