import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "studies/crossings"
_spec = importlib.util.spec_from_file_location("crossings", STUDY / "run.py")
crossings = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(crossings)
StudyError, Verdict = crossings.StudyError, crossings.Verdict

STANDIN = ROOT / "tests/cases/benches/power_up.spice"
LOCKED = tomllib.loads(crossings.LIMITS.read_text())
VDD = 3.3
NETS = ("ifp", "ifn", "out_p", "out_n", "quad_emitter_p", "quad_emitter_n", "rf_emitter_p", "rf_emitter_n", "lo_bias",
        "chain_lo", "rf_bias", "chain_rf", "tail")
# collector and emitter nets of each npn13G2 as the op bench reads them; dummies sit at 0 V
NPN = [("out_p", "quad_emitter_p"), ("out_n", "quad_emitter_p"), ("out_p", "quad_emitter_n"),
       ("out_n", "quad_emitter_n"), ("quad_emitter_p", "rf_emitter_p"), ("quad_emitter_n", "rf_emitter_n"),
       ("lo_bias", "chain_lo"), ("rf_bias", "chain_rf")]


def locked(row):
    return crossings.limits()[row]


# the locked limits

def test_every_row_of_the_locked_file_is_read_with_its_bounds():
    rows = crossings.limits()
    assert list(rows) == [spec["name"] for spec in LOCKED["spec"]]
    for spec in LOCKED["spec"]:
        limit = rows[spec["name"]]
        assert f"{limit.bench}.{limit.figure}" == spec["figure"]
        assert (limit.low, limit.high, limit.samples, limit.statistic) == (
            spec.get("min"), spec.get("max"), spec.get("samples"), spec.get("statistic"))


def test_a_row_without_a_bound_or_a_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nfigure = "conv.gain_db"\n')
    with pytest.raises(StudyError, match="no bench.figure or no bound"):
        crossings.limits(path)
    path.write_text('[[spec]\nname = "gain"\n')
    with pytest.raises(StudyError, match="cannot read"):
        crossings.limits(path)
    with pytest.raises(StudyError, match="cannot read"):
        crossings.limits(tmp_path / "missing.toml")


def test_the_study_adds_corners_and_keeps_the_locked_ones():
    listed = crossings.corners()
    names = [corner["name"] for corner in listed]
    assert names[:len(LOCKED["corner"])] == [corner["name"] for corner in LOCKED["corner"]]
    assert len(names) > len(LOCKED["corner"])
    for corner in listed:
        assert {"process", "hbt", "res", "cap", "vdd", "temp"} <= set(corner)


def test_a_corner_named_twice_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(StudyError, match="named twice"):
        crossings.corners(config)


def test_signoff_reads_the_study_configuration():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    done = subprocess.run(["signoff", "validate", crossings.CONFIG], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# judging a row

def test_a_value_just_past_a_lone_max_misses():
    limit = locked("supply_current")
    assert crossings.judge(limit, [limit.high]).holds
    verdict = crossings.judge(limit, [limit.high * (1 + 1e-6)])
    assert not verdict.holds and verdict.worst == limit.high * (1 + 1e-6)


def test_a_value_just_under_a_lone_min_misses():
    limit = locked("conversion_gain")
    assert crossings.judge(limit, [limit.low]).holds
    assert not crossings.judge(limit, [limit.low - 1e-6]).holds


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_the_worst_sample_is_found_in_either_order(order):
    limit = locked("lo_isolation")
    worse, better = limit.low - 0.01, limit.low + 5
    values = [worse] + [limit.low + 20] * (limit.samples - 2) + [better]
    values = values if order == "worse first" else values[::-1]
    assert crossings.judge(limit, values) == Verdict(worse, False)


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_the_greatest_value_is_worst_under_a_max_in_either_order(order):
    limit = locked("supply_current")
    values = [limit.high + 0.5, limit.high - 3]
    values = values if order == "worse first" else values[::-1]
    assert crossings.judge(limit, values) == Verdict(limit.high + 0.5, False)


def test_a_sample_row_with_a_sample_missing_misses():
    limit = locked("lo_isolation")
    verdict = crossings.judge(limit, [limit.low + 20] * (limit.samples - 1))
    assert not verdict.holds and f"{limit.samples - 1} of {limit.samples}" in verdict.note


def test_three_sigma_bounds_just_past_either_side_miss():
    limit = locked("offset")
    where = [f"tt, 3sigma of {limit.samples} samples"] * 2
    assert crossings.judge(limit, [limit.low, limit.high], where).holds
    assert not crossings.judge(limit, [limit.low - 1e-6, 0.0], where).holds
    verdict = crossings.judge(limit, [0.0, limit.high + 1e-6], where)
    assert not verdict.holds and verdict.worst == limit.high + 1e-6


def test_three_sigma_of_fewer_samples_misses():
    limit = locked("offset")
    verdict = crossings.judge(limit, [-1.0, 1.0], ["tt, 3sigma of 39 samples"] * 2)
    assert not verdict.holds and "39" in verdict.note


def test_no_figure_misses():
    verdict = crossings.judge(locked("vce_max"), [])
    assert not verdict.holds and verdict.note == "no figure"


# reading a run

def write_run(folder, corner, bench, lines, statuses, figures=None, out=True):
    """A run folder as `signoff sim` leaves it: values.csv, the bench's run.log and signoff's stdout beside it."""
    run = folder / corner / bench
    (run / "spec" / bench / corner).mkdir(parents=True)
    (run / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{row},\"{where}\",{value},u,layout\n"
                                                                                   for row, where, value in lines))
    if figures is not None:
        (run / "spec" / bench / corner / "run.log").write_text(
            "Circuit: bench\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    if out:
        (folder / corner / f"{bench}.out").write_text(
            "".join(f"row {row}, {status}: 1 u at {corner}\n" for row, status in statuses.items()))
    return run


OP = {"idd_ma": 7.8, "vce_max_v": 0.99, "tail_vds_v": 0.55, "if_dc_v": 2.48}
STARTUP = {"vce_peak_v": 1.0, "vce_peak_us": 1.0, "op_idd_ma": 7.8, "idd_error_pct": 0.002, "tail_error_mv": -0.01,
           "if_dc_error_mv": -0.02, "lo_bias_error_mv": 0.0, "rf_bias_error_mv": 0.0, "bias_reached": 1}


def test_a_run_is_read(tmp_path):
    run = write_run(tmp_path, "tt", "op", [("supply_current", "tt", 7.8), ("vce_max", "tt", 0.99)],
                    {"supply_current": "met", "vce_max": "met"}, OP)
    read = crossings.read_run(run, "op", "tt")
    assert read.values == {"supply_current": [7.8], "vce_max": [0.99]} and read.figures == OP
    assert read.status == {"supply_current": "met", "vce_max": "met"}


@pytest.mark.parametrize("value", ["1.2.3", "nan", ""])
def test_a_garbled_value_fails(tmp_path, value):
    run = write_run(tmp_path, "tt", "conv", [("conversion_gain", "tt", value)], {"conversion_gain": "met"})
    with pytest.raises(StudyError, match="cannot read|not finite"):
        crossings.read_run(run, "conv", "tt")


def test_missing_values_or_stdout_fail(tmp_path):
    run = write_run(tmp_path, "tt", "conv", [("conversion_gain", "tt", 10.0)], {"conversion_gain": "met"}, out=False)
    with pytest.raises(StudyError, match="did not start"):
        crossings.read_run(run, "conv", "tt")
    (tmp_path / "tt/conv.out").write_text("")
    (run / "spec/values.csv").unlink()
    with pytest.raises(StudyError, match="values.csv does not exist"):
        crossings.read_run(run, "conv", "tt")


def test_a_value_taken_at_another_corner_fails(tmp_path):
    run = write_run(tmp_path, "tt", "conv", [("conversion_gain", "fast", 10.0)], {"conversion_gain": "met"})
    with pytest.raises(StudyError, match="not at tt"):
        crossings.read_run(run, "conv", "tt")


@pytest.mark.parametrize("log, message", [("vce_peak_v = 1.0\n", "prints no"),
                                          ("vce_peak_v = 1.0\nvce_peak_v = 1.1\n", "printed twice"),
                                          ("vce_peak_v = one\n", "cannot read")])
def test_a_missing_repeated_or_garbled_printed_figure_fails(tmp_path, log, message):
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(StudyError, match=message):
        crossings.printed(path, ("vce_peak_v", "bias_reached"))


def test_the_reading_must_agree_with_signoff(tmp_path):
    rows = crossings.limits()
    limit = rows["conversion_gain"]
    run = write_run(tmp_path, "tt", "conv", [("conversion_gain", "tt", limit.low + 1)], {"conversion_gain": "missed"})
    with pytest.raises(StudyError, match="signoff says 'missed'"):
        crossings.row_verdicts(crossings.read_run(run, "conv", "tt"), "conv", rows)
    run = write_run(tmp_path, "fast", "conv", [("conversion_gain", "fast", limit.low - 1)], {"conversion_gain": "missed"})
    assert not crossings.row_verdicts(crossings.read_run(run, "conv", "fast"), "conv", rows)["conversion_gain"].holds
    run = write_run(tmp_path, "slow", "conv", [("conversion_gain", "slow", limit.low + 1)], {})
    with pytest.raises(StudyError, match="no status"):
        crossings.row_verdicts(crossings.read_run(run, "conv", "slow"), "conv", rows)


# the power-up's verdict

def test_a_power_up_peak_just_past_the_vce_limit_misses():
    rows = crossings.limits()
    high = rows["vce_max"].high
    assert crossings.startup_verdict(STARTUP | {"vce_peak_v": high}, OP, rows)["startup_vce"].holds
    verdict = crossings.startup_verdict(STARTUP | {"vce_peak_v": high + 1e-6}, OP, rows)["startup_vce"]
    assert not verdict.holds and verdict.worst == high + 1e-6


def test_a_bias_that_does_not_settle_misses_and_a_garbled_flag_fails():
    rows = crossings.limits()
    assert not crossings.startup_verdict(STARTUP | {"bias_reached": 0}, OP, rows)["startup_bias"].holds
    with pytest.raises(StudyError, match="neither 0 nor 1"):
        crossings.startup_verdict(STARTUP | {"bias_reached": 0.5}, OP, rows)


def test_the_power_up_must_start_from_the_op_bench_operating_point():
    with pytest.raises(StudyError, match="draws"):
        crossings.startup_verdict(STARTUP | {"op_idd_ma": 7.9}, OP, crossings.limits())


# the study's results and tables

def write_corner(folder, corner, isolation=50.0, startup=STARTUP):
    rows = crossings.limits()
    samples = rows["lo_isolation"].samples
    low = rows["lo_isolation"].low
    write_run(folder, corner, "op", [("supply_current", corner, OP["idd_ma"]), ("vce_max", corner, OP["vce_max_v"])],
              {"supply_current": "met", "vce_max": "met"}, OP)
    write_run(folder, corner, "conv", [("conversion_gain", corner, 11.0)], {"conversion_gain": "met"})
    write_run(folder, corner, "ifbw", [("if_bandwidth", corner, 0.7)], {"if_bandwidth": "met"})
    offsets = [("offset", f"{corner}, 3sigma of {samples} samples", value) for value in (-12.0, 11.0)]
    isolations = [("lo_isolation", f"{corner} sample {number}", isolation if number == 3 else 60.0)
                  for number in range(1, samples + 1)]
    write_run(folder, corner, "lo", offsets + isolations,
              {"offset": "met", "lo_isolation": "met" if isolation >= low else "missed"})
    write_run(folder, corner, "startup", [], {}, startup)


def test_results_and_tables_show_a_miss_and_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "BUILD", tmp_path)
    rows = crossings.limits()
    write_corner(tmp_path / "runs", "tt")
    write_corner(tmp_path / "runs", "fast_hot_3v135", isolation=rows["lo_isolation"].low - 0.05)
    write_corner(tmp_path / "runs", "slow_cold")
    shutil.rmtree(tmp_path / "runs/slow_cold/conv")

    found, failed = crossings.results(["tt", "fast_hot_3v135", "slow_cold"], rows)
    assert all(verdict.holds for verdict in found["tt"]["rows"].values())
    assert found["fast_hot_3v135"]["rows"]["lo_isolation"] == Verdict(rows["lo_isolation"].low - 0.05, False)
    assert not found["slow_cold"]["rows"]["conversion_gain"].holds and ("slow_cold", "conv") in failed

    text = crossings.tables(found, crossings.corners(), rows, failed, "title")
    missed = repr(rows["lo_isolation"].low - 0.05)
    assert re.search(rf"(?m)^fast_hot_3v135 .* {missed} missed$", text)
    assert f"- fast_hot_3v135, lo_isolation: {missed} missed" in text
    assert re.search(r"(?m)^- slow_cold, conv: .*values.csv does not exist", text)
    assert re.search(r"(?m)^tt +7\.80 +0\.990 +11\.00 +0\.700 +-12\.0 to \+11\.0 +50\.0$", text)


# the power-up deck on a stand-in

def run_power_up(folder, parameters):
    """The figures that the power-up deck prints on the stand-in, run by plain ngspice as signoff would."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    title, body = (STUDY / "startup.sp").read_text().split("\n", 1)
    given = [f".param vdd={VDD}", *(f".param {name}={value!r}" for name, value in parameters.items())]
    deck = "\n".join([title, *given, STANDIN.read_text(), body.replace("$ROOT", str(ROOT))])
    folder.mkdir(parents=True)
    (folder / "startup.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*error", done.stdout + done.stderr), done.stdout + done.stderr
    return crossings.printed(folder / "run.log", crossings.STARTUP_FIGURES)


def standin(collector=None, emitter=None, **changed):
    """Every net at 0.3 of the supply; one npn's collector at 0.5 and emitter at 0.2, with a 1 V bump on out_p at
    0.5 us, halfway up the ramp."""
    shares = dict.fromkeys(NETS, 0.3) | {"ifp": 0.75, "ifn": 0.75}
    if collector:
        shares |= {collector: 0.5, emitter: 0.2}
    parameters = {"supply_resistance": 400.0, "current_step": 0.0, "bump_volts": 0.0, "bump_us": 0.5}
    parameters |= {f"{net}_share": share for net, share in shares.items()} | {f"{net}_step": 0.0 for net in NETS}
    return parameters | changed


@pytest.mark.parametrize("collector, emitter", NPN, ids=lambda net: net)
def test_the_power_up_peak_is_found_on_each_npn(tmp_path, collector, emitter):
    figures = run_power_up(tmp_path / "run", standin(collector, emitter))
    # the settled supply, 0.3 of it over the emitter's 0.2 share
    assert figures["vce_peak_v"] == pytest.approx((0.5 - 0.2) * VDD, abs=1e-4)
    assert figures["bias_reached"] == 1 and figures["op_idd_ma"] == pytest.approx(1000 * VDD / 400, rel=1e-6)


def test_the_power_up_peak_during_the_ramp_against_hand_calculation(tmp_path):
    # out_p - quad_emitter_p = 0.3 of the ramp plus the bump, 0.99 V/us * t + exp(-((t - 0.5 us) / 0.2 us)^2), whose
    # peak lies a little after the bump's: 1.5048 V at 0.520 us
    figures = run_power_up(tmp_path / "run", standin("out_p", "quad_emitter_p", bump_volts=1.0))
    peak_v, peak_us = max((0.3 * VDD * t + math.exp(-((t - 0.5) / 0.2) ** 2), t) for t in (n / 10000 for n in range(10001)))
    assert figures["vce_peak_v"] == pytest.approx(peak_v, abs=1e-3)
    assert figures["vce_peak_us"] == pytest.approx(peak_us, abs=0.01)


@pytest.mark.parametrize("net, step, reached", [("tail", 0.9e-3, 1), ("tail", 1.1e-3, 0), ("tail", -1.1e-3, 0),
                                                ("ifp", 2.2e-3, 0), ("lo_bias", 1.1e-3, 0), ("rf_bias", -1.1e-3, 0)])
def test_a_bias_that_ends_more_than_1_mv_off_has_not_reached_its_operating_point(tmp_path, net, step, reached):
    # the IF DC is the mean of ifp and ifn, so a step on ifp alone moves it by half
    figures = run_power_up(tmp_path / "run", standin(**{f"{net}_step": step}))
    assert figures["bias_reached"] == reached
    moved = {"ifp": "if_dc_error_mv"}.get(net, f"{net}_error_mv")
    assert figures[moved] == pytest.approx(1000 * step / (2 if net == "ifp" else 1), abs=1e-3)


@pytest.mark.parametrize("share, reached", [(0.0009, 1), (0.0011, 0)])
def test_a_supply_current_that_ends_more_than_0p1_percent_off_has_not_settled(tmp_path, share, reached):
    figures = run_power_up(tmp_path / "run", standin(current_step=share))
    assert figures["idd_error_pct"] == pytest.approx(100 * share, rel=1e-3)
    assert figures["bias_reached"] == reached
    assert math.isfinite(figures["vce_peak_us"])
