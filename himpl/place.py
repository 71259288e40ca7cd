import math
import string
from dataclasses import dataclass

import klayout.db as kdb

from . import tech
from .devices import Device

# Layers whose shapes in neighbouring units keep their space, and layers that may merge with their neighbour's instead.
SPACED = {tech.ACTIV: "Act.b", tech.GATPOLY: "Gat.b", tech.CONT: "Cnt.b", tech.METAL1: "M1.b", tech.VIA1: "V1.b",
          tech.METAL2: "Mn.b", tech.VIA2: "Vn.b", tech.METAL3: "Mn.b", tech.VIA3: "Vn.b", tech.METAL4: "Mn.b",
          tech.VIA4: "Vn.b", tech.METAL5: "Mn.b"}
MERGED = {tech.PSD: "pSD.b", tech.SALBLOCK: "Sal.b", tech.EXTBLOCK: "EXTB.b", tech.THICKGATEOX: "TGO.e", tech.NWELL: "NW.b"}
MARKERS = {tech.POLYRES, tech.HEATRES, tech.HEATTRANS, tech.TEXT}
PIN, LABEL = tech.METAL1.pin.datatype, tech.METAL1.label.datatype

# Wide-line rule of each metal; tech.WIDE_LINE and tech.COMMON_RUN give the width and the run past which it applies.
WIDE = {metal: "M1.e" if metal == tech.METAL1 else "Mn.e" for metal in tech.METALS}


class PlaceError(ValueError):
    """A pattern or a set of units that cannot make a matched array."""


@dataclass(frozen=True)
class Unit:
    """A matched unit: its member, its site (row from the top, column from the left, dummy border included) and origin in µm."""

    member: str
    row: int
    column: int
    origin: kdb.DPoint
    device: Device


@dataclass(frozen=True)
class DummySite:
    row: int
    column: int
    origin: kdb.DPoint
    device: Device


@dataclass
class Array:
    """A common-centroid array drawn into cell; positions in µm in the cell's coordinates."""

    cell: kdb.Cell
    model: str
    parameters: dict
    pattern: tuple
    pitch: tuple
    units: list
    dummies: list
    outline: kdb.DBox
    centroid: kdb.DPoint
    errors: dict

    def member_units(self, member):
        return [unit for unit in self.units if unit.member == member]

    def terminal(self, site, name):
        """The layer and box of a unit's or a dummy's terminal in the array's coordinates."""
        layer, box = site.device.terminals[name]
        return layer, box.moved(kdb.DVector(site.origin.x, site.origin.y))


def quad_pattern(k, members="ABCD"):
    """The four-member pattern of a switching quad with k units a member: ABCD over DCBA, repeated k / 2 times."""
    if isinstance(k, bool) or not isinstance(k, int) or k < 2 or k % 2:
        raise PlaceError(f"a quad needs an even number of units a member, at least 2: k = {k!r}")
    if len(members) != 4 or len(set(members)) != 4:
        raise PlaceError(f"a quad has four distinct members, not {members!r}")
    return (members * (k // 2), members[::-1] * (k // 2))


def check_pattern(pattern, ratio=None):
    """The rows of a pattern as a tuple, after checking their shape and each member's unit count.

    Members need equal unit counts unless ratio gives each member's share, as a mirror's reference and outputs do.
    """
    if isinstance(pattern, str):
        pattern = (pattern,)
    rows = tuple(pattern)
    if not rows or not all(rows):
        raise PlaceError("the pattern is empty: give one or more rows of member letters")
    if not all(isinstance(row, str) for row in rows):
        raise PlaceError(f"the pattern's rows are strings of member letters, not {rows!r}")
    lengths = {len(row) for row in rows}
    if len(lengths) > 1:
        raise PlaceError(f"the pattern's rows differ in length: {', '.join(str(len(row)) for row in rows)} units")
    letters = set("".join(rows))
    foreign = letters - set(string.ascii_uppercase)
    if foreign:
        raise PlaceError(f"the pattern holds {', '.join(sorted(map(repr, foreign)))}; members are capital letters")
    if len(letters) < 2:
        raise PlaceError(f"the pattern has one member ({''.join(letters)}); matching needs two or more")

    counts = {member: sum(row.count(member) for row in rows) for member in sorted(letters)}
    if ratio is None:
        if len(set(counts.values())) > 1:
            listed = ", ".join(f"{member} {count}" for member, count in counts.items())
            raise PlaceError(f"the members' unit counts differ ({listed}); matched members need equal counts or a ratio")
        return rows
    if set(ratio) != letters:
        raise PlaceError(f"the ratio names {''.join(sorted(ratio))} but the pattern holds {''.join(sorted(letters))}")
    scale = {member: counts[member] / ratio[member] for member in counts}
    if len({round(value, 9) for value in scale.values()}) > 1:
        listed = ", ".join(f"{member} {counts[member]} for {ratio[member]}" for member in counts)
        raise PlaceError(f"the members' unit counts do not fit the ratio: {listed}")
    return rows


def centroid_errors(positions):
    """Each member's centroid distance from the centroid of all units, in µm; positions maps member to unit centres."""
    everything = [point for points in positions.values() for point in points]
    if not everything:
        raise PlaceError("there are no units to take a centroid of")
    centre = _mean(everything)
    return {member: round(_mean(points).distance(centre), 6) for member, points in positions.items()}


def check_centroids(positions, tolerance=tech.GRID):
    """Raises PlaceError naming every member whose centroid lies more than tolerance µm from the group's, worst first."""
    errors = centroid_errors(positions)
    failing = sorted((-error, member) for member, error in errors.items() if error > tolerance + 1e-9)
    if failing:
        listed = ", ".join(f"member {member} is {-error:.3f} µm off" for error, member in failing)
        raise PlaceError(f"the pattern has no common centroid: {listed} (tolerance {tolerance} µm)")
    return errors


def dummy_sites(rows, columns):
    """Dummy sites of an array of rows × columns units, in the grid that includes them.

    A one-row array gets a dummy at each end of the row; a two-dimensional array a full border, corners included.
    """
    if rows == 1:
        return [(0, 0), (0, columns + 1)]
    height, width = rows + 2, columns + 2
    return [(row, column) for row in range(height) for column in range(width)
            if row in (0, height - 1) or column in (0, width - 1)]


def pitch(device):
    """The smallest step in x and in y, in µm, at which copies of device keep the layout rules.

    npn13G2 units share their substrate ties, which npnG2.f allows; they overlap no further, because nothing but
    metal may enter TRANS (layout rules, section 6.1). Other devices keep each layer's space from the neighbour's,
    or merge the layers that may merge.
    """
    outline = device.cell.dbbox()
    if outline.empty():
        raise PlaceError(f"the {device.model} unit {device.cell.name} draws nothing")
    if device.model == "npn13G2":
        shared = tech.NPN13G2["tie_width"] + 2 * tech.RULES["npnG2.c"]
        return _snap_up(outline.width() - shared), _snap_up(outline.height() - shared)
    return _step(device, "x"), _step(device, "y")


def place(layout, pattern, draw, name, ratio=None, tolerance=tech.GRID):
    """A common-centroid array of the units that draw(layout, name) makes, with its dummies, in a new cell name.

    Every unit, dummies included, has the same orientation. Raises PlaceError, leaving the layout as it was,
    on a bad pattern, units of different kinds or sizes, or a member whose centroid misses the array's.
    """
    rows = check_pattern(pattern, ratio)
    height, width = len(rows), len(rows[0])
    offset = 0 if height == 1 else 1
    sites = [(rows[row][column], row + offset, column + 1) for row in range(height) for column in range(width)]
    sites += [(None, row, column) for row, column in dummy_sites(height, width)]
    grid_rows = height + 2 * offset

    before = {cell.cell_index() for cell in layout.each_cell()}
    try:
        return _draw(layout, rows, draw, name, sites, grid_rows, tolerance)
    except Exception:
        for index in sorted({cell.cell_index() for cell in layout.each_cell()} - before, reverse=True):
            if layout.is_valid_cell_index(index):
                layout.delete_cell(index)
        raise


def _draw(layout, rows, draw, name, sites, grid_rows, tolerance):
    devices = {}
    for member, row, column in sites:
        label = f"{name}_{member}_r{row}c{column}" if member else f"{name}_dummy_r{row}c{column}"
        device = draw(layout, label)
        if not isinstance(device, Device):
            raise PlaceError(f"draw returned {type(device).__name__} for {label}, not a Device")
        devices[(row, column)] = device

    first = devices[(sites[0][1], sites[0][2])]
    for (row, column), device in devices.items():
        if (device.model, device.parameters) != (first.model, first.parameters):
            raise PlaceError(f"units differ in kind or size: {device.model} {device.parameters} at row {row}, column {column}"
                             f" against {first.model} {first.parameters}")

    step_x, step_y = pitch(first)
    origins = {(row, column): kdb.DPoint(column * step_x, (grid_rows - 1 - row) * step_y) for _, row, column in sites}
    centre = first.cell.dbbox().center()
    positions = {}
    for member, row, column in sites:
        if member:
            positions.setdefault(member, []).append(origins[(row, column)] + kdb.DVector(centre.x, centre.y))
    errors = check_centroids(positions, tolerance)

    cell = layout.create_cell(name)
    units, dummies = [], []
    for member, row, column in sites:
        device, origin = devices[(row, column)], origins[(row, column)]
        cell.insert(kdb.DCellInstArray(device.cell.cell_index(), kdb.DTrans(origin.x, origin.y)))
        if member:
            units.append(Unit(member, row, column, origin, device))
        else:
            dummies.append(DummySite(row, column, origin, device))
    everything = [point for points in positions.values() for point in points]
    return Array(cell, first.model, dict(first.parameters), rows, (step_x, step_y), units, dummies,
                 cell.dbbox(), _mean(everything), errors)


def _step(device, axis):
    layout, cell = device.cell.layout(), device.cell
    known = {(layer.number, layer.datatype): layer for layer in _layers()}
    need = 0.0
    merging = []
    for index in layout.layer_indexes():
        region = kdb.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        info = layout.get_info(index)
        if info.datatype in (PIN, LABEL):
            continue
        layer = known.get((info.layer, info.datatype))
        if layer is None:
            raise PlaceError(f"{device.model} draws on layer {info.layer}/{info.datatype}, which HIMPL has no rule for")
        if layer in MARKERS:
            continue
        extent = _extent(region.bbox(), axis)
        if layer in MERGED:
            merging.append((extent, tech.RULES[MERGED[layer]]))
        elif layer in SPACED:
            need = max(need, extent + _space(layer, region, axis))
        else:
            raise PlaceError(f"{device.model} draws on {layer.name}, which has no spacing rule for placing units side by side")

    # A layer that may merge must overlap its neighbour's or keep its full space from it.
    changed = True
    while changed:
        changed = False
        for extent, space in merging:
            if extent + 1e-9 < need < extent + space - 1e-9:
                need, changed = extent + space, True
    return _snap_up(need)


def _space(layer, region, axis):
    rule = tech.RULES
    if layer == tech.CONT:
        bars = [box for box in (polygon.bbox().to_dtype(tech.DBU) for polygon in region.each())
                if max(box.width(), box.height()) > rule["Cnt.a"] + 1e-9]
        if not bars:
            return rule["Cnt.b"]
        run = max(box.height() if axis == "x" else box.width() for box in bars)
        return rule["CntB.b1"] if run > tech.COMMON_RUN["CntB.b1"] + 1e-9 else rule["CntB.b"]
    if layer in WIDE:
        name = WIDE[layer]
        run = tech.COMMON_RUN[name]
        half = tech.units(tech.WIDE_LINE[name] / 2)
        wide = region.merged().sized(-half).sized(half)
        if not wide.is_empty() and _extent(wide.bbox(), "y" if axis == "x" else "x") > run + 1e-9:
            return rule[name]
    return rule[SPACED[layer]]


def _extent(box, axis):
    box = box.to_dtype(tech.DBU)
    return box.width() if axis == "x" else box.height()


def _layers():
    return [value for value in vars(tech).values() if isinstance(value, tech.Layer)]


def _mean(points):
    return kdb.DPoint(sum(point.x for point in points) / len(points), sum(point.y for point in points) / len(points))


def _snap_up(value):
    return round(math.ceil(round(value / tech.GRID, 6)) * tech.GRID, 6)
