import math

import klayout.db as kdb
import pytest

from himpl import tech
from himpl.devices import DeviceError, layer_index
from himpl.devices.npn13g2 import npn13g2
from himpl.devices.rppd import rppd
from himpl.devices.taps import ptap


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def boxes(device, layer):
    region = kdb.Region(device.cell.begin_shapes_rec(layer_index(device.cell.layout(), layer)))
    return [polygon.bbox().to_dtype(tech.DBU) for polygon in region.each()]


# npn13G2 sizes

@pytest.mark.parametrize("nx", [1, 10])
def test_npn_nx_at_its_limits_draws(layout, nx):
    assert npn13g2(layout, nx).parameters == {"Nx": nx}


@pytest.mark.parametrize("nx", [0, 11, -1, 2.0, "2", True, None])
def test_npn_nx_outside_its_range_raises_and_draws_nothing(layout, nx):
    with pytest.raises(DeviceError, match=r"nx = .* from 1 to 10"):
        npn13g2(layout, nx)
    assert layout.cells() == 0


@pytest.mark.parametrize("nx", [1, 2, 10])
def test_npn_emitter_windows(layout, nx):
    windows = boxes(npn13g2(layout, nx), tech.EMWIND)
    assert len(windows) == nx
    for window in windows:
        assert window.width() == pytest.approx(0.07)
        assert window.height() == pytest.approx(0.90)
    pitches = sorted(window.center().x for window in windows)
    assert all(b - a == pytest.approx(1.85) for a, b in zip(pitches, pitches[1:]))


def test_npn_terminals_on_metal(layout):
    device = npn13g2(layout, 4)
    assert device.terminals["C"][0] == tech.METAL1
    assert device.terminals["B"][0] == tech.METAL1
    assert device.terminals["E"][0] == tech.METAL2
    collector, base = device.terminals["C"][1], device.terminals["B"][1]
    assert collector.bottom > 0 > base.top


def test_npn_substrate_tie_encloses_trans(layout):
    device = npn13g2(layout, 3)
    trans = boxes(device, tech.TRANS)[0]
    tie = kdb.Region(device.cell.begin_shapes_rec(layer_index(layout, tech.ACTIV))).merged()
    ring = [polygon for polygon in tie.each() if polygon.holes() == 1]
    assert len(ring) == 1
    hole = kdb.Polygon(list(ring[0].each_point_hole(0))).bbox().to_dtype(tech.DBU)
    assert hole.contains(trans.p1) and hole.contains(trans.p2)
    assert trans.left - hole.left == pytest.approx(0.20)


# rppd sizes

@pytest.mark.parametrize("w, l", [(0.5, 0.5), (0.5, 20.0), (4.0, 0.5)])
def test_rppd_at_its_limits_draws(layout, w, l):
    assert rppd(layout, w, l).parameters == {"w": w, "l": l}


@pytest.mark.parametrize("name, w, l", [
    ("w", 0.495, 1.0), ("l", 1.0, 0.495),
    ("w", -1.0, 1.0), ("l", 1.0, -0.5),
    ("w", 0.503, 1.0), ("l", 1.0, 2.001),
    ("w", math.nan, 1.0), ("l", 1.0, math.inf), ("w", "1", 1.0),
])
def test_rppd_bad_size_raises_and_draws_nothing(layout, name, w, l):
    with pytest.raises(DeviceError, match=rf"^{name} = .*(at least 0.5 µm|grid)"):
        rppd(layout, w, l)
    assert layout.cells() == 0


@pytest.mark.parametrize("w, l", [(0.5, 0.5), (1.0, 2.0), (2.0, 20.0)])
def test_rppd_body(layout, w, l):
    device = rppd(layout, w, l)
    body, = boxes(device, tech.POLYRES)
    assert (body.width(), body.height()) == pytest.approx((w, l))
    salicide_block, = boxes(device, tech.SALBLOCK)
    assert salicide_block.height() == pytest.approx(l)
    poly, = boxes(device, tech.GATPOLY)
    contacts = boxes(device, tech.CONT)
    assert len(contacts) == 2
    for contact in contacts:
        assert contact.height() == pytest.approx(0.16)
        assert min(abs(contact.top - 0), abs(contact.bottom - l)) == pytest.approx(0.20)
        assert poly.contains(contact.p1) and poly.contains(contact.p2)


def test_rppd_terminals_at_each_end(layout):
    device = rppd(layout, 1.0, 2.0)
    assert device.terminals["P"][1].top < 0
    assert device.terminals["M"][1].bottom > 2.0


# ptap strip

@pytest.mark.parametrize("w, l", [(0.3, 0.3), (1.0, 2.0), (1.0, 6.65)])
def test_ptap_contacts_inside_activ(layout, w, l):
    device = ptap(layout, w, l)
    activ, = boxes(device, tech.ACTIV)
    contacts = boxes(device, tech.CONT)
    assert contacts
    for contact in contacts:
        assert contact.left - activ.left >= 0.07 - 1e-9 and activ.right - contact.right >= 0.07 - 1e-9
        assert contact.bottom - activ.bottom >= 0.07 - 1e-9 and activ.top - contact.top >= 0.07 - 1e-9
        assert all(tech.on_grid(edge) for edge in (contact.left, contact.bottom))


@pytest.mark.parametrize("w, l", [(0.295, 1.0), (1.0, 0.295)])
def test_ptap_under_one_contact_raises(layout, w, l):
    with pytest.raises(DeviceError, match="at least 0.3 µm"):
        ptap(layout, w, l)
