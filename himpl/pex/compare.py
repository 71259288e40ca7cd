"""Two extracted netlists of one cell compared net by net: Magic's RC netlist and the own extraction.

Both name a net's main node NET and its other pieces NET__something. Wires are R and C lines between the pieces;
devices are X lines of the kit's models.
"""

import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .. import cdl
from ..cdl import NetlistError

TERMINALS = {model.lower(): count for model, count in cdl.TERMINALS.items()}
BULK = {"rppd": 2, "npn13g2": 3, "sg13_hv_nmos": 3, "sg13_hv_pmos": 3}
# terminal orders under which a device is the same device: resistor ends and MOS drain and source exchanged
ORDERS = {"rppd": ((0, 1, 2), (1, 0, 2)),
          "sg13_hv_nmos": ((0, 1, 2, 3), (2, 1, 0, 3)),
          "sg13_hv_pmos": ((0, 1, 2, 3), (2, 1, 0, 3))}
# size parameters, with the value the kit's models take when one is not given
SIZES = {"w": None, "l": None, "ng": 1.0, "nx": 1.0}
GROUND = "0"
# Magic ties each floating node to ground through this resistance.
FLOATING_TIE = 1e15
PARAMETER = re.compile(r"(\w+)=(\S+)")


class Resistor(NamedTuple):
    first: str
    second: str
    ohms: float


class Capacitor(NamedTuple):
    first: str
    second: str
    farads: float


class Device(NamedTuple):
    name: str
    model: str
    nodes: tuple
    parameters: dict


@dataclass(frozen=True)
class Netlist:
    source: str
    name: str
    ports: tuple
    resistors: tuple
    capacitors: tuple
    devices: tuple

    @staticmethod
    def net_of(node):
        return node.split("__", 1)[0]

    def nets(self):
        nodes = [node for element in self.resistors + self.capacitors for node in element[:2]]
        nodes += [node for device in self.devices for node in device.nodes]
        return {self.net_of(node) for node in nodes} - {GROUND}


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))


def parse(text, source):
    """The one .subckt of an extracted netlist; a statement that is not understood stops it."""
    statements = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise NetlistError(f"{source}:{line_number}: a continuation line continues nothing: {line.strip()!r}")
            statements[-1][1].extend(" ".join(words)[1:].split())
        else:
            statements.append((line_number, words))

    name, ports, closed = None, (), False
    resistors, capacitors, devices = [], [], []
    for line_number, words in statements:
        where = f"{source}:{line_number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise NetlistError(f"{where}: only one .subckt with a name is read: {' '.join(words)!r}")
            name, ports = words[1], tuple(words[2:])
        elif keyword == ".ends":
            if name is None or closed:
                raise NetlistError(f"{where}: .ends closes no .subckt")
            closed = True
        elif keyword == ".end" and closed:
            continue
        elif name is None or closed:
            raise NetlistError(f"{where}: {' '.join(words)!r} stands outside the .subckt")
        elif keyword[0] in "rc":
            first, second, value = _two_terminal(words, where)
            if keyword[0] == "c":
                capacitors.append(Capacitor(first, second, value))
            elif GROUND not in (first, second) or value != FLOATING_TIE:
                resistors.append(Resistor(first, second, value))
        elif keyword[0] == "x":
            devices.append(_device(words, where))
        else:
            raise NetlistError(f"{where}: cannot read {' '.join(words)!r}")
    if name is None or not closed:
        raise NetlistError(f"{source}: no .subckt closed by .ends")
    return Netlist(source, name, ports, tuple(resistors), tuple(capacitors), tuple(devices))


def _two_terminal(words, where):
    if len(words) != 4:
        raise NetlistError(f"{where}: {' '.join(words)!r} is not 'name node node value'")
    value = _number(words[3], where)
    if words[0][0] in "Rr" and value <= 0:
        raise NetlistError(f"{where}: {' '.join(words)!r} has no positive resistance")
    return words[1], words[2], value


def _device(words, where):
    words = list(words)
    parameters = {}
    while "=" in words[-1]:
        found = PARAMETER.fullmatch(words[-1])
        if not found:
            raise NetlistError(f"{where}: cannot read the parameter {words[-1]!r} of {words[0]}")
        words.pop()
        parameters[found[1].lower()] = _number(found[2], where)
    if len(words) < 3 or any("=" in word for word in words):
        raise NetlistError(f"{where}: {' '.join(words)!r} is not 'name nodes model parameters'")
    name, *nodes, model = words
    model = model.lower()
    if model not in TERMINALS:
        raise NetlistError(f"{where}: {model!r} of {name} is none of {', '.join(TERMINALS)}")
    if len(nodes) != TERMINALS[model]:
        raise NetlistError(f"{where}: {model} has {TERMINALS[model]} terminals, {name} connects {len(nodes)}")
    return Device(name, model, tuple(nodes), parameters)


def _number(text, where):
    try:
        return cdl.number(text)
    except NetlistError:
        raise NetlistError(f"{where}: cannot read the number {text!r}") from None


def net_capacitance(netlist):
    """{net: farads}; a coupling capacitor counts on both its nets, one between two pieces of a net on none."""
    totals = defaultdict(float)
    for capacitor in netlist.capacitors:
        nets = {netlist.net_of(capacitor.first), netlist.net_of(capacitor.second)}
        if len(nets) == 2:
            for net in nets - {GROUND}:
                totals[net] += capacitor.farads
    return dict(totals)


def terminal_nodes(netlist, net):
    """The net's nodes at device terminals other than bulk and substrate."""
    return sorted({node for device in netlist.devices for index, node in enumerate(device.nodes)
                   if index != BULK.get(device.model) and netlist.net_of(node) == net})


def terminal_resistance(netlist, net):
    """The largest effective resistance in ohms between two of the net's terminal nodes, through its wires."""
    terminals = terminal_nodes(netlist, net)
    if len(terminals) < 2:
        return 0.0
    wires = [wire for wire in netlist.resistors if netlist.net_of(wire.first) == net == netlist.net_of(wire.second)]

    # nodes reached from the first terminal
    neighbours = defaultdict(set)
    for wire in wires:
        neighbours[wire.first].add(wire.second)
        neighbours[wire.second].add(wire.first)
    reached, waiting = {terminals[0]}, [terminals[0]]
    while waiting:
        for node in neighbours[waiting.pop()] - reached:
            reached.add(node)
            waiting.append(node)
    cut_off = [node for node in terminals if node not in reached]
    if cut_off:
        raise NetlistError(f"{netlist.source}: {', '.join(cut_off)} of {net} has no path through the net's "
                           f"resistors to {terminals[0]}")

    # conductance matrix with the first terminal grounded
    index = {node: position for position, node in enumerate(sorted(reached - {terminals[0]}))}
    conductance = np.zeros((len(index), len(index)))
    for wire in wires:
        if wire.first in reached:
            ends = [index[node] for node in (wire.first, wire.second) if node in index]
            for end in ends:
                conductance[end, end] += 1 / wire.ohms
            if len(ends) == 2:
                conductance[ends[0], ends[1]] -= 1 / wire.ohms
                conductance[ends[1], ends[0]] -= 1 / wire.ohms

    # one unit current into each other terminal
    columns = [index[node] for node in terminals[1:]]
    currents = np.zeros((len(index), len(columns)))
    currents[columns, range(len(columns))] = 1.0
    impedance = np.zeros((len(terminals), len(terminals)))
    impedance[1:, 1:] = np.linalg.solve(conductance, currents)[columns, :]
    diagonal = np.diag(impedance)
    return float((diagonal[:, None] + diagonal[None, :] - 2 * impedance).max())


def touches_npn(netlist, net):
    """Whether the net is at a collector, base or emitter of an npn13G2."""
    return any(netlist.net_of(node) == net for device in netlist.devices if device.model == "npn13g2"
               for node in device.nodes[:3])


class Row(NamedTuple):
    net: str
    reference: float
    own: float
    ratio: float
    within: bool


@dataclass(frozen=True)
class Comparison:
    tolerance: float
    rows: tuple
    only_reference: tuple
    only_own: tuple

    @property
    def worst(self):
        return max(self.rows, key=lambda row: _deviation(row.ratio), default=None)

    @property
    def passed(self):
        return not self.only_reference and not self.only_own and all(row.within for row in self.rows)


def compare(reference, own, tolerance):
    """Rows of {net: value} dictionaries; a row holds when own / reference lies within tolerance either way.

    The comparison passes when every row holds and both name the same nets, so the caller gives only the nets
    it means to compare.
    """
    if not tolerance > 1:
        raise ValueError(f"the tolerance is a ratio above 1, not {tolerance}")
    rows = []
    for net in sorted(reference.keys() & own.keys()):
        if reference[net] < 0 or own[net] < 0:
            raise ValueError(f"{net}: {reference[net]} and {own[net]} are not both at least 0")
        if reference[net] > 0:
            ratio = own[net] / reference[net]
        else:
            ratio = 1.0 if own[net] == 0 else math.inf
        rows.append(Row(net, reference[net], own[net], ratio, 1 / tolerance <= ratio <= tolerance))
    return Comparison(tolerance, tuple(rows), tuple(sorted(reference.keys() - own.keys())),
                      tuple(sorted(own.keys() - reference.keys())))


def _deviation(ratio):
    return math.inf if ratio in (0, math.inf) else abs(math.log(ratio))


def name_map(magic, own):
    """{Magic net: own net} for the nets that the two netlists name differently, found through the devices.

    A name that both netlists use is taken to be one net. For each own device, the Magic devices of its model and
    sizes (w, l, ng, nx) that have the shared names at the same terminals, with an rppd's ends and a MOS's drain and
    source either way round, pair the other nets terminal by terminal. A device is used only when all its
    candidates give the same pairs, so the map relies on each differently named net reaching at least one device
    that its sizes and shared names single out, such as a series resistor half with a named net at its other end.
    """
    shared = magic.nets() & own.nets()
    pairs = set()
    for device in own.devices:
        found = {_pairs(device, candidate, order, shared, magic, own)
                 for candidate in magic.devices if candidate.model == device.model and _same_size(candidate, device)
                 for order in ORDERS.get(device.model, (range(len(device.nodes)),))}
        found.discard(None)
        if len(found) == 1:
            pairs |= found.pop()

    mapping, named = {}, {}
    for magic_net, own_net in sorted(pairs):
        if mapping.setdefault(magic_net, own_net) != own_net:
            raise NetlistError(f"{magic.source}: {magic_net} is {mapping[magic_net]} and {own_net} of {own.source}")
        if named.setdefault(own_net, magic_net) != magic_net:
            raise NetlistError(f"{own.source}: {own_net} is {named[own_net]} and {magic_net} of {magic.source}")
    return mapping


def _pairs(device, candidate, order, shared, magic, own):
    pairs = set()
    for position, node in zip(order, device.nodes):
        magic_net, own_net = magic.net_of(candidate.nodes[position]), own.net_of(node)
        if magic_net != own_net:
            if magic_net in shared or own_net in shared:
                return None
            pairs.add((magic_net, own_net))
    return frozenset(pairs)


def _same_size(first, second):
    for key, default in SIZES.items():
        values = first.parameters.get(key, default), second.parameters.get(key, default)
        if values != (None, None) and (None in values or not math.isclose(*values, rel_tol=1e-6)):
            return False
    return True
