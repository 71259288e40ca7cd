import math
from dataclasses import dataclass

import klayout.db as kdb

from . import tech
from .devices import add_box, layer_index
from .devices.taps import contact_centres

RING_WIDTH = 1.0


class RingError(ValueError):
    """A ring that cannot be drawn around the given group."""


@dataclass
class Ring:
    """A guard ring's cell and boxes in µm; terminals map VSS (and VCC with an ntap ring) to Metal1 and a box on it."""

    cell: kdb.Cell
    outer: kdb.DBox
    inner: kdb.DBox
    terminals: dict
    ntap_outer: kdb.DBox = None
    ntap_inner: kdb.DBox = None


def minimum_width():
    """One contact with its Activ enclosure on both sides."""
    rule = tech.RULES
    return round(rule["Cnt.a"] + 2 * rule["Cnt.c"], 6)


def ntap_space():
    """Activ to Activ from the ptap ring out to the ntap ring: the NWell keeps NW.f from the ptap and NW.e around the ntap."""
    rule = tech.RULES
    return round(max(rule["NW.f"] + rule["NW.e"], rule["Act.b"], rule["pSD.c1"] + rule["pSD.d1"]), 6)


def guard_ring(parent, outline, clearance, width=RING_WIDTH, ntap_width=None, name=None):
    """A closed ptap ring (Activ, pSD, Cont, Metal1) whose hole clears outline by clearance µm, in a cell of its own.

    With ntap_width, an ntap ring (Activ, Cont, Metal1 in an NWell) of that width runs outside it. Raises RingError,
    drawing nothing, on an empty outline or a width or clearance outside the rules.
    """
    if not isinstance(outline, kdb.DBox) or outline.empty() or outline.width() <= 0 or outline.height() <= 0:
        raise RingError(f"a ring needs a group to go around; the outline {outline!r} is empty or has no area")
    _require("clearance", clearance, 0.0)
    _require("width", width, minimum_width())
    if ntap_width is not None:
        _require("ntap_width", ntap_width, minimum_width())

    layout = parent.layout()
    cell = layout.create_cell(name or f"{parent.name}_ring")
    inner = _snap_out(outline).enlarged(clearance, clearance)
    outer = inner.enlarged(width, width)
    _loop(cell, outer, inner)
    enclosure = tech.RULES["pSD.c1"]
    _insert(cell, tech.PSD, outer.enlarged(enclosure, enclosure), inner.enlarged(-enclosure, -enclosure))
    terminals = {"VSS": (tech.METAL1, kdb.DBox(outer.left, outer.bottom, outer.right, inner.bottom))}

    ring = Ring(cell, outer, inner, terminals)
    if ntap_width is not None:
        ring.ntap_inner = outer.enlarged(ntap_space(), ntap_space())
        ring.ntap_outer = ring.ntap_inner.enlarged(ntap_width, ntap_width)
        _loop(cell, ring.ntap_outer, ring.ntap_inner)
        well = tech.RULES["NW.e"]
        _insert(cell, tech.NWELL, ring.ntap_outer.enlarged(well, well), ring.ntap_inner.enlarged(-well, -well))
        terminals["VCC"] = (tech.METAL1, kdb.DBox(ring.ntap_outer.left, ring.ntap_outer.bottom, ring.ntap_outer.right,
                                                  ring.ntap_inner.bottom))

    parent.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    return ring


def _loop(cell, outer, inner):
    """Activ and Metal1 as one polygon with one hole, and contacts all round, corners included."""
    for layer in (tech.ACTIV, tech.METAL1):
        _insert(cell, layer, outer, inner)

    rule = tech.RULES
    half = rule["Cnt.a"] / 2
    width = round(inner.left - outer.left, 6)
    across = contact_centres(width)
    if len(across) > tech.ARRAY_ROWS["Cnt.b1"]:
        start = (len(across) - tech.ARRAY_ROWS["Cnt.b1"]) // 2
        across = across[start:start + tech.ARRAY_ROWS["Cnt.b1"]]
    centres = []

    # top and bottom sides, corners included
    for x in contact_centres(round(outer.width(), 6)):
        for offset in across:
            centres.append((outer.left + x, outer.bottom + offset))
            centres.append((outer.left + x, outer.top - offset))

    # left and right sides, clear of the corner contacts by Cnt.b
    pitch = rule["Cnt.a"] + rule["Cnt.b"]
    low = outer.bottom + across[-1] + half + rule["Cnt.b"] + half
    high = outer.top - across[-1] - half - rule["Cnt.b"] - half
    if high >= low - 1e-9:
        count = int(math.floor((high - low) / pitch + 1e-9)) + 1
        start = low + math.floor(round((high - low - (count - 1) * pitch) / 2 / tech.GRID, 6)) * tech.GRID
        for index in range(count):
            for offset in across:
                y = start + index * pitch
                centres.append((outer.left + offset, y))
                centres.append((outer.right - offset, y))

    for x, y in centres:
        add_box(cell, tech.CONT, round(x - half, 6), round(y - half, 6), round(x + half, 6), round(y + half, 6))


def _insert(cell, layer, outer, inner):
    region = kdb.Region(outer.to_itype(tech.DBU)) - kdb.Region(inner.to_itype(tech.DBU))
    cell.shapes(layer_index(cell.layout(), layer)).insert(region)


def _require(name, value, low):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < low - 1e-9:
        raise RingError(f"the ring's {name} = {value!r} µm is outside its range: at least {low} µm")
    if not tech.on_grid(value):
        raise RingError(f"the ring's {name} = {value!r} µm is off the {tech.GRID} µm grid")


def _snap_out(box):
    grid = tech.GRID
    return kdb.DBox(math.floor(round(box.left / grid, 6)) * grid, math.floor(round(box.bottom / grid, 6)) * grid,
                    math.ceil(round(box.right / grid, 6)) * grid, math.ceil(round(box.top / grid, 6)) * grid)
