"""CDL netlists for the kit's KLayout LVS deck, written from the SPICE schematics of the test cells and the mixer.

The schematics call the kit's devices as X subcircuits, as ngspice needs them; the deck reads a
device only under its SPICE letter, so each call becomes a device line of that letter. The deck
evaluates no expression either, so a size given as {expression} of the file's .param lines is
written as the number it stands for.
"""

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import tech

LETTERS = {"npn13G2": "Q", "rppd": "R", "cap_cmim": "C", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M"}
TERMINALS = {"npn13G2": 4, "rppd": 3, "cap_cmim": 2, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}
UNSIGNED = r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?"
NUMBER = re.compile(r"[-+]?" + UNSIGNED, re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
# a number with its scale, standing alone in an expression
SCALED = re.compile(r"(?<![\w.])" + UNSIGNED + r"(?![\w.])", re.IGNORECASE)
ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class NetlistError(ValueError):
    """A netlist that HIMPL cannot read."""


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    parameters: tuple


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple


def read(text, source, calls):
    """One .subckt with its device lines: X calls when calls is true, device letters otherwise.

    .param lines may stand before the .subckt; a parameter given as {expression} is evaluated from them.
    """
    lines = [line.strip() for line in re.sub(r"\n\s*\+", " ", text).splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    values = {}
    while lines and lines[0].lower().split()[0] == ".param":
        _assign(lines.pop(0), values, source)
    if not lines or not lines[0].lower().startswith(".subckt "):
        raise NetlistError(f"{source}: the first statement is not a .subckt")
    header = lines[0].split()
    if len(header) < 2:
        raise NetlistError(f"{source}: the .subckt names no circuit")
    name, ports = header[1], tuple(header[2:])
    ends = [index for index, line in enumerate(lines) if line.lower().split()[0] == ".ends"]
    if len(ends) != 1 or lines[ends[0]].split()[1:] not in ([], [name]):
        raise NetlistError(f"{source}: {name} is not closed by one .ends")
    if any(line.lower() != ".end" for line in lines[ends[0] + 1:]):
        raise NetlistError(f"{source}: statements follow .ends")
    devices = tuple(_device(line, source, calls, values) for line in lines[1:ends[0]])
    if not devices:
        raise NetlistError(f"{source}: {name} holds no device")
    return Circuit(name, ports, devices)


def _device(line, source, calls, values):
    words = line.split()
    parameters = []
    while words and "=" in words[-1]:
        found = PARAMETER.fullmatch(words.pop())
        if found and found[2].startswith("{") and found[2].endswith("}"):
            value = _number_text(evaluate(found[2][1:-1], values, f"{source}: {found[1]} in {line!r}"))
        elif found and NUMBER.fullmatch(found[2]):
            value = found[2]
        else:
            raise NetlistError(f"{source}: cannot read a parameter in {line!r}")
        parameters.insert(0, (found[1], value))
    if any("=" in word for word in words) or len(words) < 3 or not re.fullmatch(r"[A-Za-z]\w*", words[0]):
        raise NetlistError(f"{source}: cannot read the line {line!r}")
    name, *nets, model = words
    if model not in LETTERS:
        raise NetlistError(f"{source}: {model!r} in {line!r} is none of {', '.join(LETTERS)}")
    letter = "X" if calls else LETTERS[model]
    if name[0].upper() != letter:
        raise NetlistError(f"{source}: {line!r} does not start with {letter}")
    if len(nets) != TERMINALS[model]:
        raise NetlistError(f"{source}: {model} has {TERMINALS[model]} terminals, {line!r} connects {len(nets)}")
    return Device(name, tuple(nets), model, tuple(parameters))


def _assign(line, values, source):
    """The assignments of one .param line, each evaluated from those before it."""
    rest = line.split(None, 1)[1] if len(line.split()) > 1 else ""
    position = 0
    while position < len(rest):
        found = ASSIGNMENT.match(rest, position)
        if not found:
            raise NetlistError(f"{source}: cannot read the parameter line {line!r}")
        name, text = found[1], found[2].strip("{}'")
        values[name.lower()] = evaluate(text, values, f"{source}: .param {name}")
        position = found.end()
    if not position:
        raise NetlistError(f"{source}: {line!r} assigns nothing")


def number(text):
    """The value of a SPICE number with its scale."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(text[:found.start(2)] if found[2] else text) * SCALES.get((found[2] or "").lower(), 1.0)


def evaluate(text, values, where):
    """The value of an expression of numbers with SPICE scales, named parameters, + - * / and brackets."""
    try:
        spelled = SCALED.sub(lambda found: repr(_finite(number(found[0]))), text)
        value = _finite(_value(ast.parse(spelled.strip(), mode="eval").body, values))
    except KeyError as error:
        raise NetlistError(f"{where}: cannot evaluate {text!r}: no parameter {error.args[0]}") from None
    except ZeroDivisionError:
        raise NetlistError(f"{where}: cannot evaluate {text!r}: it divides by zero") from None
    except (SyntaxError, ValueError, TypeError, OverflowError):
        raise NetlistError(f"{where}: cannot evaluate {text!r}: only numbers, parameters, + - * / and brackets "
                           f"are evaluated, to a finite value") from None
    return value


def _finite(value):
    if not math.isfinite(value):
        raise ValueError(value)
    return value


def _value(node, values):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
        return float(node.value)
    if isinstance(node, ast.Name):
        return values[node.id.lower()]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, values), _value(node.right, values))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.operand, values))
    raise ValueError(ast.dump(node))


def _number_text(value):
    """A value as a SPICE number: whole numbers as they are, fractions with the scale that leaves 1 to 1000."""
    if value == round(value) and abs(value) < 1e15:
        return str(int(round(value)))
    if abs(value) >= 1:
        return f"{value:.12g}"
    for suffix in ("m", "u", "n", "p", "f"):
        if abs(value) >= SCALES[suffix] * (1 - 1e-12):
            return f"{value / SCALES[suffix]:.12g}{suffix}"
    return f"{value:.12g}"


def from_schematic(schematic):
    """The CDL circuit of a schematic circuit."""
    devices = []
    for device in schematic.devices:
        letter = LETTERS[device.model]
        name = device.name[1:] if device.name[1:2].upper() == letter else letter + device.name[1:]
        devices.append(Device(name, device.nets, device.model, _fixed(device.model) + device.parameters))
    return Circuit(schematic.name, schematic.ports, tuple(devices))


def _fixed(model):
    # The deck compares the npn13G2's emitter, which the schematic leaves at the one size the device has.
    if model == "npn13G2":
        return (("le", f"{tech.RULES['npn13G2.a'] * 1000:g}n"), ("we", f"{tech.NPN13G2['emitter_width'] * 1000:g}n"))
    return ()


def text(circuit, source):
    lines = [f"* {circuit.name} for the kit's KLayout LVS deck, written by himpl.cdl from {source}",
             f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        parameters = [f"{key}={value}" for key, value in device.parameters]
        lines.append(" ".join([device.name, *device.nets, device.model, *parameters]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def convert(schematic_path):
    """The CDL text of a SPICE schematic file."""
    try:
        schematic = Path(schematic_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {schematic_path}: {error.strerror}") from None
    return text(from_schematic(read(schematic, str(schematic_path), calls=True)), schematic_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/cdl", type=Path)
    parser.add_argument("schematics", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        netlists = {path.stem: convert(path) for path in arguments.schematics}
    except NetlistError as error:
        print(f"himpl.cdl: {error}", file=sys.stderr)
        return 2
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, netlist in netlists.items():
        (arguments.out / f"{name}.cdl").write_text(netlist)
    print(f"wrote {len(netlists)} netlists to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
