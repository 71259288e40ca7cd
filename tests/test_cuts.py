import math
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import generate  # noqa: E402

RULE = tech.RULES
# Vmim takes TopVia1's rules (layout rules, section 6.11).
CUTS = {"Cont": (tech.CONT, "Cnt.a", "Cnt.b"), "Via1": (tech.VIA1, "V1.a", "V1.b"), "Vmim": (tech.VMIM, "TV1.a", "TV1.b")}
ARRAYS = {"Cont": "Cnt.b1", "Via1": "V1.b1"}


def cut_faults(layout, cell):
    """Every cut under cell, flattened, against its size and space rules; an empty list when all keep them."""
    faults = []
    for name, (layer, size_rule, space_rule) in CUTS.items():
        index = layout.find_layer(layer.number, layer.datatype)
        if index is None:
            continue
        # Overlapping or abutting cuts merge into one shape, which then fails its size.
        cuts = kdb.Region(cell.begin_shapes_rec(index)).merged()
        squares, bars = kdb.Region(), kdb.Region()
        for polygon in cuts.each():
            box = polygon.bbox()
            where = f"{name} at {_at(box)}"
            if not polygon.is_box():
                faults.append(f"{where}: not a rectangle")
            elif box.width() == box.height() == tech.units(RULE[size_rule]):
                squares.insert(box)
            elif name == "Cont" and min(box.width(), box.height()) == tech.units(RULE["CntB.a"]) \
                    and max(box.width(), box.height()) >= tech.units(RULE["CntB.a1"]):
                bars.insert(box)
            else:
                bar = " nor a ContBar (CntB.a, CntB.a1)" if name == "Cont" else ""
                faults.append(f"{where}: {box.width() * tech.DBU:.3f} × {box.height() * tech.DBU:.3f} µm, "
                              f"not {RULE[size_rule]} µm square ({size_rule}){bar}")

        faults += _spaces(name, (cuts - bars).space_check(tech.units(RULE[space_rule])), space_rule)
        if name in ARRAYS:
            faults += _array_faults(name, squares, ARRAYS[name])
        if name == "Cont":
            # The npn13G2 spaces its collector bars closer, as the kit's own device does; the kit's DRC deck holds
            # ContBar spaces outside TRANS only.
            trans = kdb.Region(cell.begin_shapes_rec(layout.layer(tech.TRANS.number, tech.TRANS.datatype)))
            spaced = bars.outside(trans)
            long_run = tech.units(tech.COMMON_RUN["CntB.b1"]) + 1
            faults += _spaces("ContBar", spaced.space_check(tech.units(RULE["CntB.b"])), "CntB.b")
            faults += _spaces("ContBar", spaced.space_check(tech.units(RULE["CntB.b1"]), False, kdb.Metrics.Euclidian, None,
                                                            long_run, None), "CntB.b1")
            faults += _spaces("ContBar", bars.separation_check(squares, tech.units(RULE["CntB.b2"])), "CntB.b2")
    return faults


def _at(box):
    centre = box.to_dtype(tech.DBU).center()
    return f"({centre.x:.3f}, {centre.y:.3f})"


def _spaces(name, pairs, rule):
    return [f"{name} at {_at(pair.bbox())}: {pair.distance() * tech.DBU:.3f} µm from its neighbour, under {RULE[rule]} µm ({rule})"
            for pair in pairs.each()]


def _array_faults(name, squares, rule):
    """The array space applies in one direction to every group of cuts closer than it, past its rows and columns."""
    reach, limit = tech.units(RULE[rule]), tech.ARRAY_ROWS[rule]
    boxes = [polygon.bbox() for polygon in squares.each()]
    group = list(range(len(boxes)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    for first, a in enumerate(boxes):
        for second in range(first + 1, len(boxes)):
            b = boxes[second]
            gap_x = max(0, b.left - a.right, a.left - b.right)
            gap_y = max(0, b.bottom - a.top, a.bottom - b.top)
            if math.hypot(gap_x, gap_y) < reach:
                group[root(second)] = root(first)

    faults = []
    for members in _groups(boxes, root):
        rows, columns = {box.bottom for box in members}, {box.left for box in members}
        if len(rows) <= limit or len(columns) <= limit:
            continue
        across = min(_gaps(members, lambda box: box.bottom, lambda box: (box.left, box.right)))
        along = min(_gaps(members, lambda box: box.left, lambda box: (box.bottom, box.top)))
        if across < reach and along < reach:
            corner = min((box.left, box.bottom) for box in members)
            faults.append(f"{name} array of {len(rows)} rows × {len(columns)} columns at "
                          f"({corner[0] * tech.DBU:.3f}, {corner[1] * tech.DBU:.3f}): spaced under {RULE[rule]} µm "
                          f"both ways ({rule})")
    return faults


def _groups(boxes, root):
    found = {}
    for index, box in enumerate(boxes):
        found.setdefault(root(index), []).append(box)
    return found.values()


def _gaps(members, line, span):
    gaps = [math.inf]
    for key in {line(box) for box in members}:
        spans = sorted(span(box) for box in members if line(box) == key)
        gaps += [later[0] - earlier[1] for earlier, later in zip(spans, spans[1:])]
    return gaps


def drawn(boxes):
    """A cell of cuts, each (layer, left, bottom, right, top) in µm."""
    layout = tech.new_layout()
    cell = layout.create_cell("cuts")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(layer.number, layer.datatype)).insert(kdb.DBox(*corners))
    return layout, cell


def square(layer, x, y, size):
    return (layer, x, y, round(x + size, 6), round(y + size, 6))


def grid(layer, rows, columns, size, space):
    pitch = size + space
    return [square(layer, round(column * pitch, 6), round(row * pitch, 6), size) for row in range(rows) for column in range(columns)]


# the test cells

@pytest.mark.parametrize("name", list(generate.CELLS))
def test_every_cut_keeps_its_size_and_space(name):
    layout = generate.test_cell(name)
    top = layout.cell(name)
    cuts = sum(kdb.Region(top.begin_shapes_rec(layout.layer(layer.number, layer.datatype))).count()
               for layer, *_ in CUTS.values())
    assert cuts
    assert cut_faults(layout, top) == []


def test_every_kind_of_cut_is_drawn_in_some_test_cell():
    kinds = set()
    for name in generate.CELLS:
        layout = generate.test_cell(name)
        for kind, (layer, *_) in CUTS.items():
            if not kdb.Region(layout.cell(name).begin_shapes_rec(layout.layer(layer.number, layer.datatype))).is_empty():
                kinds.add(kind)
    assert kinds == set(CUTS)


# Vmim faults that the kit's DRC deck and signoff both passed

def changed_vmim(change):
    """cmim_w5_l5 with its middle Vmim changed; the Vmim array is 5 × 5 at TV1.a + TV1.b pitch."""
    name = "cmim_w5_l5"
    layout = generate.test_cell(name)
    shapes = layout.cell(name + "_device").shapes(layout.layer(tech.VMIM.number, tech.VMIM.datatype))
    boxes = sorted(shapes.each(), key=lambda shape: (shape.box.center().x, shape.box.center().y))
    assert len(boxes) == 25
    middle = boxes[12]
    middle.box = change(middle.box)
    return layout, layout.cell(name)


def test_vmim_grown_to_0p62_fails():
    grow = tech.units((0.62 - RULE["TV1.a"]) / 2)
    faults = cut_faults(*changed_vmim(lambda box: box.enlarged(grow, grow)))
    assert any("0.620 × 0.620 µm, not 0.42 µm square (TV1.a)" in fault for fault in faults)


def test_vmim_shrunk_by_20nm_fails():
    shrink = tech.units(0.01)
    faults = cut_faults(*changed_vmim(lambda box: box.enlarged(-shrink, -shrink)))
    assert len(faults) == 1 and faults[0].endswith(": 0.400 × 0.400 µm, not 0.42 µm square (TV1.a)")


@pytest.mark.parametrize("dx", [0.05, -0.05])
def test_vmim_moved_50nm_towards_its_neighbour_fails(dx):
    faults = cut_faults(*changed_vmim(lambda box: box.moved(tech.units(dx), 0)))
    assert len(faults) == 1
    assert "0.370 µm from its neighbour, under 0.42 µm (TV1.b)" in faults[0]


# limits on drawn cuts

@pytest.mark.parametrize("kind", list(CUTS))
def test_cuts_at_their_size_and_space_pass(kind):
    layer, size_rule, space_rule = CUTS[kind]
    assert cut_faults(*drawn(grid(layer, 2, 2, RULE[size_rule], RULE[space_rule]))) == []


@pytest.mark.parametrize("kind", list(CUTS))
@pytest.mark.parametrize("step", [tech.GRID, -tech.GRID])
def test_cut_one_grid_step_larger_or_smaller_fails(kind, step):
    layer, size_rule, space_rule = CUTS[kind]
    size = round(RULE[size_rule] + step, 6)
    faults = cut_faults(*drawn([square(layer, 0, 0, RULE[size_rule]), square(layer, 5, 0, size)]))
    assert len(faults) == 1
    assert faults[0].startswith(f"{kind} at (5.")
    assert f": {size:.3f} × {size:.3f} µm, not {RULE[size_rule]} µm square ({size_rule})" in faults[0]


@pytest.mark.parametrize("kind", list(CUTS))
def test_cuts_one_grid_step_closer_than_their_space_fail(kind):
    layer, size_rule, space_rule = CUTS[kind]
    faults = cut_faults(*drawn(grid(layer, 1, 2, RULE[size_rule], round(RULE[space_rule] - tech.GRID, 6))))
    assert len(faults) == 1 and f"under {RULE[space_rule]} µm ({space_rule})" in faults[0]


def test_overlapping_cuts_fail():
    size = RULE["V1.a"]
    faults = cut_faults(*drawn([square(tech.VIA1, 0, 0, size), square(tech.VIA1, 0.1, 0, size)]))
    assert faults == [f"Via1 at (0.145, 0.095): 0.290 × 0.190 µm, not {size} µm square (V1.a)"]


@pytest.mark.parametrize("kind", list(ARRAYS))
def test_array_past_its_rows_and_columns_needs_the_array_space(kind):
    layer, size_rule, space_rule = CUTS[kind]
    rule = ARRAYS[kind]
    rows = tech.ARRAY_ROWS[rule]
    size, space = RULE[size_rule], RULE[space_rule]
    assert cut_faults(*drawn(grid(layer, rows, rows + 3, size, space))) == []
    assert cut_faults(*drawn(grid(layer, rows + 3, rows, size, space))) == []
    faults = cut_faults(*drawn(grid(layer, rows + 1, rows + 1, size, space)))
    assert len(faults) == 1 and f"({rule})" in faults[0]

    # the array space in one direction is enough
    pitch_x, pitch_y = size + RULE[rule], size + space
    wide = [square(layer, round(column * pitch_x, 6), round(row * pitch_y, 6), size)
            for row in range(rows + 1) for column in range(rows + 1)]
    assert cut_faults(*drawn(wide)) == []


def test_contbar_at_its_width_and_least_length_passes():
    bar = (tech.CONT, 0, 0, RULE["CntB.a1"], RULE["CntB.a"])
    assert cut_faults(*drawn([bar])) == []


@pytest.mark.parametrize("width, length", [(RULE["CntB.a"] + tech.GRID, 1.0), (RULE["CntB.a"] - tech.GRID, 1.0),
                                           (RULE["CntB.a"], RULE["CntB.a1"] - tech.GRID)])
def test_contbar_off_its_width_or_short_fails(width, length):
    faults = cut_faults(*drawn([(tech.CONT, 0, 0, length, width)]))
    assert len(faults) == 1 and faults[0].endswith("(Cnt.a) nor a ContBar (CntB.a, CntB.a1)")


def test_contbar_spaces():
    width, run = RULE["CntB.a"], tech.COMMON_RUN["CntB.b1"]

    def bars(length, space):
        return [(tech.CONT, 0, 0, length, width), (tech.CONT, 0, round(width + space, 6), length, round(2 * width + space, 6))]

    assert cut_faults(*drawn(bars(1.0, RULE["CntB.b"]))) == []
    assert "(CntB.b)" in cut_faults(*drawn(bars(1.0, RULE["CntB.b"] - tech.GRID)))[0]
    assert cut_faults(*drawn(bars(run, RULE["CntB.b"]))) == []
    assert cut_faults(*drawn(bars(run + tech.GRID, RULE["CntB.b1"]))) == []
    assert "(CntB.b1)" in cut_faults(*drawn(bars(run + tech.GRID, RULE["CntB.b1"] - tech.GRID)))[0]

    near = RULE["CntB.b2"]
    cont = square(tech.CONT, 0, round(width + near, 6), RULE["Cnt.a"])
    assert cut_faults(*drawn([(tech.CONT, 0, 0, 1.0, width), cont])) == []
    cont = square(tech.CONT, 0, round(width + near - tech.GRID, 6), RULE["Cnt.a"])
    assert "(CntB.b2)" in cut_faults(*drawn([(tech.CONT, 0, 0, 1.0, width), cont]))[0]
