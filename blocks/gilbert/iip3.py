"""The iip3 bench's intercept: equation 1.14 of the reference thesis on the levels that the deck prints.

signoff runs this file after each run of blocks/gilbert/benches/iip3.sp (the bench's post); it reads the deck's log,
$SIGNOFF_DIR/run.log, and prints iip3_dbm.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

LEVELS = ("tone_dbm", "fundamental_dbm", "im3_dbm")


class LevelError(Exception):
    """A log whose levels cannot be read, or levels that give no intercept."""


@dataclass(frozen=True)
class Levels:
    tone_dbm: float
    fundamental_dbm: float
    im3_dbm: float


def intercept_dbm(levels):
    """IIP3 = P_I(f1) + (P_O(f1) - P_O(2 f1 - f2)) / 2: the input power of each tone plus half the output
    fundamental's height over the IM3 product."""
    return levels.tone_dbm + (levels.fundamental_dbm - levels.im3_dbm) / 2


def extrapolated_dbm(first, second):
    """The input power where the straight lines through the fundamental and the IM3 product at two tone powers
    meet, each line at the slope that the two points give."""
    low, high = sorted((first, second), key=lambda levels: levels.tone_dbm)
    rise = high.tone_dbm - low.tone_dbm
    if rise == 0:
        raise LevelError(f"both points are at {low.tone_dbm:g} dBm")
    fundamental_slope = (high.fundamental_dbm - low.fundamental_dbm) / rise
    im3_slope = (high.im3_dbm - low.im3_dbm) / rise
    if im3_slope <= fundamental_slope:
        raise LevelError(f"the IM3 product rises {im3_slope:.2f} dB a dB, no faster than the fundamental's "
                         f"{fundamental_slope:.2f}, so the lines do not meet above the tones")
    return low.tone_dbm + (low.fundamental_dbm - low.im3_dbm) / (im3_slope - fundamental_slope)


def read_levels(text):
    """The tone power and the fundamental and IM3 levels of one run's log, each printed once as a finite number."""
    found = {}
    for name in LEVELS:
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) != 1:
            raise LevelError(f"{name} is printed {len(lines)} times, not once")
        try:
            value = float(lines[0])
        except ValueError:
            raise LevelError(f"{name} = {lines[0]} is not a number") from None
        if not math.isfinite(value):
            raise LevelError(f"{name} = {lines[0]} is not finite")
        found[name] = value
    return Levels(**found)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("iip3: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        levels = read_levels(log.read_text(errors="replace"))
    except (OSError, LevelError) as error:
        print(f"iip3: cannot read {log}: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {intercept_dbm(levels):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
