import re
import subprocess
from pathlib import Path

import pytest

from himpl.pex.reduction import BOUNDS, ReductionError, misses, read_figures, runs

ROOT = Path(__file__).resolve().parent.parent
REDUCED = ROOT / "build/pex/gilbert.spice"
UNREDUCED = ROOT / "build/pex/gilbert_unreduced.spice"
GAIN_DB = BOUNDS["conv"]["gain_db"]
OFFSET_MV = BOUNDS["lo"]["offset_mv"]


# holding figures within their bounds

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name, bound", [("gain_db", GAIN_DB), ("offset_mv", OFFSET_MV)])
@pytest.mark.parametrize("step, held", [(-0.001, True), (0.001, False)])
def test_a_figure_holds_within_its_bound_either_way(sign, name, bound, step, held):
    unreduced = {name: "3.0"}
    reduced = {name: repr(3.0 + sign * (bound + step))}
    assert (misses(reduced, unreduced, {name: bound}) == []) == held
    assert (misses(unreduced, reduced, {name: bound}) == []) == held


def test_figures_without_a_bound_are_not_held():
    assert misses({"gain_db": 10.19, "iso_db": 45.0}, {"gain_db": 10.19, "iso_db": 40.0}, BOUNDS["conv"]) == []


@pytest.mark.parametrize("reduced, unreduced", [({}, {"gain_db": "10.19"}), ({"gain_db": "10.19"}, {}), ({}, {}),
                                                ({"gain_db": "10.19 dB"}, {"gain_db": "10.19"}),
                                                ({"gain_db": "10.19"}, {"gain_db": "nan"}),
                                                ({"gain_db": ""}, {"gain_db": "10.19"}),
                                                ({"gain_db": None}, {"gain_db": "10.19"})])
def test_a_missing_or_garbled_figure_is_a_miss(reduced, unreduced):
    assert misses(reduced, unreduced, BOUNDS["conv"])


@pytest.mark.parametrize("bound", [0, -0.05, float("nan"), "0.05", None])
def test_a_bound_that_is_not_a_positive_number_cannot_be_held_to(bound):
    with pytest.raises(ReductionError):
        misses({"gain_db": "10.19"}, {"gain_db": "10.19"}, {"gain_db": bound})


# reading runs

def test_figures_are_read_from_their_echo_lines():
    text = "steered             =  1.0073e-09\noffset_mv = 5.24465\niso_db = 45.6008\n"
    assert read_figures(text, ["offset_mv", "iso_db", "gain_db"]) == {"offset_mv": "5.24465", "iso_db": "45.6008"}


def test_a_figure_printed_twice_cannot_be_read():
    with pytest.raises(ReductionError, match="2 times"):
        read_figures("offset_mv = 5.2\noffset_mv = 5.2\n", ["offset_mv"])


def test_a_folder_without_runs_or_a_run_without_its_log_cannot_be_read(tmp_path):
    with pytest.raises(ReductionError, match="no run"):
        runs(tmp_path, "lo")
    (tmp_path / "spec/lo/tt_sample_1").mkdir(parents=True)
    with pytest.raises(ReductionError, match="no run.log"):
        runs(tmp_path, "lo")


# the mixer's two netlists in simulation

def simulate(folder, bench, netlist, *options):
    """The logs of signoff sim's runs of one bench at tt on one netlist, each checked to hold that netlist's wires."""
    assert netlist.is_file(), f"{netlist} is missing; make pex writes it"
    command = ["signoff", "sim", "signoff/gilbert.toml", bench, "--corner", "tt", *options, "-j", "1",
               "-D", f"own={netlist.relative_to(ROOT)}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)

    # signoff sim ends with 1 where a row misses its limit, which this test does not judge.
    assert done.returncode in (0, 1), done.stdout[-2000:] + done.stderr[-2000:]
    logs = runs(folder, bench)
    wires = len(re.findall(r"(?m)^R", netlist.read_text()))
    for run in logs:
        cells = (folder / "spec" / bench / run / "cells.spice").read_text()
        assert len(re.findall(r"(?m)^R", cells)) == wires, f"{run} was not run on {netlist}"
    return logs


def held(tmp_path, bench, expected_runs, *options):
    reduced = simulate(tmp_path / "reduced", bench, REDUCED, *options)
    unreduced = simulate(tmp_path / "unreduced", bench, UNREDUCED, *options)
    assert sorted(reduced) == sorted(unreduced) == expected_runs
    found = {}
    for run in expected_runs:
        names = ["gain_db"] if bench == "conv" else ["offset_mv", "iso_db"]
        figures = read_figures(reduced[run], names), read_figures(unreduced[run], names)
        found[run] = (figures, misses(*figures, BOUNDS[bench]))
    return found


def test_the_reduced_netlist_holds_the_conversion_gain_of_the_unreduced_one_at_tt(tmp_path):
    found = held(tmp_path, "conv", ["tt"])
    assert all(not missed for _, missed in found.values()), found


def test_the_reduced_netlist_holds_the_offset_of_the_unreduced_one_at_two_mismatch_samples_at_tt(tmp_path):
    # Without mismatch the offset is near zero; the two samples are signoff's seeds 1 and 2.
    found = held(tmp_path, "lo", ["tt_sample_1", "tt_sample_2"], "--samples", "2")
    assert all(not missed for _, missed in found.values()), found
