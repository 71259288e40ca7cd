"""The iip3 bench's step and settling against a reference of gear at 1 ps read from 20 ns on, on the own netlist, and
the intercept extrapolated from -35 and -30 dBm at tt for windows that start from 3 to 20 ns."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT / "blocks/gilbert"))

from iip3 import Levels, extrapolated_dbm, intercept_dbm  # noqa: E402

BUILD = ROOT / "build" / "studies" / "iip3_bench"
WINDOW_NS = 10
RUN_NS = 30
REFERENCE = ("gear", 1, 20)
BENCH = ("gear", 2, 3)
CANDIDATES = [("gear", 1, 1), ("gear", 1, 3), ("gear", 2, 1), ("gear", 2, 2), ("gear", 3, 3)]
LOWER_POWERS_DBM = (-35, -30)
LOWER_STARTS_NS = (3, 5, 8, 10, 12, 15, 20)


@dataclass(frozen=True)
class Run:
    corner: str
    power_dbm: int
    method: str
    step_ps: int


def fail(message):
    sys.exit(f"iip3_bench: {message}")


def base_deck(corner, power_dbm):
    """A deck of the iip3 bench that signoff wrote for this corner and tone power, with a window from 0 so that it runs
    briefly."""
    folder = BUILD / "decks" / f"{corner}_{power_dbm}"
    found = sorted((folder / "spec/iip3").glob("*/run.sp"))
    if len(found) == 1:
        return found[0]
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", "signoff/gilbert.toml", "iip3", "--corner", corner, "-j", "1", "--out", str(folder),
               "--at", f"rf_power_dbm={power_dbm}", "--at", "settle_ns=0"]
    with open(BUILD / "decks" / f"{corner}_{power_dbm}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    found = sorted((folder / "spec/iip3").glob("*/run.sp"))
    if done.returncode not in (0, 1) or len(found) != 1:
        fail(f"{' '.join(command)} ended with code {done.returncode} and wrote {len(found)} decks")
    return found[0]


def variant(text, run):
    """The deck run for RUN_NS at the run's step and method, writing the differential IF out."""
    replacements = [(r"(?m)^\.param settle_ns\s*=\s*\S+$", f".param settle_ns={RUN_NS - WINDOW_NS}", None),
                    (r"(?m)^let step = \S+$", f"let step = {run.step_ps}e-12", 1),
                    (r"(?m)^\.option method=\w+$", f".option method={run.method}", 1),
                    (r"(?m)^let if_diff = v\(ifp\) - v\(ifn\)$", "let if_diff = v(ifp) - v(ifn)\nwrdata if_diff.txt if_diff", 1)]
    for pattern, replacement, once in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count == 0 or once and count != once:
            fail(f"the iip3 deck matches {pattern!r} {count} times")
    return text


def simulate(run):
    deck = base_deck(run.corner, run.power_dbm)
    folder = BUILD / "runs" / f"{run.corner}_{run.power_dbm}_{run.method}_{run.step_ps}ps"
    if (folder / "if_diff.txt").is_file():
        return run, folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(variant(deck.read_text(), run))
    shutil.copy2(deck.parent / "cells.spice", folder / "cells.spice")
    shutil.copy2(deck.parents[3] / "spice/.spiceinit", folder / ".spiceinit")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=3600)
    if done.returncode != 0 or not (folder / "if_diff.txt").is_file():
        fail(f"{folder} ended with code {done.returncode}")
    return run, folder


def levels(folder, power_dbm, start_ns):
    """Tone power, fundamental and IM3 in dBm into the 2 kohm load, over one window from start_ns."""
    data = numpy.loadtxt(folder / "if_diff.txt")
    time, value = data[:, 0], data[:, 1]
    start, stop = start_ns * 1e-9, (start_ns + WINDOW_NS) * 1e-9
    if time[0] > start or time[-1] < stop - 1e-15:
        fail(f"{folder} does not cover {start_ns} to {start_ns + WINDOW_NS} ns")
    # the samples inside the window and the waveform interpolated at its ends, as ngspice's measure takes them
    inside = (time > start + 1e-16) & (time < stop - 1e-16)
    time = numpy.concatenate([[start], time[inside], [stop]])
    value = numpy.concatenate([numpy.interp([start], data[:, 0], data[:, 1]), value[inside],
                               numpy.interp([stop], data[:, 0], data[:, 1])])

    def dbm(hertz):
        line = numpy.trapezoid(value * numpy.exp(-2j * numpy.pi * hertz * time), time)
        amplitude = 2 / (stop - start) * abs(line)
        return 10 * numpy.log10(amplitude ** 2 / (2 * 2000) / 1e-3)

    return Levels(power_dbm, float(dbm(500e6)), float(dbm(400e6)))


def table(head, body):
    widths = [max(len(line[column]) for line in [head] + body) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return "\n".join(lines + [rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", nargs="+")
    parser.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs side by side")
    arguments = parser.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)

    steps = sorted({(method, step) for method, step, _ in [REFERENCE, BENCH, *CANDIDATES]})
    runs = [Run(corner, -25, method, step) for corner in arguments.corner for method, step in steps]
    if "tt" in arguments.corner:
        runs += [Run("tt", power, *BENCH[:2]) for power in LOWER_POWERS_DBM]
    for corner, power in dict.fromkeys((run.corner, run.power_dbm) for run in runs):
        base_deck(corner, power)
    with ThreadPoolExecutor(arguments.j) as pool:
        folders = dict(pool.map(simulate, runs))

    def intercept(corner, method, step, start, power=-25):
        return intercept_dbm(levels(folders[Run(corner, power, method, step)], power, start))

    head = ["corner", "reference (dBm)", *(f"{method} {step} ps from {start} ns" for method, step, start in [BENCH, *CANDIDATES])]
    body = []
    for corner in arguments.corner:
        reference = intercept(corner, *REFERENCE)
        body.append([corner, f"{reference:.3f}", *(f"{intercept(corner, *chosen) - reference:+.3f}" for chosen in [BENCH, *CANDIDATES])])
    text = (f"iip3 at -25 dBm on the own netlist: the reference, {REFERENCE[0]} at {REFERENCE[1]} ps read from "
            f"{REFERENCE[2]} ns, and the bench and candidates against it (dB)\n\n" + table(head, body))

    if "tt" in arguments.corner:
        bench = intercept("tt", *BENCH)
        body = []
        for start in LOWER_STARTS_NS:
            low, high = (levels(folders[Run("tt", power, *BENCH[:2])], power, start) for power in LOWER_POWERS_DBM)
            extrapolated = extrapolated_dbm(low, high)
            body.append([f"{start}", f"{low.im3_dbm:.2f}", f"{high.im3_dbm:.2f}", f"{extrapolated:.3f}", f"{extrapolated - bench:+.3f}"])
        head = ["window from (ns)", f"IM3 at {LOWER_POWERS_DBM[0]} dBm", f"IM3 at {LOWER_POWERS_DBM[1]} dBm", "extrapolated (dBm)", "from the bench (dB)"]
        text += (f"\nAt tt, the intercept extrapolated from {LOWER_POWERS_DBM[0]} and {LOWER_POWERS_DBM[1]} dBm "
                 f"({BENCH[0]} at {BENCH[1]} ps), against the bench's {bench:.3f} dBm\n\n" + table(head, body))
    (BUILD / "report.rst").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
