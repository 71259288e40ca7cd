"""The kit's KLayout decks, each run by its own runner on one layout in a folder of its own."""

import os
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

DECK = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs"
MINUTES = 5


class CheckError(Exception):
    """The check could not run: a missing tool, deck or file, or output it cannot read."""


@dataclass(frozen=True)
class Run:
    folder: Path
    top: str
    log: Path
    report: Path
    netlist: Path


def deck_runner(deck, script="run_lvs.py", what="LVS deck"):
    runner = Path(os.path.expandvars(str(deck))) / script
    if not runner.is_file():
        raise CheckError(f"the kit's {what} has no {runner}")
    return runner


def run_deck(gds, deck, folder, *options):
    """Runs the deck on the top cell of gds in an emptied folder; a deck that does not finish is a CheckError."""
    gds, folder = Path(gds), Path(folder)
    runner = deck_runner(deck)
    kit_python("LVS deck")
    if not gds.is_file():
        raise CheckError(f"{gds} does not exist")
    top = top_cell(gds)
    arguments = [f"--layout={gds.resolve()}", f"--topcell={top}", f"--run_dir={folder.resolve()}", *options]
    code = run_runner(runner, arguments, folder, gds, "LVS deck")
    if code:
        raise CheckError(f"the kit's LVS deck failed on {gds} ({code}); see {folder / 'deck.out'}")

    # The runner names its outputs after the layout file, up to the file name's first dot.
    stem = gds.name.split(".")[0]
    return Run(folder, top, folder / f"{stem}.log", folder / f"{stem}.lvsdb", folder / f"{stem}_extracted.cir")


def kit_python(what):
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not python:
        raise CheckError(f"no Python to run the kit's {what} (set PYTHON_EXE)")
    return python


def run_runner(runner, arguments, folder, gds, what, minutes=MINUTES):
    """Runs one of the kit's runners in an emptied folder, keeps its output in deck.out and returns its exit code."""
    python = kit_python(what)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # The runner starts KLayout as a process of its own, so a time-out ends the runner's whole process group.
    process = subprocess.Popen([python, str(runner), *arguments], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        _end(process)
        raise CheckError(f"the kit's {what} took more than {minutes} minutes on {gds}; see {folder}") from None
    except BaseException:
        _end(process)
        raise
    (folder / "deck.out").write_text(output)
    return process.returncode


def _end(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.communicate()


def top_cell(gds):
    layout, top = read_layout(gds)
    return top.name


def read_layout(gds):
    """The layout in gds and its one top cell."""
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} is not a readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds} has {len(tops)} top cells, not one")
    return layout, tops[0]
