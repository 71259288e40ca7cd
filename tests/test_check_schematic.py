import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import check_schematic as check  # noqa: E402
from check_schematic import CheckError, Row  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "slow"

[[spec]]
name = "supply_current"
figure = "op.idd_ma"
max = 12
unit = "mA"

[[spec]]
name = "conversion_gain"
figure = "conv.gain_db"
min = 6
unit = "dB"

[[spec]]
name = "offset"
figure = "lo.offset_mv"
min = -30
max = 30
samples = 3
statistic = "3sigma"

[[spec]]
name = "lo_isolation"
figure = "lo.iso_db"
min = 35
samples = 3

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = 0
stretch = true
"""


def write_runs(folder, bench, runs):
    """runs: {run folder name: text of its log}"""
    for name, text in runs.items():
        path = folder / bench / name
        path.mkdir(parents=True)
        (path / "run.log").write_text(text)


def passing(folder):
    write_runs(folder, "op", {"tt": "idd_ma = 8.8\n", "slow": "idd_ma = 7.7\n"})
    write_runs(folder, "conv", {"tt": "gain_db = 11.4\n", "slow": "gain_db = 9.6\n"})
    write_runs(folder, "lo", {f"{corner}_sample_{n}": f"offset_mv = {n - 2}\niso_db = {40 + n}\n"
                              for corner in ("tt", "slow") for n in (1, 2, 3)})


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return path


def row(**changes):
    fields = dict(name="r", bench="b", figure="f", low=-float("inf"), high=12.0, unit="", samples=0, statistic="every",
                  corners=("tt",))
    return Row(**(fields | changes))


def test_the_rows_of_the_limits_file_without_the_stretch_rows(limits):
    rows = check.load_rows(limits)
    assert [entry.name for entry in rows] == ["supply_current", "conversion_gain", "offset", "lo_isolation"]
    assert rows[2].samples == 3 and rows[2].statistic == "3sigma" and rows[0].corners == ("tt", "slow")


def test_a_clean_set_of_runs_passes(tmp_path, limits, capsys):
    passing(tmp_path / "runs")
    assert check.main(["--limits", str(limits), "--read", str(tmp_path / "runs")]) == 0
    assert "PASS: 8 row corners, 0 missed" in capsys.readouterr().out


@pytest.mark.parametrize("value, result", [(12.0, "pass"), (12.001, "miss")])
def test_a_maximum_just_met_and_just_past(value, result):
    assert check.judge(row(), {"tt": [{"f": value}]})[0][2] == result


@pytest.mark.parametrize("value, result", [(6.0, "pass"), (5.999, "miss")])
def test_a_minimum_just_met_and_just_past(value, result):
    assert check.judge(row(low=6.0, high=float("inf")), {"tt": [{"f": value}]})[0][2] == result


@pytest.mark.parametrize("order", [(40.0, 34.9), (34.9, 40.0)])
def test_the_worst_sample_counts_in_either_order(order):
    found = check.judge(row(low=35.0, high=float("inf"), samples=2), {"tt": [{"f": value} for value in order]})
    assert found[0][2] == "miss" and found[0][1].startswith("34.9 to 40")


def test_three_sigma_against_hand_calculation():
    # samples -1, 0, 1: mean 0, sigma 1, so -3 to 3
    found = check.judge(row(low=-3.0, high=3.0, statistic="3sigma", samples=3), {"tt": [{"f": value} for value in (-1, 0, 1)]})
    assert found == [("tt", "-3 to 3 (mean ± 3 sigma of 3)", "pass")]
    found = check.judge(row(low=-2.99, high=3.0, statistic="3sigma", samples=3), {"tt": [{"f": value} for value in (-1, 0, 1)]})
    assert found[0][2] == "miss"


def test_a_figure_that_a_run_did_not_print_is_a_miss(tmp_path, limits, capsys):
    passing(tmp_path / "runs")
    (tmp_path / "runs/lo/slow_sample_2/run.log").write_text("steered = 0\n")
    assert check.main(["--limits", str(limits), "--read", str(tmp_path / "runs")]) == 1
    assert "1 of 3 runs printed no offset_mv" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["gain_db = 1.2.3\n", "gain_db = nan\n"])
def test_a_garbled_figure_cannot_run(tmp_path, limits, text):
    passing(tmp_path / "runs")
    (tmp_path / "runs/conv/tt/run.log").write_text(text)
    assert check.main(["--limits", str(limits), "--read", str(tmp_path / "runs")]) == 2


def test_a_missing_run_cannot_run(tmp_path, limits, capsys):
    passing(tmp_path / "runs")
    (tmp_path / "runs/op/slow/run.log").unlink()
    assert check.main(["--limits", str(limits), "--read", str(tmp_path / "runs")]) == 2
    assert "does not exist" in capsys.readouterr().err


def test_a_missing_or_garbled_limits_file_cannot_run(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        check.load_rows(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname =")
    with pytest.raises(CheckError, match="cannot read"):
        check.load_rows(tmp_path / "garbled.toml")
    (tmp_path / "open.toml").write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "x"\nfigure = "op.idd_ma"\n')
    with pytest.raises(CheckError, match="has no limit"):
        check.load_rows(tmp_path / "open.toml")


def test_the_locked_limits_are_read_as_written():
    rows = {entry.name: entry for entry in check.load_rows(ROOT / "signoff/gilbert.limits.toml")}
    assert rows["offset"].statistic == "3sigma" and rows["offset"].samples == 40
    assert rows["lo_isolation"].corners == ("tt", "slow", "fast", "fast_hot")
    assert "iip3" not in rows and "nf_dsb" not in rows
