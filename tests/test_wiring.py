import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import wiring  # noqa: E402
from wiring import WiringError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wiring"
REPORT = (CASES / "report.rpt").read_text()
NETLIST = (CASES / "netlist.spice").read_text()


def test_wiring_against_the_report_by_hand():
    found = wiring.wiring(REPORT, NETLIST)
    assert found["nominal"]["emitter"] == pytest.approx((0.6408 + 0.6360) / 2, abs=1e-4)
    assert found["high"]["load"] == pytest.approx((7.5826 + 6.3564 + 7.5826 + 6.2231) / 2, abs=1e-4)
    assert found["low"]["emitter"] == pytest.approx((0.4074 + 0.4045) / 2, abs=1e-4)
    # the two nets' mean, and their coupling once more, both orders of the capacitor's nodes
    assert found["nominal"]["collector"] == pytest.approx((98.72 + 95.76) / 2 * 1e-15 + 30.333e-15, rel=1e-3)
    assert found["high"]["output"] == pytest.approx((43.57 + 42.38) / 2 * 1e-15 + 0.5e-15, rel=1e-3)


def test_a_missing_path_fails():
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("load joint, N"))
    with pytest.raises(WiringError, match="load joint"):
        wiring.wiring(text, NETLIST)


def test_a_garbled_figure_fails():
    with pytest.raises(WiringError, match="cannot read the matched path"):
        wiring.wiring(REPORT.replace("0.6408", "0.64o8"), NETLIST)
    with pytest.raises(WiringError, match="cannot read the net capacitance"):
        wiring.wiring(REPORT.replace("95.76", "9x.76"), NETLIST)
    with pytest.raises(WiringError, match="cannot read the capacitor"):
        wiring.wiring(REPORT, NETLIST.replace("2.9333e-14", "lots"))


def test_a_missing_section_or_coupling_fails():
    with pytest.raises(WiringError, match="no section"):
        wiring.wiring(REPORT.replace("Net capacitance (fF)", "Net charge"), NETLIST)
    with pytest.raises(WiringError, match="no net capacitance of out_p"):
        wiring.wiring("\n".join(line for line in REPORT.splitlines() if not line.startswith("out_p ")), NETLIST)
    with pytest.raises(WiringError, match="no capacitance between"):
        wiring.wiring(REPORT, "C1 out_p VSS 1e-15\n")


def test_stale_wiring_just_past_the_tolerance_either_way():
    fresh = wiring.wiring(REPORT, NETLIST)
    for factor, stale in ((1.099, False), (1.101, True), (0.901, False), (0.899, True)):
        committed = json.loads(json.dumps(fresh))
        committed["high"]["emitter"] = fresh["high"]["emitter"] * factor
        found = wiring.differences(committed, fresh)
        assert bool(found) == stale, (factor, found)
    committed = json.loads(json.dumps(fresh))
    del committed["low"]["collector"]
    assert wiring.differences(committed, fresh) == ["low collector: missing or unreadable"]


def test_committed_wiring_is_that_of_the_built_layout():
    for path in (wiring.REPORT, wiring.NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing; make pex writes it")
    assert wiring.main(["--check"]) == 0
