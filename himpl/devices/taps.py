import math

from .. import tech
from . import Device, DeviceError, add_box, cell_name, require_length


def ptap(layout, w, l, name=None):
    """A substrate contact strip of Activ w × l µm from the origin, in pSD, with a Cont array under Metal1."""
    rule = tech.RULES
    _require_strip(w, l)
    cell = layout.create_cell(name or cell_name("ptap", w=w, l=l))

    metal = _strip(cell, w, l)
    add_box(cell, tech.PSD, -rule["pSD.c1"], -rule["pSD.c1"], w + rule["pSD.c1"], l + rule["pSD.c1"])
    return Device(cell, "ptap1", {"w": w, "l": l}, {"TIE": (tech.METAL1, metal)})


def ntap(layout, w, l, name=None):
    """An NWell contact strip of Activ w × l µm from the origin, with a Cont array under Metal1.

    The strip is N+ because nSD is the derived layer NOT (pSD OR nSD:block); the kit's LVS deck
    drops every MOS gate under a drawn nSD, so none is drawn.
    """
    rule = tech.RULES
    _require_strip(w, l)
    if w * l < rule["Act.d"] - 1e-9:
        raise DeviceError(f"w × l = {w * l:g} µm² is outside its range: at least {rule['Act.d']} µm² (Act.d)")
    cell = layout.create_cell(name or cell_name("ntap", w=w, l=l))

    metal = _strip(cell, w, l)
    add_box(cell, tech.NWELL, -rule["NW.e"], -rule["NW.e"], w + rule["NW.e"], l + rule["NW.e"])
    return Device(cell, "ntap1", {"w": w, "l": l}, {"TIE": (tech.METAL1, metal)})


def contact_centres(length):
    """Cont centres along one side, at Cnt.b spacing, centred on the grid."""
    rule = tech.RULES
    pitch = rule["Cnt.a"] + rule["Cnt.b"]
    room = length - 2 * rule["Cnt.c"] - rule["Cnt.a"]
    count = int(math.floor(room / pitch + 1e-9)) + 1
    spare = room - (count - 1) * pitch
    start = rule["Cnt.c"] + rule["Cnt.a"] / 2 + math.floor(spare / 2 / tech.GRID + 1e-9) * tech.GRID
    return [round(start + index * pitch, 6) for index in range(count)]


def _require_strip(w, l):
    rule = tech.RULES
    smallest = round(rule["Cnt.a"] + 2 * rule["Cnt.c"], 6)
    require_length("w", w, smallest)
    require_length("l", l, smallest)


def _strip(cell, w, l):
    rule = tech.RULES
    add_box(cell, tech.ACTIV, 0, 0, w, l)
    xs, ys = contact_centres(w), contact_centres(l)
    half = rule["Cnt.a"] / 2
    for x in xs:
        for y in ys:
            add_box(cell, tech.CONT, x - half, y - half, x + half, y + half)

    # Metal1 meets the Cont edges across the strip and keeps M1.c1 along it.
    endcap = rule["M1.c1"]
    metal = add_box(cell, tech.METAL1, xs[0] - half, ys[0] - half - endcap, xs[-1] + half, ys[-1] + half + endcap)
    add_box(cell, tech.METAL1.pin, metal.left, metal.bottom, metal.right, metal.top)
    return metal
