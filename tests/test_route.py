import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech
from himpl.devices import layer_index
from himpl.route import RouteError, strap, twin, via_stack


@pytest.fixture
def layout():
    return tech.new_layout()


@pytest.fixture
def cell(layout):
    return layout.create_cell("top")


def shapes(cell, layer):
    return [shape.dbbox() for shape in cell.shapes(layer_index(cell.layout(), layer)).each()]


def test_a_via_stack_fills_each_level_and_keeps_the_cut_rules(cell):
    box = kdb.DBox(0, 0, 1.0, 1.0)
    counts = via_stack(cell, box, 0, 2)
    # 0.9 µm inside the endcap enclosure holds two cuts of 0.19 µm at 0.41 µm pitch each way
    assert counts == [4, 4]
    for level in (0, 1):
        cuts = shapes(cell, tech.CUTS[level])
        assert all(cut.width() == pytest.approx(0.19) and cut.height() == pytest.approx(0.19) for cut in cuts)
        assert all(box.enlarged(-0.05, -0.05).contains(cut.p1) and box.enlarged(-0.05, -0.05).contains(cut.p2) for cut in cuts)
        gaps = {round(b.left - a.right, 6) for a in cuts for b in cuts if b.left > a.right and a.bottom == b.bottom}
        assert min(gaps) >= 0.22
    assert len(shapes(cell, tech.METAL3)) == 1 and not shapes(cell, tech.METAL4)


def test_a_large_array_takes_the_wider_space(cell):
    counts = via_stack(cell, kdb.DBox(0, 0, 2.0, 2.0), 1, 2)
    cuts = shapes(cell, tech.VIA2)
    gaps = {round(b.left - a.right, 6) for a in cuts for b in cuts if b.left > a.right and a.bottom == b.bottom}
    assert counts == [16] and min(gaps) >= 0.29


def test_a_pad_just_too_small_for_one_cut_raises(cell):
    via_stack(cell, kdb.DBox(0, 0, 0.29, 0.29), 0, 1)
    with pytest.raises(RouteError, match="holds no cut"):
        via_stack(cell, kdb.DBox(0, 0, 0.285, 0.29), 0, 1)


@pytest.mark.parametrize("bottom, top", [(1, 1), (2, 1), (-1, 2), (0, 5)])
def test_a_stack_must_run_upwards_within_the_metals(cell, bottom, top):
    with pytest.raises(RouteError, match="runs from one metal up"):
        via_stack(cell, kdb.DBox(0, 0, 1, 1), bottom, top)


def test_a_strap_squares_its_corners(cell):
    boxes = strap(cell, tech.METAL2, [(0, 0), (5, 0), (5, 3)], 0.4)
    region = kdb.Region(cell.begin_shapes_rec(layer_index(cell.layout(), tech.METAL2))).merged()
    assert region.count() == 1 and len(boxes) == 2
    assert region.bbox().to_dtype(tech.DBU) == kdb.DBox(-0.2, -0.2, 5.2, 3.2)


def test_a_strap_under_its_minimum_width_or_not_manhattan_raises(cell):
    strap(cell, tech.METAL1, [(0, 0), (1, 0)], 0.16)
    with pytest.raises(RouteError, match="minimum width"):
        strap(cell, tech.METAL2, [(0, 0), (1, 0)], 0.195)
    with pytest.raises(RouteError, match="not Manhattan"):
        strap(cell, tech.METAL2, [(0, 0), (1, 1)], 0.4)


# Twins: Metal3 over a Metal2 plane, wires 0.5 µm at a pitch of 0.8 µm, so each half runs 0.4 µm off the centre line.
HALF_PITCH = 0.4
WIDTH = 0.5
GAP = 0.3
SHIELD_OFFSET = HALF_PITCH + WIDTH / 2 + GAP + WIDTH / 2


def pair(x, y, direction=(1, 0), stagger=0.0):
    """P and N end points about (x, y) across a run in direction; stagger moves P that far along it."""
    normal = (-direction[1], direction[0])
    return ((round(x + HALF_PITCH * normal[0] + stagger * direction[0], 6), round(y + HALF_PITCH * normal[1] + stagger * direction[1], 6)),
            (round(x - HALF_PITCH * normal[0], 6), round(y - HALF_PITCH * normal[1], 6)))


STRAIGHT = (pair(0, 0), pair(30, 0), [])
TWO_BENDS = (pair(0, 0), pair(40, 10), [(20, 0), (20, 10)])
FOUR_BENDS_ZIGZAG = (pair(0, 0), pair(30, 0), [(8, 0), (8, 6), (22, 6), (22, 0)])
FOUR_BENDS_HOOK = (pair(0, 0), pair(22, 12), [(10, 0), (10, 6), (6, 6), (6, 12)])


def draw_twin(cell, route, **options):
    start, end, bends = route
    options = {"width": WIDTH, "pins": 0, "pad_length": 1.0} | options
    return twin(cell, 2, start, end, bends, **options)


def merged(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layer_index(cell.layout(), layer))).merged()


def inside(region, x, y):
    point = kdb.Point(tech.units(x), tech.units(y))
    return any(polygon.inside(point) for polygon in region.each())


@pytest.mark.parametrize("route", [STRAIGHT, TWO_BENDS, FOUR_BENDS_ZIGZAG, FOUR_BENDS_HOOK],
                         ids=["straight", "two bends", "four bends zigzag", "four bends hook"])
def test_the_halves_of_a_twin_are_equal_in_length_and_cuts(cell, route):
    drawn = draw_twin(cell, route)
    p, n = drawn.halves["P"], drawn.halves["N"]
    assert p.length == pytest.approx(n.length, abs=1e-9)
    assert p.vias == n.vias == 8

    # the cuts drawn under each half's pads, counted in the layout
    for name in "PN":
        pads = [drawn.terminals["A" + name][1], drawn.terminals["B" + name][1]]
        cuts = [cut for layer in (tech.VIA1, tech.VIA2) for cut in shapes(cell, layer) if any(pad.contains(cut.center()) for pad in pads)]
        assert len(cuts) == drawn.halves[name].vias


def test_each_half_of_a_two_bend_twin_by_hand(cell):
    # 12 µm east, 6 µm north, 14 µm east: P, on the inside of the first bend, gives up 0.4 µm there and takes it back
    # at the second, so each half is 12 - 0.4 + 6 + 14 + 0.4 = 32 µm, the length of the centre line.
    drawn = draw_twin(cell, (pair(0, 0), pair(26, 6), [(12, 0), (12, 6)]))
    assert drawn.halves["P"].points == [(0, 0.4), (11.6, 0.4), (11.6, 6.4), (26, 6.4)]
    assert drawn.halves["N"].points == [(0, -0.4), (12.4, -0.4), (12.4, 5.6), (26, 5.6)]
    assert drawn.halves["P"].length == 32.0 and drawn.halves["N"].length == 32.0


def test_a_twin_one_grid_step_unequal_draws_and_two_steps_raise(cell, layout):
    drawn = draw_twin(cell, (pair(0, 0), pair(30, 0, stagger=tech.GRID), []))
    assert drawn.halves["P"].length - drawn.halves["N"].length == pytest.approx(tech.GRID)
    other = layout.create_cell("other")
    with pytest.raises(RouteError, match="halves would be unequal.*0.010 µm apart"):
        draw_twin(other, (pair(0, 0), pair(30, 0, stagger=2 * tech.GRID), []))
    assert other.bbox().empty()


def test_bends_that_leave_the_halves_unequal_raise_unless_the_end_points_make_up_for_them(cell):
    # One left turn: P runs 0.4 µm inside it and N 0.4 µm outside, 1.6 µm apart in all.
    with pytest.raises(RouteError, match="halves would be unequal.*1.600 µm apart.*left 1 and right 0"):
        draw_twin(cell, (pair(0, 0), pair(20, 20, direction=(0, 1)), [(20, 0)]))
    assert cell.bbox().empty()
    with pytest.raises(RouteError, match="3.200 µm apart.*left 2 and right 0"):
        draw_twin(cell, (pair(0, 0), pair(0, 10, direction=(-1, 0)), [(20, 0), (20, 10)]))
    drawn = draw_twin(cell, (pair(0, 0, stagger=-1.6), pair(20, 20, direction=(0, 1)), [(20, 0)]))
    assert drawn.halves["P"].length == drawn.halves["N"].length == 40.8


@pytest.mark.parametrize("route", [STRAIGHT, TWO_BENDS, FOUR_BENDS_HOOK], ids=["straight", "two bends", "four bends hook"])
def test_the_shields_run_the_whole_length_on_both_sides(cell, route):
    drawn = draw_twin(cell, route)
    metal = merged(cell, tech.METAL3)
    start, end, bends = route
    centre = [((a[0] + b[0]) / 2, (a[1] + b[1]) / 2) for a, b in (start, *[(bend, bend) for bend in bends], end)]
    outer = SHIELD_OFFSET + WIDTH / 2
    extension = 0.5                                   # the end pads reach 0.5 µm past the end points

    def cross_section(x, y, normal):
        """Shield, gap, half, gap, half, gap, shield across the run at (x, y)."""
        pattern = [(SHIELD_OFFSET, True), (HALF_PITCH + WIDTH / 2 + GAP / 2, False), (HALF_PITCH, True), (0, False)]
        return all(inside(metal, x + sign * offset * normal[0], y + sign * offset * normal[1]) == present
                   for offset, present in pattern for sign in (1, -1))

    covered = 0.0
    step = 0.01
    for index, (here, there) in enumerate(zip(centre, centre[1:])):
        length = abs(there[0] - here[0]) + abs(there[1] - here[1])
        direction = ((there[0] - here[0]) / length, (there[1] - here[1]) / length)
        normal = (-direction[1], direction[0])
        low = -extension if index == 0 else outer
        high = length + extension if index == len(centre) - 2 else length - outer
        for sample in range(int(round((high - low) / step)) + 1):
            along = min(low + sample * step, high - 1e-3) if sample else low + 1e-3
            assert cross_section(here[0] + along * direction[0], here[1] + along * direction[1], normal), (index, along)
        covered += high - low

        # beyond the pads there is no metal
        if index == 0:
            assert not inside(metal, here[0] - (extension + 0.01) * direction[0] + SHIELD_OFFSET * normal[0],
                              here[1] - (extension + 0.01) * direction[1] + SHIELD_OFFSET * normal[1])

    # each corner square holds the corners of all four strips
    for point, before, after in zip(centre[1:-1], drawn.halves["P"].points[1:], drawn.halves["N"].points[1:]):
        for strip in (drawn.shields[0].points, drawn.shields[1].points):
            assert any(inside(metal, x, y) and abs(x - point[0]) <= outer and abs(y - point[1]) <= outer for x, y in strip)

    corners = len(centre) - 2
    assert covered + corners * 2 * outer == pytest.approx(drawn.halves["P"].length + 2 * extension)


def test_the_plane_lies_under_the_whole_pair(cell, layout):
    drawn = draw_twin(cell, TWO_BENDS, pins=3)
    pair_metal = merged(cell, tech.METAL3) - shield_metal(drawn.shields)
    plane = merged(cell, tech.METAL2)
    assert (pair_metal - plane).is_empty()
    assert plane.count() == 1 and all(polygon.holes() == 0 for polygon in plane.each())

    # stacks down to Metal1 pass through the plane, which clears them by Mn.e
    below = layout.create_cell("below")
    drawn = draw_twin(below, TWO_BENDS, pins=0)
    pair_metal = merged(below, tech.METAL3) - shield_metal(drawn.shields)
    clearance = tech.RULES["Mn.e"]
    holes = kdb.Region()
    for end in "AB":
        pads = drawn.terminals[end + "P"][1] + drawn.terminals[end + "N"][1]
        holes.insert(pads.enlarged(clearance, clearance).to_itype(tech.DBU))
    uncovered = pair_metal - merged(below, tech.METAL2)
    assert not uncovered.is_empty() and (uncovered - holes).is_empty()
    pad_metal2 = kdb.Region([drawn.terminals[key][1].to_itype(tech.DBU) for key in ("AP", "AN", "BP", "BN")])
    assert (merged(below, tech.METAL2) - pad_metal2).space_check(tech.units(clearance)).is_empty()


def shield_metal(shields):
    region = kdb.Region()
    for shield in shields:
        for box in _boxes(shield.points, shield.width):
            region.insert(box.to_itype(tech.DBU))
    return region.merged()


def _boxes(points, width):
    half = width / 2
    return [kdb.DBox(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
            for (x1, y1), (x2, y2) in zip(points, points[1:])]


def test_the_shields_and_plane_are_one_ground_with_a_cut_every_micron(cell):
    drawn = draw_twin(cell, TWO_BENDS, via_pitch=1.0)
    plane = merged(cell, tech.METAL2)
    cuts = shapes(cell, tech.VIA2)
    grounded = 0
    for shield in drawn.shields:
        metal = shield_metal([shield])
        stations = sorted(along(shield.points, cut.center()) for cut in cuts if inside(metal, cut.center().x, cut.center().y))
        assert all(inside(plane, *_at(shield.points, station)) for station in stations)
        assert max(b - a for a, b in zip(stations, stations[1:])) <= 1.0 + 1e-6
        # the first and last cuts stand clear of the end stacks' holes in the plane: pad, Mn.e and the cut's enclosure
        assert stations[0] <= 1.5 and stations[-1] >= shield.length - 1.5
        grounded += len(stations)
    assert grounded == drawn.ground_cuts


def along(points, point):
    """Distance along a Manhattan polyline to the point on it."""
    walked = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if min(x1, x2) - 1e-6 <= point.x <= max(x1, x2) + 1e-6 and min(y1, y2) - 1e-6 <= point.y <= max(y1, y2) + 1e-6:
            return walked + abs(point.x - x1) + abs(point.y - y1)
        walked += abs(x2 - x1) + abs(y2 - y1)
    raise AssertionError(f"{point} is not on the shield's centre line")


def _at(points, distance):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        step = abs(x2 - x1) + abs(y2 - y1)
        if distance <= step + 1e-9:
            return (x1 + (x2 - x1) * distance / step, y1 + (y2 - y1) * distance / step)
        distance -= step
    return points[-1]


@pytest.mark.parametrize("start, end, bends, width, message", [
    (((0, 0.4),), pair(30, 0), [], WIDTH, "pair of points"),
    (pair(0, 0), pair(0, 0), [], WIDTH, "repeats the point"),
    (pair(0, 0), pair(30, 10), [(20, 5)], WIDTH, "not Manhattan"),
    (pair(0, 0), pair(30, 0), [(15, 0)], WIDTH, "straight on or turns back"),
    (pair(0, 0), pair(30, 0), [], 0.195, "minimum width"),
    (pair(0, 0), ((30, -0.4), (30, 0.4)), [], WIDTH, "change sides"),
    (pair(0, 0), pair(30, 10), [(0.5, 0), (0.5, 10)], WIDTH, "too tight"),
])
def test_bad_twin_requests_raise_and_draw_nothing(cell, start, end, bends, width, message):
    with pytest.raises(RouteError, match=message):
        twin(cell, 2, start, end, bends, width=width, pins=0, pad_length=1.0)
    assert cell.bbox().empty()


def test_a_gap_under_the_wide_line_space_raises(cell):
    with pytest.raises(RouteError, match="under the Metal3 space of 0.24"):
        twin(cell, 2, ((0, 0.36), (0, -0.36)), ((30, 0.36), (30, -0.36)), width=0.5)


def test_a_failed_via_stack_draws_nothing(cell):
    with pytest.raises(RouteError, match="holds no cut"):
        via_stack(cell, kdb.DBox(0, 0, 1.0, 0.285), 0, 2)
    assert cell.bbox().empty()


def test_the_demo_twin_has_its_ports_and_refuses_another_kit():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
    import twin as demo

    layout, drawn = demo.twin_demo()
    top = layout.cell(demo.NAME)
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == {"AP", "AN", "BP", "BN", "VSS"}
    assert drawn.halves["P"].length == drawn.halves["N"].length == 50.0
    with pytest.raises(tech.KitError, match="nokit"):
        demo.twin_demo("nokit")


def test_committed_twin_description_is_what_the_route_writes():
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    sys.path.insert(0, str(root / "cells"))
    import twin as demo
    assert (root / "cells/twin_demo.matching.toml").read_text() == demo.matching_description()
