"""Holds the mixer's schematic to the locked limits: every bench at every corner, with the rows' mismatch samples."""

import argparse
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import run_record

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/gilbert.toml"
LIMITS = "signoff/gilbert.limits.toml"
KEPT = ROOT / "build" / "check-schematic"
RECORD = KEPT / "run.json"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
RUN_MINUTES = 30


class CheckError(Exception):
    """The check could not run: a limits file, run or log that it cannot read."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str
    samples: int
    statistic: str
    corners: tuple


def load_rows(path):
    """The binding rows of a limits file; stretch rows gate nothing and are left out."""
    try:
        text = tomllib.loads(Path(path).read_text())
        corners = tuple(corner["name"] for corner in text["corner"])
        entries = text["spec"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: cannot read its corners and rows ({error})") from None
    rows = []
    for entry in entries:
        if entry.get("stretch"):
            continue
        try:
            bench, figure = entry["figure"].split(".")
            low, high = float(entry.get("min", -math.inf)), float(entry.get("max", math.inf))
        except (KeyError, ValueError, AttributeError) as error:
            raise CheckError(f"{path}: cannot read the row {entry.get('name')!r} ({error})") from None
        if low == -math.inf and high == math.inf:
            raise CheckError(f"{path}: the row {entry['name']} has no limit")
        rows.append(Row(entry["name"], bench, figure, low, high, entry.get("unit", ""), int(entry.get("samples", 0)),
                        entry.get("statistic", "every"), tuple(entry.get("corners", corners))))
    if not rows:
        raise CheckError(f"{path} holds no binding row")
    return rows


def read_log(path):
    """{figure: value} of one run's log; a figure line that is no number cannot be read."""
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CheckError(f"{path}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}: {match[1]} is {match[2]}")
        figures[match[1]] = value
    return figures


def collect(folder, corners, samples):
    """{corner: [figures of each run]} from one signoff sim of a bench; one run a corner, or samples runs."""
    runs = {}
    for corner in corners:
        names = [f"{corner}_sample_{number}" for number in range(1, samples + 1)] if samples else [corner]
        runs[corner] = [read_log(Path(folder) / name / "run.log") for name in names]
    return runs


def judge(row, runs):
    """[(corner, value text, result)] of one row; a figure that a run did not print is a miss."""
    found = []
    for corner in row.corners:
        values = [figures.get(row.figure) for figures in runs[corner]]
        if any(value is None for value in values):
            missing = sum(value is None for value in values)
            found.append((corner, f"{missing} of {len(values)} runs printed no {row.figure}", "miss"))
            continue
        if row.statistic == "3sigma":
            if len(values) < 2:
                raise CheckError(f"{row.name} at {corner}: three sigma needs two samples or more")
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            low, high = mean - 3 * sigma, mean + 3 * sigma
            text = f"{low:.4g} to {high:.4g} (mean ± 3 sigma of {len(values)})"
        elif row.statistic == "every":
            low, high = min(values), max(values)
            text = f"{low:.4g}" if len(values) == 1 else f"{low:.4g} to {high:.4g} (every one of {len(values)})"
        else:
            raise CheckError(f"{row.name}: the statistic {row.statistic!r} is not one this check reads")
        found.append((corner, text, "pass" if row.low <= low and high <= row.high else "miss"))
    return found


def limit_text(row):
    if row.low > -math.inf and row.high < math.inf:
        return f"{row.low:g} to {row.high:g} {row.unit}"
    return f"at least {row.low:g} {row.unit}" if row.low > -math.inf else f"at most {row.high:g} {row.unit}"


def kept(bench, samples=0):
    """The folder that keeps one signoff sim of a bench, and the folder of its runs within it."""
    folder = KEPT / (f"{bench}_{samples}_samples" if samples else bench)
    return folder, folder / "spec" / bench


def simulate(bench, samples):
    folder, runs = kept(bench, samples)
    command = ["signoff", "sim", CONFIG, bench, "--schematic", "--out", str(folder)]
    command += ["--samples", str(samples)] if samples else []
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{' '.join(command)} ran past {RUN_MINUTES} minutes") from None
    if "SIGNOFF ERROR" in run.stdout or run.returncode not in (0, 1):
        raise CheckError(f"{' '.join(command)} ended with code {run.returncode}: {(run.stderr or run.stdout).strip()[-400:]}")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", default=str(ROOT / LIMITS))
    parser.add_argument("--read", help="judge the runs in this folder, a folder a bench, instead of running them")
    arguments = parser.parse_args(argv)
    record = None
    if not arguments.read:
        try:
            command = ["blocks/gilbert/check_schematic.py", *(sys.argv[1:] if argv is None else argv)]
            record = run_record.start(RECORD, command, netlist="schematic", limits=arguments.limits)
        except run_record.RecordError as error:
            print(f"check-schematic: cannot run: {error}", file=sys.stderr)
            return 2
    code = judge_all(arguments)
    if record:
        run_record.end(RECORD, record, code)
    return code


def judge_all(arguments):
    start = time.monotonic()
    table = [("row", "corner", "figure", "limit", "result")]
    misses = 0
    try:
        rows = load_rows(arguments.limits)
        folders = {}
        for row in rows:
            key = (row.bench, row.samples)
            if key not in folders:
                folders[key] = (Path(arguments.read) / row.bench if arguments.read else simulate(row.bench, row.samples))
            for corner, text, result in judge(row, collect(folders[key], row.corners, row.samples)):
                table.append((row.name, corner, text, limit_text(row), result))
                misses += result != "pass"
    except CheckError as error:
        print(f"check-schematic: cannot run: {error}", file=sys.stderr)
        return 2
    widths = [max(len(line[column]) for line in table) for column in range(5)]
    for line in table:
        print("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    print(f"check-schematic: {'PASS' if not misses else 'FAIL'}: {len(table) - 1} row corners, {misses} missed, "
          f"{time.monotonic() - start:.0f} s")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
