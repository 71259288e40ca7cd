"""The kit's KLayout LVS deck, run by its own runner on one layout in a folder of its own."""

import os
import shutil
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


def deck_runner(deck):
    runner = Path(os.path.expandvars(str(deck))) / "run_lvs.py"
    if not runner.is_file():
        raise CheckError(f"the kit's LVS deck has no {runner}")
    return runner


def run_deck(gds, deck, folder, *options):
    """Runs the deck on the top cell of gds in an emptied folder; a deck that does not finish is a CheckError."""
    gds, folder = Path(gds), Path(folder)
    runner = deck_runner(deck)
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not python:
        raise CheckError("no Python to run the kit's LVS deck (set PYTHON_EXE)")
    if not gds.is_file():
        raise CheckError(f"{gds} does not exist")
    top = top_cell(gds)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = [python, str(runner), f"--layout={gds.resolve()}", f"--topcell={top}", f"--run_dir={folder.resolve()}", *options]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CheckError(f"the kit's LVS deck took more than {MINUTES} minutes on {gds}; see {folder}") from None
    (folder / "deck.out").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise CheckError(f"the kit's LVS deck failed on {gds} ({run.returncode}); see {folder / 'deck.out'}")

    # The runner names its outputs after the layout file, up to the file name's first dot.
    stem = gds.name.split(".")[0]
    return Run(folder, top, folder / f"{stem}.log", folder / f"{stem}.lvsdb", folder / f"{stem}_extracted.cir")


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
