import math

from . import tech
from .devices import add_box


class RouteError(ValueError):
    """A wire or via that cannot be drawn inside the rules."""


def _cut_rules(level):
    """Size, space, space in a large array and metal endcap enclosure of the cut above METALS[level]."""
    rule = tech.RULES
    if level == 0:
        return rule["V1.a"], rule["V1.b"], rule["V1.b1"], max(rule["V1.c1"], rule["Mn.c1"])
    return rule["Vn.a"], rule["Vn.b"], rule["Vn.b1"], max(rule["Vn.c1"], rule["Mn.c1"])


def via_stack(cell, box, bottom, top):
    """Metal pads over box on every level from METALS[bottom] to METALS[top] and the largest cut array between each pair.

    box is a DBox in µm; every pad is the box itself, so the box must leave each cut its endcap enclosure.
    Returns the number of cuts at each level, bottom first.
    """
    if not 0 <= bottom < top < len(tech.METALS):
        raise RouteError(f"a via stack runs from one metal up to a higher one: bottom {bottom}, top {top}")
    counts = []
    for level in range(bottom, top + 1):
        add_box(cell, tech.METALS[level], box.left, box.bottom, box.right, box.top)
    for level in range(bottom, top):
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
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, low + row * pitch
                add_box(cell, tech.CUTS[level], x, y, x + size, y + size)
        counts.append(columns * rows)
    return counts


def strap(cell, layer, points, width):
    """A Manhattan wire of the given width through points (µm); each corner is squared off by the half width."""
    if len(points) < 2:
        raise RouteError("a strap needs two points or more")
    minimum = tech.RULES["M1.a"] if layer == tech.METAL1 else tech.RULES["Mn.a"]
    if width < minimum - 1e-9:
        raise RouteError(f"{layer.name} strap of {width} µm is under its minimum width of {minimum} µm")
    half = width / 2
    boxes = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise RouteError(f"strap segment ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
        boxes.append(add_box(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))
    return boxes


def _snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)
