"""The test cells, the demo groups and the mixer through the antenna rules of the kit's KLayout DRC deck, which
signoff's DRC leaves out."""

import argparse
import os
import re
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from . import lvs
from .deck import MINUTES, CheckError, deck_runner, run_runner, top_cell

DECK = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc"
RUNNER = "run_drc.py"
CONFIG = "signoff/primitives.toml"

# every rule of rule_decks/antenna.drc, each a category of its report whether it finds anything or not
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (("Ant.a", "Ant.c") + tuple(f"Ant.{rule}_{metal}" for metal in METALS for rule in "be")
         + tuple(f"Ant.{rule}_{via}" for via in VIAS for rule in "df") + ("Ant.g", "Ant.h", "Ant.i"))

# The runner exits 1 when its report holds a violation, and also when KLayout fails.
CLEAN, VIOLATED = 0, 1

POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:e-?\d+)?),(-?\d+(?:\.\d*)?(?:e-?\d+)?)")


@dataclass(frozen=True)
class Result:
    cell: str
    seconds: float
    violations: dict = field(default_factory=dict)
    places: dict = field(default_factory=dict)

    @property
    def count(self):
        return sum(self.violations.values())

    def detail(self):
        return "; ".join(f"{rule} {count}" + (f" at {self.places[rule]}" if rule in self.places else "")
                         for rule, count in self.violations.items())


def check_cell(name, layout, deck, folder, minutes=MINUTES):
    """Runs the antenna rules on one layout; violations are a Result, a deck or report it cannot use a CheckError."""
    runner = deck_runner(deck, RUNNER, "DRC deck")
    layout, folder = Path(layout), Path(folder)
    if not layout.is_file():
        raise CheckError(f"{name}: {layout} does not exist (run make layouts)")
    top = top_cell(layout)
    if top != name:
        raise CheckError(f"{name}: the top cell of {layout} is {top}")

    start = time.monotonic()
    arguments = [f"--path={layout.resolve()}", f"--topcell={top}", f"--run_dir={folder.resolve()}", "--antenna_only",
                 "--density_thr=1"]
    code = run_runner(runner, arguments, folder, layout, "DRC deck", minutes)
    seconds = time.monotonic() - start
    output = folder / "deck.out"
    if code not in (CLEAN, VIOLATED):
        raise CheckError(f"{name}: the kit's DRC deck failed ({code}); see {output}")

    # The runner names its report after the layout file without its last suffix, the top cell and the rule deck.
    report = folder / f"{layout.stem}_{top}_antenna.lyrdb"
    if not report.is_file():
        raise CheckError(f"{name}: the kit's DRC deck ({code}) wrote no report {report}; see {output}")
    violations, places = read_report(name, report, top)
    total = sum(violations.values())
    if code == VIOLATED and not total:
        raise CheckError(f"{name}: the kit's DRC deck failed ({code}) and its report holds no violation; see {output}")
    if code == CLEAN and total:
        raise CheckError(f"{name}: the kit's DRC deck passed a report of {total} violations, {report}")
    return Result(name, seconds, violations, places)


def read_report(name, report, top):
    """The violations of each rule in the deck's report (.lyrdb), and where the first of each lies."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"{name}: cannot read {report}: {error}") from None
    if root.tag != "report-database":
        raise CheckError(f"{name}: {report} is not a KLayout report database")
    generator = root.findtext("generator") or ""
    if "antenna.drc" not in generator:
        raise CheckError(f"{name}: {report} is not the antenna deck's ({generator or 'no generator'})")
    if root.findtext("top-cell") != top:
        raise CheckError(f"{name}: {report} is of the cell {root.findtext('top-cell')!r}, not {top}")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise CheckError(f"{name}: {report} has no categories or no items")

    names = [category.findtext("name") for category in categories.findall("category")]
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise CheckError(f"{name}: {report} lacks the rules {', '.join(missing)}, so the deck did not run them all")

    violations, places = {}, {}
    for item in items:
        rule = (item.findtext("category") or "").strip().strip("'")
        if item.tag != "item" or rule not in names:
            raise CheckError(f"{name}: {report} holds an item of no known rule ({item.tag}, {rule!r})")
        violations[rule] = violations.get(rule, 0) + 1
        if rule not in places:
            places[rule] = _place(item)
    return violations, {rule: place for rule, place in places.items() if place}


def _place(item):
    """The centre of the item's shape in µm, or nothing when its first value holds no points."""
    points = [(float(x), float(y)) for x, y in POINT.findall(item.findtext("values/value") or "")]
    if not points:
        return ""
    xs, ys = [x for x, _ in points], [y for _, y in points]
    return f"({(min(xs) + max(xs)) / 2:.3f}, {(min(ys) + max(ys)) / 2:.3f}) µm"


def load_cells(config, kit=tech.KIT):
    """The name and layout of every cell that the configuration lists, as make check-lvs finds them."""
    return [(cell.name, cell.layout) for cell in lvs.load_cells(config, lvs.NETLISTS, kit)]


def check(cells, deck, build, workers=None, minutes=MINUTES):
    """A Result or a CheckError for every (name, layout), in the order given; each cell runs in a folder of its own."""
    deck_runner(deck, RUNNER, "DRC deck")
    build = Path(build)

    def one(cell):
        name, layout = cell
        try:
            return check_cell(name, layout, deck, build / name, minutes)
        except CheckError as error:
            return error

    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max(1, min(workers, len(cells)))) as pool:
        return list(pool.map(one, cells))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--build", default="build/check-antenna")
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--workers", type=int, help="cells run at once; the cores that the process may use by default")
    parser.add_argument("--cell", nargs=2, action="append", default=[], metavar=("NAME", "LAYOUT"),
                        help="a cell beyond the configuration's")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        tech.new_layout(arguments.kit)
        cells = load_cells(arguments.config, arguments.kit)
        names = [name for name, _ in cells]
        for name, layout in arguments.cell:
            if name in names:
                raise CheckError(f"the cell {name} is given twice")
            names.append(name)
            cells.append((name, Path(layout)))
        outcomes = check(cells, arguments.deck, arguments.build, arguments.workers)
    except (CheckError, ValueError) as error:
        print(f"check-antenna: cannot run: {error}", file=sys.stderr)
        return 2

    header = ("cell", "violations", "time")
    rows = []
    for (name, _), outcome in zip(cells, outcomes):
        if isinstance(outcome, CheckError):
            rows.append((name, "-", "-", f"cannot run: {outcome}"))
        else:
            rows.append((name, str(outcome.count), f"{outcome.seconds:.1f} s",
                         f"VIOLATED: {outcome.detail()}" if outcome.count else "clean"))
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(3)]
    for row in [header + ("result",)] + rows:
        print("  ".join([text.ljust(width) for text, width in zip(row, widths)] + [row[3]]))

    errors = sum(isinstance(outcome, CheckError) for outcome in outcomes)
    violated = [outcome for outcome in outcomes if isinstance(outcome, Result) and outcome.count]
    total = sum(outcome.count for outcome in violated)
    verdict = "PASS" if not errors and not violated else "FAIL"
    print(f"check-antenna: {verdict}: {len(cells)} cells, {total} violations in {len(violated)} cells, "
          f"{errors} cells could not run, {time.monotonic() - start:.0f} s")
    return 2 if errors else 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main())
