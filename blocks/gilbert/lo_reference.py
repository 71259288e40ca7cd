"""The lo bench against its reference: the same deck with 2.5 ns of settling at a 1 ps step."""

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "blocks/gilbert/benches/lo.sp"
SOURCES = ROOT / "blocks/gilbert/benches/sources.inc"
RUN_TIMEOUT_S = 600
FIGURE = re.compile(r"^(offset_mv|iso_db) = (\S+)$")

# How far the bench may read from the reference (design plan section 1.1, finding R29). A short or coarse run reads
# isolation high, on the passing side, so the bound above is the tighter one.
ISOLATION_ABOVE_DB = 0.1
ISOLATION_BELOW_DB = 0.3
OFFSET_MV = 0.2


class ReferenceError(Exception):
    """A deck that cannot be built, a run that fails, or a log that cannot be read."""


@dataclass(frozen=True)
class Transient:
    method: str
    step_ps: float
    settle_ns: float
    window_ns: float


REFERENCE = Transient("gear", 1, 2.5, 0.5)


@dataclass(frozen=True)
class Result:
    offset_mv: float | None
    iso_db: float | None
    seconds: float


def bench_body(text, sources=None):
    """A bench without its title line, with the shared sources (by default today's) in place of their include."""
    body = text.split("\n", 1)[1]
    include = re.compile(r"(?m)^\.include \$ROOT/blocks/gilbert/benches/sources\.inc$")
    if not include.search(body):
        raise ReferenceError("the lo bench does not include sources.inc")
    return include.sub(lambda _: SOURCES.read_text() if sources is None else sources, body)


def with_transient(body, transient):
    """The bench body with its settling, window, step and integration method replaced."""
    settings = {"lo_settle": f"{transient.settle_ns}e-9", "lo_window": f"{transient.window_ns}e-9",
                "lo_step": f"{transient.step_ps}e-12"}
    for name, value in settings.items():
        body, count = re.subn(rf"(?m)^let {name} = \S+$", f"let {name} = {value}", body)
        if count != 1:
            raise ReferenceError(f"the lo bench sets {name} {count} times, not once")
    body, count = re.subn(r"(?m)^\.option method=\w+$", f".option method={transient.method}", body)
    if count != 1:
        raise ReferenceError(f"the lo bench names its integration method {count} times, not once")
    return body


def read_figures(text):
    """Offset and isolation from a run's log, both or neither; one alone, twice or garbled cannot be read."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match[1] in figures:
            raise ReferenceError(f"{match[1]} is printed twice")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise ReferenceError(f"cannot read {line.strip()!r}") from None
    if len(figures) == 1:
        raise ReferenceError(f"only {next(iter(figures))} is printed")
    return figures.get("offset_mv"), figures.get("iso_db")


def sample_deck(deck, seed, body):
    """A deck written by signoff for one sample, with another seed and another bench body after its cells."""
    text = Path(deck).read_text()
    preamble, found, _ = text.partition(".include cells.spice\n")
    if not found:
        raise ReferenceError(f"{deck} includes no cells.spice")
    preamble, count = re.subn(r"(?m)^\.option seed=\d+[ \t]*$", f".option seed={seed}", preamble)
    if count != 1:
        raise ReferenceError(f"{deck} sets no seed")
    return preamble + found + body


def simulate(deck, seed, body, folder, repeats=1):
    """One run of the body on the deck's models, seed and cells, in a folder of its own; the least of its wall times."""
    deck = Path(deck)
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(sample_deck(deck, seed, body))
    shutil.copy2(deck.parent / "cells.spice", folder / "cells.spice")
    spiceinit = deck.parents[3] / "spice/.spiceinit"
    if not spiceinit.is_file():
        raise ReferenceError(f"signoff wrote no {spiceinit}")
    shutil.copy2(spiceinit, folder / ".spiceinit")

    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        with open(folder / "run.log", "w") as out:
            try:
                done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                      env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=RUN_TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise ReferenceError(f"{folder} ran past {RUN_TIMEOUT_S} s") from None
        times.append(time.perf_counter() - start)
        if done.returncode != 0:
            raise ReferenceError(f"{folder} ended with code {done.returncode}")
    offset, isolation = read_figures((folder / "run.log").read_text(errors="replace"))
    return Result(offset, isolation, min(times))


def misses(result, reference, offset_only=False):
    """What keeps a bench's figures from holding to the reference's; empty where they hold."""
    if reference.offset_mv is None:
        raise ReferenceError("the reference printed no figures")
    if result.offset_mv is None:
        return ["no figures printed"]
    found = []
    if abs(result.offset_mv - reference.offset_mv) > OFFSET_MV:
        found.append(f"offset {result.offset_mv - reference.offset_mv:+.3f} mV from the reference")
    above = result.iso_db - reference.iso_db
    if not offset_only and not -ISOLATION_BELOW_DB <= above <= ISOLATION_ABOVE_DB:
        found.append(f"isolation {above:+.3f} dB from the reference")
    return found
