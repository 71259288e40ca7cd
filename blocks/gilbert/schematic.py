"""The mixer's xschem schematic, drawn from the unit counts in sizes.json, and its netlist for simulation.

Every size on the schematic is an expression of the parameters in sizes.spice, so a new sizing
changes the drawing only when it changes a unit count.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import sizes_file

BLOCK = Path(__file__).resolve().parent
GENERATOR = "blocks/gilbert/schematic.py"
XSCHEM = "xschem version=3.4.7 file_version=1.2"
PORTS = (("VCC", "iopin"), ("VSS", "iopin"), ("RFP", "ipin"), ("RFN", "ipin"),
         ("LOP", "ipin"), ("LON", "ipin"), ("IFP", "opin"), ("IFN", "opin"))
SUBCIRCUIT = ".subckt gilbert " + " ".join(name for name, _ in PORTS)
COUNTS = ("rf_units", "quad_units", "tail_units")
ROW = 4
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[fpnumkg])?", re.IGNORECASE)
PARAMETER = re.compile(r"\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)", re.IGNORECASE)
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")


class SizesError(ValueError):
    """Sizes, or a netlist, that the mixer cannot be built from."""


@dataclass(frozen=True)
class Symbol:
    path: str
    pins: dict
    defaults: tuple


# Each pin: its place on the unflipped symbol and the way its label leaves it. The npn's substrate
# label goes beyond the device's texts, which sit on the same side.
NPN = Symbol("sg13g2_pr/npn13G2.sym",
             {"C": (20, -30, "up"), "B": (-20, 0, "left"), "E": (20, 30, "down"), "S": (20, 0, "beyond")},
             (("model", "npn13G2"), ("spiceprefix", "X")))
RPPD = Symbol("sg13g2_pr/rppd.sym", {"P": (0, -30, "up"), "M": (0, 30, "down")},
              (("model", "rppd"), ("body", "VSS"), ("spiceprefix", "X"), ("b", "0"), ("m", "1")))
CMIM = Symbol("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30, "up"), "c1": (0, 30, "down")},
              (("model", "cap_cmim"), ("m", "1"), ("spiceprefix", "X")))
NMOS = Symbol("sg13g2_pr/sg13_hv_nmos.sym",
              {"D": (20, -30, "up"), "G": (-20, 0, "left"), "S": (20, 30, "down"), "B": (20, 0, "source")},
              (("m", "1"), ("model", "sg13_hv_nmos"), ("spiceprefix", "X")))


def npn(nx):
    return NPN, (("Nx", f"{{{nx}}}"),)


def rppd(size):
    return RPPD, (("w", f"{{{size}_w*1u}}"), ("l", f"{{{size}_l*1u}}"))


def cmim(size):
    return CMIM, (("w", f"{{{size}_w*1u}}"), ("l", f"{{{size}_l*1u}}"))


def nmos(width, fingers):
    return NMOS, (("l", "{mirror_l*1u}"), ("w", f"{{{width}*1u}}"), ("ng", fingers))


TAIL_UNIT = nmos("mirror_w*tail_fingers", "{tail_fingers}")


def quoted(value):
    return value.replace("{", "\\{").replace("}", "\\}")


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, x, y, words, size=0.6):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, right, symbol="lab_pin.sym"):
        self.labels += 1
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {int(right)} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def port(self, x, y, net, kind, number):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")

    def device(self, part, name, x, y, nets, flip=False):
        """Places a device and labels every pin whose net is given; returns the pins' places."""
        symbol, sizes = part
        attributes = " ".join(f"{key}={quoted(value)}" for key, value in (("name", name), *symbol.defaults, *sizes))
        self.lines.append(f"C {{{symbol.path}}} {x} {y} 0 {int(flip)} {{{attributes}}}")
        places = {pin: (x - dx if flip else x + dx, y + dy) for pin, (dx, dy, _) in symbol.pins.items()}
        for pin, (_, _, way) in symbol.pins.items():
            net = nets.get(pin)
            if net is None:
                continue
            px, py = places[pin]
            if way in ("up", "down"):
                end = py - 20 if way == "up" else py + 20
                self.wire(px, py, px, end, net)
                self.label(px, end, net, right=not flip)
            elif way == "left":
                end = px + 20 if flip else px - 20
                self.wire(px, py, end, py, net)
                self.label(end, py, net, right=flip)
            elif way == "beyond":
                end = px - 80 if flip else px + 80
                self.wire(px, py, end, py, net)
                self.label(end, py, net, right=not flip)
            elif way == "source" and net == nets.get("S"):
                self.wire(px, py, *places["S"], net)
            else:
                self.label(px, py, net, right=not flip)
        return places

    def dummy(self, part, name, x, y):
        """A device with every terminal on VSS; a transistor's three pins on one line are shorted by wires."""
        symbol = part[0]
        line = sorted((pin for pin, (dx, _, _) in symbol.pins.items() if dx > 0), key=lambda pin: symbol.pins[pin][1])
        if len(line) < 3:
            self.device(part, name, x, y, dict.fromkeys(symbol.pins, "VSS"))
            return
        labelled = [pin for pin, (dx, _, way) in symbol.pins.items() if dx <= 0 or way == "down"]
        places = self.device(part, name, x, y, dict.fromkeys(labelled, "VSS"))
        for upper, lower in zip(line, line[1:]):
            self.wire(*places[upper], *places[lower], "VSS")

    def stack(self, x, y, items, flip=False):
        """Devices one above the other, each joined to the next by a labelled wire.

        An item is (part, name, top net, bottom net, other nets); a transistor hangs from its collector
        or drain, so that pin is put on the column.
        """
        for index, (part, name, top, bottom, others) in enumerate(items):
            symbol = part[0]
            upper, lower = [pin for pin, (_, _, way) in symbol.pins.items() if way in ("up", "down")]
            offset = symbol.pins[upper][0]
            nets = {upper: top if index == 0 else None, lower: bottom if index == len(items) - 1 else None, **others}
            self.device(part, name, x + offset if flip else x - offset, y + 100 * index, nets, flip)
            if index < len(items) - 1:
                if items[index + 1][2] != bottom:
                    raise ValueError(f"{name} ends on {bottom}, the next device starts on {items[index + 1][2]}")
                self.wire(x, y + 100 * index + 30, x, y + 100 * index + 70, bottom)
                self.label(x, y + 100 * index + 50, bottom, right=flip, symbol="lab_wire.sym")

    def array(self, x, y, part, names, nets, flip=False, pitch=380, row=ROW, row_pitch=180):
        """Units in rows of `row`, growing away from the middle of the sheet."""
        step = -pitch if flip else pitch
        for index, name in enumerate(names):
            self.device(part, name, x + step * (index % row), y + row_pitch * (index // row), nets, flip)

    def text_file(self, header):
        return "\n".join([header, "G {}", "K {}", "V {}", "S {}", "E {}", *self.lines]) + "\n"


def rows(count):
    return -(-count // ROW)


def units(prefix, count, separator=""):
    return [f"{prefix}{separator}{unit}" for unit in range(1, count + 1)]


def quad_dummies(quad_units):
    """The border of the quad's array of 2 rows by 2 * quad_units columns, with its four corners."""
    return 2 * (2 * quad_units + 2) + 4


def draw(counts):
    """The text of the schematic for these unit counts."""
    rf_units, quad_units, tail_units = (counts[key] for key in COUNTS)
    sheet = Sheet()

    sheet.text(-2500, -2200, "Gilbert down-conversion mixer", 1)
    sheet.text(-2500, -2130, f"Generated by {GENERATOR} from sizes.json; the sizes are the parameters of "
                             "sizes.spice, lengths and widths in um.", 0.4)
    sheet.text(-2500, -1960, "Ports")
    for number, (net, kind) in enumerate(PORTS, 1):
        x = -2300 if kind == "ipin" else -2200
        sheet.port(x, -1880 + 40 * number, net, kind, number)

    sheet.text(-1600, -1960, "Loads and IF filter")
    for side, flip, x in (("p", True, -900), ("n", False, 900)):
        out, port = f"out_{side}", f"IF{side.upper()}"
        letter = side.upper()
        sheet.stack(x, -1800, [
            (rppd("load"), f"RL_{letter}1", "VCC", f"load_mid_{side}", {}),
            (rppd("load"), f"RL_{letter}2", f"load_mid_{side}", out, {}),
            (rppd("filter"), f"RF_{letter}1", out, f"filter_mid_{side}", {}),
            (rppd("filter"), f"RF_{letter}2", f"filter_mid_{side}", port, {}),
        ], flip)
        sheet.device(cmim("shunt"), f"CS_{letter}", x, -1340, {"c0": out, "c1": "VSS"}, not flip)
        sheet.device(cmim("filter_cap"), f"CF_{letter}", x, -1200, {"c0": port, "c1": "VSS"}, not flip)

    sheet.text(-1600, -1110, "Switching quad")
    quad = npn("quad_nx")
    for (first, second), flip, x, emitter in ((("Q1", "Q2"), True, -300, "quad_emitter_p"),
                                              (("Q3", "Q4"), False, 300, "quad_emitter_n")):
        for transistor, y in ((first, -1000), (second, -1000 + 180 * rows(quad_units))):
            collector = "out_p" if transistor in ("Q1", "Q3") else "out_n"
            base = "lo_base_p" if transistor in ("Q1", "Q4") else "lo_base_n"
            sheet.array(x, y, quad, units(transistor, quad_units, "_"),
                        {"C": collector, "B": base, "E": emitter, "S": "VSS"}, flip)
    y = -1000 + 360 * rows(quad_units) + 40

    sheet.text(-1600, y - 110, "RF pair and degeneration")
    rf = npn("rf_nx")
    for side, flip, x in (("p", True, -300), ("n", False, 300)):
        sheet.array(x, y, rf, units(f"QRF_{side.upper()}", rf_units),
                    {"C": f"quad_emitter_{side}", "B": f"rf_base_{side}", "E": f"rf_emitter_{side}", "S": "VSS"}, flip)
        sheet.device(rppd("degeneration"), f"RE_{side.upper()}", x, y + 180 * rows(rf_units) + 20,
                     {"P": f"rf_emitter_{side}", "M": "tail"}, flip)
    y += 180 * rows(rf_units) + 260

    sheet.text(-1600, y - 110, "Tail current mirror")
    sheet.stack(-1100, y - 20, [
        (rppd("reference"), "RREF", "VCC", "mirror_gate", {}),
        (nmos("mirror_w*reference_fingers", "{reference_fingers}"), "MR", "mirror_gate", "VSS", {"G": "mirror_gate", "B": "VSS"}),
    ], flip=True)
    sheet.array(-500, y, TAIL_UNIT, units("MT", tail_units, "_"),
                {"D": "tail", "G": "mirror_gate", "S": "VSS", "B": "VSS"}, pitch=400)
    y += 180 * rows(tail_units) + 220

    sheet.text(-2600, y - 110, "RF and LO inputs")
    for port, flip, x in (("LOP", True, -2100), ("RFP", True, -1100), ("RFN", False, 1100), ("LON", False, 2100)):
        signal, side = port[:2].lower(), port[2].lower()
        sheet.stack(x, y, [
            (rppd(f"{signal}_bias"), f"RB_{port}", f"{signal}_bias", f"{signal}_base_{side}", {}),
            (cmim(f"{signal}_coupling"), f"CC_{port}", f"{signal}_base_{side}", port, {}),
            (rppd("termination"), f"RT_{port}", port, "VSS", {}),
        ], flip)
    y += 500

    sheet.text(2300, -1960, "Bias chain")
    sheet.stack(2900, -1800, [
        (rppd("chain_top"), "RCH_TOP", "VCC", "lo_bias", {}),
        (npn("diode_nx"), "QD_LO", "lo_bias", "chain_lo", {"B": "lo_bias", "S": "VSS"}),
        (rppd("chain_mid"), "RCH_MID", "chain_lo", "rf_bias", {}),
        (npn("diode_nx"), "QD_RF", "rf_bias", "chain_rf", {"B": "rf_bias", "S": "VSS"}),
        (rppd("chain_bottom"), "RCH_BOT", "chain_rf", "VSS", {}),
    ])
    sheet.device(cmim("decoupling"), "CD_LO", 2400, -1650, {"c0": "lo_bias", "c1": "VSS"})
    sheet.device(cmim("decoupling"), "CD_RF", 2400, -1450, {"c0": "rf_bias", "c1": "VSS"})

    sheet.text(-2600, y - 110, "Dummies, every terminal on VSS")
    for index, name in enumerate(units("QDUM_RF", 2)):
        sheet.dummy(rf, name, -2300 + 220 * index, y)
    for index, name in enumerate(units("MDUM", 2)):
        sheet.dummy(TAIL_UNIT, name, -1700 + 400 * index, y)
    ring = quad_dummies(quad_units)
    for index, name in enumerate(units("QDUM_Q", ring)):
        sheet.dummy(quad, name, -2300 + 220 * (index % (ring // 2)), y + 200 + 180 * (index // (ring // 2)))
    for index, name in enumerate(("RDUM_L1", "RDUM_L2", "RDUM_F1", "RDUM_F2")):
        sheet.dummy(rppd("load" if "_L" in name else "filter"), name, -2300 + 900 * index, y + 600)

    return sheet.text_file(f"v {{{XSCHEM} * Generated by {GENERATOR} from blocks/gilbert/sizes.json; "
                           "edit the generator or the sizes, not this file.}")


def read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise SizesError(f"{path} is missing") from None
    except OSError as error:
        raise SizesError(f"cannot read {path}: {error.strerror}") from None


def read_counts(path):
    """The unit counts of sizes.json."""
    sizes = sizes_file.load(path, SizesError)
    counts = {}
    for key in COUNTS:
        if key not in sizes:
            raise SizesError(f"{path} has no {key}")
        value = sizes[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizesError(f"{path}: {key} is {value!r}, not a whole number of units above zero")
        counts[key] = value
    return counts


def read_parameters(text, path):
    """The .param names and values of sizes.spice."""
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        statement = line.strip()
        if not statement or statement.startswith("*"):
            continue
        found = PARAMETER.fullmatch(statement)
        if not found or not NUMBER.fullmatch(found[2]):
            raise SizesError(f"{path}, line {number}: cannot read {line!r}")
        parameters[found[1]] = found[2]
    return parameters


def subcircuit(path, parameters, parameters_path):
    """The text of xschem's netlist of the schematic, checked against the parameters it uses."""
    text = read(path)
    lines = text.splitlines()
    if [line for line in lines if line.lower().startswith(".subckt")] != [SUBCIRCUIT]:
        raise SizesError(f"{path} does not define the one subcircuit {SUBCIRCUIT!r}")
    for line in lines:
        if "IS MISSING" in line:
            raise SizesError(f"{path}: xschem found no symbol for a device: {line.strip()}")
        if line.startswith("*") or "{" not in line:
            continue
        for expression in re.findall(r"\{([^}]*)\}", line):
            for name in NAME.findall(expression):
                if name not in parameters:
                    raise SizesError(f"{parameters_path} defines no parameter {name}, "
                                     f"which {line.split()[0]} uses")
    return text


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    schematic = commands.add_parser("schematic", help="write the xschem schematic from sizes.json")
    schematic.add_argument("--sizes", type=Path, default=BLOCK / "sizes.json")
    schematic.add_argument("--out", type=Path, default=BLOCK / "gilbert.sch")
    netlist = commands.add_parser("netlist", help="write the sizes.spice parameters followed by xschem's subcircuit")
    netlist.add_argument("--parameters", type=Path, default=BLOCK / "sizes.spice")
    netlist.add_argument("--subcircuit", type=Path, required=True, help="xschem's netlist of the schematic")
    netlist.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "schematic":
            write(arguments.out, draw(read_counts(arguments.sizes)))
        else:
            sizes = read(arguments.parameters)
            body = subcircuit(arguments.subcircuit, read_parameters(sizes, arguments.parameters), arguments.parameters)
            write(arguments.out, sizes.rstrip("\n") + "\n" + body)
    except SizesError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 2
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
