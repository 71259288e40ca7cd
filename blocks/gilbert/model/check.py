"""Holds the mixer's Verilog-A model to its own extracted netlist: conversion gain and the offset's |mean| + 3 sigma
over mismatch samples, at every corner of the locked limits."""

import argparse
import os
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import check_schematic  # noqa: E402
import run_record  # noqa: E402

TRANSISTOR_CONFIG = "signoff/gilbert.toml"
MODEL_CONFIG = "signoff/gilbert_model.toml"
LIMITS = "signoff/gilbert.limits.toml"
OSDI = ROOT / "build" / "model" / "gilbert.osdi"
KEPT = ROOT / "build" / "check-model"
LEVELS = ("transistor", "model")
SAMPLES = 40
GAIN_DB = 0.5
OFFSET_SHARE = 0.2
OFFSET_FLOOR_MV = 3.0
RUN_MINUTES = 30


class CheckError(Exception):
    """The check could not run: a missing model, a failed run, or a log that it cannot read."""


@dataclass(frozen=True)
class Corner:
    name: str
    gain_transistor: float
    gain_model: float
    offset_transistor: float
    offset_model: float

    @property
    def gain_difference(self):
        return self.gain_model - self.gain_transistor

    @property
    def offset_difference(self):
        return self.offset_model - self.offset_transistor

    @property
    def offset_bound(self):
        return max(OFFSET_SHARE * self.offset_transistor, OFFSET_FLOOR_MV)

    @property
    def misses(self):
        found = []
        if abs(self.gain_difference) > GAIN_DB:
            found.append("gain")
        if abs(self.offset_difference) > self.offset_bound:
            found.append("offset")
        return found


def load_corners(path):
    """The corner names of a limits file, in its order."""
    try:
        corners = tuple(corner["name"] for corner in tomllib.loads(Path(path).read_text())["corner"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: cannot read its corners ({error})") from None
    if not corners:
        raise CheckError(f"{path} names no corner")
    return corners


def offset_statistic(values):
    """|mean| + 3 sigma, with the sample standard deviation, as signoff's 3sigma statistic takes it."""
    if len(values) < 2:
        raise CheckError("three sigma needs two samples or more")
    return abs(statistics.fmean(values)) + 3 * statistics.stdev(values)


def figures(folder, bench, figure, corners, samples=0):
    """{corner: [value of each run]} of one signoff sim; every run must print the figure once or more, the last
    counting."""
    try:
        runs = check_schematic.collect(Path(folder) / "spec" / bench, corners, samples)
    except check_schematic.CheckError as error:
        raise CheckError(str(error)) from None
    found = {}
    for corner, logs in runs.items():
        missing = sum(figure not in log for log in logs)
        if missing:
            raise CheckError(f"{folder}: {missing} of {len(logs)} runs of {bench} at {corner} printed no {figure}")
        found[corner] = [log[figure] for log in logs]
    return found


def read_level(folder, corners):
    """{corner: (gain in dB, offset statistic in mV)} of one level's conv and lo runs, kept in folder/conv and
    folder/lo."""
    gains = figures(Path(folder) / "conv", "conv", "gain_db", corners)
    offsets = figures(Path(folder) / "lo", "lo", "offset_mv", corners, SAMPLES)
    return {corner: (gains[corner][0], offset_statistic(offsets[corner])) for corner in corners}


def compare(transistor, model):
    return [Corner(corner, transistor[corner][0], model[corner][0], transistor[corner][1], model[corner][1])
            for corner in transistor]


def worst_gain(corners):
    """The corner of the largest gain difference; the first of equals."""
    return max(corners, key=lambda corner: abs(corner.gain_difference))


def worst_offset(corners):
    """The corner whose offset difference takes the largest share of its bound; the first of equals."""
    return max(corners, key=lambda corner: abs(corner.offset_difference) / corner.offset_bound)


def table(corners):
    head = ("corner", "gain transistor (dB)", "gain model (dB)", "difference (dB)", "offset transistor (mV)",
            "offset model (mV)", "difference (mV)", "bound (mV)", "result")
    body = [(corner.name, f"{corner.gain_transistor:.3f}", f"{corner.gain_model:.3f}", f"{corner.gain_difference:+.3f}",
             f"{corner.offset_transistor:.3f}", f"{corner.offset_model:.3f}", f"{corner.offset_difference:+.3f}",
             f"{corner.offset_bound:.3f}", "miss: " + ", ".join(corner.misses) if corner.misses else "pass")
            for corner in corners]
    widths = [max(len(line[column]) for line in (head, *body)) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    gain, offset = worst_gain(corners), worst_offset(corners)
    about = [f"gain: conv bench, within {GAIN_DB:g} dB; offset: lo bench, |mean| + 3 sigma of {SAMPLES} mismatch "
             f"samples, within {100 * OFFSET_SHARE:g} % of the transistor level's or {OFFSET_FLOOR_MV:g} mV, "
             "the larger", ""]
    worst = [f"worst gain: {gain.name}, {gain.gain_difference:+.3f} dB against {GAIN_DB:g} dB",
             f"worst offset: {offset.name}, {offset.offset_difference:+.3f} mV against {offset.offset_bound:.3f} mV"]
    return about + lines + [rule, ""] + worst


def simulate(level, bench, corners, folder):
    """One signoff sim of a bench at every corner, kept in folder; the model's cell has no layout. Returns its time
    in seconds."""
    start = time.monotonic()
    config = TRANSISTOR_CONFIG if level == "transistor" else MODEL_CONFIG
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--out", str(folder),
               "-j", str(len(os.sched_getaffinity(0)))]
    command += ["--samples", str(SAMPLES)] if bench == "lo" else []
    command += ["--schematic"] if level == "model" else []
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{' '.join(command)} ran past {RUN_MINUTES} minutes") from None
    except OSError as error:
        raise CheckError(f"{' '.join(command)} cannot start: {error}") from None
    # Exit 1 is a row of the locked limits missed, which this check does not judge.
    if "SIGNOFF ERROR" in run.stdout or run.returncode not in (0, 1):
        raise CheckError(f"{' '.join(command)} ended with code {run.returncode}: "
                         f"{(run.stderr or run.stdout).strip()[-400:]}")
    return time.monotonic() - start


def ready():
    """What the model's runs need, before any run starts."""
    if not Path(OSDI).is_file():
        raise CheckError(f"{OSDI} does not exist; make compiles it from blocks/gilbert/model/gilbert.va")
    if not (ROOT / MODEL_CONFIG).is_file():
        raise CheckError(f"{ROOT / MODEL_CONFIG} does not exist")


def judge(folder, corners):
    transistor = read_level(Path(folder) / "transistor", corners)
    model = read_level(Path(folder) / "model", corners)
    return compare(transistor, model)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", help="judge the runs kept in this folder, laid out as this check keeps them, "
                        "instead of running")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    lines, times, code = [], [], 2
    record = None
    try:
        corners = load_corners(ROOT / LIMITS)
        if arguments.read:
            folder = Path(arguments.read)
        else:
            ready()
            folder = KEPT
            shutil.rmtree(folder, ignore_errors=True)
            command = ["blocks/gilbert/model/check.py", *(sys.argv[1:] if argv is None else argv)]
            record = run_record.start(folder / "run.json", command, model=MODEL_CONFIG, transistor=TRANSISTOR_CONFIG)
            for level in LEVELS:
                for bench in ("conv", "lo"):
                    seconds = simulate(level, bench, corners, folder / level / bench)
                    times.append(f"{level} {bench} {seconds:.0f} s")
        compared = judge(folder, corners)
        lines = table(compared) + ([f"runs: {', '.join(times)}"] if times else [])
        missed = sum(bool(corner.misses) for corner in compared)
        code = 1 if missed else 0
        verdict = f"{'PASS' if not missed else 'FAIL'}: {len(compared)} corners, {missed} missed"
    except (CheckError, run_record.RecordError, OSError) as error:
        verdict = f"FAIL, cannot run: {error}"
    lines.append(f"check-model: {verdict}, {time.monotonic() - start:.0f} s")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if not arguments.read:
        title = [f"The model of {MODEL_CONFIG} against the own extracted netlist of {TRANSISTOR_CONFIG}; "
                 f"generated by blocks/gilbert/model/check.py (make check-model)",
                 f"commit {record['commit']}{' with local changes' if record['changes'] else ''}" if record else
                 "commit not recorded", ""]
        KEPT.mkdir(parents=True, exist_ok=True)
        (KEPT / "report.txt").write_text("\n".join(title) + "\n" + text)
    if record:
        run_record.end(KEPT / "run.json", record, code)
    return code


if __name__ == "__main__":
    sys.exit(main())
