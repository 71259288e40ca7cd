import math

import klayout.db as kdb
import pytest

from himpl import tech
from himpl.devices import DeviceError, layer_index
from himpl.devices.cmim import cmim
from test_benches import printed


@pytest.fixture
def layout():
    return tech.new_layout()


def region(device, layer):
    return kdb.Region(device.cell.begin_shapes_rec(layer_index(device.cell.layout(), layer))).merged()


def boxes(device, layer):
    return [polygon.bbox().to_dtype(tech.DBU) for polygon in region(device, layer).each()]


def area(device, layer):
    return region(device, layer).area() * tech.DBU ** 2


# sizes

@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.145, 1.14), (1.145, 1.145), (75.0, 75.0), (1.14, 4934.21)])
def test_sizes_at_their_limits_draw(layout, w, l):
    assert cmim(layout, w, l).parameters == {"w": w, "l": l}


@pytest.mark.parametrize("name, w, l", [
    ("w", 1.135, 5.0), ("l", 5.0, 1.135),
    ("w", 5.003, 5.0), ("l", 5.0, 5.0001),
    ("w", -5.0, 5.0), ("l", 5.0, -1.14), ("w", 0.0, 5.0),
    ("w", math.nan, 5.0), ("l", 5.0, math.nan), ("w", math.inf, 5.0),
    ("w", "5", 5.0), ("l", 5.0, None), ("w", True, 5.0),
])
def test_bad_side_raises_and_draws_nothing(layout, name, w, l):
    with pytest.raises(DeviceError, match=rf"^{name} = .*(at least 1.14 µm|grid)"):
        cmim(layout, w, l)
    assert layout.cells() == 0


@pytest.mark.parametrize("w, l", [(1.14, 1.14), (75.005, 75.0), (1.14, 4934.215)])
def test_area_outside_its_range_raises_and_draws_nothing(layout, w, l):
    with pytest.raises(DeviceError, match=r"^w × l = .* 1.3 to 5625 µm²"):
        cmim(layout, w, l)
    assert layout.cells() == 0


# geometry

@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.5, 3.0), (5.0, 5.0), (20.0, 20.0), (2.0, 37.5)])
def test_mim_area_is_w_by_l(layout, w, l):
    device = cmim(layout, w, l)
    mim, = boxes(device, tech.MIM)
    assert (mim.width(), mim.height()) == pytest.approx((w, l))
    assert area(device, tech.MIM) == pytest.approx(w * l)


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.5, 3.0), (5.0, 5.0), (20.0, 20.0)])
def test_plates_reachable_on_their_metal(layout, w, l):
    device = cmim(layout, w, l)
    mim, = boxes(device, tech.MIM)
    top_layer, top = device.terminals["PLUS"]
    bottom_layer, bottom = device.terminals["MINUS"]
    assert (top_layer, bottom_layer) == (tech.TOPMETAL1, tech.METAL5)
    assert boxes(device, tech.TOPMETAL1) == [top]
    assert boxes(device, tech.METAL5) == [bottom]

    # top plate: Vmim inside the MIM, under TopMetal1
    vias = boxes(device, tech.VMIM)
    assert vias
    for via in vias:
        assert (via.width(), via.height()) == pytest.approx((0.42, 0.42))
        assert all(tech.on_grid(edge) for edge in (via.left, via.bottom))
        assert mim.enlarged(-0.36, -0.36).contains(via.p1) and mim.enlarged(-0.36, -0.36).contains(via.p2)
        assert top.enlarged(-0.42, -0.42).contains(via.p1) and top.enlarged(-0.42, -0.42).contains(via.p2)
    assert min(top.width(), top.height()) >= 1.64 - 1e-9

    # bottom plate: Metal5 around the MIM, bare of TopMetal1 on its rim
    assert bottom == mim.enlarged(0.6, 0.6)
    assert not (region(device, tech.METAL5) - region(device, tech.TOPMETAL1)).is_empty()


def test_top_plate_stays_on_the_mim_where_it_can(layout):
    device = cmim(layout, 5.0, 5.0)
    assert device.terminals["PLUS"][1] == boxes(device, tech.MIM)[0]


def test_vias_keep_their_space(layout):
    vias = boxes(cmim(layout, 5.0, 3.0), tech.VMIM)
    centres = sorted({round(via.center().x, 6) for via in vias})
    assert len(vias) == 5 * 3
    assert all(b - a == pytest.approx(0.84) for a, b in zip(centres, centres[1:]))


# capacitance

def test_capacitance_against_hand_calculation(tmp_path):
    # C = 1.5 fF/µm² · w · l + 40 aF/µm · 2 (w + l): cap_carea at cap_typ and CJSW of cmim_core.
    figures = printed(tmp_path, "cmim")
    w = l = 20.0
    hand = 1.5 * w * l + 0.040 * 2 * (w + l)
    assert figures["w20_l20_c_ff"] == pytest.approx(hand, rel=0.01)
    assert figures["w20_l20_c_ff"] > hand
