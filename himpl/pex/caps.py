"""Capacitance of each net to substrate, used where klayout-pex is missing.

Each conductor counts as a plate over substrate alone, with no coupling between nets and no shielding by the layers
below. A wire over other metal has more capacitance than this, most of it to that metal.
"""

from .. import tech
from .stack import CUTS, DEVICE_CONTACTS

ATTOFARAD = 1e-18

# aF/um^2, aF/um: the kit's Magic extraction technology ihp-sg13g2-extract.tech, extract, style ngspice, variant ()
COEFFICIENTS = {
    tech.METAL1.name: (35.015, 39.585),
    tech.METAL2.name: (18.180, 34.798),
    tech.METAL3.name: (11.994, 31.352),
    tech.METAL4.name: (8.948, 29.083),
    tech.METAL5.name: (7.136, 27.527),
    tech.TOPMETAL1.name: (5.649, 37.383),
    tech.TOPMETAL2.name: (3.233, 31.175),
}

IGNORED = {cut.layer.name for cut in CUTS} | {contact.name for contact in DEVICE_CONTACTS}


def _coefficients(layer_name):
    if layer_name not in COEFFICIENTS:
        raise ValueError(f"no capacitance for layer {layer_name!r}; conductors are {', '.join(COEFFICIENTS)}")
    return COEFFICIENTS[layer_name]


def plate(layer_name, width_um, length_um):
    """Area and fringe capacitance in farads of a width_um x length_um rectangle on layer_name."""
    area_cap, perimeter_cap = _coefficients(layer_name)
    return (width_um * length_um * area_cap * ATTOFARAD,
            2 * (width_um + length_um) * perimeter_cap * ATTOFARAD)


def ground_capacitance(nets):
    """nets: {net name: {conductor layer name ('Metal1' ... 'TopMetal2'): klayout.db.Region in database units of 0.001 um}}.
    Returns {net name: farads to substrate}."""
    capacitance = {}
    for net, layers in nets.items():
        total = 0.0
        for layer_name, region in layers.items():
            if layer_name in IGNORED:
                continue
            area_cap, perimeter_cap = _coefficients(layer_name)
            merged = region.merged()
            area = merged.area() * tech.DBU ** 2
            perimeter = merged.perimeter() * tech.DBU
            total += (area * area_cap + perimeter * perimeter_cap) * ATTOFARAD
        capacitance[net] = total
    return capacitance
