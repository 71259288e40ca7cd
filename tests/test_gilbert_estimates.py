import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import sizing  # noqa: E402


@pytest.fixture(scope="module")
def estimated():
    corners, _ = sizing.load_specification()
    design = sizing.Design()
    sizing.characterise(design, corners)
    sizes = sizing.size(design, corners)
    # The schematic has none of the layout's wiring, which the sizing counts in.
    return sizing.estimates(replace(design, emitter_wiring=0.0, collector_wiring=0.0), sizes, corners)


def simulated(bench, corner, samples=None):
    """What one bench prints on the sized schematic at one corner: {figure: value} or, over samples,
    {figure: (least, greatest, sigma or None)}."""
    command = ["signoff", "sim", "signoff/gilbert.toml", bench, "--schematic", "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    line = next((line for line in run.stdout.splitlines() if line.startswith(f"{bench} {corner}")), None)
    assert line, run.stdout + run.stderr
    figures = {}
    number = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
    for name, text in re.findall(r"(\w+)=([^,]+)", line.split(": ", 1)[1]):
        spread = re.fullmatch(rf"({number})\.\.({number})(?:\(sigma ({number})\))?", text.strip())
        single = re.fullmatch(number, text.strip())
        assert spread or single, f"cannot read {name}={text}"
        figures[name] = tuple(None if value is None else float(value) for value in spread.groups()) if spread else float(text)
    return figures


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_gain_estimate_within_1_db_of_the_schematic(estimated, corner):
    gain = simulated("conv", corner)["gain_db"]
    assert abs(estimated[corner]["conversion_gain"] - gain) < 1.0


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_current_estimate_within_5_percent_of_the_schematic(estimated, corner):
    figures = simulated("op", corner)
    assert estimated[corner]["supply_current"] == pytest.approx(figures["idd_ma"], rel=0.05)
    # the largest V_CE is a quad's; half of it would be a swapped collector and emitter net
    assert estimated[corner]["vce_max"] == pytest.approx(figures["vce_max_v"], rel=0.1)


def test_bandwidth_estimate_within_a_factor_under_two(estimated):
    bandwidth = simulated("ifbw", "slow")["bw1db_ghz"]
    assert 1 / 1.5 < estimated["slow"]["if_bandwidth"] / bandwidth < 1.5


def test_offset_and_isolation_estimates_within_a_factor_under_two(estimated):
    figures = simulated("lo", "fast_hot", samples=40)
    _, _, sigma = figures["offset_mv"]
    assert 1 / 1.9 < estimated["fast_hot"]["offset"] / (3 * sigma) < 1.9
    worst, _, _ = figures["iso_db"]
    # a factor of two in the leaking voltage is 6 dB
    assert abs(estimated["fast_hot"]["lo_isolation"] - worst) < 20 * math.log10(1.9)
