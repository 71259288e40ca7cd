"""Writes the primitive test cells to build/gds/CELL.gds: one device, a substrate tap, labelled ports."""

import argparse
from pathlib import Path

import klayout.db as kdb

from himpl import tech
from himpl.devices import add_text
from himpl.devices.cmim import cmim
from himpl.devices.mos_hv import nmos_hv, pmos_hv
from himpl.devices.npn13g2 import npn13g2
from himpl.devices.rppd import rppd
from himpl.devices.taps import ptap

TAP_WIDTH = 1.0
TAP_GAP = 1.0

CELLS = {
    "npn13g2_nx1": (npn13g2, {"nx": 1}),
    "npn13g2_nx2": (npn13g2, {"nx": 2}),
    "npn13g2_nx4": (npn13g2, {"nx": 4}),
    "npn13g2_nx10": (npn13g2, {"nx": 10}),
    "rppd_w0p5_l0p5": (rppd, {"w": 0.5, "l": 0.5}),
    "rppd_w1_l2": (rppd, {"w": 1.0, "l": 2.0}),
    "rppd_w4_l4": (rppd, {"w": 4.0, "l": 4.0}),
    "rppd_w2_l20": (rppd, {"w": 2.0, "l": 20.0}),
    "cmim_w1p14_l1p145": (cmim, {"w": 1.14, "l": 1.145}),
    "cmim_w5_l5": (cmim, {"w": 5.0, "l": 5.0}),
    "cmim_w20_l20": (cmim, {"w": 20.0, "l": 20.0}),
    "sg13_hv_nmos_w0p3_l0p45_ng1": (nmos_hv, {"w": 0.3, "l": 0.45, "fingers": 1}),
    "sg13_hv_nmos_w1_l0p45_ng1": (nmos_hv, {"w": 1.0, "l": 0.45, "fingers": 1}),
    "sg13_hv_nmos_w1_l0p45_ng8": (nmos_hv, {"w": 1.0, "l": 0.45, "fingers": 8}),
    "sg13_hv_nmos_w2_l1_ng3": (nmos_hv, {"w": 2.0, "l": 1.0, "fingers": 3}),
    "sg13_hv_pmos_w0p3_l0p4_ng1": (pmos_hv, {"w": 0.3, "l": 0.4, "fingers": 1}),
    "sg13_hv_pmos_w1_l0p4_ng1": (pmos_hv, {"w": 1.0, "l": 0.4, "fingers": 1}),
    "sg13_hv_pmos_w1_l0p4_ng8": (pmos_hv, {"w": 1.0, "l": 0.4, "fingers": 8}),
    "sg13_hv_pmos_w2_l1_ng3": (pmos_hv, {"w": 2.0, "l": 1.0, "fingers": 3}),
}
PORTS = {npn13g2: "C B E", rppd: "P M", cmim: "PLUS MINUS", nmos_hv: "D G S", pmos_hv: "D G S B"}


def test_cell(name, kit=tech.KIT):
    builder, sizes = CELLS[name]
    layout = tech.new_layout(kit)
    top = layout.create_cell(name)
    device = builder(layout, **sizes, name=name + "_device")
    top.insert(kdb.CellInstArray(device.cell.cell_index(), kdb.Trans()))

    # substrate tap left of everything the device draws
    outline = device.cell.dbbox()
    tap = ptap(layout, TAP_WIDTH, _snap(outline.height()), name=name + "_tap")
    place = kdb.DTrans(outline.left - TAP_GAP - TAP_WIDTH, outline.bottom)
    top.insert(kdb.DCellInstArray(tap.cell.cell_index(), place))

    # port labels
    for port in PORTS[builder].split():
        layer, box = device.terminals[port]
        add_text(top, layer.label, port, box.center().x, box.center().y)
    layer, box = tap.terminals["TIE"]
    centre = place * box.center()
    add_text(top, layer.label, "VSS", centre.x, centre.y)
    return layout


def _snap(value):
    return round(value / tech.GRID) * tech.GRID


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", type=Path)
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args()
    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; the test cells are {', '.join(CELLS)}")
    try:
        layouts = {name: test_cell(name, arguments.kit) for name in arguments.cells}
    except ValueError as error:
        parser.error(str(error))
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, layout in layouts.items():
        layout.write(str(arguments.out / f"{name}.gds"))
        print(f"wrote {arguments.out / name}.gds")


if __name__ == "__main__":
    main()
