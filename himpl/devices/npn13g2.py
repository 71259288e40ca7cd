import klayout.db as kdb

from .. import tech
from . import Device, add_box, add_polygon, add_text, cell_name, layer_index, require_count

NX_RANGE = (1, 10)


def npn13g2(layout, nx=1, name=None):
    """An npn13G2 with nx emitters in a row, the first emitter centred on the origin.

    C and B are Metal1 bars above and below the emitters; E is a Metal2 bar
    across them. The NPN substrate tie (npnG2.a to npnG2.c) encloses TRANS.
    """
    require_count("nx", nx, *NX_RANGE)
    fact = tech.NPN13G2
    pitch = fact["emitter_pitch"]
    last = (nx - 1) * pitch
    cell = layout.create_cell(name or cell_name("npn13g2", nx=nx))

    # emitters
    half_width, half_length = fact["emitter_width"] / 2, tech.RULES["npn13G2.a"] / 2
    heat = fact["heat_margin"]
    for index in range(nx):
        x = index * pitch
        add_box(cell, tech.EMWIND, x - half_width, -half_length, x + half_width, half_length)
        add_box(cell, tech.HEATTRANS, x - half_width - heat, -half_length - heat, x + half_width + heat, half_length + heat)
        add_polygon(cell, tech.ACTIV_MASK, fact["collector_window"], dx=x)
        add_polygon(cell, tech.NSD_BLOCK, fact["base_region"], dx=x)
        add_box(cell, tech.ACTIV, *_shifted(fact["collector_activ"], x))
        add_box(cell, tech.CONT, *_shifted(fact["collector_cont"], x))
        add_box(cell, tech.CONT, *_shifted(fact["base_cont"], x))
        metal = fact["emitter_metal_half_width"]
        add_box(cell, tech.METAL1, x - metal, fact["emitter_metal_bottom"], x + metal, fact["emitter_metal_top"])
        via = tech.RULES["V1.a"]
        for column in fact["emitter_via_columns"]:
            for row in fact["emitter_via_rows"]:
                add_box(cell, tech.VIA1, x + column, row, x + column + via, row + via)
    add_text(cell, tech.HEATTRANS, "npn13G2", 0, 0)

    # terminals
    over = fact["collector_metal_overhang"]
    bottom, top = fact["collector_metal_single" if nx == 1 else "collector_metal_multiple"]
    collector = add_box(cell, tech.METAL1, -over, bottom, last + over, top)
    over = fact["base_metal_overhang"]
    base = add_box(cell, tech.METAL1, -over, fact["base_metal"][0], last + over, fact["base_metal"][1])
    over = fact["emitter_metal2_overhang"]
    emitter = add_box(cell, tech.METAL2, -over, fact["emitter_metal_bottom"], last + over, fact["emitter_metal_top"])
    for box, layer in ((collector, tech.METAL1), (base, tech.METAL1), (emitter, tech.METAL2)):
        add_box(cell, layer.pin, box.left, box.bottom, box.right, box.top)

    # The kit's DRC deck knows the device by these TEXT labels inside TRANS (layout rules, section 6.1).
    add_text(cell, tech.TEXT, "npn13G2", last / 2, fact["trans_top"] - 0.57)
    for terminal, box in (("C", collector), ("B", base), ("E", emitter)):
        add_text(cell, tech.TEXT, terminal, box.center().x, box.center().y)

    # transistor region and substrate tie
    margin = fact["trans_margin_x"]
    trans = kdb.DBox(-margin, fact["trans_bottom"], last + margin, fact["trans_top"])
    add_box(cell, tech.TRANS, trans.left, trans.bottom, trans.right, trans.top)
    inner = trans.enlarged(fact["tie_space"], fact["tie_space"])
    outer = inner.enlarged(fact["tie_width"], fact["tie_width"])
    _ring(cell, tech.ACTIV, outer, inner)
    _ring(cell, tech.PSD, outer.enlarged(tech.RULES["npnG2.c"], tech.RULES["npnG2.c"]), trans)

    return Device(cell, "npn13G2", {"Nx": nx}, {"C": (tech.METAL1, collector), "B": (tech.METAL1, base), "E": (tech.METAL2, emitter)})


def _shifted(box, dx):
    left, bottom, right, top = box
    return left + dx, bottom, right + dx, top


def _ring(cell, layer, outer, inner):
    region = kdb.Region(outer.to_itype(tech.DBU)) - kdb.Region(inner.to_itype(tech.DBU))
    cell.shapes(layer_index(cell.layout(), layer)).insert(region)
