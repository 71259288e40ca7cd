import math

import klayout.db as kdb
import pytest

from himpl import tech
from himpl.devices import DeviceError, layer_index
from himpl.devices.mos_hv import nmos_hv, pmos_hv
from himpl.devices.taps import ntap
from test_benches import printed

MINIMUM_LENGTH = {nmos_hv: 0.45, pmos_hv: 0.40}
BOTH = pytest.mark.parametrize("draw", [nmos_hv, pmos_hv], ids=["nmos", "pmos"])


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(device, layer):
    return kdb.Region(device.cell.begin_shapes_rec(layer_index(device.cell.layout(), layer))).merged()


def boxes(device, layer):
    return [polygon.bbox().to_dtype(tech.DBU) for polygon in region(device, layer).each()]


def gates(device):
    return sorted((gate.bbox().to_dtype(tech.DBU) for gate in (region(device, tech.ACTIV) & region(device, tech.GATPOLY)).each()),
                  key=lambda box: box.left)


# sizes at their limits

@BOTH
@pytest.mark.parametrize("fingers", [1, 32])
def test_fingers_at_their_limits_draw(layout, draw, fingers):
    device = draw(layout, 1.0, MINIMUM_LENGTH[draw], fingers)
    assert device.parameters["ng"] == fingers
    assert len(gates(device)) == fingers


@BOTH
@pytest.mark.parametrize("w, l", [(0.3, None), (10.0, None), (1.0, 10.0)])
def test_sizes_at_their_limits_draw(layout, draw, w, l):
    l = l or MINIMUM_LENGTH[draw]
    assert draw(layout, w, l).parameters == {"w": w, "l": l, "ng": 1}


@BOTH
@pytest.mark.parametrize("fingers", [0, 33, -1, 2.0, "2", True, None])
def test_fingers_outside_their_range_raise_and_draw_nothing(layout, draw, fingers):
    with pytest.raises(DeviceError, match=r"^fingers = .* from 1 to 32"):
        draw(layout, 1.0, 1.0, fingers)
    assert layout.cells() == 0


@BOTH
@pytest.mark.parametrize("w", [0.295, 10.005, -1.0, 1.003, math.nan, math.inf, "1", None])
def test_bad_width_raises_and_draws_nothing(layout, draw, w):
    with pytest.raises(DeviceError, match=r"^w = .*(at least 0.3 µm|from 0.3 to 10.0 µm|grid)"):
        draw(layout, w, 1.0)
    assert layout.cells() == 0


@pytest.mark.parametrize("draw, l", [(nmos_hv, 0.445), (pmos_hv, 0.395), (nmos_hv, 10.005), (pmos_hv, 10.005)])
def test_length_a_grid_step_past_its_limits_raises(layout, draw, l):
    with pytest.raises(DeviceError, match=rf"^l = {l} µm is outside its range"):
        draw(layout, 1.0, l)
    assert layout.cells() == 0


@BOTH
@pytest.mark.parametrize("l", [-0.5, 0.452, math.nan, -math.inf, "0.5"])
def test_bad_length_raises_and_draws_nothing(layout, draw, l):
    with pytest.raises(DeviceError, match=r"^l = .*(at least 0.4|grid)"):
        draw(layout, 1.0, l)
    assert layout.cells() == 0


# geometry

@BOTH
@pytest.mark.parametrize("w, l, fingers", [(0.3, None, 1), (1.0, None, 8), (2.0, 1.0, 3)])
def test_gates_are_w_by_l_per_finger(layout, draw, w, l, fingers):
    l = l or MINIMUM_LENGTH[draw]
    found = gates(draw(layout, w, l, fingers))
    assert len(found) == fingers
    for gate in found:
        assert (gate.width(), gate.height()) == pytest.approx((l, w))


@BOTH
@pytest.mark.parametrize("fingers, activ_length", [(1, 0.68), (2, 1.06), (8, 3.34)])
def test_activ_outline_is_the_kits(layout, draw, fingers, activ_length):
    # 0.34 µm beyond the outer gates and 0.38 µm between two gates, as the kit's PCell and model (z1, z2)
    l = MINIMUM_LENGTH[draw]
    activ = boxes(draw(layout, 1.0, l, fingers), tech.ACTIV)
    transistor = min(activ, key=lambda box: box.left)
    assert transistor.width() == pytest.approx(activ_length + fingers * l)
    assert transistor.height() == pytest.approx(1.0)


@BOTH
def test_thick_gate_oxide_covers_every_gate(layout, draw):
    device = draw(layout, 1.0, 1.0, 4)
    oxide = region(device, tech.THICKGATEOX)
    activ = region(device, tech.ACTIV)
    assert (activ - oxide).is_empty()
    assert (activ.sized(tech.units(0.27)) - oxide).is_empty()


def test_pmos_nwell_encloses_its_activ(layout):
    device = pmos_hv(layout, 1.0, 0.4, 8)
    well = region(device, tech.NWELL)
    activ = region(device, tech.ACTIV)
    assert well.count() == 1
    assert (activ.sized(tech.units(0.62)) - well).is_empty()
    implant = region(device, tech.PSD)
    tie = activ - implant
    assert tie.count() == 1 and (tie & implant).is_empty()


def test_nmos_has_no_well_and_no_implant(layout):
    device = nmos_hv(layout, 1.0, 0.45, 2)
    assert region(device, tech.NWELL).is_empty()
    assert region(device, tech.PSD).is_empty()


@BOTH
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_terminals_are_separate_metal1_nets(layout, draw, fingers):
    device = draw(layout, 1.0, 1.0, fingers)
    metal = region(device, tech.METAL1)
    ports = "D G S" if draw is nmos_hv else "D G S B"
    assert sorted(device.terminals) == sorted(ports.split())
    assert metal.count() == len(ports.split())
    for port in ports.split():
        layer, box = device.terminals[port]
        assert layer == tech.METAL1
        assert metal.interacting(kdb.Region(box.to_itype(tech.DBU))).count() == 1


@BOTH
def test_each_gate_finger_reaches_the_gate_contact(layout, draw):
    device = draw(layout, 1.0, 0.5, 6)
    poly = region(device, tech.GATPOLY)
    contacts = region(device, tech.CONT)
    assert poly.count() == 1
    assert (contacts & poly).count() == 1


def test_cell_names(layout):
    assert nmos_hv(layout, 1.0, 0.45, 8).cell.name == "sg13_hv_nmos_w1_l0p45_ng8"
    assert pmos_hv(layout, 0.3, 0.4).cell.name == "sg13_hv_pmos_w0p3_l0p4_ng1"


# ntap strip

@pytest.mark.parametrize("w, l", [(0.3, 0.41), (1.0, 2.0)])
def test_ntap_in_its_nwell(layout, w, l):
    device = ntap(layout, w, l)
    activ, = boxes(device, tech.ACTIV)
    well, = boxes(device, tech.NWELL)
    assert (activ.width(), activ.height()) == pytest.approx((w, l))
    assert activ.left - well.left == pytest.approx(0.24) and well.top - activ.top == pytest.approx(0.24)
    assert region(device, tech.PSD).is_empty()
    for contact in boxes(device, tech.CONT):
        assert activ.contains(contact.p1) and activ.contains(contact.p2)
    assert device.terminals["TIE"][0] == tech.METAL1


@pytest.mark.parametrize("name, w, l", [
    ("w", 0.295, 1.0), ("l", 1.0, 0.295), ("w", -1.0, 1.0), ("l", 1.0, 1.003),
    ("w", math.nan, 1.0), ("l", 1.0, "1"),
])
def test_ntap_bad_size_raises_and_draws_nothing(layout, name, w, l):
    with pytest.raises(DeviceError, match=rf"^{name} = .*(at least 0.3 µm|grid)"):
        ntap(layout, w, l)
    assert layout.cells() == 0


def test_ntap_under_the_minimum_activ_area_raises(layout):
    with pytest.raises(DeviceError, match=r"at least 0.122 µm²"):
        ntap(layout, 0.3, 0.4)
    assert layout.cells() == 0


# bench

def test_drain_current_scales_with_fingers(tmp_path):
    figures = printed(tmp_path, "mos")
    for kind, length in (("n", "l0p45"), ("p", "l0p4")):
        single = figures[f"{kind}_w1_{length}_ng1_id_ma"]
        assert 0.01 < single < 1
        assert figures[f"{kind}_w1_{length}_ng8_id_ma"] / single == pytest.approx(8, rel=0.02)
