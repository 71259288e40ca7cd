"""The pins of an xschem symbol, to hold against the schematic's ports."""

import re
from pathlib import Path

from himpl.views.lef import DIRECTIONS, LefError, Port

SYMBOL_DIRECTIONS = {"in": "I", "out": "O", "inout": "B"}


def symbol_pins(path):
    """The pins of the symbol at path, in the order they are drawn, with their LEF directions."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path} does not exist")
    found = []
    for line in path.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        match = re.search(r"\{(.*)\}\s*$", line)
        attributes = dict(re.findall(r"(\w+)=(\S+)", match[1])) if match else {}
        if "name" not in attributes or attributes.get("dir") not in SYMBOL_DIRECTIONS:
            raise LefError(f"{path}: garbled pin {line!r}")
        found.append(Port(attributes["name"], DIRECTIONS[SYMBOL_DIRECTIONS[attributes["dir"]]]))
    if not found:
        raise LefError(f"{path} has no pins")
    return found
