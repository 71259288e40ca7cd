import re
from pathlib import Path

import pytest

from himpl.pex import report

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "build/pex/gilbert.rpt"
EXPECTED = ["emitter_path_P_nominal", "emitter_path_P_high", "emitter_path_N_nominal", "emitter_path_N_high",
            "capacitance_vs_magic", "own_model_vs_kpex", "resistance_vs_magic", "wire_resistance", "wire_capacitance"]


def verdicts():
    if not REPORT.is_file():
        pytest.fail(f"{REPORT} does not exist (make pex writes it)")
    found = dict(re.findall(r"^verdict (\w+): (pass|miss)$", REPORT.read_text(), re.M))
    missing = [name for name in EXPECTED if name not in found]
    if missing:
        pytest.fail(f"{REPORT} has no verdict for {', '.join(missing)}")
    return found


@pytest.mark.parametrize("name", [name for name in EXPECTED if name != "own_model_vs_kpex"])
def test_the_mixer_report_comparison_holds(name):
    assert verdicts()[name] == "pass"


@pytest.mark.xfail(strict=True, reason="listed in tests/known_misses.toml")
def test_the_own_capacitance_model_is_within_tolerance_of_klayout_pex():
    assert verdicts()["own_model_vs_kpex"] == "pass"


def test_the_report_names_the_engine_of_each_quantity():
    text = REPORT.read_text() if REPORT.is_file() else pytest.fail(f"{REPORT} does not exist")
    for quantity in ("devices and nets", "wire and via R", "capacitance"):
        assert re.search(rf"^{quantity} +\S", text, re.M)


@pytest.mark.parametrize("ratio, within", [(1.6, True), (1.61, False), (1 / 1.6, True), (1 / 1.61, False), (2.0, False), (0.5, False)])
def test_the_tolerance_catches_a_factor_of_two(ratio, within):
    assert report._within(ratio) is within


def test_the_straight_wire_matches_its_hand_values(tmp_path):
    rows, area, fringe = report.wire_check(tmp_path, kpex_program=None)
    layer, length, width = report.WIRE
    assert rows[0][1] == pytest.approx(0.110 * length / width, rel=1e-9)
    assert rows[0][2] == pytest.approx(rows[0][1], rel=1e-6)
    assert area == pytest.approx(length * width * 35.015e-3, rel=1e-9)
    assert fringe == pytest.approx(2 * (length + width) * 39.585e-3, rel=1e-9)
    assert rows[1][2] is None


@pytest.mark.parametrize("larger", ["P", "N"])
def test_the_largest_imbalance_is_picked_whichever_half_is_longer(larger):
    values = {}
    for path, (p, n) in {"emitters": (0.64, 0.63), "load": (3.0, 3.5) if larger == "N" else (3.5, 3.0), "bases": (6.6, 6.7)}.items():
        values[f"{path}, P"] = {"nominal": p, "high": 2 * p, "low": p / 2}
        values[f"{path}, N"] = {"nominal": n, "high": 2 * n, "low": n / 2}
    name, difference = report.worst_imbalance(report.imbalances(values))
    assert name == "load"
    assert difference["nominal"] == pytest.approx(0.5 if larger == "P" else -0.5)


def test_a_path_with_one_half_gives_no_imbalance():
    with pytest.raises(ValueError):
        report.worst_imbalance(report.imbalances({"emitters, P": {"nominal": 1.0}}))
