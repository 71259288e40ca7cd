"""Runs the lo bench on the mixer's own extracted netlist, or its schematic, with more mismatch samples and tabulates
offset and isolation."""

import argparse
import datetime
import re
import statistics
import subprocess
import sys
from pathlib import Path

import run_record

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/gilbert.toml"
FIGURE = re.compile(r"^(offset_mv|iso_db) = (\S+)$")


class MonteCarloError(Exception):
    """The run failed, or a sample's figures cannot be read."""


def read_samples(folder):
    """{corner: [(offset_mv or None, iso_db or None)]} from every sample folder of one signoff run of the lo bench."""
    return {corner: [entry[1:] for entry in entries] for corner, entries in read_numbered(folder).items()}


def read_numbered(folder):
    """{corner: [(sample number, offset_mv or None, iso_db or None)]}, in the order of the sample numbers."""
    found = {}
    folders = sorted(Path(folder).glob("*_sample_*"))
    if not folders:
        raise MonteCarloError(f"{folder} holds no sample folders")
    for sample in folders:
        corner, _, number = sample.name.rpartition("_sample_")
        log = sample / "run.log"
        if not number.isdigit() or not log.is_file():
            raise MonteCarloError(f"{sample} has no run.log")
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    raise MonteCarloError(f"{log}: cannot read {line.strip()!r}") from None
        found.setdefault(corner, []).append((int(number), figures.get("offset_mv"), figures.get("iso_db")))
    return {corner: sorted(entries) for corner, entries in found.items()}


def summary(samples):
    """Per corner: count, unsteered count, offset mean and sigma, mean ± 3 sigma, isolation worst and median."""
    rows = {}
    for corner, entries in samples.items():
        offsets = [offset for offset, _ in entries if offset is not None]
        isolations = [isolation for _, isolation in entries if isolation is not None]
        if len(offsets) < 2 or not isolations:
            raise MonteCarloError(f"{corner}: fewer than two samples printed their figures")
        mean, sigma = statistics.fmean(offsets), statistics.stdev(offsets)
        rows[corner] = {"samples": len(entries), "unsteered": len(entries) - min(len(offsets), len(isolations)),
                        "offset_mean": mean, "offset_sigma": sigma, "offset_low": mean - 3 * sigma,
                        "offset_high": mean + 3 * sigma, "iso_worst": min(isolations),
                        "iso_median": statistics.median(isolations)}
    return rows


def table(rows, title):
    head = ["corner", "samples", "unsteered", "offset mean (mV)", "offset σ (mV)", "mean ± 3σ (mV)",
            "isolation worst (dB)", "isolation median (dB)"]
    body = [[corner, str(row["samples"]), str(row["unsteered"]), f"{row['offset_mean']:+.2f}", f"{row['offset_sigma']:.2f}",
             f"{row['offset_low']:+.1f} to {row['offset_high']:+.1f}", f"{row['iso_worst']:.1f}", f"{row['iso_median']:.1f}"]
            for corner, row in rows.items()]
    widths = [max(len(line[column]) for line in [head] + body) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def write_samples(path, numbered):
    """Each sample's figures, one line a sample; a figure that the run did not print is left empty."""
    lines = ["corner,sample,offset_mv,iso_db"]
    for corner, entries in numbered.items():
        lines += [",".join([corner, str(number), *("" if value is None else repr(value) for value in (offset, isolation))])
                  for number, offset, isolation in entries]
    Path(path).write_text("\n".join(lines) + "\n")


def commit():
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (run.stdout.strip() or "unknown") + (" with local changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--corner", action="append", help="one corner; repeat for more (default: every corner)")
    parser.add_argument("--out", default="build/mc/lo.rst")
    parser.add_argument("--read", help="tabulate an earlier run's sample folders instead of running")
    parser.add_argument("--schematic", action="store_true", help="the schematic in place of the own extracted netlist")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("--samples takes 2 or more")

    folder = Path(arguments.read) if arguments.read else ROOT / "build/signoff/gilbert.sim.lo/spec/lo"
    command = ["signoff", "sim", CONFIG, "lo", *(["--schematic"] if arguments.schematic else []), "--samples", str(arguments.samples)]
    for corner in arguments.corner or []:
        command += ["--corner", corner]
    revision = commit()
    out = ROOT / arguments.out
    samples_file, record_file = out.with_suffix(".csv"), out.with_name(out.stem + "_run.json")
    record = None
    try:
        if arguments.read:
            record_file.unlink(missing_ok=True)
        else:
            netlist = "schematic" if arguments.schematic else "own extracted netlist"
            record = run_record.start(record_file, command, netlist=netlist, samples=arguments.samples,
                                      corners=arguments.corner or "every corner of the configuration")
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            sys.stdout.write(run.stdout)
            if "SIGNOFF ERROR" in run.stdout or run.returncode not in (0, 1):
                raise MonteCarloError(f"{' '.join(command)} ended with code {run.returncode}: {run.stderr.strip()[-400:]}")
        numbered = read_numbered(folder)
        rows = summary({corner: [entry[1:] for entry in entries] for corner, entries in numbered.items()})
    except (MonteCarloError, run_record.RecordError) as error:
        print(f"mc: {error}", file=sys.stderr)
        if record:
            run_record.end(record_file, record, 2)
        return 2
    source = f"samples read from {folder}" if arguments.read else f"`{' '.join(command)}`"
    netlist = "the schematic" if arguments.schematic else "the own extracted netlist"
    title = f"lo bench on {netlist}, {source}, commit {revision}, {datetime.date.today().isoformat()}"
    text = table(rows, title)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    write_samples(samples_file, numbered)
    if record:
        run_record.end(record_file, record, 0)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
