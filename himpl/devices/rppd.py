from .. import tech
from . import Device, add_box, add_text, cell_name, require_length

MINIMUM_WIDTH = tech.RULES["Rppd.a"]
MINIMUM_LENGTH = tech.RULES["Rppd.e"]


def rppd(layout, w, l, name=None):
    """A straight rppd of body w × l µm, running up from the origin, with a contact head at each end.

    Terminal P is the Metal1 of the bottom head, M that of the top head.
    """
    require_length("w", w, MINIMUM_WIDTH)
    require_length("l", l, MINIMUM_LENGTH)
    rule = tech.RULES
    cell = layout.create_cell(name or cell_name("rppd", w=w, l=l))

    # heads: Cont at exactly Rppd.c from the SalBlock
    cont_inner = rule["Rppd.c"]
    cont_outer = cont_inner + rule["CntB.a"]
    poly_end = cont_outer + rule["Cnt.d"]
    implant_end = poly_end + rule["Rppd.b"]
    terminals = {}
    for name, sign, base in (("P", -1, 0.0), ("M", 1, l)):
        y0, y1 = sorted((base + sign * cont_inner, base + sign * cont_outer))
        add_box(cell, tech.CONT, rule["Cnt.d"], y0, w - rule["Cnt.d"], y1)
        enclosure = rule["Cnt.d"]
        metal = add_box(cell, tech.METAL1, rule["Cnt.d"] - rule["CntB.h1"], y0 - enclosure, w - rule["Cnt.d"] + rule["CntB.h1"], y1 + enclosure)
        add_box(cell, tech.METAL1.pin, metal.left, metal.bottom, metal.right, metal.top)
        terminals[name] = (tech.METAL1, metal)
        head = sorted((base, base + sign * (poly_end + rule["Rppd.b"])))
        add_box(cell, tech.EXTBLOCK, -rule["Rppd.d"], head[0], w + rule["Rppd.d"], head[1])

    # body
    add_box(cell, tech.GATPOLY, 0, -poly_end, w, l + poly_end)
    add_box(cell, tech.PSD, -rule["Rppd.b"], -implant_end, w + rule["Rppd.b"], l + implant_end)
    add_box(cell, tech.SALBLOCK, -rule["Sal.c"], 0, w + rule["Sal.c"], l)
    add_box(cell, tech.EXTBLOCK, -rule["Sal.c"], 0, w + rule["Sal.c"], l)
    add_box(cell, tech.POLYRES, 0, 0, w, l)
    add_box(cell, tech.HEATRES, 0, 0, w, l)
    add_text(cell, tech.HEATRES, "rppd", w / 2, l / 2)

    return Device(cell, "rppd", {"w": w, "l": l}, terminals)
