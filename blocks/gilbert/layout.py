"""Draws the Gilbert mixer from sizes.json with HIMPL's devices, groups, rings and twins."""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from himpl import tech  # noqa: E402
from himpl.devices import add_box, add_text  # noqa: E402
from himpl.devices.cmim import cmim  # noqa: E402
from himpl.devices.mos_hv import nmos_hv  # noqa: E402
from himpl.devices.npn13g2 import npn13g2  # noqa: E402
from himpl.devices.rppd import rppd  # noqa: E402
from himpl.groups import CLEARANCE, Group, mirror_row, npn_array, rppd_pair, wire, wire_mirror  # noqa: E402
from himpl.place import quad_pattern  # noqa: E402
from himpl.ring import guard_ring  # noqa: E402
from himpl.route import space_beside, strap, twin, via_stack  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sizes_file  # noqa: E402

RULE = tech.RULES
M1, M2, M3, M4, M5 = tech.METALS
TOPVIA1 = tech.TOPVIA1
TOP_METAL_SPACE = tech.RULES["TM1.b"]

COUNTS = ("rf_units", "quad_units", "tail_units", "rf_nx", "quad_nx", "diode_nx", "tail_fingers", "reference_fingers")
LENGTHS = ("degeneration", "load", "filter", "termination", "rf_bias", "lo_bias", "reference", "chain_top", "chain_mid",
           "chain_bottom", "shunt", "filter_cap", "rf_coupling", "lo_coupling", "decoupling")
PORTS = ("VCC", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN")
PROBED = ("lo_base_p", "lo_base_n", "quad_emitter_p", "quad_emitter_n")

LANE = 3.0                         # between a group's ring and the next wire
BAR = 2.0                          # width of the top level's wires
TWIN_WIDTH = 2.0
TWIN_PAD = 3.0                     # the twins' end pads along the run, for more cuts onto the capacitors' plates
RF_BUS = 6.0                       # the RF pair's emitter buses, wide for the emitter current
COLLECTOR_BUS = 3.0                # the RF pair's collector buses
BASE_BUS = 2.0                     # the RF pair's base buses
TWIN_PITCH = 3.0
IF_TWIN_WIDTH = 1.0               # narrower than the input twins, for less capacitance on the long IF run
IF_TWIN_SIDE = 1.5 * TWIN_PITCH + IF_TWIN_WIDTH / 2   # from its centre line to the outer edge of its shields and plane
CAP_GAP = 3.0                      # between the Metal5 plates of a capacitor pair on the axis
RING = 2.0                         # the outer ring's width
TRACK = 1.0                        # the groups' Metal4 tracks
DEGENERATION_GAP = 4.0
PLATE_SPACE = 1.5                  # from a capacitor's Metal5 plate to the termination beside it
TERMINATION_RISE = 1.5
TAP = 2.5                          # TopVia1 pads: two cuts a side inside TV1.d
DIODE_LOOP = 2.8                   # from a bias diode's collector bar out to the Metal1 loop that joins its base
TWIN_REACH = 3.0                   # how far a twin runs along its capacitors' plates
RESISTOR_HEAD = 0.43               # an rppd's contact head reaches this far beyond its body
HEAD_LANDING = 1.2                 # Metal1 over a degeneration resistor's emitter head, beyond the head
SHIELD_MARGIN = 1.0                # the LO bases' Metal4 shield beyond their Metal5 wire, each side


class LayoutError(ValueError):
    """Sizes that the mixer's layout cannot be drawn from."""


def read_sizes(path):
    """Unit counts and µm sizes of sizes.json, checked before anything is drawn."""
    sizes = sizes_file.load(path, LayoutError)
    for key in COUNTS:
        value = sizes.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise LayoutError(f"{path}: {key} is {value!r}, not a whole number above zero")
    for key in (f"{name}_{side}" for name in LENGTHS for side in "wl"):
        value = sizes.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{path}: {key} is {value!r}, not a length in µm above zero")
    for key in ("rf_units", "tail_units"):
        if sizes[key] % 2:
            raise LayoutError(f"{path}: {key} is {sizes[key]}; the common-centroid rows need an even count")
    return sizes


@dataclass
class Block:
    layout: kdb.Layout
    top: kdb.Cell
    sizes: dict
    labels: dict = field(default_factory=dict)
    bars: dict = field(default_factory=dict)
    side_plates: list = field(default_factory=list)
    right_rings: list = field(default_factory=list)
    paths: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)

    def group_cell(self, name):
        return self.layout.create_cell(f"gilbert_{name}")

    def put(self, cell, x, y):
        trans = kdb.DTrans(x, y)
        self.top.insert(kdb.DCellInstArray(cell.cell_index(), trans))
        return trans

    def label(self, net, layer, box):
        self.labels[net] = (layer, box)


def gilbert(sizes, kit=tech.KIT):
    layout = tech.new_layout(kit)
    block = Block(layout, layout.create_cell("gilbert"), sizes)
    rf_group, quad_group = _rf_group(block), _quad_group(block)
    rf_tap = _snap(rf_group.ring.outer.width() / 2 + LANE + TAP / 2)
    lo_tap = _snap(max(quad_group.ring.outer.width() / 2 + LANE + TAP / 2,
                       sizes["lo_coupling_w"] + CAP_GAP / 2 + 2 * RULE["MIM.c"] + 2 * PLATE_SPACE + sizes["termination_w"] + TAP))

    rf_input = _input(block, "rf", sizes["rf_coupling_w"], sizes["rf_coupling_l"], sizes["rf_bias_w"], sizes["rf_bias_l"], 0.0, rf_tap, "top")
    mirror = _mirror(block, rf_input.top + 2 * LANE + BAR)
    degeneration = _degeneration(block, mirror.top + LANE)
    rf = _placed(block, rf_group, 0.0, degeneration.top + 2 * LANE + BAR)
    quad = _quad(block, quad_group, rf)
    loads, filters = _loads_and_filters(block, quad)
    lo_bottom = _lo_bias_lane(block, filters)
    lo_input = _input(block, "lo", sizes["lo_coupling_w"], sizes["lo_coupling_l"], sizes["lo_bias_w"], sizes["lo_bias_l"], lo_bottom, lo_tap,
                      "bottom")

    _emitters(block, rf, degeneration, mirror)
    _bases(block, rf, quad, rf_input, lo_input, (loads, filters))
    _sides(block, quad, loads, filters, mirror, rf_input, lo_input)
    _draw_bars(block)
    ring = _outer_ring(block, [rf_input, mirror, degeneration, rf, quad, loads, filters, lo_input])
    _twins(block, rf_input, lo_input, ring)
    missing = [net for net in PORTS + PROBED if net not in block.labels]
    if missing:
        raise LayoutError(f"no label for {', '.join(missing)}")
    for net, (layer, box) in block.labels.items():
        add_text(block.top, layer.label, net, box.center().x, box.center().y)
    return block


@dataclass
class Placed:
    """A group as placed in the top cell: its ring's outer box and each net's wire, in the top cell's µm."""

    ring: kdb.DBox
    ports: dict
    extra: dict = field(default_factory=dict)

    @property
    def top(self):
        return self.ring.top


def _placed(block, group, x, y):
    """Puts a group's cell so that its ring is centred on x and its lowest shape sits at y."""
    box = group.cell.dbbox()
    trans = block.put(group.cell, round(x - group.ring.outer.center().x, 6), round(y - box.bottom, 6))
    ports = {net: (layer, trans * port) for net, (layer, port) in group.ports.items()}
    placed = Placed(trans * group.ring.outer, ports, {"trans": trans, "outline": trans * box, "group": group})
    block.groups[group.cell.name] = placed
    return placed


def _mirror(block, y):
    layout, sizes = block.layout, block.sizes
    cell = block.group_cell("mirror")
    output = nmos_hv(layout, sizes["mirror_w"], sizes["mirror_l"], sizes["tail_fingers"], name="gilbert_mirror_unit")
    reference = nmos_hv(layout, sizes["mirror_w"], sizes["mirror_l"], sizes["reference_fingers"], name="gilbert_mirror_reference")
    half = sizes["tail_units"] // 2
    sites = [(None, output)] + [("T", output)] * half + [("R", reference)] + [("T", output)] * half + [(None, output)]
    row, units, dummies = mirror_row(cell, sites, "gilbert_mirror")
    buses = {"mirror_gate": _snap(sizes["mirror_w"] * 0.6), "tail": _snap(sizes["mirror_w"] * 0.2)}
    group = wire_mirror(cell, row, units, dummies, buses, {"T": "tail", "R": "mirror_gate"})
    return _placed(block, group, 0.0, y)


def _degeneration(block, y):
    """The two emitter resistors side by side, P on the left, in one ring; no dummies, as in the schematic."""
    layout, sizes = block.layout, block.sizes
    cell = block.group_cell("degeneration")
    device = rppd(layout, sizes["degeneration_w"], sizes["degeneration_l"], name="gilbert_degeneration_unit")
    ports = {}
    for side, x in (("p", -DEGENERATION_GAP / 2 - sizes["degeneration_w"]), ("n", DEGENERATION_GAP / 2)):
        trans = kdb.DTrans(x, 0.0)
        cell.insert(kdb.DCellInstArray(device.cell.cell_index(), trans))
        # the emitter head widened upward on Metal1 for more rows of cuts
        head = trans * device.terminals["M"][1]
        landing = kdb.DBox(head.left, head.bottom, head.right, _snap(head.top + HEAD_LANDING))
        add_box(cell, M1, landing.left, landing.bottom, landing.right, landing.top)
        ports[f"rf_emitter_{side}"] = (M1, landing)
        ports[f"tail_{side}"] = (M1, trans * device.terminals["P"][1])
    ring = guard_ring(cell, cell.dbbox(), CLEARANCE)
    ports["VSS"] = ring.terminals["VSS"]
    return _placed(block, Group(cell, None, ring, ports), 0.0, y)


def _rf_group(block):
    sizes = block.sizes
    cell = block.group_cell("rf")
    nets = {"A": ("quad_emitter_p", "rf_base_p", "rf_emitter_p"), "B": ("quad_emitter_n", "rf_base_n", "rf_emitter_n")}
    # Each emitter takes the three tracks that its unit's column leaves free, for more cuts a unit.
    tracks = {-2.8: ("rf_emitter_p", "rf_emitter_n"), -1.4: ("quad_emitter_p", "rf_emitter_n"), 0.0: ("rf_base_p", "rf_base_n"),
              1.4: ("quad_emitter_n", "rf_emitter_p"), 2.8: ("rf_emitter_n", "rf_emitter_p")}
    # The bases run above the collectors, away from the emitters, whose coupling to them is a loss at RF. The two
    # collector buses lie side by side on Metal3, so they do not face each other across a layer.
    buses = {"quad_emitter_p": (M3, "top", 0, COLLECTOR_BUS), "quad_emitter_n": (M3, "top", 1, COLLECTOR_BUS),
             "rf_base_p": (M5, "top", 2, BASE_BUS), "rf_base_n": (M3, "top", 2, BASE_BUS),
             "rf_emitter_p": (M5, "bottom", 0), "rf_emitter_n": (M3, "bottom", 0)}
    return npn_array(cell, "ABBA" * (sizes["rf_units"] // 2), sizes["rf_nx"], nets, tracks, buses, "gilbert_rf", bus_width=RF_BUS)


def _quad_group(block):
    sizes = block.sizes
    cell = block.group_cell("quad")
    nets = {"A": ("out_p", "lo_base_p", "quad_emitter_p"), "B": ("out_n", "lo_base_n", "quad_emitter_p"),
            "C": ("out_p", "lo_base_n", "quad_emitter_n"), "D": ("out_n", "lo_base_p", "quad_emitter_n")}
    tracks = {-2.8: ("out_p",), -1.4: ("quad_emitter_p",), 0.0: ("lo_base_p", "lo_base_n"), 1.4: ("quad_emitter_n",),
              2.8: ("out_n",)}
    # collector and emitter buses side by side on Metal3, so that P and N do not face each other across a layer
    buses = {"out_p": (M3, "top", 0), "out_n": (M3, "top", 1), "lo_base_p": (M5, "top", 2), "lo_base_n": (M3, "top", 2),
             "quad_emitter_p": (M3, "bottom", 0), "quad_emitter_n": (M3, "bottom", 1)}
    return npn_array(cell, quad_pattern(sizes["quad_units"]), sizes["quad_nx"], nets, tracks, buses, "gilbert_quad")


def _quad(block, group, rf):
    quad = _placed(block, group, 0.0, max(rf.top, rf.extra["outline"].top) + LANE)

    # quad emitters: the RF pair's collector buses up to the quad's emitter buses, on Metal4 in line with both tracks
    rf_columns = _columns(rf)
    for x in _columns(quad):
        if not any(abs(x - other) < 1e-6 for other in rf_columns):
            raise LayoutError(f"the quad's column at {x:.3f} µm has no RF pair column under it")
        for net, offset in (("quad_emitter_p", -1.4), ("quad_emitter_n", 1.4)):
            low_layer, low = rf.ports[net]
            high_layer, high = quad.ports[net]
            column = kdb.DBox(x + offset - TRACK / 2, low.bottom, x + offset + TRACK / 2, high.top)
            wire(block.top, M4, column)
            for layer, bus in ((low_layer, low), (high_layer, high)):
                _land(block.top, kdb.DBox(column.left, bus.bottom, column.right, bus.top), layer)
    return quad


def _loads_and_filters(block, quad):
    """Loads over the quad and the filter resistors over the loads, each an ABBA pair; Metal3 bars between them.

    Each of the quad's collector tracks rises on Metal4 through both bars of its net: the bar under the loads
    and the bar under the filter resistors.
    """
    sizes, top = block.sizes, block.top
    bars = block.bars
    y = quad.top + LANE + BAR / 2
    for index, net in enumerate(("out_p", "out_n", "VCC")):
        bars[net] = [M3, _snap(y + index * (BAR + 1.0)), math.inf, -math.inf]

    cell = block.group_cell("load")
    group = rppd_pair(cell, sizes["load_w"], sizes["load_l"], "gilbert_load", ports=("out_p", "VCC_left", "out_n", "VCC_right"),
                      middles={"A": "load_mid_p", "B": "load_mid_n"})
    loads = _placed(block, group, 0.0, bars["VCC"][1] + BAR / 2 + 0.5)
    for port, net in (("out_p", "out_p"), ("VCC_left", "VCC"), ("out_n", "out_n"), ("VCC_right", "VCC")):
        _, strap = loads.ports[port]
        _drop(block, strap, net)

    joints = max(loads.ports[name][1].top for name in ("load_mid_p", "load_mid_n"))
    y = joints + 1.0 + BAR / 2
    for index, net in enumerate(("out_n_upper", "out_p_upper")):
        bars[net] = [M3, _snap(y + index * (BAR + 1.0)), math.inf, -math.inf]

    # a lane for the IF twin over the upper bars, then the bars of the filter capacitors
    lane = _snap(bars["out_p_upper"][1] + BAR / 2 + 1.0 + IF_TWIN_SIDE)
    capacitor_bars = _snap(lane + IF_TWIN_SIDE + 1.0 + BAR / 2)

    # The two IF heads stand side by side at the row's P end, so that the pair leaves the filter together.
    cell = block.group_cell("filter")
    group = rppd_pair(cell, sizes["filter_w"], sizes["filter_l"], "gilbert_filter", ports=("IFP", "IFN", "out_n", "out_p"),
                      middles={"A": "filter_mid_p", "B": "filter_mid_n"})
    ring_to_bottom = group.ring.outer.bottom - group.cell.dbbox().bottom
    filters = _placed(block, group, 0.0, capacitor_bars + BAR / 2 + 1.0 - ring_to_bottom)
    for port in ("out_p", "out_n"):
        _, strap = filters.ports[port]
        _drop(block, strap, port + "_upper")

    # collector tracks up through the bars
    for x in _columns(quad):
        for net, offset in (("out_p", -2.8), ("out_n", 2.8)):
            layer, bus = quad.ports[net]
            upper = bars[net + "_upper"][1]
            column = kdb.DBox(x + offset - TRACK / 2, bus.bottom, x + offset + TRACK / 2, upper + BAR / 2)
            wire(top, M4, column)
            _land(top, kdb.DBox(column.left, bus.bottom, column.right, bus.top), layer)
            for name in (net, net + "_upper"):
                _tap(block, name, column.left, column.right)
                level = bars[name][1]
                _land(top, kdb.DBox(column.left, level - BAR / 2, column.right, level + BAR / 2), M3)

    # IF heads onto the capacitors' bars under the filter's ring, and on down to the twin
    landings = {}
    for name in "PN":
        _, head = filters.ports[f"IF{name}"]
        bars[f"IF{name}"] = [M3, capacitor_bars, math.inf, -math.inf]
        _tap(block, f"IF{name}", head.left, head.right)
        landing = kdb.DBox(head.left, capacitor_bars - BAR / 2, head.right, capacitor_bars + BAR / 2)
        landings[name] = via_stack(top, landing, 1, 2)
    _if_feeds(block, filters, lane, landings)
    return loads, filters


def _if_feeds(block, filters, lane, landings):
    """The IF heads down to the inner end of the IF twin, which runs in the lane towards the filter's P side.

    Each head drops on Metal2 and runs on Metal4 to its half's end pad. P's head, the outer one, drops past N's run
    to one head pitch below N's, so its longer drop makes up N's longer run; both then close in to the twin's pitch
    by equal steps. The two feeds have equal length and equal cuts.
    """
    top = block.top
    heads = {name: filters.ports[net][1] for name, net in (("P", "IFP"), ("N", "IFN"))}
    spacing = round(heads["N"].center().x - heads["P"].center().x, 6)
    if spacing <= 0:
        raise LayoutError("the filter's IFN head does not stand beside IFP, away from the P side")
    step = _snap((spacing - TWIN_PITCH) / 2)
    end = _snap(heads["P"].left - 1.0 - TWIN_PAD / 2)
    turn = _snap((end + heads["P"].center().x) / 2)
    drop = _snap(lane - spacing / 2)
    levels = {"P": (drop, drop + step), "N": (round(drop + spacing, 6), round(drop + spacing - step, 6))}

    ends, feeds = {}, {}
    for name, head in heads.items():
        level, target = levels[name]
        x = head.center().x
        wire(top, M2, kdb.DBox(head.left, level - BAR / 2, head.right, head.top))
        cuts = via_stack(top, kdb.DBox(head.left, level - BAR / 2, head.right, level + BAR / 2), 1, 3)
        strap(top, M4, [(x, level), (turn, level), (turn, target), (end, target)], BAR)
        length = (head.top - head.width() / 2 - level) + (x - turn) + abs(target - level) + (turn - end)
        feeds[name] = (round(length, 6), sum(cuts) + sum(landings[name]))
        ends[name] = (end, target)
    filters.extra["if_ends"] = ends
    block.paths["if_feed"] = feeds


def _lo_bias_lane(block, filters):
    """The lo_bias bar over the filter resistors' joints; returns the bottom of the LO input above it."""
    joints = max(filters.ports[name][1].top for name in ("filter_mid_p", "filter_mid_n"))
    y = _snap(joints + 1.0 + BAR / 2)
    block.bars["lo_bias"] = [M3, y, math.inf, -math.inf]
    return y + BAR / 2 + 1.0


def _emitters(block, rf, degeneration, mirror):
    """The RF pair's emitter buses down to the degeneration resistors, and those into the mirror's tail bus.

    Each side's half of the row has a Metal4 plate under the emitter buses, carrying a via stack along its resistor's
    head. Columns join the plate to the emitter bus above it wherever the row leaves Metal4 free: under its own
    units' emitter tracks and their collector track, and under the other side's units' collector track. The two
    resistors' other heads share one Metal4 plate down to the tail bus.
    """
    top = block.top
    group, trans = rf.extra["group"], rf.extra["trans"]
    offsets = {("p", "A"): (-2.8, -1.4, 1.4, 2.8), ("p", "B"): (1.4,), ("n", "B"): (-2.8, -1.4, 1.4, 2.8), ("n", "A"): (-1.4,)}
    for side, sign in (("p", -1), ("n", 1)):
        layer, bus = rf.ports[f"rf_emitter_{side}"]
        _, head = degeneration.ports[f"rf_emitter_{side}"]
        plate_top = _snap(bus.bottom - RULE["Mn.f"])
        if sign < 0:
            plate = kdb.DBox(rf.ring.left, head.bottom, head.right, plate_top)
        else:
            plate = kdb.DBox(head.left, head.bottom, rf.ring.right, plate_top)
        xs = []
        for unit in group.array.units:
            centre = round((trans * (unit.origin + unit.device.cell.dbbox().center())).x, 6)
            xs += [centre + offset for offset in offsets[side, unit.member]]
        xs = sorted(x for x in xs if plate.left + TRACK / 2 <= x <= plate.right - TRACK / 2)
        cuts = 0
        for x in xs:
            column = kdb.DBox(x - TRACK / 2, plate_top - TRACK, x + TRACK / 2, bus.top)
            wire(top, M4, column)
            cuts += sum(_land(top, kdb.DBox(column.left, bus.bottom, column.right, bus.top), layer))
        wire(top, M4, plate)
        stack = via_stack(top, head, 0, 3)
        block.paths[f"rf_emitter_{side}"] = {"columns": len(xs), "bus": cuts, "head": stack}

    heads = [degeneration.ports[f"tail_{side}"][1] for side in "pn"]
    _, tail = mirror.ports["tail"]
    for head in heads:
        block.paths["tail"] = {"head": via_stack(top, head, 0, 3)}
    wire(top, M4, kdb.DBox(heads[0].left, tail.bottom, heads[1].right, heads[0].top))
    landing = kdb.DBox(max(heads[0].left, tail.left), tail.bottom, min(heads[1].right, tail.right), tail.top)
    block.paths["tail"]["bus"] = _land(top, landing, M3)


def _bases(block, rf, quad, rf_input, lo_input, grounds):
    """Base buses out to the side and up or down to the coupling capacitors' taps: P on the left, N on the right.

    The RF bases run on Metal4. The quad's bases run on Metal5 over a grounded Metal4 shield, because they cross
    the collector and IF bars on their way up, each side the bars of its own side only: 1 fF from each base to its
    IF pin set the LO leak at fast_hot. The shield lands on a Metal1 strap from each group ring in grounds.
    """
    top = block.top
    for side in "pn":
        layer, bus = rf.ports[f"rf_base_{side}"]
        _, tap = rf_input.ports[f"base_{side}"]
        wire(top, layer, kdb.DBox(min(bus.left, tap.left), bus.bottom, max(bus.right, tap.right), bus.top))
        wire(top, M4, kdb.DBox(tap.left, min(bus.bottom, tap.bottom), tap.right, max(bus.top, tap.top)))
        _land(top, kdb.DBox(tap.left, bus.bottom, tap.right, bus.top), layer)

    for side, sign in (("p", -1), ("n", 1)):
        layer, bus = quad.ports[f"lo_base_{side}"]
        _, tap = lo_input.ports[f"base_{side}"]
        space = space_beside(M4, tap.width() + 2 * SHIELD_MARGIN)
        wire(top, layer, kdb.DBox(min(bus.left, tap.left), bus.bottom, max(bus.right, tap.right), bus.top))
        wire(top, M5, kdb.DBox(tap.left, bus.bottom, tap.right, tap.top))
        if layer != M5:
            via_stack(top, kdb.DBox(tap.left, bus.bottom, tap.right, bus.top), tech.METALS.index(layer), 4)
        via_stack(top, kdb.DBox(tap.left, _snap(tap.top - TAP), tap.right, tap.top), 3, 4)
        shield = kdb.DBox(_snap(tap.left - SHIELD_MARGIN), _snap(bus.top + space), _snap(tap.right + SHIELD_MARGIN),
                          _snap(tap.bottom - space))
        wire(top, M4, shield)
        for group in grounds:
            y = _snap(group.ring.center().y)
            if not shield.bottom + BAR < y < shield.top - BAR:
                raise LayoutError(f"the LO base shield does not reach the ring of {group.extra['group'].cell.name}")
            ring_side = group.ring.left + RING / 2 if sign < 0 else group.ring.right - RING / 2
            add_box(top, M1, min(ring_side, shield.left), y - BAR / 2, max(ring_side, shield.right), y + BAR / 2)
            via_stack(top, kdb.DBox(shield.left, y - BAR / 2, shield.right, y + BAR / 2), 0, 3)
        block.paths[f"lo_base_shield_{side}"] = {"length": round(shield.height(), 3), "grounds": len(grounds)}
    for side in "pn":
        block.label(f"lo_base_{side}", *quad.ports[f"lo_base_{side}"])
        block.label(f"quad_emitter_{side}", *quad.ports[f"quad_emitter_{side}"])


def _input(block, name, cap_w, cap_l, bias_w, bias_l, bottom, tap_x, tap_side):
    """The coupling capacitors of an input pair on the axis, P on the left, with their terminations and bias resistors.

    Each capacitor's Metal5 plate is the pin net: a shielded twin runs between the plates from the block's edge and
    lands on them. The terminations sit beside the plates and reach them on Metal5. The top plate leaves on
    TopMetal1 for a TopVia1 pad at tap_x, at the plate's bottom or top edge (tap_side), and the bias resistor lies
    beyond the pad. Everything is drawn in a cell of its own, in a ring, placed on the axis with its lowest shape at
    bottom.
    """
    layout, sizes = block.layout, block.sizes
    cell = block.group_cell(f"{name}_input")
    capacitor = cmim(layout, cap_w, cap_l, name=f"gilbert_{name}_coupling")
    termination = rppd(layout, sizes["termination_w"], sizes["termination_l"], name=f"gilbert_{name}_termination")
    bias = rppd(layout, bias_w, bias_l, name=f"gilbert_{name}_bias")
    rim = RULE["MIM.c"]
    ports = {}
    pins = {}
    outer = CAP_GAP / 2 + 2 * rim + cap_w
    for side, sign in (("p", -1), ("n", 1)):
        # capacitor
        origin = CAP_GAP / 2 + rim if sign > 0 else -outer + rim
        trans = kdb.DTrans(origin, 0.0)
        cell.insert(kdb.DCellInstArray(capacitor.cell.cell_index(), trans))
        plate = trans * capacitor.terminals["MINUS"][1]
        top_plate = trans * capacitor.terminals["PLUS"][1]
        pins[side] = plate

        # termination beside the plate, its upper head on the plate's Metal5
        width = sizes["termination_w"]
        x = -outer - PLATE_SPACE - width if sign < 0 else outer + PLATE_SPACE
        place = kdb.DTrans(x, TERMINATION_RISE)
        cell.insert(kdb.DCellInstArray(termination.cell.cell_index(), place))
        head = place * termination.terminals["M"][1]
        via_stack(cell, head, 0, 4)
        if sign < 0:
            add_box(cell, M5, head.left, head.bottom, plate.left + BAR, head.top + BAR)
        else:
            add_box(cell, M5, plate.right - BAR, head.bottom, head.right, head.top + BAR)
        ports[f"termination_{side}"] = (M1, place * termination.terminals["P"][1])

        # top plate out to a TopVia1 pad beside it, and the bias resistor beyond the pad
        tap = sign * tap_x
        if tap_side == "bottom":
            pad = kdb.DBox(tap - TAP / 2, top_plate.bottom, tap + TAP / 2, top_plate.bottom + TAP)
            place = kdb.DTrans(tap - bias_w / 2, pad.bottom - LANE - bias_l - RESISTOR_HEAD)
            near, far = "M", "P"
        else:
            pad = kdb.DBox(tap - TAP / 2, top_plate.top - TAP, tap + TAP / 2, top_plate.top)
            place = kdb.DTrans(tap - bias_w / 2, pad.top + LANE + RESISTOR_HEAD)
            near, far = "P", "M"
        reach = kdb.DBox(min(pad.left, top_plate.left), pad.bottom, max(pad.right, top_plate.right), pad.top)
        add_box(cell, tech.TOPMETAL1, reach.left, reach.bottom, reach.right, reach.top)
        _top_via(cell, pad)
        via_stack(cell, pad, 3, 4)
        cell.insert(kdb.DCellInstArray(bias.cell.cell_index(), place))
        near_head = place * bias.terminals[near][1]
        far_head = place * bias.terminals[far][1]
        via_stack(cell, near_head, 0, 3)
        base = kdb.DBox(pad.left, min(near_head.bottom, pad.bottom), pad.right, max(near_head.top, pad.top))
        wire(cell, M4, base)
        via_stack(cell, far_head, 0, 2)
        ports[f"bias_{side}"] = (M3, far_head)
        ports[f"base_{side}"] = (M4, base)

    ring = guard_ring(cell, cell.dbbox(), CLEARANCE)
    for side in "pn":
        _, head = ports[f"termination_{side}"]
        wire(cell, M1, kdb.DBox(head.left, ring.inner.bottom, head.right, head.top))
    ports["VSS"] = ring.terminals["VSS"]
    placed = _placed(block, Group(cell, None, ring, ports), 0.0, bottom)
    placed.extra["pins"] = {side: placed.extra["trans"] * plate for side, plate in pins.items()}
    return placed


def _top_via(cell, pad):
    """TopVia1 cuts in a pad of TopMetal1 over Metal5."""
    size, space, enclosure = RULE["TV1.a"], RULE["TV1.b"], RULE["TV1.d"]
    inner = pad.enlarged(-enclosure, -enclosure)
    count = int((inner.width() + space) // (size + space))
    rows = int((inner.height() + space) // (size + space))
    if count < 1 or rows < 1:
        raise LayoutError(f"a TopVia1 pad of {pad.width():g} × {pad.height():g} µm holds no cut")
    pitch = size + space
    left = _snap(pad.center().x - (count * pitch - space) / 2)
    low = _snap(pad.center().y - (rows * pitch - space) / 2)
    for column in range(count):
        for row in range(rows):
            add_box(cell, TOPVIA1, left + column * pitch, low + row * pitch, left + column * pitch + size, low + row * pitch + size)
    add_box(cell, M5, pad.left, pad.bottom, pad.right, pad.top)


def _sides(block, quad, loads, filters, mirror, rf_input, lo_input):
    """Shunt and filter capacitors beside the core, P on the left; the bias chain and the mirror's reference on the right."""
    sizes, top = block.sizes, block.top
    _, lo_tap = lo_input.ports["base_n"]
    _, rf_tap = rf_input.ports["base_n"]
    near = _snap(lo_tap.right + TOP_METAL_SPACE + TAP / 2)
    for side, sign in (("p", -1), ("n", 1)):
        _side_cap(block, f"shunt_{side}", sizes["shunt_w"], sizes["shunt_l"], f"out_{side}", sign * near)
        _side_cap(block, f"filter_{side}", sizes["filter_cap_w"], sizes["filter_cap_l"], f"IF{side.upper()}", sign * near)

    # RF and LO bias resistors' far heads to their bars
    block.bars["rf_bias"] = [M3, _snap(rf_input.top + LANE), math.inf, -math.inf]
    for source, net in ((rf_input, "rf_bias"), (lo_input, "lo_bias")):
        y = block.bars[net][1]
        for side in "pn":
            _, head = source.ports[f"bias_{side}"]
            wire(top, M3, kdb.DBox(head.left, min(head.bottom, y - BAR / 2), head.right, max(head.top, y + BAR / 2)))
            _tap(block, net, head.left, head.right)
    far = _snap(rf_tap.right + LANE + TAP)
    _side_cap(block, "decoupling_rf", sizes["decoupling_w"], sizes["decoupling_l"], "rf_bias", -far)
    _side_cap(block, "decoupling_lo", sizes["decoupling_w"], sizes["decoupling_l"], "lo_bias", -near)

    # bias chain and reference, under the VCC bar's right end
    bias = _bias(block)
    x = far + LANE
    y = block.bars["VCC"][1] - bias.ring.outer.height() - LANE - BAR
    placed = _placed(block, bias, x + bias.ring.outer.width() / 2, y)
    block.right_rings.append(placed.ring)
    for net, (layer, box) in placed.ports.items():
        if net == "VSS":
            continue
        goal = {"VCC": "VCC", "lo_bias": "lo_bias", "rf_bias": "rf_bias", "mirror_gate": None}[net]
        if goal:
            level = block.bars[goal][1]
            column = kdb.DBox(box.left, min(box.bottom, level - BAR / 2), box.right, max(box.top, level + BAR / 2))
            wire(top, M4, column)
            _land(top, box, layer)
            _land(top, kdb.DBox(box.left, level - BAR / 2, box.right, level + BAR / 2), M3)
            _tap(block, goal, box.left, box.right)
            if net == "VCC":
                block.label("VCC", M4, column)
        else:
            _, gate = mirror.ports["mirror_gate"]
            column = kdb.DBox(box.left, gate.bottom, box.right, box.top)
            wire(top, M4, column)
            _land(top, box, layer)
            _land(top, kdb.DBox(box.left, gate.bottom, box.right, gate.top), M3)
            wire(top, M3, kdb.DBox(gate.left, gate.bottom, box.right, gate.top))


def _side_cap(block, name, w, l, net, x):
    """A capacitor beside the core with its top plate on a TopVia1 pad at x on its net's bar, and the rest of it
    above the pad and away from the axis. Its Metal5 plate is VSS, joined to the outer ring later."""
    layout, top = block.layout, block.top
    sign = 1 if x > 0 else -1
    capacitor = cmim(layout, w, l, name=f"gilbert_{name}")
    y = block.bars[net][1]
    pad = kdb.DBox(x - TAP / 2, y - TAP / 2, x + TAP / 2, y + TAP / 2)
    rim = RULE["MIM.c"]
    left = pad.left if sign > 0 else pad.right - w
    trans = kdb.DTrans(left, pad.top + rim + RULE["Mn.f"])
    top.insert(kdb.DCellInstArray(capacitor.cell.cell_index(), trans))
    plate = trans * capacitor.terminals["PLUS"][1]
    add_box(top, tech.TOPMETAL1, pad.left, pad.bottom, pad.right, plate.bottom + TAP)
    _top_via(top, pad)
    via_stack(top, pad, 2, 4)
    _tap(block, net, pad.left, pad.right)
    block.side_plates.append((sign, trans * capacitor.terminals["MINUS"][1]))


def _bias(block):
    """The bias chain in one column, VCC at the top: the top resistor, the LO diode, the middle resistor, the RF
    diode and the bottom resistor, joined head to terminal; the mirror's reference resistor beside it, in one ring."""
    layout, sizes = block.layout, block.sizes
    cell = block.group_cell("bias")
    ports = {}
    resistors = {name: rppd(layout, sizes[f"{name}_w"], sizes[f"{name}_l"], name=f"gilbert_bias_{name}")
                 for name in ("chain_top", "chain_mid", "chain_bottom", "reference")}
    diode = npn13g2(layout, sizes["diode_nx"], name="gilbert_bias_diode")
    width = sizes["chain_top_w"]
    outline = diode.cell.dbbox()

    # column from the top down
    y = 0.0
    placed = {}
    for name in ("chain_top", "lo_diode", "chain_mid", "rf_diode", "chain_bottom"):
        if name.endswith("diode"):
            place = kdb.DTrans(width / 2, y - LANE - outline.top)
            cell.insert(kdb.DCellInstArray(diode.cell.cell_index(), place))
            placed[name] = place
            y = y - LANE - outline.height()
        else:
            device = resistors[name]
            box = device.cell.dbbox()
            place = kdb.DTrans(0.0, y - LANE - box.top)
            cell.insert(kdb.DCellInstArray(device.cell.cell_index(), place))
            placed[name] = place
            y = y - LANE - box.height()

    def head(name, which):
        return placed[name] * resistors[name].terminals[which][1]

    def terminal(name, which):
        return placed[name] * diode.terminals[which][1]

    # resistor to the next diode's collector, diode emitter to the next resistor, each diode's base to its collector
    for upper, lower in (("chain_top", "lo_diode"), ("chain_mid", "rf_diode")):
        tail_head, collector = head(upper, "P"), terminal(lower, "C")
        add_box(cell, M1, tail_head.left, collector.bottom, tail_head.right, tail_head.top)
        base = terminal(lower, "B")
        loop = collector.right + DIODE_LOOP
        add_box(cell, M1, collector.right - BAR / 4, collector.bottom, loop, collector.top)
        add_box(cell, M1, loop - BAR / 4, base.bottom, loop, collector.top)
        add_box(cell, M1, base.right - BAR / 4, base.bottom, loop, base.top)
    for upper, lower in (("lo_diode", "chain_mid"), ("rf_diode", "chain_bottom")):
        emitter, top_head = terminal(upper, "E"), head(lower, "M")
        add_box(cell, M2, top_head.left, top_head.bottom, top_head.right, emitter.top)
        via_stack(cell, top_head, 0, 1)

    # reference beside the column, its upper head level with the top resistor's
    reference = resistors["reference"]
    upper = head("chain_top", "M")
    x = -LANE - reference.cell.dbbox().right - BAR
    place = kdb.DTrans(x, upper.bottom - reference.terminals["M"][1].bottom)
    cell.insert(kdb.DCellInstArray(reference.cell.cell_index(), place))
    reference_upper = place * reference.terminals["M"][1]
    reference_lower = place * reference.terminals["P"][1]

    ring = guard_ring(cell, cell.dbbox(), CLEARANCE)
    bottom = head("chain_bottom", "P")
    add_box(cell, M1, bottom.left, ring.inner.bottom, bottom.right, bottom.top)

    # ports on Metal3 pads over the heads and the joints
    for box in (upper, reference_upper):
        via_stack(cell, box, 0, 2)
    vcc = kdb.DBox(reference_upper.left, upper.bottom, upper.right, upper.top)
    add_box(cell, M3, vcc.left, vcc.bottom, vcc.right, vcc.top)
    ports["VCC"] = (M3, kdb.DBox(reference_upper.left, upper.bottom, reference_upper.right, upper.top))
    via_stack(cell, reference_lower, 0, 2)
    ports["mirror_gate"] = (M3, reference_lower)
    for upper_name, net in (("chain_top", "lo_bias"), ("chain_mid", "rf_bias")):
        joint = head(upper_name, "P")
        pad = kdb.DBox(joint.left, joint.bottom - 0.1, joint.right, joint.top)
        via_stack(cell, pad, 0, 2)
        ports[net] = (M3, pad)
    ports["VSS"] = ring.terminals["VSS"]
    return Group(cell, None, ring, ports)


def _bar_box(block, net):
    layer, y, left, right = block.bars[net]
    return kdb.DBox(left, y - BAR / 2, right, y + BAR / 2)


def _draw_bars(block):
    for net in block.bars:
        if block.bars[net][2] < block.bars[net][3]:
            wire(block.top, M3, _bar_box(block, net))


def _outer_ring(block, groups):
    """The ring around the whole block, every group's ring tied to it on Metal1 on the left and the bias chain's on the
    right, and the side capacitors' plates on Metal5 through a via stack onto it."""
    top = block.top
    ring = guard_ring(top, top.dbbox(), LANE, width=RING, name="gilbert_outer_ring")
    for group in groups:
        y = _snap(group.ring.center().y)
        add_box(top, M1, ring.inner.left - 0.1, y - BAR / 2, group.ring.left + RING / 2, y + BAR / 2)
    for box in block.right_rings:
        y = _snap(box.center().y)
        add_box(top, M1, box.right - RING / 2, y - BAR / 2, ring.inner.right + 0.1, y + BAR / 2)
    for sign, plate in block.side_plates:
        y = _snap(plate.center().y)
        if sign < 0:
            strip = kdb.DBox(ring.outer.left, y - BAR / 2, plate.left + BAR, y + BAR / 2)
            landing = kdb.DBox(ring.outer.left, y - BAR / 2, ring.inner.left, y + BAR / 2)
        else:
            strip = kdb.DBox(plate.right - BAR, y - BAR / 2, ring.outer.right, y + BAR / 2)
            landing = kdb.DBox(ring.inner.right, y - BAR / 2, ring.outer.right, y + BAR / 2)
        add_box(top, M5, strip.left, strip.bottom, strip.right, strip.top)
        via_stack(top, landing, 0, 4)
    block.label("VSS", M1, kdb.DBox(ring.outer.left, ring.outer.bottom, ring.outer.right, ring.inner.bottom))
    return ring


def _if_twin(block, filters, ring):
    """IF out at the left side of the block: a shielded twin from the ring's edge to the ends of the filter's feeds."""
    top = block.top
    ends = filters.extra["if_ends"]
    edge = ring.outer.left
    route = twin(top, 2, ((edge, ends["P"][1]), (edge, ends["N"][1])), (ends["P"], ends["N"]), width=IF_TWIN_WIDTH, pins=(2, 3),
                 pad_length=TWIN_PAD)
    for name, key in (("IFP", "AP"), ("IFN", "AN")):
        block.label(name, *route.terminals[key])
    centre = _snap((ends["P"][1] + ends["N"][1]) / 2)
    band = kdb.DBox(ring.outer.left, centre - TWIN_PITCH * 2, ring.inner.left, centre + TWIN_PITCH * 2)
    via_stack(top, band, 0, 1)
    block.paths["twin_if"] = {name: (half.length, half.vias) for name, half in route.halves.items()}


def _twins(block, rf_input, lo_input, ring):
    """RF from under the block and LO from over it, each a shielded twin from the ring's edge to its capacitors' plates,
    and IF out at the left side."""
    top = block.top
    _if_twin(block, block.groups["gilbert_filter"], ring)
    half = TWIN_PITCH / 2
    for source, pins, edge, inward in ((rf_input, ("RFP", "RFN"), ring.outer.bottom, 1), (lo_input, ("LOP", "LON"), ring.outer.top, -1)):
        plate = source.extra["pins"]["p"]
        end = plate.bottom + TWIN_REACH if inward > 0 else plate.top - TWIN_REACH
        route = twin(top, 2, ((-half, edge), (half, edge)), ((-half, end), (half, end)), width=TWIN_WIDTH, pins=(2, 4),
                     pad_length=TWIN_PAD)
        for name, key in zip(pins, ("AP", "AN")):
            block.label(name, *route.terminals[key])
        plane = kdb.Region()
        for polygon in route.plane:
            plane.insert(polygon.to_itype(tech.DBU))
        band = kdb.DBox(-TWIN_PITCH * 2, ring.outer.bottom if inward > 0 else ring.inner.top,
                        TWIN_PITCH * 2, ring.inner.bottom if inward > 0 else ring.outer.top)
        via_stack(top, band, 0, 1)
        block.paths[f"twin_{pins[0][:2].lower()}"] = {name: (half.length, half.vias) for name, half in route.halves.items()}


def _drop(block, strap, net):
    """Lengthens a Metal2 port strap down to its net's bar and lands it there."""
    y = block.bars[net][1]
    wire(block.top, M2, kdb.DBox(strap.left, y - BAR / 2, strap.right, strap.top))
    via_stack(block.top, kdb.DBox(strap.left, y - BAR / 2, strap.right, y + BAR / 2), 1, 2)
    _tap(block, net, strap.left, strap.right)


def _tap(block, net, left, right):
    """Widens a bar so that it reaches from left to right."""
    bar = block.bars[net]
    bar[2], bar[3] = min(bar[2], left), max(bar[3], right)


def _land(cell, box, layer):
    """A via stack from Metal4 to the layer of a wire under or over it; returns its cut counts."""
    level = tech.METALS.index(layer)
    return via_stack(cell, box, min(level, 3), max(level, 3))


def _columns(placed):
    group, trans = placed.extra["group"], placed.extra["trans"]
    xs = {round((trans * (unit.origin + unit.device.cell.dbbox().center())).x, 6) for unit in group.array.units}
    return sorted(xs)


def _snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)


def picture(gds, png, width=1600):
    """A PNG of the layout with the kit's layer properties."""
    import klayout.lay as lay

    if not os.environ.get("PDK_ROOT"):
        raise LayoutError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    properties = Path(os.environ["PDK_ROOT"]) / tech.KIT / "libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.is_file():
        raise LayoutError(f"no layer properties at {properties}; set PDK_ROOT")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), width, int(width * box.height() / box.width()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", type=Path, default=ROOT / "blocks/gilbert/sizes.json")
    parser.add_argument("--out", type=Path, default=ROOT / "build/gds/gilbert.gds")
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--png", type=Path, help="also draw the layout into this PNG")
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    try:
        block = gilbert(read_sizes(arguments.sizes), arguments.kit)
    except (LayoutError, ValueError) as error:
        print(f"blocks/gilbert/layout.py: {error}", file=sys.stderr)
        return 2
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    partial = arguments.out.with_name("partial_" + arguments.out.name)
    block.layout.write(str(partial))
    partial.replace(arguments.out)
    print(f"wrote {arguments.out}, generated in {time.perf_counter() - start:.2f} s")
    if arguments.png:
        picture(arguments.out, arguments.png)
        print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
