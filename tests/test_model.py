import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "gilbert" / "model"))
import fit  # noqa: E402

OSDI = ROOT / "build" / "model" / "gilbert.osdi"

# One pole at 500 MHz: 200 ohm and 1.5915 pF at each collector, no filter and no load, the quad hard switched.
ONE_POLE = """one-pole hand check of the mixer model
Vcc vcc 0 3.3
Vlop lop 0 dc 0 sin(0 1 10g)
Vlon lon 0 dc 0 sin(0 -1 10g)
Vrfp rfp 0 dc 0 sin(0 1m 10.5g)
Vrfn rfn 0 dc 0 sin(0 -1m 10.5g)
Nmixer vcc 0 rfp rfn lop lon ifp ifn basep basen card
+ i_half_a=4m i_half_b=4m gm_a=20m gm_b=20m lo_gain_a=1 lo_gain_b=1 r_load_a=200 r_load_b=200
+ c_collector_a=1.5915p c_collector_b=1.5915p r_filter_a=1m r_filter_b=1m c_output_a=0 c_output_b=0
.model card gilbert_va
.control
pre_osdi {osdi}
set num_threads=1
tran 1p 6n 0 1p
linearize v(ifp) v(ifn) v(rfp) v(rfn)
let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
let if_cos = if_diff * cos(2 * pi * 500e6 * time)
let if_sin = if_diff * sin(2 * pi * 500e6 * time)
let rf_cos = rf_diff * cos(2 * pi * 10.5e9 * time)
let rf_sin = rf_diff * sin(2 * pi * 10.5e9 * time)
meas tran if_cos_integral integ if_cos from=4n to=6n
meas tran if_sin_integral integ if_sin from=4n to=6n
meas tran rf_cos_integral integ rf_cos from=4n to=6n
meas tran rf_sin_integral integ rf_sin from=4n to=6n
let gain_db = 20 * log10(sqrt(if_cos_integral ^ 2 + if_sin_integral ^ 2) / sqrt(rf_cos_integral ^ 2 + rf_sin_integral ^ 2))
echo gain_db = $&gain_db
.endc
.end
"""


def test_the_model_gain_with_one_pole_equals_the_hand_value(tmp_path):
    assert OSDI.is_file(), f"{OSDI} is missing: make compiles it"
    deck = tmp_path / "one_pole.sp"
    deck.write_text(ONE_POLE.format(osdi=OSDI))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = re.search(r"^gain_db = (\S+)$", run.stdout, flags=re.M)
    assert found, run.stdout + run.stderr
    # 20 mS × 2/π × 200 Ω / √2 at the pole
    hand = 20 * math.log10(20e-3 * 2 / math.pi * 200 / math.sqrt(2))
    assert abs(float(found[1]) - hand) < 0.1


def test_the_quad_conversion_factor_is_two_over_pi_when_hard_switched():
    assert fit.switching(10.0, 0.02585) == pytest.approx(2 / math.pi, rel=1e-3)
    assert fit.switching(0.01, 0.02585) < 0.1


def test_the_input_capacitance_reproduces_the_pin_ratio():
    capacitance = fit.input_capacitance(50.0, 0.46, 10.5e9)
    impedance = 50.0 / (1 + 2j * math.pi * 10.5e9 * 50.0 * capacitance)
    assert abs(impedance / (impedance + 50.0)) == pytest.approx(0.46, rel=1e-6)
    assert fit.input_capacitance(50.0, 0.5, 10e9) == 0.0


def test_the_ladder_at_low_frequency_is_the_loads_in_parallel_with_the_half_load():
    low = abs(fit.ladder(200.0, 1e-12, 500.0, 1e-13, 1e3))
    assert low == pytest.approx(200.0 * 1000.0 / (200.0 + 500.0 + 1000.0), rel=1e-6)


def test_the_committed_netlist_is_written_from_the_committed_table():
    assert fit.netlist(fit.read_table(), fit.rppd_sheets()) == fit.NETLIST.read_text()


def test_a_garbled_table_value_fails(tmp_path):
    text = fit.TABLE.read_text()
    first = text.splitlines()[2].split(",")
    garbled = text.replace(",".join(first), ",".join(first[:3] + ["4.1x-3"] + first[4:]), 1)
    (tmp_path / "parameters.csv").write_text(garbled)
    with pytest.raises(fit.FitError, match="garbled i_half"):
        fit.read_table(tmp_path / "parameters.csv")


def test_a_table_with_a_missing_column_fails(tmp_path):
    lines = fit.TABLE.read_text().splitlines()
    (tmp_path / "parameters.csv").write_text("\n".join(",".join(line.split(",")[:-1]) for line in lines) + "\n")
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_table(tmp_path / "parameters.csv")


def test_an_ifbw_log_without_the_lo_line_fails():
    text = "\n".join(f"if_gain {50e6 * n:g} 12.0\nrf_pin {10e9 + 50e6 * n:g} 0.0013" for n in range(1, 41))
    with pytest.raises(fit.FitError, match="no LO amplitude"):
        fit.read_ifbw(text)
    assert fit.read_ifbw(text + "\nlo_amplitude 0.44 0.37")["lo"] == (0.44, 0.37)


def test_a_garbled_ifbw_line_fails():
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_ifbw("if_gain 5E+07 nan\n")


def test_the_mismatch_spreads_agree_with_the_kits_devices_in_a_second_simulation(tmp_path, monkeypatch):
    # 200 pairs of the load and of a quad unit in the kit's mismatch models at tt: sigma within 15 %
    monkeypatch.setattr(fit.sizing, "BUILD", tmp_path)
    corners, _ = fit.sizing.load_specification()
    tt = next(corner for corner in corners if corner.name == "tt")
    design = fit.sizing.Design()
    simulated = fit.sizing.mismatch_facts(design, tt)
    sizes = __import__("json").loads((ROOT / "blocks" / "gilbert" / "sizes.json").read_text())
    assert fit.load_sigma(sizes, fit.rppd_mismatch()) == pytest.approx(simulated["load_sigma"], rel=0.15)
    facts = fit.sizing.device_facts(design, tt)
    unit = design.tail / 2 / 2 / design.quad_units
    thermal_voltage = fit.sizing.BOLTZMANN_OVER_Q * (tt.temp + 273.15)
    formula = fit.area_sigma() * (thermal_voltage + unit * fit.series_resistance(design.quad_nx, tt, facts["beta"]))
    assert formula == pytest.approx(simulated["quad_sigma"], rel=0.15)
