"""The LEF abstract of a block, from its GDS and its schematic's ports."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from himpl import tech

ROUTING = tech.METALS + (tech.TOPMETAL1, tech.TOPMETAL2)
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(Exception):
    """The LEF can't be written: a missing or unreadable input, or a port with no metal of its own."""


@dataclass(frozen=True)
class Port:
    name: str
    direction: str


@dataclass
class Pin:
    port: Port
    use: str
    shapes: dict


def schematic_ports(netlist, cell):
    """The ports of cell's .subckt line in netlist, in order, with their directions from xschem's *.PININFO line."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise LefError(f"{netlist} does not exist")
    lines = netlist.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            names = [word for word in words[2:] if "=" not in word]
            info = lines[number + 1].split() if number + 1 < len(lines) else []
            break
    else:
        raise LefError(f"{netlist} has no .subckt {cell}")
    if not names:
        raise LefError(f"{netlist}: .subckt {cell} has no ports")
    if not info or info[0].upper() != "*.PININFO":
        raise LefError(f"{netlist}: .subckt {cell} is not followed by a *.PININFO line")

    directions = {}
    for item in info[1:]:
        match = re.fullmatch(r"([^:]+):([IOB])", item)
        if not match:
            raise LefError(f"{netlist}: garbled *.PININFO entry {item!r}")
        directions[match[1]] = DIRECTIONS[match[2]]
    if set(directions) != set(names):
        raise LefError(f"{netlist}: *.PININFO names {sorted(directions)}, the .subckt line {sorted(names)}")
    return [Port(name, directions[name]) for name in names]


def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds} is not a readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds} has {len(tops)} top cells, not one")
    return layout, tops[0]


def _region(layout, top, layer):
    index = layout.find_layer(layer.number, layer.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _labels(layout, top):
    """Each label of the top cell on a routing layer's label purpose: {text: [(layer, point), ...]}."""
    found = {}
    for layer in ROUTING:
        index = layout.find_layer(layer.label.number, layer.label.datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((layer, shape.text.trans.disp))
    return found


def pins(layout, top, ports, power, ground):
    """For each port, the merged metal under its label in the top cell, on the label's layer."""
    labels = _labels(layout, top)
    regions = {layer: _region(layout, top, layer) for layer in ROUTING}
    found = []
    for port in ports:
        if port.name not in labels:
            raise LefError(f"port {port.name} has no label on a routing layer in the top cell {top.name}")
        shapes = {}
        for layer, point in labels[port.name]:
            under = regions[layer].interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
            if under.is_empty():
                raise LefError(f"the label {port.name} at {point.to_dtype(layout.dbu)} lies on no {layer.name}")
            shapes[layer] = shapes.get(layer, kdb.Region()) + under
        use = "POWER" if port.name in power else "GROUND" if port.name in ground else "SIGNAL"
        found.append(Pin(port, use, {layer: region.merged() for layer, region in shapes.items()}))
    return found


def obstructions(layout, top, found):
    """Every shape of the routing layers that is no pin."""
    blocked = {}
    for layer in ROUTING:
        region = _region(layout, top, layer)
        for pin in found:
            if layer in pin.shapes:
                region -= pin.shapes[layer]
        if not region.is_empty():
            blocked[layer] = region
    return blocked


def _rectangles(region):
    boxes = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise LefError(f"a shape at {part.bbox()} is not Manhattan")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _geometry(lines, shapes, dbu, indent):
    for layer in ROUTING:
        if layer not in shapes:
            continue
        lines.append(f"{indent}LAYER {layer.name} ;")
        for box in _rectangles(shapes[layer]):
            lines.append(f"{indent}  RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")


def lef(gds, netlist, cell, power=("VCC",), ground=("VSS",)):
    """The LEF text of the top cell of gds, whose pins are cell's ports in netlist."""
    ports = schematic_ports(netlist, cell)
    layout, top = read_layout(gds)
    if top.name != cell:
        raise LefError(f"{gds}: the top cell is {top.name}, not {cell}")
    found = pins(layout, top, ports, power, ground)
    blocked = obstructions(layout, top, found)

    # Geometry is in the layout's coordinates, and ORIGIN moves the block's lower-left corner to 0 0.
    dbu = layout.dbu
    box = top.bbox()
    lines = [
        f"# Generated by himpl/views/lef.py from {Path(gds).name} and the ports of {Path(netlist).name}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {round(1 / dbu)} ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
        f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in found:
        lines += [f"  PIN {pin.port.name}", f"    DIRECTION {pin.port.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        _geometry(lines, pin.shapes, dbu, "      ")
        lines += ["    END", f"  END {pin.port.name}"]
    lines.append("  OBS")
    _geometry(lines, blocked, dbu, "    ")
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True, help="the SPICE netlist whose .subckt gives the ports")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--power", nargs="*", default=["VCC"])
    parser.add_argument("--ground", nargs="*", default=["VSS"])
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = lef(args.gds, args.schematic, args.cell, args.power, args.ground)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
