import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import sizing  # noqa: E402
from sizing import Corner, Design, SizingError  # noqa: E402

FACTS = {"res_factor": 1.0, "cap_factor": 1.0, "tail": 8e-3, "beta": 500.0, "switching": 0.8, "lo_swing": 0.4,
         "rf_sigma": 3e-3, "quad_sigma": 3e-3, "load_sigma": 4e-3}


def corner(name="tt", **facts):
    found = Corner(name, "tt", "typ", "typ", "typ", 3.3, 27.0)
    found.facts = FACTS | facts
    return found


def wires(emitter=2.8, load=0.0, collector=165e-15, output=0.0):
    return {style: {"emitter": emitter, "load": load, "collector": collector, "output": output}
            for style in ("nominal", "high", "low")}


def sizes(**changes):
    return {"shunt": 300e-15, "degeneration": 8.0, "filter_cap": 75e-15} | changes


@pytest.fixture(scope="module")
def limits():
    return sizing.load_specification()[1]


def passing_row():
    room = {"load_drop": 0.8, "if_dc": 2.5, "quad_vce": 1.0, "quad_emitter": 1.5, "rf_vce": 0.9, "rf_emitter": 0.6,
            "degeneration_drop": 0.03, "tail_vds": 0.55, "tail_knee": 0.41, "chain": 0.25e-3}
    return {"supply_current": 9.0, "vce_max": 1.0, "conversion_gain": 9.0, "if_bandwidth": 0.7, "offset": 10.0,
            "lo_isolation": 45.0, "headroom": room}


# specification

def test_the_four_locked_corners_are_read():
    corners, limits = sizing.load_specification()
    assert [corner.name for corner in corners] == ["tt", "slow", "fast", "fast_hot"]
    assert limits["conversion_gain"]["min"] == 6 and limits["supply_current"]["max"] == 12


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        sizing.load_specification(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[corner]\nname =")
    with pytest.raises(SizingError, match="cannot read"):
        sizing.load_specification(tmp_path / "garbled.toml")
    text = (ROOT / "signoff/gilbert.limits.toml").read_text().replace('name = "lo_isolation"', 'name = "other"')
    (tmp_path / "short.toml").write_text(text)
    with pytest.raises(SizingError, match="no row lo_isolation"):
        sizing.load_specification(tmp_path / "short.toml")


# refusal

def test_a_sizing_within_every_rule_and_limit_passes(limits):
    assert sizing.breaches({"tt": passing_row()}, limits) == []


@pytest.mark.parametrize("figure, value, rule", [
    ("quad_vce", 0.799, "at least 0.8 V"), ("quad_vce", 1.251, "at most 1.25 V"),
    ("rf_vce", 0.799, "RF pair V_CE"), ("tail_vds", 0.509, "knee plus 0.1 V"),
])
def test_a_headroom_rule_just_broken_is_refused(limits, figure, value, rule):
    row = passing_row()
    row["headroom"][figure] = value
    found = sizing.breaches({"slow": row}, limits)
    assert len(found) == 1 and rule in found[0] and found[0].startswith("slow:")


@pytest.mark.parametrize("figure, value", [("quad_vce", 0.8), ("quad_vce", 1.25), ("rf_vce", 0.8), ("tail_vds", 0.51)])
def test_a_headroom_rule_just_kept_passes(limits, figure, value):
    row = passing_row()
    row["headroom"][figure] = value
    assert sizing.breaches({"tt": row}, limits) == []


@pytest.mark.parametrize("name, value, words", [
    ("conversion_gain", 5.99, "under its limit of 6"), ("if_bandwidth", 0.499, "under its limit of 0.5"),
    ("lo_isolation", 34.99, "under its limit of 35"), ("offset", 30.01, "over its limit of 30"),
    ("vce_max", 1.501, "over its limit of 1.5"), ("supply_current", 12.01, "over its limit of 12"),
])
def test_a_limit_just_breached_is_refused(limits, name, value, words):
    row = passing_row()
    row[name] = value
    assert any(name in line and words in line for line in sizing.breaches({"fast_hot": row}, limits))


def test_supply_current_keeps_ten_percent_of_its_limit(limits):
    row = passing_row()
    row["supply_current"] = 10.8
    assert sizing.breaches({"fast": row}, limits) == []
    row["supply_current"] = 10.81
    assert ["fast: supply_current 10.8 mA leaves less than 10 % of its limit"] == sizing.breaches({"fast": row}, limits)


def test_every_corner_is_judged_whichever_comes_first(limits):
    good, bad = passing_row(), passing_row()
    bad["conversion_gain"] = 5.0
    for rows in ({"tt": good, "slow": bad}, {"slow": bad, "tt": good}):
        found = sizing.breaches(rows, limits)
        assert len(found) == 1 and found[0].startswith("slow: conversion_gain")


@pytest.mark.parametrize("order", [(7.0, 9.0), (9.0, 7.0)])
def test_the_table_takes_the_worst_corner_in_either_order(limits, order):
    rows = {name: passing_row() for name in ("tt", "slow")}
    for name, value in zip(rows, order):
        rows[name]["conversion_gain"] = value
    line = next(line for line in sizing.table(rows, limits).splitlines() if line.startswith("conversion_gain"))
    assert line.endswith("+1")


# drawn sizes

def test_rppd_length_at_and_under_the_minimum():
    assert sizing.rppd_length("R", sizing.rppd_resistance(4.0, 0.5), 4.0) == 0.5
    with pytest.raises(SizingError, match="under the rppd minimum"):
        sizing.rppd_length("R", sizing.rppd_resistance(4.0, 0.495), 4.0)


def test_rppd_resistance_against_hand_calculation():
    # 260 Ω/sq over 20 squares of a 2 µm wide body, and two heads of 35 Ω·µm
    assert sizing.rppd_resistance(2.0, 40.0) == pytest.approx(260 * 40 / 2.006 + 35, rel=1e-9)


def test_mim_side_at_and_under_the_minimum():
    assert sizing.mim_side("C", 1.14 ** 2 * 1.5e-15) == 1.14
    with pytest.raises(SizingError, match="under the cap_cmim minimum"):
        sizing.mim_side("C", 1.13 ** 2 * 1.5e-15)


def test_degeneration_widens_until_the_body_is_long_enough():
    assert sizing.degeneration_width(8.0, 24.0) == 25.0
    assert sizing.rppd_resistance(25.0, 0.5) <= 8.0 < sizing.rppd_resistance(24.0, 0.5)


# IF ladder

def test_transimpedance_at_low_frequency_is_the_resistive_divider():
    design = Design(wiring=wires())
    found = abs(sizing.transimpedance(design, sizes(shunt=0.0), corner(), 1.0))
    # R_L against R_F and the half load, then R_F into the half load
    hand = design.load * 1500 / (design.load + 1500) * 1000 / 1500
    assert found == pytest.approx(hand, rel=1e-6)


def test_bandwidth_of_a_single_pole_against_hand_calculation():
    design = Design(filter=0.0, filter_cap=0.0, load=1e9, wiring=wires(collector=0.0))
    slow = corner(cap_factor=1.0)
    # with no collector junctions, only the half load's 1 kΩ and 0.1 pF: a pole at 1.59 GHz, 1 dB under its 50 MHz gain
    design.quad_units = 0
    found = sizing.bandwidth(design, sizes(shunt=0.0, filter_cap=0.0), slow)
    pole = 1 / (2 * math.pi * 1000 * 0.1e-12)
    assert found == pytest.approx(pole * math.sqrt((1 + (50e6 / pole) ** 2) * 10 ** 0.1 - 1), rel=1e-6)


def test_more_shunt_capacitance_narrows_the_band():
    design, slow = Design(), corner("slow", res_factor=1.12, cap_factor=1.1)
    narrow = sizing.bandwidth(design, sizes(shunt=600e-15), slow)
    wide = sizing.bandwidth(design, sizes(shunt=100e-15), slow)
    assert narrow < wide
    shunt = sizing.shunt_for_bandwidth(design, sizes(), slow)
    assert sizing.bandwidth(design, sizes(shunt=shunt), slow) == pytest.approx(design.bandwidth_target, rel=1e-3)


def test_a_bandwidth_target_out_of_reach_is_refused():
    with pytest.raises(SizingError, match="misses 20.00 GHz"):
        sizing.shunt_for_bandwidth(Design(bandwidth_target=20e9), sizes(), corner("slow"))


# relations

def test_gain_equation_against_hand_calculation():
    design, tt = Design(rf_units=8, wiring=wires()), corner()
    path = sizing.emitter_path(design, sizes(), tt)
    # R_E, the emitter wiring, 1/g_m at 4 mA a side, r_E and r_B of 8 units of Nx = 2 over β + 1
    hand = 8.0 + 2.8 + tt.thermal_voltage / 4e-3 + 7.13 * 2 / 8 + 28.93 * 2 ** 0.95 / 8 / 501
    assert path == pytest.approx(hand, rel=1e-6)
    ideal = 2 / math.pi * abs(sizing.transimpedance(design, sizes(), tt, 500e6)) / hand
    assert sizing.gain(design, sizes(), tt) == pytest.approx(20 * math.log10(0.8 * ideal), abs=1e-9)


def test_collector_wiring_acts_as_shunt_capacitance_that_no_corner_scales():
    slow = corner("slow", res_factor=1.12, cap_factor=1.1)
    wired = sizing.transimpedance(Design(wiring=wires(collector=165e-15)), sizes(shunt=200e-15), slow, 500e6)
    drawn = sizing.transimpedance(Design(wiring=wires(collector=0.0)), sizes(shunt=200e-15 + 165e-15 / 1.1), slow, 500e6)
    assert wired == pytest.approx(drawn, rel=1e-12)


def test_output_wiring_acts_as_filter_capacitance_that_no_corner_scales():
    slow = corner("slow", res_factor=1.12, cap_factor=1.1)
    wired = sizing.transimpedance(Design(wiring=wires(output=40e-15)), sizes(filter_cap=35e-15), slow, 500e6)
    drawn = sizing.transimpedance(Design(wiring=wires()), sizes(filter_cap=35e-15 + 40e-15 / 1.1), slow, 500e6)
    assert wired == pytest.approx(drawn, rel=1e-12)


def test_load_wiring_adds_to_the_load_unscaled():
    slow = corner("slow", res_factor=1.12)
    wired = sizing.transimpedance(Design(wiring=wires(load=12.0)), sizes(), slow, 1.0)
    drawn = sizing.transimpedance(Design(load=200.0 + 12.0 / 1.12, wiring=wires()), sizes(), slow, 1.0)
    assert abs(wired) == pytest.approx(abs(drawn), rel=1e-12)


def test_each_corner_takes_the_wiring_of_its_resistors():
    styles = {"nominal": 0.6, "high": 1.2, "low": 0.4}
    design = Design(wiring={style: {"emitter": ohms, "load": 0.0, "collector": 0.0, "output": 0.0} for style, ohms in styles.items()})
    for res, style in (("typ", "nominal"), ("wcs", "high"), ("bcs", "low")):
        found = Corner("any", "tt", "typ", res, "typ", 3.3, 27.0)
        assert sizing.wired(design, found)["emitter"] == styles[style]
    with pytest.raises(SizingError, match="no wiring"):
        sizing.wired(design, Corner("odd", "tt", "typ", "nokit", "typ", 3.3, 27.0))


def test_isolation_falls_6_db_when_the_mismatch_doubles():
    design = Design()
    once = sizing.isolation(design, sizes(), corner(rf_sigma=2e-3))
    twice = sizing.isolation(design, sizes(), corner(rf_sigma=4e-3))
    assert once - twice == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_offset_grows_with_each_source():
    design = Design()
    base = sizing.offset(design, sizes(), corner())
    assert sizing.offset(design, sizes(), corner(quad_sigma=6e-3)) > base
    assert sizing.offset(design, sizes(), corner(load_sigma=8e-3)) > base
    assert sizing.offset(design, sizes(), corner(lo_swing=0.8)) < base


# written views

def test_written_sizes_name_their_generator(tmp_path):
    drawn = {"rf_units": 8, "rf_nx": 2, "load_l": 2.04}
    sizing.write(drawn, tmp_path)
    written = json.loads((tmp_path / "sizes.json").read_text())
    assert written.pop("generator").startswith("generated by blocks/gilbert/sizing.py")
    assert written == drawn
    lines = (tmp_path / "sizes.spice").read_text().splitlines()
    assert lines[0].startswith("* generated by blocks/gilbert/sizing.py")
    assert lines[1:] == [".param rf_nx = 2", ".param load_l = 2.04"]


def test_committed_sizes_are_what_the_script_writes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    assert sizing.main(["--check"]) == 0, capsys.readouterr().err


def test_committed_sizes_hold_a_four_member_quad_of_even_k():
    committed = json.loads((ROOT / "blocks/gilbert/sizes.json").read_text())
    assert committed["quad_units"] % 2 == 0 and committed["rf_units"] >= 1
