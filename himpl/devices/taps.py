import math

from .. import tech
from . import Device, add_box, cell_name, require_length


def ptap(layout, w, l, name=None):
    """A substrate contact strip of Activ w × l µm from the origin, in pSD, with a Cont array under Metal1."""
    rule = tech.RULES
    smallest = round(rule["Cnt.a"] + 2 * rule["Cnt.c"], 6)
    require_length("w", w, smallest)
    require_length("l", l, smallest)
    cell = layout.create_cell(name or cell_name("ptap", w=w, l=l))

    add_box(cell, tech.ACTIV, 0, 0, w, l)
    add_box(cell, tech.PSD, -rule["pSD.c1"], -rule["pSD.c1"], w + rule["pSD.c1"], l + rule["pSD.c1"])
    xs, ys = _centred(w), _centred(l)
    half = rule["Cnt.a"] / 2
    for x in xs:
        for y in ys:
            add_box(cell, tech.CONT, x - half, y - half, x + half, y + half)
    # Metal1 meets the Cont edges across the strip and keeps M1.c1 along it.
    endcap = rule["M1.c1"]
    metal = add_box(cell, tech.METAL1, xs[0] - half, ys[0] - half - endcap, xs[-1] + half, ys[-1] + half + endcap)
    add_box(cell, tech.METAL1.pin, metal.left, metal.bottom, metal.right, metal.top)
    return Device(cell, "ptap1", {"w": w, "l": l}, {"TIE": (tech.METAL1, metal)})


def _centred(length):
    """Cont centres along one side, at Cnt.b spacing, centred on the grid."""
    rule = tech.RULES
    pitch = rule["Cnt.a"] + rule["Cnt.b"]
    room = length - 2 * rule["Cnt.c"] - rule["Cnt.a"]
    count = int(math.floor(room / pitch + 1e-9)) + 1
    spare = room - (count - 1) * pitch
    start = rule["Cnt.c"] + rule["Cnt.a"] / 2 + math.floor(spare / 2 / tech.GRID + 1e-9) * tech.GRID
    return [round(start + index * pitch, 6) for index in range(count)]
