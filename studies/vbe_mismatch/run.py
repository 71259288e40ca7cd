import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
BUILD = ROOT / "build" / "studies" / "vbe_mismatch"

CASES = [
    ("a", "fast_cold", "bcs", -40),
    ("b", "fast_hot", "bcs", 120),
    ("c", "typical", "typ", 27),
    ("d", "slow_hot", "wcs", 120),
]
UNITS = (1, 4)
SAMPLES = 40
RUN_TIMEOUT_S = 120
DEGENERATION_OHM = 12.0
PLAN_PAIR_SIGMA_MV = 2.6 * math.sqrt(2)

ENVIRONMENT = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    sys.exit(f"vbe_mismatch: {message}")


def run_deck(deck, name):
    with open(BUILD / f"{name}.out", "w") as out, open(BUILD / f"{name}.err", "w") as err:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=BUILD, stdout=out,
                                    stderr=err, timeout=RUN_TIMEOUT_S, env=ENVIRONMENT)
        except subprocess.TimeoutExpired:
            fail(f"{name} ran past {RUN_TIMEOUT_S} s")
    if result.returncode != 0:
        fail(f"{name} ended with code {result.returncode}, see {BUILD / (name + '.err')}")

    figures = {}
    for line in (BUILD / f"{name}.out").read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    expected = [f"dvbe_nx{nx}_mv_{n}" for nx in UNITS for n in range(1, SAMPLES + 1)]
    expected += [f"{figure}_nx{nx}_{unit}" for nx in UNITS for figure, unit in
                 (("vbe", "v"), ("junction_rise", "k"), ("inverse_gm", "ohm"),
                  ("emitter_resistance", "ohm"))]
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        fail(f"{name} printed no {missing[0]} ({len(missing)} figures missing)")
    return figures


def samples(figures, prefix):
    return [figures[f"{prefix}_{n}"] for n in range(1, SAMPLES + 1)]


def check_seeds(results):
    typical = results["typical"]
    again = run_deck(STUDY / "typical.cir", "typical_again")
    if again != typical:
        fail("seed 1 did not repeat")

    text = (STUDY / "typical.cir").read_text()
    other = BUILD / "typical_seed2.cir"
    other.write_text(text.replace(".option seed=1", ".option seed=2")
                         .replace(".include samples.inc", f".include {STUDY / 'samples.inc'}"))
    reseeded = run_deck(other, "typical_seed2")
    if samples(reseeded, "dvbe_nx1_mv") == samples(typical, "dvbe_nx1_mv"):
        fail("seed 2 drew the same samples as seed 1")

    for nx in UNITS:
        values = samples(typical, f"dvbe_nx{nx}_mv")
        if len(set(values)) != SAMPLES:
            fail(f"samples of Nx={nx} repeat within one run")

    draws = {name: samples(figures, "area_nx1_left") + samples(figures, "area_nx1_right")
             for name, figures in results.items()}
    if any(draw != draws["typical"] for draw in draws.values()):
        fail("the corners drew different areas")


def decibels(ratio):
    return 20 * math.log10(ratio)


def table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows[1:]]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def figures_table(results):
    rows = [["case", "HBT card", "T (°C)", "Nx", "σ ΔV_BE (mV)", "worst of 40 (mV)",
             "V_BE (V)", "junction rise (K)", "1/g_m (Ω)", "dV_E/dI_E (Ω)"]]
    for label, name, card, temperature in CASES:
        figures = results[name]
        for nx in UNITS:
            values = samples(figures, f"dvbe_nx{nx}_mv")
            rows.append([f"({label})", card, str(temperature), str(nx),
                         f"{statistics.stdev(values):.2f}",
                         f"{max(abs(value) for value in values):.2f}",
                         f"{figures[f'vbe_nx{nx}_v']:.3f}",
                         f"{figures[f'junction_rise_nx{nx}_k']:.1f}",
                         f"{figures[f'inverse_gm_nx{nx}_ohm']:.2f}",
                         f"{figures[f'emitter_resistance_nx{nx}_ohm']:.2f}"])

    cold, hot = results["fast_cold"], results["fast_hot"]
    ratio_rows = [["Nx", "σ (b)/(a) (dB)", "worst (b)/(a) (dB)", "junction T (b)/(a) (dB)",
                   "dV_E/dI_E (b)−(a) (Ω)", "isolation (b)−(a) (dB)"]]
    for nx in UNITS:
        sigma_cold = statistics.stdev(samples(cold, f"dvbe_nx{nx}_mv"))
        sigma_hot = statistics.stdev(samples(hot, f"dvbe_nx{nx}_mv"))
        worst_cold = max(abs(value) for value in samples(cold, f"dvbe_nx{nx}_mv"))
        worst_hot = max(abs(value) for value in samples(hot, f"dvbe_nx{nx}_mv"))
        junction_cold = 233.15 + cold[f"junction_rise_nx{nx}_k"]
        junction_hot = 393.15 + hot[f"junction_rise_nx{nx}_k"]
        emitter_cold = cold[f"emitter_resistance_nx{nx}_ohm"]
        emitter_hot = hot[f"emitter_resistance_nx{nx}_ohm"]

        # ISO = 20 log(0.447 / 2 ΔV_BE) − G_C + A, with R_E and the IF network held fixed.
        isolation_change = (-decibels(worst_hot / worst_cold)
                            + decibels((DEGENERATION_OHM + emitter_hot)
                                       / (DEGENERATION_OHM + emitter_cold)))
        ratio_rows.append([str(nx), f"{decibels(sigma_hot / sigma_cold):.2f}",
                           f"{decibels(worst_hot / worst_cold):.2f}",
                           f"{decibels(junction_hot / junction_cold):.2f}",
                           f"{emitter_hot - emitter_cold:+.2f}", f"{isolation_change:+.2f}"])

    return "\n".join([
        "σ and worst ΔV_BE are taken over 40 pairs drawn with seed 1. V_BE, junction rise, "
        "1/g_m and dV_E/dI_E (real part at 500 MHz) are those of one device with its area "
        "draw off. Every device runs at 4 mA emitter current with V_CB = 0.",
        "",
        table(rows),
        "",
        f"Fast card, 120 °C against -40 °C. The case claims 20 log(393/233) = "
        f"{decibels(393.15 / 233.15):.2f} dB; the plan takes σ = {PLAN_PAIR_SIGMA_MV:.2f} mV "
        f"for the pair at 27 °C. Isolation from the plan's formula with "
        f"R_E = {DEGENERATION_OHM:.0f} Ω.",
        "",
        table(ratio_rows),
        "",
    ])


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    BUILD.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                BUILD / ".spiceinit")

    results = {name: run_deck(STUDY / f"{name}.cir", name) for _, name, _, _ in CASES}
    check_seeds(results)

    text = figures_table(results)
    (BUILD / "figures.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
