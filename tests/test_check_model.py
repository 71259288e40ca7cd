import csv
import importlib.util
import json
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("gilbert_model_check", ROOT / "blocks/gilbert/model/check.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)

CORNERS = ("tt", "slow", "fast", "fast_hot")
GAINS = {"tt": 11.708, "slow": 9.183, "fast": 13.654, "fast_hot": 10.53}
OFFSETS = {"tt": 12.5, "slow": 14.4, "fast": 11.3, "fast_hot": 15.7}

FAKE_SIGNOFF = """\
import json, os, sys
from pathlib import Path

arguments = sys.argv[1:]
with open(os.environ["FAKE_SIGNOFF_CALLS"], "a") as calls:
    calls.write(json.dumps(arguments) + "\\n")
plan = json.loads(Path(os.environ["FAKE_SIGNOFF_PLAN"]).read_text())
level = "model" if arguments[1] == "signoff/gilbert_model.toml" else "transistor"
bench = arguments[2]
out = Path(arguments[arguments.index("--out") + 1])
for name, text in plan[level][bench].items():
    (out / "spec" / bench / name).mkdir(parents=True)
    (out / "spec" / bench / name / "run.log").write_text(text)
print(os.environ.get("FAKE_SIGNOFF_SAYS", "Not a sign-off."))
sys.exit(int(os.environ.get("FAKE_SIGNOFF_EXIT", "0")))
"""


def samples(statistic, mean=0.0):
    """40 offsets whose |mean| + 3 sigma is statistic."""
    pattern = [1.0, -1.0] * (check.SAMPLES // 2)
    scale = (statistic - abs(mean)) / 3 / statistics.stdev(pattern)
    return [mean + scale * value for value in pattern]


def runs(gains, offsets):
    """{bench: {run folder: log}} of one level, as signoff sim leaves them."""
    conv = {corner: f"No. of Data Rows : 6001\ngain_db = {gain!r}\n" for corner, gain in gains.items()}
    lo = {f"{corner}_sample_{number}": f"steered = 1.0e-09\noffset_mv = {value!r}\niso_db = 55.0\n"
          for corner, statistic in offsets.items() for number, value in enumerate(samples(statistic), 1)}
    return {"conv": conv, "lo": lo}


def levels(gains=None, offsets=None):
    """Both levels' runs: the transistor level's figures, and the model's, off by 0.1 dB and 0.5 mV unless given."""
    return {"transistor": runs(GAINS, OFFSETS),
            "model": runs(gains or {corner: gain + 0.1 for corner, gain in GAINS.items()},
                          offsets or {corner: offset + 0.5 for corner, offset in OFFSETS.items()})}


def write(folder, plan):
    for level, benches in plan.items():
        for bench, logs in benches.items():
            for name, text in logs.items():
                path = folder / level / bench / "spec" / bench / name
                path.mkdir(parents=True)
                (path / "run.log").write_text(text)
    return folder


def judged(tmp_path, plan):
    return check.main(["--read", str(write(tmp_path / "runs", plan))])


def corner(gain_transistor=10.0, gain_model=10.0, offset_transistor=10.0, offset_model=10.0, name="tt"):
    return check.Corner(name, gain_transistor, gain_model, offset_transistor, offset_model)


# the limits

def test_a_model_within_every_bound_passes(tmp_path, capsys):
    assert judged(tmp_path, levels()) == 0
    out = capsys.readouterr().out
    assert "check-model: PASS: 4 corners, 0 missed" in out
    assert all(f"\n{name} " in out for name in CORNERS)


@pytest.mark.parametrize("difference, misses", [(0.499, []), (0.501, ["gain"]), (-0.499, []), (-0.501, ["gain"])])
def test_a_gain_just_inside_and_just_past_half_a_db(difference, misses):
    assert corner(gain_model=10.0 + difference).misses == misses


@pytest.mark.parametrize("difference, code", [(0.499, 0), (0.501, 1)])
def test_a_model_gain_just_past_half_a_db_at_one_corner_fails(tmp_path, capsys, difference, code):
    gains = GAINS | {"fast": GAINS["fast"] + difference}
    assert judged(tmp_path, levels(gains=gains)) == code
    assert ("FAIL: 4 corners, 1 missed" in capsys.readouterr().out) == bool(code)


# 20 % of 25 mV is 5 mV; 20 % of 10 mV is 2 mV, under the floor of 3 mV.
@pytest.mark.parametrize("transistor, model, misses", [
    (25.0, 29.999, []), (25.0, 30.001, ["offset"]), (25.0, 20.001, []), (25.0, 19.999, ["offset"]),
    (10.0, 12.999, []), (10.0, 13.001, ["offset"]), (10.0, 7.001, []), (10.0, 6.999, ["offset"])])
def test_an_offset_just_inside_and_just_past_twenty_percent_or_three_mv(transistor, model, misses):
    assert corner(offset_transistor=transistor, offset_model=model).misses == misses


@pytest.mark.parametrize("transistor, model, code", [(25.0, 29.99, 0), (25.0, 30.01, 1), (10.0, 12.99, 0),
                                                     (10.0, 13.01, 1)])
def test_a_model_offset_just_past_its_bound_at_one_corner_fails(tmp_path, transistor, model, code):
    plan = levels(offsets={name: offset + 0.5 for name, offset in OFFSETS.items()} | {"slow": model})
    plan["transistor"] = runs(GAINS, OFFSETS | {"slow": transistor})
    assert judged(tmp_path, plan) == code


def test_both_figures_missed_at_one_corner():
    assert corner(gain_model=11.0, offset_model=14.0).misses == ["gain", "offset"]


# the worst corner

@pytest.mark.parametrize("first, second, worst", [(0.2, -0.3, "slow"), (-0.3, 0.2, "tt")])
def test_the_worst_gain_corner_in_either_order(tmp_path, capsys, first, second, worst):
    gains = GAINS | {"tt": GAINS["tt"] + first, "slow": GAINS["slow"] + second}
    assert judged(tmp_path, levels(gains=gains)) == 0
    assert f"worst gain: {worst}, -0.300 dB against 0.5 dB" in capsys.readouterr().out


# At 25 mV the bound is 5 mV, so 4 mV is 0.8 of it; at 10 mV the bound is 3 mV, so 2.7 mV is 0.9 of it and the worst.
@pytest.mark.parametrize("tt, slow, worst", [((25.0, 29.0), (10.0, 12.7), "slow"), ((10.0, 12.7), (25.0, 29.0), "tt")])
def test_the_worst_offset_corner_is_the_largest_share_of_its_bound_in_either_order(tmp_path, capsys, tt, slow, worst):
    plan = levels(offsets=OFFSETS | {"tt": tt[1], "slow": slow[1]})
    plan["transistor"] = runs(GAINS, OFFSETS | {"tt": tt[0], "slow": slow[0]})
    assert judged(tmp_path, plan) == 0
    assert f"worst offset: {worst}, +2.700 mV against 3.000 mV" in capsys.readouterr().out


def test_equal_corners_report_the_first():
    corners = [corner(name="tt", gain_model=10.2), corner(name="slow", gain_model=9.8)]
    assert check.worst_gain(corners).name == "tt" and check.worst_offset(corners).name == "tt"


# the statistic

@pytest.mark.parametrize("values, statistic", [((-1.0, 0.0, 1.0), 3.0), ((1.0, 2.0, 3.0), 5.0),
                                               ((-3.0, -2.0, -1.0), 5.0)])
def test_the_offset_statistic_against_hand_calculation(values, statistic):
    # sample standard deviation 1, mean 0, 2 and -2
    assert check.offset_statistic(values) == pytest.approx(statistic)


def test_the_samples_of_the_fixtures_have_the_statistic_asked_for():
    assert check.offset_statistic(samples(12.5, mean=-2.0)) == pytest.approx(12.5)


# what the check cannot read

@pytest.mark.parametrize("level, text", [("transistor", "gain_db = 1.2.3\n"), ("model", "gain_db = nan\n")])
def test_a_garbled_gain_cannot_run(tmp_path, capsys, level, text):
    plan = levels()
    plan[level]["conv"]["slow"] = text
    assert judged(tmp_path, plan) == 2
    assert "cannot run" in capsys.readouterr().out


def test_a_garbled_offset_cannot_run(tmp_path, capsys):
    plan = levels()
    plan["model"]["lo"]["fast_sample_7"] = "offset_mv = -1.2e\niso_db = 55.0\n"
    assert judged(tmp_path, plan) == 2
    assert "cannot read 'offset_mv = -1.2e'" in capsys.readouterr().out


def test_a_sample_that_printed_no_offset_cannot_run(tmp_path, capsys):
    plan = levels()
    plan["transistor"]["lo"]["fast_hot_sample_40"] = "steered = 0\n"
    assert judged(tmp_path, plan) == 2
    assert "1 of 40 runs of lo at fast_hot printed no offset_mv" in capsys.readouterr().out


def test_a_run_that_printed_no_gain_cannot_run(tmp_path, capsys):
    plan = levels()
    plan["model"]["conv"]["tt"] = "Error: unknown parameter\n"
    assert judged(tmp_path, plan) == 2
    assert "1 of 1 runs of conv at tt printed no gain_db" in capsys.readouterr().out


@pytest.mark.parametrize("level, bench, name", [("model", "lo", "slow_sample_17"), ("transistor", "conv", "fast")])
def test_a_missing_log_cannot_run(tmp_path, capsys, level, bench, name):
    folder = write(tmp_path / "runs", levels())
    (folder / level / bench / "spec" / bench / name / "run.log").unlink()
    assert check.main(["--read", str(folder)]) == 2
    assert "run.log does not exist" in capsys.readouterr().out


def test_fewer_samples_than_forty_cannot_run(tmp_path):
    plan = levels()
    del plan["model"]["lo"]["tt_sample_40"]
    assert judged(tmp_path, plan) == 2


def test_one_sample_cannot_give_three_sigma():
    with pytest.raises(check.CheckError):
        check.offset_statistic([1.0])


# the runs

@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """A signoff on the path that records its arguments and leaves the runs of a plan; check's build folder and model
    in tmp_path."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text(f"#!{sys.executable}\n" + FAKE_SIGNOFF)
    (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    monkeypatch.setenv("FAKE_SIGNOFF_CALLS", str(tmp_path / "calls"))
    monkeypatch.setenv("FAKE_SIGNOFF_PLAN", str(tmp_path / "plan.json"))
    (tmp_path / "plan.json").write_text(json.dumps(levels()))
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    (root / check.LIMITS).write_text((ROOT / check.LIMITS).read_text())
    (root / check.MODEL_CONFIG).write_text("# stand-in for the model's configuration\n")
    (root / "gilbert.osdi").write_bytes(b"\x7fELF")
    monkeypatch.setattr(check, "ROOT", root)
    monkeypatch.setattr(check, "OSDI", root / "gilbert.osdi")
    monkeypatch.setattr(check, "KEPT", tmp_path / "check-model")
    return tmp_path


def calls(folder):
    path = folder / "calls"
    return [json.loads(line) for line in path.read_text().splitlines()] if path.is_file() else []


def test_the_runs_take_the_corners_of_the_limits_and_forty_samples(fake_signoff, capsys):
    assert check.main([]) == 0
    made = calls(fake_signoff)
    assert [call[:3] for call in made] == [["sim", "signoff/gilbert.toml", "conv"],
                                           ["sim", "signoff/gilbert.toml", "lo"],
                                           ["sim", "signoff/gilbert_model.toml", "conv"],
                                           ["sim", "signoff/gilbert_model.toml", "lo"]]
    for call, level in zip(made, ("transistor", "transistor", "model", "model")):
        assert call[call.index("--corner") + 1] == "tt,slow,fast,fast_hot"
        assert call[call.index("--out") + 1] == str(fake_signoff / "check-model" / level / call[2])
        assert ("--samples" in call) == (call[2] == "lo") and ("--schematic" in call) == ("model" in call[1])
        if call[2] == "lo":
            assert call[call.index("--samples") + 1] == "40"
    report = (fake_signoff / "check-model/report.txt").read_text()
    assert "check-model: PASS: 4 corners, 0 missed" in report and "generated by blocks/gilbert/model/check.py" in report
    assert json.loads((fake_signoff / "check-model/run.json").read_text())["exit"] == 0


def test_a_missing_osdi_fails_before_any_run(fake_signoff, capsys):
    check.OSDI.unlink()
    assert check.main([]) == 2
    assert calls(fake_signoff) == []
    assert "gilbert.osdi does not exist; make compiles it" in capsys.readouterr().out
    assert "FAIL, cannot run" in (fake_signoff / "check-model/report.txt").read_text()


def test_a_missing_model_configuration_fails_before_any_run(fake_signoff, capsys):
    (check.ROOT / check.MODEL_CONFIG).unlink()
    assert check.main([]) == 2
    assert calls(fake_signoff) == []
    assert "gilbert_model.toml does not exist" in capsys.readouterr().out


@pytest.mark.parametrize("code, says", [(2, "SIGNOFF ERROR: corner nokit is not in the configuration"), (3, "crash")])
def test_a_run_that_failed_fails(fake_signoff, monkeypatch, code, says):
    monkeypatch.setenv("FAKE_SIGNOFF_EXIT", str(code))
    monkeypatch.setenv("FAKE_SIGNOFF_SAYS", says)
    assert check.main([]) == 2
    assert len(calls(fake_signoff)) == 1


def test_a_missing_signoff_fails(fake_signoff, monkeypatch):
    monkeypatch.setenv("PATH", "/usr/bin:/bin")
    assert check.main([]) == 2


def test_the_runs_of_an_earlier_check_are_emptied_first(fake_signoff):
    stale = fake_signoff / "check-model/model/lo/spec/lo/tt_sample_41"
    stale.mkdir(parents=True)
    (stale / "run.log").write_text("offset_mv = 99\n")
    assert check.main([]) == 0
    assert not stale.exists()


# the model and make check-model

def test_the_model_runs_through_the_lo_bench_gate_included(tmp_path):
    assert check.OSDI.is_file(), f"{check.OSDI} does not exist; make compiles the model"
    command = ["signoff", "sim", check.MODEL_CONFIG, "lo", "--corner", "tt", "--samples", "0", "--schematic",
               "--out", str(tmp_path / "lo"), "-j", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=check.RUN_MINUTES * 60)
    assert run.returncode in (0, 1) and "SIGNOFF ERROR" not in run.stdout, run.stdout + run.stderr
    for figure in ("offset_mv", "iso_db"):
        assert len(check.figures(tmp_path / "lo", "lo", figure, ["tt"])["tt"]) == 1


def kept_report():
    path = check.KEPT / "report.txt"
    if not path.is_file():
        pytest.fail(f"{path} does not exist; make check-model writes it")
    return path.read_text()


def test_make_check_model_passed_at_every_corner():
    lines = kept_report().splitlines()
    assert lines[-1].startswith(f"check-model: PASS: {len(CORNERS)} corners, 0 missed"), lines[-1]
    assert check.load_corners(ROOT / check.LIMITS) == CORNERS
    rows = [line.split() for line in lines if line.split()[:1] and line.split()[0] in CORNERS]
    assert [row[0] for row in rows] == list(CORNERS) and all(row[-1] == "pass" for row in rows)


def test_the_offset_statistic_is_signoffs_on_the_runs_of_make_check_model():
    kept_report()
    for level in check.LEVELS:
        folder = check.KEPT / level / "lo"
        with open(folder / "spec/values.csv", newline="") as file:
            rows = [row for row in csv.DictReader(file) if row["row"] == "offset"]
        offsets = check.figures(folder, "lo", "offset_mv", CORNERS, check.SAMPLES)
        for name in CORNERS:
            where = f"{name}, 3sigma of {check.SAMPLES} samples"
            bounds = [float(row["value"]) for row in rows if row["where"] == where]
            assert len(bounds) == 2, f"{level} {name}: {bounds}"
            assert check.offset_statistic(offsets[name]) == pytest.approx(max(abs(bound) for bound in bounds), rel=1e-9)
