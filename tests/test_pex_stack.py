import os
import re
from pathlib import Path

import pytest

from himpl.pex import stack

VARIANTS = {"nominal": "(),(lvs)", "high": "(hrhc),(hrlc)", "low": "(lrhc),(lrlc)"}


def kit_values():
    """Sheet (ohm a square) and cut (ohm) values of each variant block of the kit's Magic extraction technology."""
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
    if not path.is_file():
        pytest.fail(f"the kit's extraction technology {path} does not exist")
    values, block = {}, None
    for line in path.read_text().splitlines():
        found = re.match(r"\s*variants\s+(\S+)", line)
        if found:
            block = next((style for style, variants in VARIANTS.items() if variants == found.group(1)), None)
            continue
        found = re.match(r"\s*(resist \(allm\d\)/(metal\d)|contact (via\d|alldiffcont))\s+(\S+)\s*$", line)
        if block and found:
            name = found.group(2) or found.group(3)
            values[block, name] = float(found.group(4)) / 1000
        if line.strip().startswith("end"):
            break
    return values


def test_every_sheet_and_cut_value_is_the_kits():
    values = kit_values()
    layers = [*((conductor.layer.name, conductor.sheet) for conductor in stack.CONDUCTORS),
              *((cut.layer.name, cut.resistance) for cut in stack.CUTS)]
    for name, by_style in layers:
        for style in stack.STYLES:
            key = (style, stack.MAGIC_NAMES[name])
            assert key in values, f"the kit gives no {style} value of {name}"
            assert by_style[style] == pytest.approx(values[key], rel=1e-12), f"{name} at {style}"
