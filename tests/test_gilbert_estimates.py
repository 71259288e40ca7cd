import math
import statistics
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import check_schematic as check  # noqa: E402
import sizing  # noqa: E402


@pytest.fixture(scope="module")
def estimated(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizing, "BUILD", tmp_path_factory.mktemp("sizing"))
        corners, _ = sizing.load_specification()
        design = sizing.Design()
        sizing.characterise(design, corners)
        sizes = sizing.size(design, corners)
    # The schematic has none of the layout's wiring, which the sizing counts in.
    return sizing.estimates(replace(design, wiring=sizing.NO_WIRING), sizes, corners)


def simulated(bench, corner, names, samples=0):
    """What one bench printed on the sized schematic at one corner in make check-schematic: {figure: value} or, over
    samples, {figure: (least, greatest, sigma)}."""
    _, folder = check.kept(bench, samples)
    if not folder.is_dir():
        pytest.fail(f"{folder} does not exist; make check-schematic keeps its runs there")
    try:
        runs = check.collect(folder, [corner], samples)[corner]
    except check.CheckError as error:
        pytest.fail(f"{error}; make check-schematic keeps its runs in {check.KEPT}")
    figures = {}
    for name in names:
        values = [run[name] for run in runs if name in run]
        assert len(values) == len(runs), f"{len(runs) - len(values)} of {len(runs)} runs in {folder} printed no {name}"
        figures[name] = (min(values), max(values), statistics.stdev(values)) if samples else values[0]
    return figures


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_gain_estimate_within_1_db_of_the_schematic(estimated, corner):
    gain = simulated("conv", corner, ["gain_db"])["gain_db"]
    assert abs(estimated[corner]["conversion_gain"] - gain) < 1.0


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_current_estimate_within_5_percent_of_the_schematic(estimated, corner):
    figures = simulated("op", corner, ["idd_ma", "vce_max_v"])
    assert estimated[corner]["supply_current"] == pytest.approx(figures["idd_ma"], rel=0.05)
    # the largest V_CE is a quad's; half of it would be a swapped collector and emitter net
    assert estimated[corner]["vce_max"] == pytest.approx(figures["vce_max_v"], rel=0.1)


def test_bandwidth_estimate_within_a_factor_under_two(estimated):
    bandwidth = simulated("ifbw", "slow", ["bw1db_ghz"])["bw1db_ghz"]
    assert 1 / 1.5 < estimated["slow"]["if_bandwidth"] / bandwidth < 1.5


def test_offset_and_isolation_estimates_within_a_factor_under_two(estimated):
    figures = simulated("lo", "fast_hot", ["offset_mv", "iso_db"], samples=40)
    _, _, sigma = figures["offset_mv"]
    assert 1 / 1.9 < estimated["fast_hot"]["offset"] / (3 * sigma) < 1.9
    worst, _, _ = figures["iso_db"]
    # a factor of two in the leaking voltage is 6 dB
    assert abs(estimated["fast_hot"]["lo_isolation"] - worst) < 20 * math.log10(1.9)
