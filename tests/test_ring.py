import klayout.db as kdb
import pytest

from himpl import tech
from himpl.devices import layer_index
from himpl.devices.npn13g2 import npn13g2
from himpl.place import place, quad_pattern
from himpl.ring import RingError, guard_ring, minimum_width, ntap_space

CLEARANCE = 0.34


@pytest.fixture
def layout():
    return tech.new_layout()


@pytest.fixture
def quad(layout):
    top = layout.create_cell("top")
    array = place(layout, quad_pattern(4), lambda layout, name: npn13g2(layout, 2, name=name), "quad")
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    return top, array


def region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layer_index(cell.layout(), layer))).merged()


def test_the_ring_merges_to_one_polygon_with_one_hole_around_the_group(quad):
    top, array = quad
    ring = guard_ring(top, array.outline, CLEARANCE)
    group = array.outline.to_itype(tech.DBU)
    for layer in (tech.ACTIV, tech.METAL1, tech.PSD):
        loop = region(ring.cell, layer)
        assert loop.count() == 1
        polygon = next(loop.each())
        assert polygon.holes() == 1
        hole = kdb.Polygon(list(polygon.each_point_hole(0)))
        assert hole.bbox().contains(group.p1) and hole.bbox().contains(group.p2)
    assert ring.inner == array.outline.enlarged(CLEARANCE, CLEARANCE)
    assert ring.outer == ring.inner.enlarged(1.0, 1.0)


def test_its_contacts_sit_in_the_ring_at_their_space_corners_included(quad):
    top, array = quad
    ring = guard_ring(top, array.outline, CLEARANCE)
    contacts = region(ring.cell, tech.CONT)
    activ = region(ring.cell, tech.ACTIV)
    assert (contacts - activ.sized(-tech.units(tech.RULES["Cnt.c"]))).is_empty()
    assert contacts.space_check(tech.units(tech.RULES["Cnt.b"])).is_empty()
    assert all(box.width() == tech.units(tech.RULES["Cnt.a"]) for box in (polygon.bbox() for polygon in contacts.each()))
    width = ring.inner.left - ring.outer.left
    for x, y in ((ring.outer.left, ring.outer.bottom), (ring.outer.right - width, ring.outer.bottom),
                 (ring.outer.left, ring.outer.top - width), (ring.outer.right - width, ring.outer.top - width)):
        corner = kdb.Region(kdb.DBox(x, y, x + width, y + width).to_itype(tech.DBU))
        assert not (contacts & corner).is_empty()
    layer, box = ring.terminals["VSS"]
    assert layer == tech.METAL1 and box.bottom == ring.outer.bottom and box.top == ring.inner.bottom


def test_an_ntap_ring_runs_outside_in_its_own_nwell(quad):
    top, array = quad
    ring = guard_ring(top, array.outline, CLEARANCE, ntap_width=0.6)
    assert ring.ntap_inner == ring.outer.enlarged(ntap_space(), ntap_space())
    assert ntap_space() == pytest.approx(tech.RULES["NW.f"] + tech.RULES["NW.e"])
    well = region(ring.cell, tech.NWELL)
    assert well.count() == 1 and next(well.each()).holes() == 1
    for layer in (tech.ACTIV, tech.METAL1):
        loops = region(ring.cell, layer)
        assert loops.count() == 2 and all(polygon.holes() == 1 for polygon in loops.each())
    ptap = kdb.Region(ring.outer.to_itype(tech.DBU)) - kdb.Region(ring.inner.to_itype(tech.DBU))
    assert well.separation_check(ptap, tech.units(tech.RULES["NW.f"])).is_empty()
    assert "VCC" in ring.terminals


def test_the_width_holds_at_one_contact_and_fails_just_under_it(layout):
    top = layout.create_cell("top")
    outline = kdb.DBox(0, 0, 5, 5)
    assert minimum_width() == pytest.approx(0.30)
    guard_ring(top, outline, CLEARANCE, width=0.30, name="narrow")
    with pytest.raises(RingError, match="width = 0.295 µm is outside its range: at least 0.3 µm"):
        guard_ring(top, outline, CLEARANCE, width=0.295)
    with pytest.raises(RingError, match="ntap_width = 0.25"):
        guard_ring(top, outline, CLEARANCE, ntap_width=0.25)


@pytest.mark.parametrize("outline", [kdb.DBox(), kdb.DBox(0, 0, 0, 5), kdb.DBox(0, 0, 5, 0), None])
def test_a_ring_around_nothing_raises_and_draws_nothing(layout, outline):
    top = layout.create_cell("top")
    with pytest.raises(RingError, match="needs a group to go around"):
        guard_ring(top, outline, CLEARANCE)
    assert [cell.name for cell in layout.each_cell()] == ["top"]


@pytest.mark.parametrize("clearance, message", [(-0.005, "at least 0.0 µm"), (0.343, "off the 0.005 µm grid"),
                                                (float("nan"), "outside its range")])
def test_a_bad_clearance_raises(layout, clearance, message):
    top = layout.create_cell("top")
    with pytest.raises(RingError, match=message):
        guard_ring(top, kdb.DBox(0, 0, 5, 5), clearance)
    assert [cell.name for cell in layout.each_cell()] == ["top"]
