import klayout.db as kdb
import pytest

from himpl import tech
from himpl.devices import layer_index
from himpl.route import RouteError, strap, via_stack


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
