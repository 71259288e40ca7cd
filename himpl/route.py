import math
from dataclasses import dataclass

import klayout.db as kdb

from . import tech
from .devices import add_box, layer_index


class RouteError(ValueError):
    """A wire or via that cannot be drawn inside the rules."""


@dataclass
class Half:
    """One wire of a twin: its centre line from end to end, its length along it and the cuts of its two end stacks."""

    points: list
    length: float
    vias: int


@dataclass
class Shield:
    """A ground wire beside the pair: its centre line, width and length along it."""

    points: list
    width: float
    length: float


@dataclass
class Twin:
    """What twin() drew, in µm.

    plane holds the plane's polygons on plane_layer; ground_cuts counts the cuts from the shields down to it.
    terminals maps AP, AN (start), BP, BN (end) and VSS to a layer and a box on it.
    """

    layer: tech.Layer
    halves: dict
    shields: tuple
    plane_layer: tech.Layer
    plane: list
    ground_cuts: int
    terminals: dict


def _cut_rules(level):
    """Size, space, space in a large array and metal endcap enclosure of the cut above METALS[level]."""
    rule = tech.RULES
    if level == 0:
        return rule["V1.a"], rule["V1.b"], rule["V1.b1"], max(rule["V1.c1"], rule["Mn.c1"])
    return rule["Vn.a"], rule["Vn.b"], rule["Vn.b1"], max(rule["Vn.c1"], rule["Mn.c1"])


def _cut_array(box, level):
    """The largest array of cuts above METALS[level] that box holds with its endcap enclosure all round."""
    size, space, wide_space, enclosure = _cut_rules(level)
    inner = box.enlarged(-enclosure, -enclosure)
    if inner.width() < size - 1e-9 or inner.height() < size - 1e-9:
        raise RouteError(f"{tech.CUTS[level].name}: a pad of {box.width():.3f} × {box.height():.3f} µm holds no cut")
    columns = math.floor((inner.width() + space) / (size + space) + 1e-9)
    rows = math.floor((inner.height() + space) / (size + space) + 1e-9)
    limit = tech.ARRAY_ROWS["V1.b1" if level == 0 else "Vn.b1"]
    if columns > limit and rows > limit:
        space = wide_space
        columns = math.floor((inner.width() + space) / (size + space) + 1e-9)
        rows = math.floor((inner.height() + space) / (size + space) + 1e-9)
    pitch = size + space
    left = _snap(inner.center().x - (columns * pitch - space) / 2)
    low = _snap(inner.center().y - (rows * pitch - space) / 2)
    return [kdb.DBox(left + column * pitch, low + row * pitch, left + column * pitch + size, low + row * pitch + size)
            for column in range(columns) for row in range(rows)]


def via_stack(cell, box, bottom, top):
    """Metal pads over box on every level from METALS[bottom] to METALS[top] and the largest cut array between each pair.

    box is a DBox in µm; every pad is the box itself, so the box must leave each cut its endcap enclosure.
    Returns the number of cuts at each level, bottom first.
    """
    if not 0 <= bottom < top < len(tech.METALS):
        raise RouteError(f"a via stack runs from one metal up to a higher one: bottom {bottom}, top {top}")
    arrays = [_cut_array(box, level) for level in range(bottom, top)]
    for level in range(bottom, top + 1):
        add_box(cell, tech.METALS[level], box.left, box.bottom, box.right, box.top)
    for level, cuts in zip(range(bottom, top), arrays):
        for cut in cuts:
            add_box(cell, tech.CUTS[level], cut.left, cut.bottom, cut.right, cut.top)
    return [len(cuts) for cuts in arrays]


def strap(cell, layer, points, width):
    """A Manhattan wire of the given width through points (µm); each corner is squared off by the half width."""
    boxes = _strap_boxes(layer, points, width)
    for box in boxes:
        add_box(cell, layer, box.left, box.bottom, box.right, box.top)
    return boxes


def _strap_boxes(layer, points, width):
    if len(points) < 2:
        raise RouteError("a strap needs two points or more")
    minimum = _minimum_width(layer)
    if width < minimum - 1e-9:
        raise RouteError(f"{layer.name} strap of {width} µm is under its minimum width of {minimum} µm")
    half = width / 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise RouteError(f"strap segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        boxes.append(kdb.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    return boxes


def twin(cell, level, start, end, bends=(), *, width, shield_width=None, pins=None, pad_length=None, via_pitch=1.0):
    """A shielded differential pair on METALS[level] over a ground plane on the metal below.

    start and end are the (P, N) pairs of end points; bends are the corners of the pair's centre line between
    their midpoints. The spacing of each pair sets the pitch of the two wires, and the shields keep the same gap.
    pins is the metal of the device pins, one level for both ends or a (start, end) pair; a via stack brings each
    half to it, on a pad width × pad_length µm centred on the end point. Raises RouteError, drawing nothing,
    when the halves would differ in length by more than one grid step or the request breaks a rule.
    """
    if not isinstance(level, int) or not 1 <= level < len(tech.METALS):
        raise RouteError(f"a twin runs on Metal2 to Metal5 over a plane on the metal below: level {level!r}")
    metal, plane_metal = tech.METALS[level], tech.METALS[level - 1]
    start, end, bends = _pair(start, "start"), _pair(end, "end"), [_point(bend) for bend in bends]
    pins = _pins(pins, level)
    shield_width = width if shield_width is None else shield_width
    pad_length = width if pad_length is None else pad_length
    for name, value in (("wire", width), ("shield", shield_width)):
        if value < _minimum_width(metal) - 1e-9:
            raise RouteError(f"{metal.name} twin {name} of {value} µm is under its minimum width of {_minimum_width(metal)} µm")

    # centre line, pitch and end pads
    centre, directions, turns = _centre_line(start, end, bends)
    first, last = directions[0], directions[-1]
    half_pitch, side = _half_pitch(start, end, first, last)
    gap = 2 * half_pitch - width
    vias = {"A": pins[0] != level, "B": pins[1] != level}
    _require_gap(gap, level, pins, width, shield_width, pad_length)
    if any(vias.values()):
        _require_pads(level, pins, width, pad_length)

    # offsets from the centre line, left positive, and reach along it past the end points
    offsets = {"P": side * half_pitch, "N": -side * half_pitch}
    shield_offset = half_pitch + width / 2 + gap + shield_width / 2
    outer = shield_offset + shield_width / 2
    along_start = {name: _dot(_minus(point, centre[0]), first) for name, point in zip("PN", start)}
    along_end = {name: _dot(_minus(point, centre[-1]), last) for name, point in zip("PN", end)}
    cap_start = pad_length / 2 if vias["A"] else width / 2
    cap_end = pad_length / 2 if vias["B"] else width / 2
    back = min(along_start.values()) - cap_start
    front = max(along_end.values()) + cap_end

    # halves
    halves = {}
    for name, point_start, point_end in (("P", start[0], end[0]), ("N", start[1], end[1])):
        points = [point_start] + _corners(centre, directions, offsets[name]) + [point_end]
        _require_forward(points, directions, f"half {name}")
        halves[name] = points
    lengths = {name: _length(points) for name, points in halves.items()}
    difference = lengths["P"] - lengths["N"]
    if abs(difference) > tech.GRID + 1e-9:
        raise RouteError(f"the halves would be unequal: P {lengths['P']:.3f} µm, N {lengths['N']:.3f} µm, "
                         f"{abs(difference):.3f} µm apart, more than one grid step ({tech.GRID} µm); "
                         f"the centre line turns left {turns.count(1)} and right {turns.count(-1)} times, and the end "
                         f"points stand {along_start['P'] - along_start['N']:+.3f} and "
                         f"{along_end['P'] - along_end['N']:+.3f} µm apart along it")

    # shields
    shields = []
    for offset in (shield_offset, -shield_offset):
        points = ([_add(centre[0], first, back + shield_width / 2, offset)] + _corners(centre, directions, offset)
                  + [_add(centre[-1], last, front - shield_width / 2, offset)])
        _require_forward(points, directions, "a shield")
        shields.append(points)
    for offset in (outer, -outer):
        edge = [_add(centre[0], first, back, offset)] + _corners(centre, directions, offset) + [_add(centre[-1], last, front, offset)]
        _require_forward(edge, directions, "the plane", allow_zero=True)

    # plane, cleared around stacks that pass through it
    pads = {}
    for end_name, pair, direction in (("A", start, first), ("B", end, last)):
        if vias[end_name]:
            for name, point in zip("PN", pair):
                pads[end_name + name] = _box_along(point, direction, pad_length, width)
    if 2 * outer > tech.RULES["Slt.c"]:
        raise RouteError(f"a plane {2 * outer:g} µm wide needs slits (Slt.c, {tech.RULES['Slt.c']} µm); this one has none")
    clearance = space_beside(plane_metal, 2 * outer)
    holed = {end_name: vias[end_name] and pin < level for end_name, pin in zip("AB", pins)}
    holes = [(pads[end_name + "P"] + pads[end_name + "N"]).enlarged(clearance, clearance) for end_name in "AB" if holed[end_name]]
    if holes and outer - half_pitch - width / 2 - clearance < _minimum_width(plane_metal) - 1e-9:
        raise RouteError(f"the plane beside the end stacks would be {outer - half_pitch - width / 2 - clearance:.3f} µm wide, "
                         f"under {_minimum_width(plane_metal)} µm; widen the shields")
    clear_start = max(along_start.values()) + cap_start + (clearance if holed["A"] else 0)
    clear_end = min(along_end.values()) - cap_end - (clearance if holed["B"] else 0)
    if len(centre) == 2 and clear_start > _length(centre) + clear_end + 1e-9:
        raise RouteError("the end stacks and their clearance in the plane overlap; the twin is too short")
    if len(centre) > 2 and (clear_start > _length(centre[:2]) - outer + 1e-9 or clear_end < outer - _length(centre[-2:]) - 1e-9):
        raise RouteError("an end stack and its clearance in the plane reach into a bend; lengthen the end segment")
    plane = _plane(centre, directions, back, front, outer, holes)

    # ground cuts from the shields to the plane, clear of the holes
    size, space, _, enclosure = _cut_rules(level - 1)
    if shield_width < size + 2 * enclosure - 1e-9:
        raise RouteError(f"a shield of {shield_width:g} µm holds no cut to the plane; it needs {size + 2 * enclosure:g} µm")
    if via_pitch < size + space - 1e-9:
        raise RouteError(f"ground cuts {via_pitch:g} µm apart are closer than the {size + space:g} µm pitch of their rules")
    margin = enclosure + size / 2
    first_cut = (clear_start if holed["A"] else back) + margin
    last_cut = (clear_end if holed["B"] else front) - margin
    cuts = []
    for points in shields:
        reach = (first_cut - back - shield_width / 2, _length(points) - (front - shield_width / 2 - last_cut))
        centres = _along_shield(points, *reach, via_pitch, size + space)
        if not centres:
            raise RouteError("the twin is too short to ground its shields between the end stacks")
        cuts += [kdb.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2) for x, y in centres]

    # every drawn edge on the grid
    half_boxes = [_strap_boxes(metal, points, width) for points in halves.values()]
    shield_boxes = [_strap_boxes(metal, points, shield_width) for points in shields]
    drawn = [box for boxes in half_boxes + shield_boxes for box in boxes] + list(pads.values()) + cuts
    edges = [value for box in drawn for value in (box.left, box.bottom, box.right, box.top)]
    edges += [value * tech.DBU for polygon in plane.each() for point in polygon.each_point_hull() for value in (point.x, point.y)]
    if not all(tech.on_grid(value) for value in edges):
        raise RouteError(f"a twin edge is off the {tech.GRID} µm grid; keep the end points, bends, widths and pitch on it")

    # draw
    for box in (box for boxes in half_boxes + shield_boxes for box in boxes):
        add_box(cell, metal, box.left, box.bottom, box.right, box.top)
    counts = {"P": 0, "N": 0}
    terminals = {}
    for key, pad in sorted(pads.items()):
        pin = pins["AB".index(key[0])]
        counts[key[1]] += sum(via_stack(cell, pad, min(pin, level), max(pin, level)))
        terminals[key] = (tech.METALS[pin], pad)
    for key, point, direction in (("AP", start[0], first), ("AN", start[1], first), ("BP", end[0], last), ("BN", end[1], last)):
        terminals.setdefault(key, (metal, _box_along(point, direction, width, width)))
    terminals["VSS"] = (metal, shield_boxes[0][0])
    cell.shapes(layer_index(cell.layout(), plane_metal)).insert(plane)
    for cut in cuts:
        add_box(cell, tech.CUTS[level - 1], cut.left, cut.bottom, cut.right, cut.top)

    return Twin(
        layer=metal,
        halves={name: Half(points, lengths[name], counts[name]) for name, points in halves.items()},
        shields=tuple(Shield(points, shield_width, _length(points)) for points in shields),
        plane_layer=plane_metal,
        plane=[polygon.to_dtype(tech.DBU) for polygon in plane.each()],
        ground_cuts=len(cuts),
        terminals=terminals,
    )


def _pins(pins, level):
    pins = (pins, pins) if pins is None or isinstance(pins, int) else tuple(pins)
    pins = tuple(level if pin is None else pin for pin in pins)
    if len(pins) != 2 or not all(isinstance(pin, int) and 0 <= pin < len(tech.METALS) for pin in pins):
        raise RouteError(f"pins names one metal level, or one for each end, from 0 to {len(tech.METALS) - 1}: {pins!r}")
    return pins


def _centre_line(start, end, bends):
    """The centre line's points, the unit direction of each segment and the turn at each bend (1 left, -1 right)."""
    centre = [_middle(*start)] + bends + [_middle(*end)]
    directions = []
    for (x1, y1), (x2, y2) in zip(centre, centre[1:]):
        if abs(x2 - x1) < 1e-9 and abs(y2 - y1) < 1e-9:
            raise RouteError(f"the twin's centre line repeats the point ({x1:g}, {y1:g}); it needs two points or more apart")
        if abs(x2 - x1) > 1e-9 and abs(y2 - y1) > 1e-9:
            raise RouteError(f"twin segment ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) is not Manhattan")
        directions.append((_sign(x2 - x1), _sign(y2 - y1)))
    turns = []
    for (x, y), before, after in zip(centre[1:-1], directions, directions[1:]):
        turn = before[0] * after[1] - before[1] * after[0]
        if turn == 0:
            raise RouteError(f"the twin's centre line goes straight on or turns back at ({x:g}, {y:g}): a bend turns by 90°")
        turns.append(turn)
    return centre, directions, turns


def _half_pitch(start, end, first, last):
    """Half the spacing of the pair across the run, and the side of P: 1 left of the run, -1 right."""
    across_start = _dot(_minus(*start), _normal(first))
    across_end = _dot(_minus(*end), _normal(last))
    if abs(across_start) < 1e-9:
        raise RouteError("the start points of the pair lie on one line along the first segment, not side by side")
    if across_start * across_end <= 0:
        raise RouteError("P and N change sides between the start and the end; a twin does not cross over")
    if abs(abs(across_start) - abs(across_end)) > 1e-6:
        raise RouteError(f"the pair is {abs(across_start):g} µm apart at the start and {abs(across_end):g} µm at the end")
    return abs(across_start) / 2, _sign(across_start)


def _require_gap(gap, level, pins, width, shield_width, pad_length):
    """The gap between the halves and to the shields keeps the space rule of every metal the twin and its stacks draw."""
    for stack in range(min(pins + (level,)), max(pins + (level,)) + 1):
        widest = max(width, shield_width) if stack == level else max(width, pad_length)
        need = space_beside(tech.METALS[stack], widest)
        if gap < need - 1e-9:
            raise RouteError(f"the twin's gap of {gap:.3f} µm is under the {tech.METALS[stack].name} space of {need} µm")


def _require_pads(level, pins, width, pad_length):
    levels = range(min(pins + (level,)), max(pins + (level,)) + 1)
    smallest = max(size + 2 * enclosure for size, _, _, enclosure in map(_cut_rules, levels[:-1]))
    if min(width, pad_length) < smallest - 1e-9:
        raise RouteError(f"an end pad of {width:g} × {pad_length:g} µm holds no cut; both sides need {smallest:g} µm")
    if pad_length < width - 1e-9:
        raise RouteError(f"the pad length of {pad_length:g} µm is under the wire width of {width:g} µm")
    area = max(_minimum_area(tech.METALS[stack]) for stack in levels)
    if width * pad_length < area - 1e-9:
        raise RouteError(f"an end pad of {width * pad_length:g} µm² is under the minimum metal area of {area:g} µm²")


def _plane(centre, directions, back, front, outer, holes):
    """The plane under the whole twin, from back before the first centre point to front past the last, less the holes."""
    plane = kdb.Region()
    for index, (here, there) in enumerate(zip(centre, centre[1:])):
        length = _length([here, there])
        low = back if index == 0 else -outer
        high = length + front if index == len(directions) - 1 else length + outer
        middle = _add(here, directions[index], (low + high) / 2, 0)
        plane.insert(_box_along(middle, directions[index], high - low, 2 * outer).to_itype(tech.DBU))
    for hole in holes:
        plane -= kdb.Region(hole.to_itype(tech.DBU))
    return plane.merged()


def _pair(value, name):
    try:
        first, second = value
        return [_point(first), _point(second)]
    except (TypeError, ValueError):
        raise RouteError(f"the twin's {name} is a pair of points (P, N): {value!r}") from None


def _point(value):
    try:
        x, y = value
        return (float(x), float(y))
    except (TypeError, ValueError):
        raise RouteError(f"a point is (x, y) in µm: {value!r}") from None


def _corners(centre, directions, offset):
    """Corners of the line that runs at offset (left positive) beside the centre line, at its bends."""
    corners = []
    for point, before, after in zip(centre[1:-1], directions, directions[1:]):
        normal_before, normal_after = _normal(before), _normal(after)
        corners.append(_round((point[0] + offset * (normal_before[0] + normal_after[0]),
                               point[1] + offset * (normal_before[1] + normal_after[1]))))
    return corners


def _require_forward(points, directions, what, allow_zero=False):
    for (here, there), direction in zip(zip(points, points[1:]), directions):
        step = _dot(_minus(there, here), direction)
        sideways = abs(_dot(_minus(there, here), _normal(direction)))
        if sideways > 1e-6 or step < -1e-9 or (step < 1e-9 and not allow_zero):
            raise RouteError(f"{what} runs backwards or sideways from {here} to {there}: a bend is too tight for the twin's width")


def _along_shield(points, first, last, pitch, least):
    """Cut centres along a polyline from arc length first to last: one at each corner in reach, at most pitch apart."""
    total = _length(points)
    first, last = max(first, 0.0), min(last, total)
    if last < first:
        return []
    corners = [_length(points[:index + 1]) for index in range(1, len(points) - 1)]
    anchors = sorted({first, last} | {corner for corner in corners if first <= corner <= last})
    stations = list(anchors)
    for low, high in zip(anchors, anchors[1:]):
        count = math.ceil((high - low) / pitch - 1e-9)
        stations += [low + (high - low) * step / count for step in range(1, count)]
    centres = []
    for station in stations:
        x, y = _at(points, station)
        x, y = _snap(x), _snap(y)
        if all(max(abs(x - other_x), abs(y - other_y)) >= least - 1e-9 for other_x, other_y in centres):
            centres.append((x, y))
    return centres


def _at(points, distance):
    for here, there in zip(points, points[1:]):
        step = _length([here, there])
        if distance <= step + 1e-9:
            fraction = distance / step if step else 0.0
            return (here[0] + (there[0] - here[0]) * fraction, here[1] + (there[1] - here[1]) * fraction)
        distance -= step
    return points[-1]


def _box_along(point, direction, length, width):
    """A box centred on point, length along direction and width across it."""
    half_x, half_y = (length / 2, width / 2) if direction[0] else (width / 2, length / 2)
    return kdb.DBox(_round1(point[0] - half_x), _round1(point[1] - half_y), _round1(point[0] + half_x), _round1(point[1] + half_y))


def _add(point, direction, along, offset):
    normal = _normal(direction)
    return _round((point[0] + along * direction[0] + offset * normal[0], point[1] + along * direction[1] + offset * normal[1]))


def _middle(first, second):
    return ((first[0] + second[0]) / 2, (first[1] + second[1]) / 2)


def _minus(first, second):
    return (first[0] - second[0], first[1] - second[1])


def _normal(direction):
    return (-direction[1], direction[0])


def _dot(first, second):
    return first[0] * second[0] + first[1] * second[1]


def _sign(value):
    return (value > 1e-9) - (value < -1e-9)


def _length(points):
    return round(sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:])), 6)


def _minimum_width(layer):
    return tech.RULES["M1.a"] if layer == tech.METAL1 else tech.RULES["Mn.a"]


def _minimum_area(layer):
    return tech.RULES["M1.d"] if layer == tech.METAL1 else tech.RULES["Mn.d"]


def space_beside(layer, width):
    """Least space beside a line of this width, taking the wide-line rule wherever it could apply."""
    rule, wide = tech.RULES, tech.WIDE_LINE
    names = ("M1.f", "M1.e", "M1.b") if layer == tech.METAL1 else ("Mn.f", "Mn.e", "Mn.b")
    for name in names[:2]:
        if width > wide[name] + 1e-9:
            return rule[name]
    return rule[names[2]]


def _round(point):
    return (_round1(point[0]), _round1(point[1]))


def _round1(value):
    return round(value, 6) + 0.0


def _snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)
