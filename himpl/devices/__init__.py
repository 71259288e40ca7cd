import math
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech


class DeviceError(ValueError):
    """A device size outside what the kit and its models allow."""


@dataclass
class Device:
    """A drawn device: its cell and the metal shape of each terminal, in µm."""

    cell: kdb.Cell
    model: str
    parameters: dict
    terminals: dict = field(default_factory=dict)


def layer_index(layout, layer):
    return layout.layer(layer.number, layer.datatype)


def add_box(cell, layer, left, bottom, right, top):
    box = kdb.DBox(left, bottom, right, top)
    cell.shapes(layer_index(cell.layout(), layer)).insert(box)
    return box


def add_polygon(cell, layer, points, dx=0.0, dy=0.0):
    polygon = kdb.DPolygon([kdb.DPoint(x + dx, y + dy) for x, y in points])
    cell.shapes(layer_index(cell.layout(), layer)).insert(polygon)
    return polygon


def add_text(cell, layer, text, x, y):
    cell.shapes(layer_index(cell.layout(), layer)).insert(kdb.DText(text, x, y))


def require_count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise DeviceError(f"{name} = {value!r} is outside its range: a whole number from {low} to {high}")


def require_length(name, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < low:
        raise DeviceError(f"{name} = {value!r} µm is outside its range: at least {low} µm")
    if not tech.on_grid(value):
        raise DeviceError(f"{name} = {value!r} µm is off the {tech.GRID} µm grid; its range is {low} µm and up on that grid")


def cell_name(prefix, **sizes):
    return prefix + "".join(f"_{key}{_short(value)}" for key, value in sizes.items())


def _short(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")
