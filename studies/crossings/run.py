"""Runs the mixer's benches at the locked corners and at the study's crossing corners on the own extracted netlist,
holds each figure to the locked limits and writes the tables of studies/crossings/README.rst."""

import argparse
import csv
import math
import os
import queue
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT / "blocks/gilbert"))

import run_record  # noqa: E402

CONFIG = "studies/crossings/crossings.toml"
LIMITS = ROOT / "signoff/gilbert.limits.toml"
BUILD = ROOT / "build/studies/crossings"

# Longest first, so that the workers finish together.
BENCHES = ("ifbw", "lo", "conv", "startup", "op")
STARTUP_FIGURES = ("vce_peak_v", "vce_peak_us", "op_idd_ma", "idd_error_pct", "tail_error_mv", "if_dc_error_mv",
                   "lo_bias_error_mv", "rf_bias_error_mv", "bias_reached")
OP_FIGURES = ("idd_ma", "vce_max_v", "tail_vds_v", "if_dc_v")
BIAS_ERRORS = ("tail_error_mv", "if_dc_error_mv", "lo_bias_error_mv", "rf_bias_error_mv")
DIGITS = {"supply_current": 2, "vce_max": 3, "conversion_gain": 2, "if_bandwidth": 3, "offset": 1, "lo_isolation": 1}
# The power-up bench's operating point is the op bench's; the two currents agree to rounding.
SAME_CURRENT_PCT = 0.01

FIGURE = re.compile(r"^(\w+) = (.*)$")
STATUS = re.compile(r"^row (\w+), (\w+):")


class StudyError(Exception):
    """A run failed, or its output is missing or cannot be read."""


@dataclass(frozen=True)
class Limit:
    row: str
    bench: str
    figure: str
    unit: str
    low: float | None = None
    high: float | None = None
    samples: int | None = None
    statistic: str | None = None
    stretch: bool = False


@dataclass(frozen=True)
class Verdict:
    worst: float | None
    holds: bool
    note: str = ""


@dataclass
class Run:
    """What one `signoff sim` of one bench at one corner left: the rows' values with signoff's words for where each was
    taken, signoff's status of each row, and the figures that the bench printed (benches without samples only)."""
    values: dict = field(default_factory=dict)
    where: dict = field(default_factory=dict)
    status: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)


def limits(path=LIMITS):
    """{row: Limit} for every row of the locked limits file, in its order."""
    try:
        text = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    found = {}
    for spec in text.get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if not (bench and figure and ("min" in spec or "max" in spec)):
            raise StudyError(f"{path}: row {spec.get('name')!r} has no bench.figure or no bound")
        found[spec["name"]] = Limit(spec["name"], bench, figure, spec.get("unit", ""), spec.get("min"), spec.get("max"),
                                    spec.get("samples"), spec.get("statistic"), spec.get("stretch", False))
    if not found:
        raise StudyError(f"{path} has no rows")
    return found


def corners(config=ROOT / CONFIG, limits_file=LIMITS):
    """The locked corners, then the study's own, each as its table in the configuration."""
    listed = []
    for path in (limits_file, config):
        try:
            listed += tomllib.loads(Path(path).read_text()).get("corner", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"cannot read {path}: {error}") from None
    names = [corner.get("name") for corner in listed]
    if len(set(names)) != len(names) or None in names:
        raise StudyError(f"the corners of {config} and {limits_file} are unnamed or named twice: {names}")
    return listed


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{source}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{source}: {text!r} is not finite")
    return value


def printed(log, names):
    """The figures that a bench echoed as `name = value`, each exactly once."""
    if not Path(log).is_file():
        raise StudyError(f"{log} does not exist")
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise StudyError(f"{log}: {match[1]} is printed twice")
            found[match[1]] = number(match[2].strip(), f"{log}: {match[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{log} prints no {', '.join(missing)}")
    return found


def read_run(folder, bench, corner):
    """The Run that `signoff sim ... --out folder` left, with its stdout beside it in folder.out."""
    folder = Path(folder)
    run = Run()
    out = folder.with_name(folder.name + ".out")
    if not out.is_file():
        raise StudyError(f"{out} does not exist: the run did not start")
    for line in out.read_text(errors="replace").splitlines():
        match = STATUS.match(line)
        if match:
            run.status[match[1]] = match[2]
    values = folder / "spec/values.csv"
    if not values.is_file():
        raise StudyError(f"{values} does not exist")
    with open(values, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{values} has no row, where and value columns")
        for line in reader:
            if not (line["row"] and line["where"]):
                raise StudyError(f"{values}: a line without its row or where: {line}")
            if line["where"].split(",")[0].split(" sample ")[0] != corner:
                raise StudyError(f"{values}: {line['row']} was taken at {line['where']!r}, not at {corner}")
            run.values.setdefault(line["row"], []).append(number(line["value"], f"{values}: {line['row']}"))
            run.where.setdefault(line["row"], []).append(line["where"])
    if bench == "op":
        run.figures = printed(folder / "spec/op" / corner / "run.log", OP_FIGURES)
    elif bench == "startup":
        run.figures = printed(folder / "spec/startup" / corner / "run.log", STARTUP_FIGURES)
    return run


def judge(limit, values, where=()):
    """The worst of a row's values at one corner, and whether the row holds there. A row without a statistic must
    hold at every one of its samples; a 3sigma row's two values are mean - 3 sigma and mean + 3 sigma."""
    if not values:
        return Verdict(None, False, "no figure")
    if limit.statistic == "3sigma":
        counts = {match[1] for text in where for match in [re.search(r"3sigma of (\d+) samples", text)] if match}
        if len(values) != 2 or counts != {str(limit.samples)}:
            return Verdict(None, False, f"mean ± 3σ of {', '.join(sorted(counts)) or 'no'} samples, not of {limit.samples}")
    elif limit.statistic is not None:
        raise StudyError(f"row {limit.row}: the statistic {limit.statistic!r} is not read by this study")
    elif limit.samples and len(values) != limit.samples:
        return Verdict(min(values) if limit.low is not None else max(values), False,
                       f"{len(values)} of {limit.samples} samples printed the figure")

    def margin(value):
        return min(value - limit.low if limit.low is not None else math.inf,
                   limit.high - value if limit.high is not None else math.inf)

    worst = min(values, key=margin)
    return Verdict(worst, margin(worst) >= 0)


def row_verdicts(run, bench, rows):
    """{row: Verdict} for the rows of one bench, each held against signoff's own status of the row."""
    verdicts = {}
    for limit in rows.values():
        if limit.bench != bench:
            continue
        verdict = judge(limit, run.values.get(limit.row, []), run.where.get(limit.row, []))
        said = run.status.get(limit.row)
        if said is None:
            raise StudyError(f"signoff printed no status of row {limit.row} for bench {bench}")
        if verdict.holds != (said == "met"):
            raise StudyError(f"row {limit.row}: signoff says {said!r}, the study's reading says "
                             f"{'holds' if verdict.holds else 'misses'} at {verdict.worst}")
        verdicts[limit.row] = verdict
    return verdicts


def startup_verdict(figures, op_figures, rows):
    """The power-up's largest V_CE against the vce_max row's limit, and the bias's settling; the power-up's operating
    point must be the op bench's."""
    if abs(figures["op_idd_ma"] - op_figures["idd_ma"]) > SAME_CURRENT_PCT / 100 * abs(op_figures["idd_ma"]):
        raise StudyError(f"the power-up bench's operating point draws {figures['op_idd_ma']} mA and the op bench's "
                         f"{op_figures['idd_ma']} mA")
    limit = rows["vce_max"]
    peak = judge(Limit("startup_vce", "startup", "vce_peak_v", limit.unit, limit.low, limit.high), [figures["vce_peak_v"]])
    if figures["bias_reached"] not in (0.0, 1.0):
        raise StudyError(f"bias_reached = {figures['bias_reached']}, neither 0 nor 1")
    settled = Verdict(figures["bias_reached"], figures["bias_reached"] == 1.0)
    return {"startup_vce": peak, "startup_bias": settled}


def simulate(corner, bench, cores):
    """Runs one bench at one corner on a core of its own; signoff's stdout goes beside the run's folder."""
    folder = BUILD / "runs" / corner / bench
    out = folder.with_name(bench + ".out")
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder.relative_to(ROOT))]
    core = cores.get()
    try:
        with open(out, "w") as file:
            done = subprocess.run(["taskset", "-c", str(core), *command], cwd=ROOT, stdout=file, stderr=subprocess.STDOUT)
    finally:
        cores.put(core)
    if done.returncode not in (0, 1) or "SIGNOFF ERROR" in out.read_text(errors="replace"):
        raise StudyError(f"`{' '.join(command)}` ended with code {done.returncode}, see {out.relative_to(ROOT)}")


def run_all(names, cores):
    """Every bench at every named corner, one worker a core; {(corner, bench): message} for each run that failed."""
    pool = queue.Queue()
    for core in cores:
        pool.put(core)
    tasks = [(corner, bench) for bench in BENCHES for corner in names]
    with ThreadPoolExecutor(max_workers=len(cores)) as executor:
        futures = {task: executor.submit(simulate, *task, pool) for task in tasks}
    return {task: str(future.exception()) for task, future in futures.items() if future.exception()}


def results(names, rows, failed=None):
    """{corner: {"rows": {row: Verdict}, "op": figures, "startup": figures, "lo_offset": [low, high]}}, and
    {(corner, bench): message} for each run that failed or cannot be read; that run's rows then read as missed."""
    failed = dict(failed or {})
    found = {}
    for corner in names:
        runs = {}
        for bench in BENCHES:
            if (corner, bench) in failed:
                continue
            try:
                runs[bench] = read_run(BUILD / "runs" / corner / bench, bench, corner)
            except StudyError as error:
                failed[corner, bench] = str(error)
        verdicts = {}
        for bench in BENCHES:
            if bench in runs:
                try:
                    verdicts |= row_verdicts(runs[bench], bench, rows)
                    continue
                except StudyError as error:
                    failed[corner, bench] = str(error)
            verdicts |= {limit.row: Verdict(None, False, f"the {bench} run failed")
                         for limit in rows.values() if limit.bench == bench}
        try:
            if "startup" not in runs or "op" not in runs:
                raise StudyError("the op or startup run failed")
            verdicts |= startup_verdict(runs["startup"].figures, runs["op"].figures, rows)
        except StudyError as error:
            failed.setdefault((corner, "startup"), str(error))
            verdicts |= {name: Verdict(None, False, "the startup run failed") for name in ("startup_vce", "startup_bias")}
        found[corner] = {"rows": verdicts, "op": runs["op"].figures if "op" in runs else {},
                         "startup": runs["startup"].figures if "startup" in runs else {},
                         "lo_offset": runs["lo"].values.get("offset", []) if "lo" in runs else []}
    return found, failed


def rst_table(head, body):
    widths = [max(len(line[column]) for line in [head] + body) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule]


def bound(limit):
    if limit.low is not None and limit.high is not None:
        return f"{limit.low:g} to {limit.high:g}"
    return f"≥ {limit.low:g}" if limit.low is not None else f"≤ {limit.high:g}"


def shown(verdict, digits):
    """A figure at its usual digits, or in full where it misses, so that it never rounds onto its limit."""
    if verdict.worst is None:
        return f"missed: {verdict.note}"
    if verdict.holds:
        return f"{verdict.worst:.{digits}f}"
    return f"{verdict.worst!r} missed" + (f" ({verdict.note})" if verdict.note else "")


def tables(found, listed, rows, failed, title):
    """The corners, the rows at each, the operating point and power-up, and the misses, as reStructuredText."""
    settings = ("process", "hbt", "res", "cap", "vdd", "temp")
    corner_lines = rst_table(["corner", "MOS", "HBT", "R", "C", "VCC (V)", "T (°C)"],
                             [[corner["name"], *(str(corner[key]) for key in settings)]
                              for corner in listed if corner["name"] in found])

    judged = [limit for limit in rows.values() if limit.bench in BENCHES]
    head = ["corner"] + [f"{limit.row} ({limit.unit}, {bound(limit)})" for limit in judged]
    body = []
    for name, result in found.items():
        cells = [name]
        for limit in judged:
            verdict = result["rows"][limit.row]
            if limit.statistic == "3sigma" and verdict.worst is not None:
                low, high = result["lo_offset"]
                cells.append(f"{low:+.1f} to {high:+.1f}" + ("" if verdict.holds else " missed"))
            else:
                cells.append(shown(verdict, DIGITS.get(limit.row, 3)))
        body.append(cells)
    row_lines = rst_table(head, body)

    head = ["corner", "tail V_DS (V)", "IF DC (V)", f"power-up V_CE peak (V, {bound(rows['vce_max'])})", "at (µs)",
            "largest bias error (mV)", "current error (%)", "bias reached"]
    body = []
    for name, result in found.items():
        op, startup, verdicts = result["op"], result["startup"], result["rows"]
        cells = [name, *(f"{op[key]:.3f}" if op else "failed" for key in ("tail_vds_v", "if_dc_v"))]
        cells.append(shown(verdicts["startup_vce"], 3))
        if startup:
            error = max((startup[key] for key in BIAS_ERRORS), key=abs)
            cells += [f"{startup['vce_peak_us']:.2f}", f"{error:+.3f}", f"{startup['idd_error_pct']:+.4f}"]
        else:
            cells += ["failed"] * 3
        cells.append("yes" if verdicts["startup_bias"].holds else "no")
        body.append(cells)
    power_lines = rst_table(head, body)

    misses = [f"- {name}, {row}: {shown(verdict, 3)}" for name, result in found.items()
              for row, verdict in result["rows"].items() if not verdict.holds]
    misses += [f"- {corner}, {bench}: {message}" for (corner, bench), message in failed.items()]
    lines = [title, "", "Corners", "", *corner_lines, "", "Rows", "", *row_lines, "", "Operating point and power-up", "",
             *power_lines, "", "Misses and failed runs", "", *(misses or ["none"]), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="one corner; repeat for more (default: every corner)")
    parser.add_argument("--read", action="store_true", help="tabulate the runs already in build/studies/crossings/runs")
    parser.add_argument("--out", default=str(BUILD / "table.rst"))
    arguments = parser.parse_args(argv)

    cores = sorted(os.sched_getaffinity(0))
    record_file = BUILD / "run.json"
    record = None
    failed = {}
    try:
        rows = limits()
        listed = corners()
        names = [corner["name"] for corner in listed]
        unknown = sorted(set(arguments.corner or []) - set(names))
        if unknown:
            raise StudyError(f"no corner {', '.join(unknown)} in {CONFIG}")
        names = [name for name in names if not arguments.corner or name in arguments.corner]
        if arguments.read:
            record = run_record.read(record_file)
        else:
            command = ["python3", "studies/crossings/run.py", *(sys.argv[1:] if argv is None else argv)]
            started = run_record.start(record_file, command, corners=names, cores=cores)
            failed = run_all(names, cores)
            run_record.end(record_file, started, 2 if failed else 0)
            record = run_record.read(record_file)
    except (StudyError, run_record.RecordError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    found, failed = results(names, rows, failed)
    revision = record["commit"][:7] + (" with local changes" if record["changes"] else "")
    title = (f"Generated by studies/crossings/run.py from `signoff sim {CONFIG}` on the own extracted netlist, "
             f"commit {revision}, {record['ended'].date().isoformat()}.")
    text = tables(found, listed, rows, failed, title)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(text)
    if failed:
        print(f"crossings: {len(failed)} runs failed or cannot be read", file=sys.stderr)
        return 2
    return 1 if any(not verdict.holds for result in found.values() for verdict in result["rows"].values()) else 0


if __name__ == "__main__":
    sys.exit(main())
