import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def printed(folder, bench):
    """The figures that a bench prints at tt, on the extracted test cells, with its runs kept in folder."""
    run = subprocess.run(["signoff", "sim", "signoff/primitives.toml", bench, "--corner", "tt", "--out", str(folder)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    # signoff sim exits 1 when a row is missed; the figures are read all the same.
    lines = [line for line in run.stdout.splitlines() if line.startswith(f"{bench} tt: ")]
    assert lines, run.stdout + run.stderr
    line = lines[0]
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", line.split(": ", 1)[1])}


def test_rppd_resistance_against_hand_calculation(tmp_path):
    # R = Rsh · l / (w + 6 nm) + 2 · 35 Ω·µm / w, with the kit's typical Rsh of 260 Ω.
    figures = printed(tmp_path, "rppd")
    for name, w, l in (("w1_l2", 1.0, 2.0), ("w2_l20", 2.0, 20.0), ("w0p5_l0p5", 0.5, 0.5)):
        hand = 260 * l / (w + 0.006) + 2 * 35 / w
        assert figures[f"{name}_r_ohm"] == pytest.approx(hand, rel=0.02)


def test_npn_current_scales_with_emitters(tmp_path):
    figures = printed(tmp_path, "npn")
    assert 0.05 < figures["nx1_ic_ma"] < 2
    for nx in (2, 4, 10):
        assert figures[f"nx{nx}_ic_ma"] / figures["nx1_ic_ma"] == pytest.approx(nx, rel=0.1)
