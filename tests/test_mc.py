import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import mc  # noqa: E402
from mc import MonteCarloError  # noqa: E402


def sample(folder, corner, number, text):
    path = folder / f"{corner}_sample_{number}"
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def figures(offset, isolation):
    return f"Circuit: lo\nsteered = 2.1e-09\noffset_mv = {offset}\niso_db = {isolation}\n"


def test_offset_and_isolation_against_hand_calculation(tmp_path):
    for number, (offset, isolation) in enumerate([(1.0, 50.0), (3.0, 40.0), (5.0, 45.0)], start=1):
        sample(tmp_path, "tt", number, figures(offset, isolation))
    row = mc.summary(mc.read_samples(tmp_path))["tt"]
    # mean 3, sigma 2 (sample), so mean ± 3 sigma spans -3 to 9
    assert (row["offset_mean"], row["offset_sigma"]) == pytest.approx((3.0, 2.0))
    assert (row["offset_low"], row["offset_high"]) == pytest.approx((-3.0, 9.0))
    assert row["iso_worst"] == 40.0 and row["iso_median"] == 45.0 and row["unsteered"] == 0


@pytest.mark.parametrize("order", [(30.0, 60.0), (60.0, 30.0)])
def test_worst_isolation_whichever_sample_comes_first(tmp_path, order):
    for number, isolation in enumerate(order, start=1):
        sample(tmp_path, "fast_hot", number, figures(0.5 * number, isolation))
    assert mc.summary(mc.read_samples(tmp_path))["fast_hot"]["iso_worst"] == 30.0


def test_corners_are_kept_apart(tmp_path):
    for number in (1, 2):
        sample(tmp_path, "slow", number, figures(number, 40 + number))
        sample(tmp_path, "fast_hot", number, figures(-number, 50 + number))
    rows = mc.summary(mc.read_samples(tmp_path))
    assert rows["slow"]["iso_worst"] == 41 and rows["fast_hot"]["iso_worst"] == 51


def test_an_unsteered_sample_is_counted_not_dropped_silently(tmp_path):
    sample(tmp_path, "tt", 1, figures(1.0, 50.0))
    sample(tmp_path, "tt", 2, figures(2.0, 51.0))
    sample(tmp_path, "tt", 3, "Circuit: lo\nmeas tran steered when ... failed!\n")
    row = mc.summary(mc.read_samples(tmp_path))["tt"]
    assert row["samples"] == 3 and row["unsteered"] == 1
    assert "  1  " in mc.table({"tt": row}, "title")


def test_garbled_figure_fails(tmp_path):
    sample(tmp_path, "tt", 1, "offset_mv = 1.2.3\n")
    with pytest.raises(MonteCarloError, match="cannot read"):
        mc.read_samples(tmp_path)


def test_missing_run_log_or_no_samples_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="no sample folders"):
        mc.read_samples(tmp_path)
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(MonteCarloError, match="no run.log"):
        mc.read_samples(tmp_path)


def test_a_corner_with_no_figures_fails(tmp_path):
    sample(tmp_path, "tt", 1, "nothing\n")
    sample(tmp_path, "tt", 2, "nothing\n")
    with pytest.raises(MonteCarloError, match="fewer than two"):
        mc.summary(mc.read_samples(tmp_path))


def test_read_mode_writes_the_table(tmp_path):
    for number in (1, 2):
        sample(tmp_path / "runs", "tt", number, figures(number, 40 + number))
    out = tmp_path / "lo.rst"
    assert mc.main(["--read", str(tmp_path / "runs"), "--out", str(out)]) == 0
    assert "samples read from" in out.read_text() and "41.0" in out.read_text()


def test_read_mode_writes_each_sample_and_no_run_record(tmp_path):
    sample(tmp_path / "runs", "tt", 2, figures(-1.25, 41.5))
    sample(tmp_path / "runs", "tt", 1, figures(0.5, 40.25))
    sample(tmp_path / "runs", "tt", 3, "meas tran steered when ... failed!\n")
    out = tmp_path / "lo.rst"
    (tmp_path / "lo_run.json").write_text("{}")
    assert mc.main(["--read", str(tmp_path / "runs"), "--out", str(out)]) == 0
    lines = (tmp_path / "lo.csv").read_text().splitlines()
    assert lines == ["corner,sample,offset_mv,iso_db", "tt,1,0.5,40.25", "tt,2,-1.25,41.5", "tt,3,,"]
    assert not (tmp_path / "lo_run.json").exists()
