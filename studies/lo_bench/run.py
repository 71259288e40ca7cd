import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT / "blocks/gilbert"))

from lo_reference import BENCH, REFERENCE, ReferenceError, Transient, bench_body, misses, simulate, with_transient  # noqa: E402

BUILD = ROOT / "build" / "studies" / "lo_bench"
FAULT = ROOT / "tests/faults/long_load_resistor.patch"

# The bench before this study: gear, 1 ns settling, a 0.5 ns window, 1 ps print step, 2 ps largest step.
BEFORE = "7c09ef0"


@dataclass(frozen=True)
class Candidate:
    name: str
    transient: Transient


CANDIDATES = [
    Candidate("trap 3p 0.8+0.5", Transient("trap", 3, 0.8, 0.5)),
    Candidate("trap 3p 1.0+0.2", Transient("trap", 3, 1.0, 0.2)),
    Candidate("trap 4p 1.0+0.2", Transient("trap", 4, 1.0, 0.2)),
    Candidate("trap 4p 1.0+0.1", Transient("trap", 4, 1.0, 0.1)),
    Candidate("trap 5p 1.0+0.2", Transient("trap", 5, 1.0, 0.2)),
    Candidate("gear 3p 1.0+0.2", Transient("gear", 3, 1.0, 0.2)),
]


@dataclass(frozen=True)
class Case:
    name: str
    netlist: str
    corner: str
    seed: int
    offset_only: bool = False


def fail(message):
    sys.exit(f"lo_bench: {message}")


def run(command, cwd, log):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, timeout=3600)
    if done.returncode not in (0, 1):
        fail(f"{' '.join(map(str, command))} ended with code {done.returncode}, see {log}")


def faulted_copy(parasitics):
    """A copy of the project with long_load_resistor's patch applied and its layout built, judged on Magic's netlist."""
    copy = BUILD / f"long_load_resistor_{parasitics}"
    if (copy / "build/gds/gilbert.gds").is_file():
        return copy
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (copy / "build/gilbert").mkdir(parents=True)
    shutil.copy2(ROOT / "build/gilbert/gilbert.spice", copy / "build/gilbert/gilbert.spice")
    run(["patch", "-p1", "--forward", "-i", str(FAULT)], copy, copy / "patch.log")
    config = copy / "signoff/gilbert.toml"
    text, count = re.subn(r'(?m)^parasitics = "r?c"$', f'parasitics = "{parasitics}"', config.read_text())
    if count != 1:
        fail(f"{config} names its parasitics {count} times, not once")
    config.write_text(text)
    run([sys.executable, "blocks/gilbert/layout.py"], copy, copy / "layout.log")
    return copy


def base_deck(case):
    """A deck of the lo bench that signoff wrote for this netlist and corner: its models, seed, temperature and cells."""
    folder = BUILD / "decks" / f"{case.netlist}_{case.corner}"
    deck = folder / "spec/lo" / f"{case.corner}_sample_1/run.sp"
    if deck.is_file():
        return deck
    project = ROOT
    options = []
    if case.netlist == "schematic":
        options = ["--schematic"]
    elif case.netlist.startswith("magic_"):
        project = faulted_copy(case.netlist.removeprefix("magic_"))
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    run(["signoff", "sim", "signoff/gilbert.toml", "lo", *options, "--corner", case.corner, "--samples", "2", "--out", str(folder)],
        project, BUILD / "decks" / f"{case.netlist}_{case.corner}.log")
    if not deck.is_file():
        fail(f"signoff wrote no {deck}")
    return deck


def candidate_body(transient):
    return with_transient(bench_body(BENCH.read_text()), transient)


def before_body():
    def shown(path):
        return subprocess.run(["git", "show", f"{BEFORE}:{path}"], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    return bench_body(shown("blocks/gilbert/benches/lo.sp"), shown("blocks/gilbert/benches/sources.inc"))


def with_waveform(body):
    """The body with the differential IF written out after the transient, for the ringing column."""
    text, count = re.subn(r"(?m)^(\s*)let if_diff = v\(ifp\) - v\(ifn\)$", r"\g<0>\n\1wrdata if_diff.txt if_diff", body)
    if count != 1:
        fail(f"the lo bench defines if_diff {count} times, not once")
    return text


def waveform(folder):
    rows = [line.split() for line in (folder / "if_diff.txt").read_text().splitlines() if line.strip()]
    return [(float(row[0]), float(row[1])) for row in rows]


def largest_difference(candidate, reference, start, stop):
    """The largest difference in µV between two waveforms over [start, stop], the reference interpolated."""
    largest = 0.0
    index = 0
    for time_point, value in candidate:
        if not start <= time_point <= stop:
            continue
        while reference[index + 1][0] < time_point:
            index += 1
        (t0, v0), (t1, v1) = reference[index], reference[index + 1]
        between = v0 + (v1 - v0) * (time_point - t0) / (t1 - t0)
        largest = max(largest, abs(value - between))
    return largest * 1e6


def study(case):
    deck = base_deck(case)
    folder = BUILD / "runs" / f"{case.netlist}_{case.corner}"
    reference = simulate(deck, case.seed, with_waveform(candidate_body(REFERENCE)), folder / "reference")
    before = simulate(deck, case.seed, with_waveform(before_body()), folder / "before", repeats=2)
    if reference.offset_mv is None or before.offset_mv is None:
        fail(f"{case.name}: the reference or the bench of {BEFORE} printed no figures")
    reference_wave = waveform(folder / "reference")
    rows = [(Candidate("reference", REFERENCE), reference, 0.0, [])]
    benches = [(Candidate(f"bench of {BEFORE}", Transient("gear", 2, 1.0, 0.5)), "before", before)]
    for number, candidate in enumerate(CANDIDATES):
        name = f"candidate_{number}"
        result = simulate(deck, case.seed, with_waveform(candidate_body(candidate.transient)), folder / name, repeats=2)
        benches.append((candidate, name, result))
    for candidate, name, result in benches:
        difference = None
        if result.offset_mv is not None:
            start = candidate.transient.settle_ns * 1e-9
            difference = largest_difference(waveform(folder / name), reference_wave, start,
                                            start + candidate.transient.window_ns * 1e-9)
        rows.append((candidate, result, difference, misses(result, reference, case.offset_only)))
    return reference, before, rows


def table(case, reference, before, rows):
    lines = [f"{case.name}, {case.corner}, sample {case.seed}", ""]
    head = ["bench", "offset (mV)", "Δ (mV)", "isolation (dB)", "Δ (dB)", "largest Δv (µV)", "time (s)", f"of {BEFORE}", "holds"]
    body = []
    for candidate, result, difference, missed in rows:
        ratio = f"{result.seconds / before.seconds:.2f}"
        if result.offset_mv is None:
            body.append([candidate.name, "none", "", "", "", "", f"{result.seconds:.2f}", ratio, "no"])
            continue
        isolation = "" if case.offset_only else f"{result.iso_db:.2f}"
        above = "" if case.offset_only else f"{result.iso_db - reference.iso_db:+.2f}"
        body.append([candidate.name, f"{result.offset_mv:+.3f}", f"{result.offset_mv - reference.offset_mv:+.3f}", isolation, above,
                     f"{difference:.0f}", f"{result.seconds:.2f}", ratio, "no" if missed else "yes"])
    widths = [max(len(line[column]) for line in [head] + body) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    lines += [rule, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("case", nargs="+", help="NETLIST:CORNER:SEED, NETLIST one of schematic, own, magic_rc, magic_c")
    arguments = parser.parse_args(argv)
    cases = []
    for text in arguments.case:
        try:
            netlist, corner, seed = text.split(":")
            cases.append(Case(text, netlist, corner, int(seed), netlist.startswith("magic_")))
        except ValueError:
            parser.error(f"cannot read the case {text!r}")
    for case in cases:
        try:
            reference, before, rows = study(case)
        except ReferenceError as error:
            fail(f"{case.name}: {error}")
        text = table(case, reference, before, rows)
        (BUILD / f"{case.netlist}_{case.corner}_{case.seed}.rst").write_text(text)
        print(text, flush=True)


if __name__ == "__main__":
    main()
