"""The extraction report: the engine of each quantity, the matched paths at three via values, and the comparisons."""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech
from . import caps, compare, kpex, wires
from .stack import STYLES

TOLERANCE = 1.6  # largest ratio either way; a factor of two is outside it

# the emitter path of each RF-pair side, counted by hand in doc/gilbert_layout.rst (cuts only, metal left out)
HAND_EMITTER_PATH = {"nominal": 0.15, "high": 0.33}

# the straight wire over substrate: Metal1, 100 um long and 20 um wide, its ends labelled
WIRE = ("Metal1", 100.0, 20.0)


@dataclass(frozen=True)
class MatchedPath:
    name: str
    net: str
    sources: tuple  # (device, terminal) or ("label", net)
    sinks: tuple


def _units(prefix, count, terminal):
    return tuple((f"{prefix}{unit}", terminal) for unit in range(1, count + 1))


def matched_paths(units, quad_units):
    """Each matched path of the mixer, P side then N side."""
    paths = []
    for side, quad_p, quad_n, base in (("P", ("Q1", "Q2"), ("Q1", "Q3"), ("Q1", "Q4")),
                                       ("N", ("Q3", "Q4"), ("Q2", "Q4"), ("Q2", "Q3"))):
        lower = side.lower()
        rf = f"XQRF_{side}"
        quad = tuple(key for member in quad_p for key in _units(f"X{member}_", quad_units, "E"))
        collectors = tuple(key for member in quad_n for key in _units(f"X{member}_", quad_units, "C"))
        bases = tuple(key for member in base for key in _units(f"X{member}_", quad_units, "B"))
        paths += [
            MatchedPath(f"RF pair emitters to R_E, {side}", f"rf_emitter_{lower}", _units(rf, units, "E"), ((f"XRE_{side}", "rppd_1"),)),
            MatchedPath(f"RF pair collectors to quad emitters, {side}", f"quad_emitter_{lower}", _units(rf, units, "C"), quad),
            MatchedPath(f"RF pair bases to the coupling capacitor, {side}", f"rf_base_{lower}", _units(rf, units, "B"),
                  ((f"XCC_RF{side}", "mim_top"),)),
            MatchedPath(f"quad bases to the coupling capacitor, {side}", f"lo_base_{lower}", bases, ((f"XCC_LO{side}", "mim_top"),)),
            MatchedPath(f"VCC to the load, {side}", "VCC", (("label", "VCC"),), ((f"XRL_{side}1", "rppd_1"),)),
            MatchedPath(f"load joint, {side}", f"load_mid_{lower}", ((f"XRL_{side}1", "rppd_2"),), ((f"XRL_{side}2", "rppd_1"),)),
            MatchedPath(f"load to the quad collectors, {side}", f"out_{lower}", ((f"XRL_{side}2", "rppd_2"),), collectors),
        ]
    return paths


def path_resistance(extraction, path, style):
    network, _ = extraction.networks[path.net]

    def nodes(keys):
        found = [node for key, node in network.at.items()
                 if (key[0], key[1]) in keys or (key[0] == "label" and ("label", key[1]) in keys)]
        if not found:
            raise ValueError(f"{path.name}: no node of {', '.join(map(str, keys))} on net {path.net}")
        return found

    return network.resistance(nodes(path.sources), nodes(path.sinks), style)


def imbalances(values):
    """P minus N of each path that has both sides, by style: {path without its side: {style: ohms}}."""
    found = {}
    for name, by_style in values.items():
        if name.endswith(", P") and name[:-1] + "N" in values:
            other = values[name[:-1] + "N"]
            found[name[:-3]] = {style: by_style[style] - other[style] for style in by_style}
    return found


def worst_imbalance(differences):
    """The path whose halves differ most at nominal values, either way."""
    if not differences:
        raise ValueError("no path with two halves")
    name = max(differences, key=lambda each: abs(differences[each]["nominal"]))
    return name, differences[name]


def capacitance_rows(own, magic, model):
    """Each net's total capacitance in the own netlist, Magic's netlist and the own model (farads)."""
    names = compare.name_map(magic, own)
    reference = {}
    for net, farads in compare.net_capacitance(magic).items():
        reference[names.get(net, net)] = reference.get(names.get(net, net), 0.0) + farads
    return names, compare.net_capacitance(own), reference, model


def wire_check(folder, kpex_program):
    """A straight wire over substrate, extracted by the own wires and the capacitance engine, against hand values."""
    layer, length, width = WIRE
    sheet = wires.CONDUCTOR[layer].sheet["nominal"]
    hand_ohms = sheet * length / width
    area, fringe = caps.plate(layer, width, length)
    scale = round(1 / tech.DBU)
    shapes = {layer: kdb.Region(kdb.Box(0, 0, round(length * scale), round(width * scale)))}
    network = wires.network(shapes, [("A", layer, 0, round(width * scale / 2)),
                                     ("B", layer, round(length * scale), round(width * scale / 2))])
    own_ohms = network.resistance([network.at["A"]], [network.at["B"]])
    rows = [("resistance (ohm)", hand_ohms, own_ohms, "himpl/pex/wires.py")]
    if kpex_program and kpex.available(kpex_program):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        layout = tech.new_layout()
        top = layout.create_cell("wire")
        index = layout.layer(tech.METAL1.number, tech.METAL1.datatype)
        top.shapes(index).insert(shapes[layer])
        label = layout.layer(tech.METAL1.label.number, tech.METAL1.label.datatype)
        top.shapes(label).insert(kdb.Text("A", kdb.Trans(10, round(width * scale / 2))))
        top.shapes(label).insert(kdb.Text("B", kdb.Trans(round(length * scale) - 10, round(width * scale / 2))))
        layout.write(str(folder / "wire.gds"))
        (folder / "wire.cdl").write_text(".subckt wire A\n.ends\n")
        found = kpex.run(folder / "wire.gds", folder / "wire.cdl", folder / "kpex")
        total = sum(farads for first, second, farads in found.capacitances if kpex.SUBSTRATE in (first, second))
        rows.append(("capacitance to substrate (fF)", (area + fringe) * 1e15, total * 1e15, "klayout-pex"))
    else:
        rows.append(("capacitance to substrate (fF)", (area + fringe) * 1e15, None, "klayout-pex is missing"))
    return rows, area * 1e15, fringe * 1e15


def write(extraction, own_path, magic_path, out, folder, kpex_program, model):
    """The report as text; its verdict lines read `verdict NAME: pass` or `verdict NAME: miss`, one a comparison."""
    own = compare.read(own_path)
    magic = compare.read(magic_path)
    lines = [f"Extraction report of {extraction.name}, generated by himpl/pex/extract.py; do not edit.",
             f"Own netlist {own_path}; Magic's RC netlist {magic_path} (signoff extract).", ""]
    verdicts = []

    # engines
    lines += ["Engines", "-------",
              "devices and nets    the kit's KLayout LVS deck, flat, --no_simplify, names from its cross-reference",
              "wire and via R      himpl/pex/wires.py, the kit's Magic extraction values a square and a cut",
              f"capacitance         {extraction.engine}", ""]

    # matched paths
    units = sum(1 for name, *_ in extraction.devices if name.startswith("XQRF_P"))
    quad_units = sum(1 for name, *_ in extraction.devices if name.startswith("XQ1_"))
    paths = matched_paths(units, quad_units)
    lines += ["Matched paths (ohm)", "-------------------",
              f"{'path':48s} {'nominal':>9s} {'high-R':>9s} {'low-R':>9s}"]
    values = {}
    for path in paths:
        values[path.name] = {style: path_resistance(extraction, path, style) for style in STYLES}
        lines.append(f"{path.name:48s} " + " ".join(f"{values[path.name][style]:9.4f}" for style in STYLES))
    lines += ["", f"{'imbalance, P minus N':48s} {'nominal':>9s} {'high-R':>9s} {'low-R':>9s}"]
    differences = imbalances(values)
    for name, difference in differences.items():
        lines.append(f"{name:48s} " + " ".join(f"{difference[style]:9.4f}" for style in STYLES))
    name, difference = worst_imbalance(differences)
    lines += [f"largest imbalance: {name}, {difference['nominal']:+.4f} ohm at nominal values", ""]

    # emitter path against the hand count
    lines += ["RF pair emitter path against the hand count (ohm, cuts only)", "-" * 61]
    for side in "PN":
        path = paths[0] if side == "P" else paths[len(paths) // 2]
        for style, hand in HAND_EMITTER_PATH.items():
            cuts = path_resistance(extraction, path, "cuts_" + style)
            ratio = cuts / hand
            verdicts.append((f"emitter_path_{side}_{style}", _within(ratio)))
            lines.append(f"{side} {style:8s} hand {hand:6.3f}  own, cuts only {cuts:6.3f}  ratio {ratio:5.2f}  "
                         f"with metal {values[path.name][style]:6.3f}")
    lines.append("")

    # capacitance
    names, own_c, magic_c, model_c = capacitance_rows(own, magic, model)
    common = sorted(set(magic_c) & set(own_c))
    rows = compare.compare({net: magic_c[net] for net in common}, {net: own_c[net] for net in common}, TOLERANCE)
    lines += ["Net capacitance (fF)", "--------------------",
              f"{'net':16s} {'own netlist':>12s} {'Magic':>10s} {'ratio':>7s} {'own model':>10s} {'ratio':>7s}"]
    model_rows = compare.compare({net: own_c[net] for net in own_c if net in model_c},
                                 {net: model_c[net] for net in own_c if net in model_c}, TOLERANCE)
    model_ratio = {row.net: row.ratio for row in model_rows.rows}
    for row in rows.rows:
        lines.append(f"{row.net:16s} {row.own * 1e15:12.2f} {row.reference * 1e15:10.2f} {row.ratio:7.2f} "
                     f"{model_c.get(row.net, 0.0) * 1e15:10.2f} {model_ratio.get(row.net, math.nan):7.2f}")
    unmatched = sorted(set(magic_c) - set(own_c))
    lines.append(f"Magic's nets with no device, which the own netlist leaves out: {len(unmatched)}, "
                 f"{sum(magic_c[net] for net in unmatched) * 1e15:.2f} fF in all")
    missing = sorted(set(own_c) - set(magic_c))
    if missing:
        lines.append(f"own nets that Magic's netlist lacks: {', '.join(missing)}")
    verdicts.append(("capacitance_vs_magic", rows.passed and not missing))
    lines.append(f"worst against Magic: {rows.worst.net} at {rows.worst.ratio:.2f}")
    if "klayout-pex" in extraction.engine:
        verdicts.append(("own_model_vs_kpex", model_rows.passed))
        lines.append(f"worst own model against klayout-pex: {model_rows.worst.net} at {model_rows.worst.ratio:.2f}")
    lines.append("")

    # resistance on nets that touch no npn13G2
    lines += ["Net resistance, nets without an npn13G2 (ohm, largest between two device terminals)",
              "-" * 84, f"{'net':16s} {'own':>10s} {'Magic':>10s} {'ratio':>7s}"]
    reverse = {own_net: magic_net for magic_net, own_net in names.items()}
    reference, mine = {}, {}
    for net in sorted(own.nets()):
        if net.upper() == "VSS" or compare.touches_npn(own, net):
            continue
        magic_net = reverse.get(net, net)
        if magic_net not in magic.nets() or compare.touches_npn(magic, magic_net):
            continue
        reference[net] = compare.terminal_resistance(magic, magic_net)
        mine[net] = compare.terminal_resistance(own, net)
    both = {net for net in reference if reference[net] > 0 and mine[net] > 0}
    resistance = compare.compare({net: reference[net] for net in both}, {net: mine[net] for net in both}, TOLERANCE)
    for row in resistance.rows:
        lines.append(f"{row.net:16s} {row.own:10.3f} {row.reference:10.3f} {row.ratio:7.2f}")
    verdicts.append(("resistance_vs_magic", resistance.passed))
    lines += [f"worst: {resistance.worst.net} at {resistance.worst.ratio:.2f}", ""]

    # straight wire
    rows_wire, area, fringe = wire_check(Path(folder) / "wire", kpex_program)
    lines += [f"Straight {WIRE[0]} wire over substrate, {WIRE[1]:g} x {WIRE[2]:g} um, against a hand calculation",
              "-" * 72, f"hand plate capacitance {area:.2f} fF and fringe {fringe:.2f} fF"]
    for name, hand, found, engine in rows_wire:
        if found is None:
            lines.append(f"{name:30s} hand {hand:9.3f}  not extracted: {engine}")
            continue
        ratio = found / hand
        verdicts.append((f"wire_{name.split()[0]}", _within(ratio)))
        lines.append(f"{name:30s} hand {hand:9.3f}  {engine} {found:9.3f}  ratio {ratio:5.2f}")
    lines.append("")

    lines += ["Verdicts", "--------", f"tolerance: a ratio from 1/{TOLERANCE:g} to {TOLERANCE:g}"]
    lines += [f"verdict {name}: {'pass' if passed else 'miss'}" for name, passed in verdicts]
    Path(out).write_text("\n".join(lines) + "\n")
    return verdicts


def _within(ratio):
    return 1 / TOLERANCE <= ratio <= TOLERANCE
