import math

from .. import tech
from . import Device, DeviceError, add_box, cell_name, require_length


def cmim(layout, w, l, name=None):
    """A cap_cmim whose MIM is w × l µm, from the origin.

    PLUS is the top plate on TopMetal1, joined to the MIM through a Vmim
    array; MINUS is the bottom plate on Metal5, which reaches MIM.c beyond
    the MIM on every side. The kit's model states no size range, so the
    limits are those of the layout rules: w and l from MIM.a, w × l from
    MIM.f to MIM.g.
    """
    rule = tech.RULES
    require_length("w", w, rule["MIM.a"])
    require_length("l", l, rule["MIM.a"])
    area = round(w * l, 6)
    if not rule["MIM.f"] <= area <= rule["MIM.g"]:
        raise DeviceError(f"w × l = {area:g} µm² is outside its range: {rule['MIM.f']:g} to {rule['MIM.g']:g} µm²")
    cell = layout.create_cell(name or cell_name("cmim", w=w, l=l))

    # plates
    add_box(cell, tech.MIM, 0, 0, w, l)
    enclosure = rule["MIM.c"]
    bottom = add_box(cell, tech.METAL5, -enclosure, -enclosure, w + enclosure, l + enclosure)
    # TopMetal1 over the rim of Metal5 adds to the capacitance, so it covers the MIM alone where TM1.a allows.
    left, right = _plate(w)
    low, high = _plate(l)
    top = add_box(cell, tech.TOPMETAL1, left, low, right, high)
    for box, layer in ((top, tech.TOPMETAL1), (bottom, tech.METAL5)):
        add_box(cell, layer.pin, box.left, box.bottom, box.right, box.top)

    # Vmim array
    size = rule["TV1.a"]
    for x in _vias(w, left, right):
        for y in _vias(l, low, high):
            add_box(cell, tech.VMIM, x, y, x + size, y + size)

    return Device(cell, "cap_cmim", {"w": w, "l": l}, {"PLUS": (tech.TOPMETAL1, top), "MINUS": (tech.METAL5, bottom)})


def _plate(length):
    """TopMetal1 edges along one side of the MIM: on its edges, or centred at TM1.a."""
    overhang = max(0.0, math.ceil(round((tech.RULES["TM1.a"] - length) / 2 / tech.GRID, 6)) * tech.GRID)
    return round(-overhang, 6), round(length + overhang, 6)


def _vias(length, low, high):
    """Vmim left or bottom edges along one side, at TV1.b spacing, centred on the grid."""
    rule = tech.RULES
    start = max(rule["MIM.d"], low + rule["TV1.d"])
    end = min(length - rule["MIM.d"], high - rule["TV1.d"])
    pitch = rule["TV1.a"] + rule["TV1.b"]
    count = int(math.floor((end - start + rule["TV1.b"]) / pitch + 1e-9))
    spare = end - start - count * pitch + rule["TV1.b"]
    start += math.floor(round(spare / 2 / tech.GRID, 6)) * tech.GRID
    return [round(start + index * pitch, 6) for index in range(count)]
