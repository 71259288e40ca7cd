"""Wire and via resistance of one net, from its shapes.

Each conductor shape is cut into rectangles. A rectangle carries current along its longer side: the points where
something attaches to it (a device terminal, a label, a via array, a neighbouring rectangle) are projected onto
its centre line, consecutive points are joined by sheet resistance times the squares between them, and each point
hangs off the line through the squares of its offset across the rectangle. A via array is its cut count at the
kit's value a cut. Resistors keep their layer and squares (or cuts), so one network serves every style.
"""

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy

from .. import tech
from .stack import CONDUCTOR, CUTS

BUCKET = 2000        # spatial index cell, database units
ARRAY_TILE = 2000    # cuts in one tile of this size (database units) form one array
SAME = 1             # points closer than this (database units) are one point
METAL_LEFT_OUT = 1e-9  # ohms of a metal piece when only the cuts are counted


class WireError(ValueError):
    """The shapes of a net cannot be turned into a network."""


@dataclass(frozen=True)
class Resistor:
    first: int
    second: int
    layer: str
    amount: float  # squares for a conductor, one over the cut count for a via array

    def ohms(self, style="nominal"):
        """Ohms at a style of STYLES; as cuts_STYLE, with the metal left out as a hand count of cuts leaves it."""
        metal = not style.startswith("cuts_")
        style = style.removeprefix("cuts_")
        if self.layer in CONDUCTOR:
            return CONDUCTOR[self.layer].sheet[style] * self.amount if metal else METAL_LEFT_OUT
        return CUT_BY_NAME[self.layer].resistance[style] * self.amount


CUT_BY_NAME = {cut.layer.name: cut for cut in CUTS}


@dataclass
class Network:
    points: list = field(default_factory=list)     # (layer, x, y) in database units, by node
    resistors: list = field(default_factory=list)
    at: dict = field(default_factory=dict)         # attachment key -> node
    rectangles: int = 0
    arrays: int = 0

    def node(self, layer, x, y):
        self.points.append((layer, x, y))
        return len(self.points) - 1

    def components(self):
        """The node sets that no resistor joins to each other."""
        joined = Joined()
        for resistor in self.resistors:
            joined.join(resistor.first, resistor.second)
        groups = defaultdict(list)
        for node in range(len(self.points)):
            groups[joined.root(node)].append(node)
        return list(groups.values())

    def resistance(self, sources, sinks, style="nominal"):
        """Effective resistance between two sets of nodes, each set tied together."""
        sources, sinks = set(sources), set(sinks)
        if not sources or not sinks or sources & sinks:
            raise WireError("a resistance needs two disjoint, non-empty sets of nodes")
        merged = {node: ("source" if node in sources else "sink" if node in sinks else node)
                  for node in range(len(self.points))}
        names = sorted({value for value in merged.values() if not isinstance(value, str)})
        index = {"source": 0, "sink": 1, **{name: position + 2 for position, name in enumerate(names)}}
        size = len(index)
        conductance = numpy.zeros((size, size))
        for resistor in self.resistors:
            first, second = index[merged[resistor.first]], index[merged[resistor.second]]
            if first == second:
                continue
            value = 1.0 / resistor.ohms(style)
            conductance[first, first] += value
            conductance[second, second] += value
            conductance[first, second] -= value
            conductance[second, first] -= value

        # Ground the sink, drive one ampere into the source; nodes that no path reaches are dropped.
        reach = _reached(conductance, 0)
        if 1 not in reach:
            raise WireError("no path joins the two sets of nodes")
        keep = [node for node in sorted(reach) if node != 1]
        reduced = conductance[numpy.ix_(keep, keep)]
        current = numpy.zeros(len(keep))
        current[0] = 1.0
        return float(numpy.linalg.solve(reduced, current)[0])


def network(shapes, attachments, where="net"):
    """The resistor network of one net.

    shapes: {layer name: kdb.Region in database units} for the net's conductors and via cuts.
    attachments: [(key, conductor layer name, x, y)] in database units, each on a conductor shape of the net.
    """
    result = Network()
    rectangles = {}
    for name, region in shapes.items():
        if name in CONDUCTOR:
            rectangles[name] = _Rectangles(name, region)
            result.rectangles += len(rectangles[name].boxes)
        elif name not in CUT_BY_NAME:
            raise WireError(f"{where}: no conductor or via layer {name}")
    hanging = defaultdict(list)  # (layer, rectangle) -> [(x, y, node)]

    # neighbouring rectangles
    for name, each in rectangles.items():
        for first, second, x, y in each.neighbours():
            node = result.node(name, x, y)
            hanging[name, first].append((x, y, node))
            hanging[name, second].append((x, y, node))

    # via arrays
    for cut in CUTS:
        region = shapes.get(cut.layer.name)
        if region is None or region.is_empty():
            continue
        pairs = defaultdict(list)
        for polygon in region.each():
            centre = polygon.bbox().center()
            lower = _find(rectangles, cut.below, centre)
            upper = _find(rectangles, cut.above, centre)
            if lower is None or upper is None:
                side = cut.below if lower is None else cut.above
                raise WireError(f"{where}: a {cut.layer.name} cut at {_um(centre)} lands on no {side} of the net")
            pairs[lower, upper].append((centre.x, centre.y))
        for (lower, upper), centres in sorted(pairs.items()):
            for group in _arrays(centres):
                x = round(sum(point[0] for point in group) / len(group))
                y = round(sum(point[1] for point in group) / len(group))
                below, above = result.node(cut.below, x, y), result.node(cut.above, x, y)
                hanging[cut.below, lower].append((x, y, below))
                hanging[cut.above, upper].append((x, y, above))
                result.resistors.append(Resistor(below, above, cut.layer.name, 1.0 / len(group)))
                result.arrays += 1

    # device terminals and labels
    for key, name, x, y in attachments:
        found = _find(rectangles, name, kdb.Point(x, y))
        if found is None:
            raise WireError(f"{where}: {key} at {_um(kdb.Point(x, y))} lies on no {name} of the net")
        node = result.node(name, x, y)
        hanging[name, found].append((x, y, node))
        result.at[key] = node

    # centre lines
    for (name, index), points in hanging.items():
        _centre_line(result, name, rectangles[name].boxes[index], points)
    return _compacted(result)


class _Rectangles:
    def __init__(self, name, region):
        self.boxes = []
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                self.boxes.append(piece.bbox())
        self.index = defaultdict(list)
        for number, box in enumerate(self.boxes):
            for key in _buckets(box):
                self.index[key].append(number)

    def containing(self, point):
        for number in self.index.get((point.x // BUCKET, point.y // BUCKET), ()):
            if self.boxes[number].contains(point):
                return number
        return None

    def neighbours(self):
        """Pairs of rectangles that share a piece of an edge, with the middle of that piece."""
        yield from self._touching(lambda box: (box.top, box.bottom, box.left, box.right), horizontal=True)
        yield from self._touching(lambda box: (box.right, box.left, box.bottom, box.top), horizontal=False)

    def _touching(self, sides, horizontal):
        ends, starts = defaultdict(list), defaultdict(list)
        for number, box in enumerate(self.boxes):
            end, start, _, _ = sides(box)
            ends[end].append(number)
            starts[start].append(number)
        for edge, before in ends.items():
            for first in before:
                for second in starts.get(edge, ()):
                    low = max(sides(self.boxes[first])[2], sides(self.boxes[second])[2])
                    high = min(sides(self.boxes[first])[3], sides(self.boxes[second])[3])
                    if high > low:
                        middle = (low + high) // 2
                        yield (first, second, middle, edge) if horizontal else (first, second, edge, middle)


def _buckets(box):
    for column in range(box.left // BUCKET, box.right // BUCKET + 1):
        for row in range(box.bottom // BUCKET, box.top // BUCKET + 1):
            yield column, row


def _find(rectangles, name, point):
    each = rectangles.get(name)
    return None if each is None else each.containing(point)


def _arrays(centres):
    """Cuts grouped into arrays by tiles of ARRAY_TILE, so that a large array joins its two layers all over."""
    groups = defaultdict(list)
    for x, y in centres:
        groups[x // ARRAY_TILE, y // ARRAY_TILE].append((x, y))
    return [groups[key] for key in sorted(groups)]


def _centre_line(result, name, box, points):
    along_x = box.width() >= box.height()
    long_side, short_side = (box.width(), box.height()) if along_x else (box.height(), box.width())
    middle = box.center().y if along_x else box.center().x

    line = {}
    for x, y, node in points:
        position, offset = (x, abs(y - middle)) if along_x else (y, abs(x - middle))
        key = next((known for known in line if abs(known - position) <= SAME), position)
        if key not in line:
            line[key] = result.node(name, x if along_x else middle, middle if along_x else y)
        if offset > SAME:
            result.resistors.append(Resistor(node, line[key], name, offset / long_side))
        else:
            result.resistors.append(Resistor(node, line[key], name, 0.0))

    positions = sorted(line)
    for first, second in zip(positions, positions[1:]):
        result.resistors.append(Resistor(line[first], line[second], name, (second - first) / short_side))


def _compacted(result):
    """Nodes joined by zero squares made one, and the nodes renumbered."""
    joined = Joined()
    for resistor in result.resistors:
        if resistor.amount == 0.0:
            joined.join(resistor.first, resistor.second)
    roots = sorted({joined.root(node) for node in range(len(result.points))})
    number = {root: position for position, root in enumerate(roots)}
    compact = Network(points=[result.points[root] for root in roots], rectangles=result.rectangles, arrays=result.arrays)
    compact.at = {key: number[joined.root(node)] for key, node in result.at.items()}
    for resistor in result.resistors:
        first, second = number[joined.root(resistor.first)], number[joined.root(resistor.second)]
        if first != second:
            compact.resistors.append(Resistor(first, second, resistor.layer, resistor.amount))
    return compact


def _reached(conductance, start):
    seen, stack = {start}, [start]
    while stack:
        node = stack.pop()
        for other in numpy.nonzero(conductance[node])[0]:
            if other not in seen:
                seen.add(int(other))
                stack.append(int(other))
    return seen


class Joined:
    """Sets of nodes, joined a pair at a time; each set is named by its root."""

    def __init__(self):
        self.parent = {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second, key=None):
        """Joins the sets of two nodes; the root of the joined set is the lesser root, by key if given."""
        first, second = self.root(first), self.root(second)
        if first != second:
            winner = min(first, second, key=key)
            self.parent[second if winner == first else first] = winner


def _um(point):
    return f"({point.x * tech.DBU:.3f}, {point.y * tech.DBU:.3f}) um"
