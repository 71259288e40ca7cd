"""The reduced netlist's bench figures held to those of the unreduced netlist of the same extraction."""

import math
import re
from pathlib import Path

# How far each figure of the reduced netlist may lie from the unreduced netlist's, either way, at tt.
BOUNDS = {"conv": {"gain_db": 0.05}, "lo": {"offset_mv": 0.2}}


class ReductionError(Exception):
    """A run folder or log whose figures cannot be read."""


def runs(folder, bench):
    """The log of each run of a bench in a folder written by signoff sim, by run: {"tt_sample_1": text}."""
    found = {}
    for run in sorted((Path(folder) / "spec" / bench).glob("*")):
        if not run.is_dir():
            continue
        log = run / "run.log"
        if not log.is_file():
            raise ReductionError(f"{run} holds no run.log")
        found[run.name] = log.read_text(errors="replace")
    if not found:
        raise ReductionError(f"{folder} holds no run of the bench {bench}")
    return found


def read_figures(text, names):
    """The text of each named figure that a log prints as `name = value`; one printed twice cannot be read."""
    figures = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
        if len(values) > 1:
            raise ReductionError(f"{name} is printed {len(values)} times")
        if values:
            figures[name] = values[0]
    return figures


def misses(reduced, unreduced, bounds):
    """What keeps the reduced netlist's figures from the unreduced netlist's within bounds; empty where they hold.
    A figure missing from either set, or not a finite number, is a miss."""
    found = []
    for name, bound in sorted(bounds.items()):
        if not (isinstance(bound, (int, float)) and math.isfinite(bound) and bound > 0):
            raise ReductionError(f"the bound of {name}, {bound!r}, is not a positive number")
        values = []
        for netlist, figures in (("reduced", reduced), ("unreduced", unreduced)):
            value = _number(figures.get(name))
            if value is None:
                found.append(f"{name} of the {netlist} netlist is missing or not a number: {figures.get(name)!r}")
            values.append(value)
        if None in values:
            continue
        difference = values[0] - values[1]
        if abs(difference) > bound:
            found.append(f"{name} {difference:+.4g} from the unreduced netlist, past {bound}")
    return found


def _number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None
