import klayout.db as kdb

from .. import tech
from . import Device, DeviceError, add_box, cell_name, layer_index, require_count, require_length
from .taps import contact_centres, ntap

# Valid ranges of the kit's models (sg13g2_moshv_parm.lib), w per finger, in µm.
MODEL_WIDTH = (0.30, 10.0)
MODEL_LENGTH = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
FINGERS = (1, 32)


def nmos_hv(layout, w, l, fingers=1, name=None):
    """A 3.3 V nmos of fingers gates, each w × l µm, on one Activ from the origin; its body is the substrate.

    Sources take the even contact columns and meet in a Metal1 bar below the Activ, drains the odd
    ones and a bar above it. A GatPoly bar above the Activ joins the gates; its one Cont sits over
    the first gate.
    """
    length = _require_sizes("sg13_hv_nmos", tech.RULES["Gat.a3"], w, l, fingers)
    cell = layout.create_cell(name or cell_name("sg13_hv_nmos", w=w, l=l, ng=fingers))

    terminals = _transistor(cell, w, l, fingers)
    rule = tech.RULES
    poly = _region(cell, tech.GATPOLY).bbox().to_dtype(tech.DBU)
    oxide = kdb.DBox(0, 0, length, w).enlarged(rule["TGO.a"], rule["TGO.a"]) + poly.enlarged(rule["TGO.c"], rule["TGO.c"])
    add_box(cell, tech.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)
    return Device(cell, "sg13_hv_nmos", _parameters(w, l, fingers), terminals)


def pmos_hv(layout, w, l, fingers=1, name=None):
    """A 3.3 V pmos drawn as nmos_hv, in pSD, with an ntap right of the Activ and an NWell of its own.

    Terminal B is the ntap's Metal1.
    """
    length = _require_sizes("sg13_hv_pmos", tech.RULES["Gat.a4"], w, l, fingers)
    cell = layout.create_cell(name or cell_name("sg13_hv_pmos", w=w, l=l, ng=fingers))

    terminals = _transistor(cell, w, l, fingers)
    rule = tech.RULES
    activ = kdb.DBox(0, 0, length, w)
    gates = kdb.DBox(_sd_outer(), 0, length - _sd_outer(), w)
    implant = activ.enlarged(rule["pSD.c"], rule["pSD.c"]) + gates.enlarged(rule["pSD.i1"], rule["pSD.i1"])
    add_box(cell, tech.PSD, implant.left, implant.bottom, implant.right, implant.top)

    # well tie, one Cont column wide, as tall as the straps
    reach = rule["M1.b"] + _strap()
    gap = max(rule["Act.b"], rule["pSD.c"] + rule["pSD.d1"])
    place = kdb.DTrans(length + gap, -reach)
    tie = ntap(layout, _snap(rule["Cnt.a"] + 2 * rule["Cnt.c"]), _snap(w + 2 * reach), name=cell.name + "_well")
    cell.insert(kdb.DCellInstArray(tie.cell.cell_index(), place))
    layer, box = tie.terminals["TIE"]
    terminals["B"] = (layer, place * box)

    # one NWell and ThickGateOx over both
    tie_activ = place * kdb.DBox(0, 0, tie.parameters["w"], tie.parameters["l"])
    margin = max(rule["NW.c1"], rule["NW.e1"], rule["TGO.a"])
    well = (activ + tie_activ).enlarged(margin, margin)
    for layer in (tech.NWELL, tech.THICKGATEOX):
        add_box(cell, layer, well.left, well.bottom, well.right, well.top)
    return Device(cell, "sg13_hv_pmos", _parameters(w, l, fingers), terminals)


def _require_sizes(model, rule_length, w, l, fingers):
    """The Activ length; raises DeviceError before anything is drawn."""
    require_count("fingers", fingers, *FINGERS)
    lowest, highest = MODEL_LENGTH[model]
    _require_range("w", w, *MODEL_WIDTH)
    _require_range("l", l, max(rule_length, lowest), highest)
    return _sd_outer() * 2 + fingers * l + (fingers - 1) * _sd_inner()


def _require_range(name, value, low, high):
    require_length(name, value, low)
    if value > high + 1e-9:
        raise DeviceError(f"{name} = {value!r} µm is outside its range: from {low} to {high} µm")


def _transistor(cell, w, l, fingers):
    """Activ, gates, Cont columns and Metal1 straps; returns the D, G and S terminals."""
    rule = tech.RULES
    outer, inner, strap = _sd_outer(), _sd_inner(), _strap()
    length = 2 * outer + fingers * l + (fingers - 1) * inner
    add_box(cell, tech.ACTIV, 0, 0, length, w)

    # gate contact: its Metal1 clears the source and drain columns by M1.b
    cont = rule["Cnt.a"]
    cont_bottom = w + max(rule["Cnt.e"], rule["M1.b"] + rule["M1.c1"])
    poly_top = cont_bottom + cont + rule["Cnt.d"]
    poly_bottom = cont_bottom - rule["Cnt.d"]
    gates = [outer + index * (l + inner) for index in range(fingers)]
    for left in gates:
        add_box(cell, tech.GATPOLY, left, -rule["Gat.c"], left + l, poly_top)
    add_box(cell, tech.GATPOLY, gates[0], poly_bottom, gates[-1] + l, poly_top)
    middle = gates[0] + l / 2
    add_box(cell, tech.CONT, middle - cont / 2, cont_bottom, middle + cont / 2, cont_bottom + cont)

    # source and drain columns
    columns = [rule["Cnt.c"]] + [left + l + rule["Cnt.f"] for left in gates]
    for y in contact_centres(w):
        for x in columns:
            add_box(cell, tech.CONT, x, y - cont / 2, x + cont, y + cont / 2)
    low, high = -rule["M1.b"] - strap, w + rule["M1.b"] + strap
    for index, x in enumerate(columns):
        if index % 2:
            add_box(cell, tech.METAL1, x, 0, x + cont, high)
        else:
            add_box(cell, tech.METAL1, x, low, x + cont, w)

    # straps
    sources, drains = columns[0::2], columns[1::2]
    source = add_box(cell, tech.METAL1, sources[0], low, sources[-1] + cont, low + strap)
    drain = add_box(cell, tech.METAL1, drains[0], high - strap, drains[-1] + cont, high)
    gate = add_box(cell, tech.METAL1, columns[0], high - strap, middle + cont / 2, high)
    for box in (source, drain, gate):
        add_box(cell, tech.METAL1.pin, box.left, box.bottom, box.right, box.top)
    return {"D": (tech.METAL1, drain), "G": (tech.METAL1, gate), "S": (tech.METAL1, source)}


def _parameters(w, l, fingers):
    return {"w": w, "l": l, "ng": fingers}


def _sd_outer():
    """Activ beyond the outer gates, as the kit's PCell draws it (z1 of the model)."""
    rule = tech.RULES
    return round(rule["Cnt.c"] + rule["Cnt.a"] + rule["Cnt.f"], 6)


def _sd_inner():
    """Activ between two gates, as the kit's PCell draws it (z2 of the model)."""
    rule = tech.RULES
    return round(2 * rule["Cnt.f"] + rule["Cnt.a"], 6)


def _strap():
    rule = tech.RULES
    return round(rule["Cnt.a"] + 2 * rule["M1.c1"], 6)


def _region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layer_index(cell.layout(), layer)))


def _snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)
