import klayout.db as kdb
import pytest

from himpl import tech
from himpl.devices.cmim import cmim
from himpl.devices.mos_hv import nmos_hv
from himpl.devices.npn13g2 import npn13g2
from himpl.devices.rppd import rppd
from himpl.place import (PlaceError, centroid_errors, check_centroids, check_pattern, dummy_sites, pitch, place,
                         quad_pattern)


def npn(layout, name):
    return npn13g2(layout, 2, name=name)


def resistor(layout, name):
    return rppd(layout, 6.0, 2.04, name=name)


def cells(layout):
    return sorted(cell.name for cell in layout.each_cell())


@pytest.fixture
def layout():
    return tech.new_layout()


# The kit's DRC deck fails rppd and nmos rows and columns one grid step closer; npn13G2 units share one substrate tie.
@pytest.mark.parametrize("draw, expected", [
    (npn, (7.65, 6.21)),
    (resistor, (6.18, 3.12)),
    (lambda layout, name: nmos_hv(layout, 7.5, 0.5, 2, name=name), (2.27, 8.56)),
])
def test_the_pitch_of_each_kind_is_the_smallest_the_rules_allow(layout, draw, expected):
    assert pitch(draw(layout, "unit")) == pytest.approx(expected)


def test_a_kind_without_spacing_rules_is_refused(layout):
    with pytest.raises(PlaceError, match="MIM, which has no spacing rule"):
        pitch(cmim(layout, 5.0, 5.0))


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_centroid_errors_on_unequal_members_in_both_orders(first, second):
    positions = {first: [kdb.DPoint(0, 0), kdb.DPoint(2, 0), kdb.DPoint(4, 0)], second: [kdb.DPoint(1, 0)]}
    # all four units centre on x = 1.75
    assert centroid_errors(positions) == {first: 0.25, second: 0.75}
    with pytest.raises(PlaceError, match=f"member {second} is 0.750 µm off, member {first} is 0.250 µm off"):
        check_centroids(positions)


@pytest.mark.parametrize("rows", [quad_pattern(4), tuple("".join(row[index] for row in quad_pattern(4)) for index in range(8))])
def test_a_quad_centres_every_member_on_the_array_in_both_orders(layout, rows):
    array = place(layout, rows, npn, "quad")
    assert len(rows) * len(rows[0]) == 16 and array.pitch[0] != array.pitch[1]
    assert set(array.errors) == set("ABCD") and max(array.errors.values()) == 0
    centre = array.outline.center()
    assert array.centroid.distance(centre) <= tech.GRID
    for member in "ABCD":
        units = array.member_units(member)
        assert len(units) == 4
        x = sum(unit.origin.x for unit in units) / 4 + units[0].device.cell.dbbox().center().x
        y = sum(unit.origin.y for unit in units) / 4 + units[0].device.cell.dbbox().center().y
        assert kdb.DPoint(x, y).distance(centre) <= tech.GRID


def test_the_centroid_tolerance_holds_at_one_grid_step_and_fails_just_past_it():
    at = {"A": [kdb.DPoint(0, 0), kdb.DPoint(2, 0)], "B": [kdb.DPoint(1, 0.0075)]}
    assert check_centroids(at)["B"] == pytest.approx(0.005)
    past = {"A": [kdb.DPoint(0, 0), kdb.DPoint(2, 0)], "B": [kdb.DPoint(1, 0.009)]}
    with pytest.raises(PlaceError, match="member B is 0.006 µm off"):
        check_centroids(past)


def test_abab_is_refused_naming_each_member_and_its_error(layout):
    before = cells(layout)
    with pytest.raises(PlaceError, match=r"no common centroid: member A is 3\.090 µm off, member B is 3\.090 µm off"):
        place(layout, "ABAB", resistor, "bad")
    assert cells(layout) == before


def test_the_crossed_pair_of_pairs_is_no_quad():
    # R11: a 2 × 2 cross of two pairs balances the wrong halves, so a quad is always four members
    assert quad_pattern(2) == ("ABCD", "DCBA")
    assert quad_pattern(4) == ("ABCDABCD", "DCBADCBA")
    for k in (0, 3, 4.0, True):
        with pytest.raises(PlaceError, match="even number of units"):
            quad_pattern(k)
    with pytest.raises(PlaceError, match="four distinct members"):
        quad_pattern(2, "ABAB")


def test_a_one_row_array_has_a_dummy_at_each_end(layout):
    assert dummy_sites(1, 4) == [(0, 0), (0, 5)]
    array = place(layout, "ABBA", resistor, "pair")
    step = array.pitch[0]
    assert [(site.row, site.column) for site in array.dummies] == [(0, 0), (0, 5)]
    assert [site.origin for site in array.dummies] == [kdb.DPoint(0, 0), kdb.DPoint(5 * step, 0)]
    assert [(unit.member, unit.column) for unit in array.units] == [("A", 1), ("B", 2), ("B", 3), ("A", 4)]


def test_a_two_by_eight_array_has_a_full_border_of_24_dummies(layout):
    sites = dummy_sites(2, 8)
    assert len(sites) == 24 and len(set(sites)) == 24
    assert {(0, 0), (0, 9), (3, 0), (3, 9)} <= set(sites)
    assert all(row in (0, 3) or column in (0, 9) for row, column in sites)

    array = place(layout, quad_pattern(4), npn, "quad")
    step_x, step_y = array.pitch
    assert sorted((site.row, site.column) for site in array.dummies) == sorted(sites)
    corners = {(site.row, site.column): site.origin for site in array.dummies if site.row in (0, 3) and site.column in (0, 9)}
    assert corners == {(0, 0): kdb.DPoint(0, 3 * step_y), (0, 9): kdb.DPoint(9 * step_x, 3 * step_y),
                       (3, 0): kdb.DPoint(0, 0), (3, 9): kdb.DPoint(9 * step_x, 0)}
    assert {(unit.row, unit.column) for unit in array.units} == {(row, column) for row in (1, 2) for column in range(1, 9)}


def test_a_mirror_row_takes_a_ratio(layout):
    array = place(layout, "ABRBA", resistor, "mirror", ratio={"R": 1, "A": 2, "B": 2})
    assert max(array.errors.values()) == 0 and len(array.dummies) == 2
    with pytest.raises(PlaceError, match="do not fit the ratio: A 2 for 1, B 2 for 1, R 1 for 1"):
        check_pattern("ABRBA", ratio={"R": 1, "A": 1, "B": 1})
    with pytest.raises(PlaceError, match="ratio names ABC but the pattern holds ABR"):
        check_pattern("ABRBA", ratio={"C": 1, "A": 2, "B": 2})


@pytest.mark.parametrize("pattern, message", [
    ("", "the pattern is empty"),
    ((), "the pattern is empty"),
    (("ABBA", ""), "the pattern is empty"),
    (("ABBA", "BAA"), "rows differ in length: 4, 3 units"),
    ("ABBAA", r"unit counts differ \(A 3, B 2\)"),
    ("AAAA", "one member"),
    ("abba", "members are capital letters"),
    (("AB", 3), "strings of member letters"),
])
def test_a_bad_pattern_is_refused_before_anything_is_drawn(layout, pattern, message):
    before = cells(layout)
    with pytest.raises(PlaceError, match=message):
        place(layout, pattern, resistor, "bad")
    assert cells(layout) == before


def test_units_of_different_sizes_or_kinds_are_refused_and_nothing_is_drawn(layout):
    before = cells(layout)
    longer = lambda layout, name: rppd(layout, 6.0, 2.5 if "_B_" in name else 2.04, name=name)
    with pytest.raises(PlaceError, match="units differ in kind or size"):
        place(layout, "ABBA", longer, "bad")
    mixed = lambda layout, name: npn13g2(layout, 2, name=name) if "dummy" in name else resistor(layout, name)
    with pytest.raises(PlaceError, match="units differ in kind or size: npn13G2"):
        place(layout, "ABBA", mixed, "bad")
    with pytest.raises(PlaceError, match="not a Device"):
        place(layout, "ABBA", lambda layout, name: layout.create_cell(name), "bad")
    assert cells(layout) == before
