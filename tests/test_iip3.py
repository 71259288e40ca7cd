import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks/gilbert"))

from iip3 import LevelError, Levels, extrapolated_dbm, intercept_dbm, read_levels  # noqa: E402

HELPER = ROOT / "blocks/gilbert/iip3.py"
OWN_NETLIST = ROOT / "build/pex/gilbert.spice"
LOG = "tone_dbm = -25\nfundamental_dbm = -27.2\nim3_dbm = -71.0\n"

# The second simulation: two tone powers under the bench's, each read after 20 ns, where the slow part of the gain
# has settled far enough for the IM3 line at -35 dBm (doc/gilbert_design.rst, section "The iip3 bench").
LOWER_POWERS_DBM = (-35, -30)
REFERENCE_SETTLE_NS = 20
AGREEMENT_DB = 1.0


# equation 1.14 on hand numbers

def test_the_intercept_lies_half_the_fundamental_s_height_over_im3_above_the_tone():
    assert intercept_dbm(Levels(-25, -27.2, -71.0)) == pytest.approx(-3.1, abs=1e-9)


def test_the_intercept_follows_the_tone_power_one_for_one():
    assert intercept_dbm(Levels(-30, -27.2, -71.0)) == pytest.approx(-8.1, abs=1e-9)


def test_fundamental_and_im3_swapped_give_another_intercept():
    assert intercept_dbm(Levels(-25, -71.0, -27.2)) == pytest.approx(-46.9, abs=1e-9)


# extrapolation from two tone powers

def test_lines_of_slope_one_and_three_meet_where_equation_1_14_puts_the_intercept():
    low, high = Levels(-35, -37.0, -101.0), Levels(-30, -32.0, -86.0)
    assert extrapolated_dbm(low, high) == pytest.approx(-3.0, abs=1e-9)
    assert extrapolated_dbm(low, high) == pytest.approx(intercept_dbm(low), abs=1e-9)


def test_the_lines_meet_at_the_slopes_that_the_points_give_in_either_order():
    # IM3 rising 2.5 dB a dB: the lines close 1.5 dB a dB from 64 dB apart at -35 dBm.
    low, high = Levels(-35, -37.0, -101.0), Levels(-30, -32.0, -88.5)
    assert extrapolated_dbm(low, high) == pytest.approx(-35 + 64 / 1.5, abs=1e-9)
    assert extrapolated_dbm(high, low) == pytest.approx(-35 + 64 / 1.5, abs=1e-9)


@pytest.mark.parametrize("high", [Levels(-35, -37.0, -101.0), Levels(-30, -32.0, -96.0), Levels(-30, -32.0, -98.0)],
                         ids=["one tone power", "im3 as steep as the fundamental", "im3 less steep"])
def test_points_that_give_no_meeting_above_the_tones_are_refused(high):
    with pytest.raises(LevelError):
        extrapolated_dbm(Levels(-35, -37.0, -101.0), high)


# reading a run's log

def test_the_levels_are_read_among_ngspice_s_lines():
    text = "No. of Data Rows : 6508\nim3_cos_integral    =  1.9e-12 from=  3.0e-09 to=  1.3e-08\n" + LOG
    assert read_levels(text) == Levels(-25, -27.2, -71.0)


@pytest.mark.parametrize("text", ["", LOG.replace("im3_dbm", "im5_dbm"), LOG + "im3_dbm = -71.0\n",
                                  LOG.replace("-71.0", "low"), LOG.replace("-71.0", "nan"), LOG.replace("-71.0", "-inf"),
                                  LOG.replace("-27.2", ""), LOG.replace("-27.2", "-27.2 dBm")])
def test_a_missing_repeated_or_garbled_level_cannot_be_read(text):
    with pytest.raises(LevelError):
        read_levels(text)


# the helper as the bench's post

def post(folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(HELPER)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_the_post_prints_the_intercept_of_the_run_s_log(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    done = post(tmp_path)
    assert done.returncode == 0 and done.stdout == "iip3_dbm = -3.1000\n"


@pytest.mark.parametrize("log", [None, "", LOG.replace("-71.0", "nan")], ids=["no log", "empty log", "garbled log"])
def test_the_post_fails_and_prints_no_figure_without_levels(tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    done = post(tmp_path)
    assert done.returncode != 0 and "iip3_dbm" not in done.stdout


def test_the_post_fails_outside_a_signoff_run():
    done = post(None)
    assert done.returncode != 0 and done.stdout == ""


# a second simulation

def simulate(folder, *at):
    """{tone power: (levels, printed intercept)} of one signoff sim of the iip3 bench at tt on the own netlist."""
    command = ["signoff", "sim", "signoff/gilbert.toml", "iip3", "--corner", "tt", "--out", str(folder), *at]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    runs = sorted((folder / "spec/iip3").glob("*/run.log"))
    assert runs, done.stdout[-2000:] + done.stderr[-2000:]
    found = {}
    for log in runs:
        levels = read_levels(log.read_text())
        printed = read_printed(log.with_name("post.log"))
        assert levels.tone_dbm not in found, f"two runs at {levels.tone_dbm} dBm"
        found[levels.tone_dbm] = levels, printed
    return found


def read_printed(path):
    assert path.is_file(), f"{path} is missing: the post did not run"
    lines = [line for line in path.read_text().splitlines() if line.startswith("iip3_dbm = ")]
    assert len(lines) == 1, f"{path} prints iip3_dbm {len(lines)} times"
    return float(lines[0].split("=")[1])


def test_the_bench_agrees_with_the_intercept_extrapolated_from_two_lower_powers_at_tt(tmp_path):
    assert OWN_NETLIST.is_file(), f"{OWN_NETLIST} is missing; make all builds it"
    bench = simulate(tmp_path / "bench")
    lower = simulate(tmp_path / "lower", "--at", f"rf_power_dbm={','.join(map(str, LOWER_POWERS_DBM))}",
                     "--at", f"settle_ns={REFERENCE_SETTLE_NS}")
    assert sorted(bench) == [-25] and sorted(lower) == list(LOWER_POWERS_DBM)

    levels, printed = bench[-25]
    assert printed == pytest.approx(intercept_dbm(levels), abs=1e-3)

    (low, _), (high, _) = lower[LOWER_POWERS_DBM[0]], lower[LOWER_POWERS_DBM[1]]
    rise = high.tone_dbm - low.tone_dbm
    assert (high.fundamental_dbm - low.fundamental_dbm) / rise == pytest.approx(1, abs=0.05)
    assert (high.im3_dbm - low.im3_dbm) / rise == pytest.approx(3, abs=0.2)
    assert extrapolated_dbm(low, high) == pytest.approx(printed, abs=AGREEMENT_DB)
