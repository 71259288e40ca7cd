"""CDL netlists for the kit's KLayout LVS deck, written from the SPICE schematics of the test cells.

The schematics call the kit's devices as X subcircuits, as ngspice needs them; the deck reads a
device only under its SPICE letter, so each call becomes a device line of that letter.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import tech

LETTERS = {"npn13G2": "Q", "rppd": "R", "cap_cmim": "C", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M"}
TERMINALS = {"npn13G2": 4, "rppd": 3, "cap_cmim": 2, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[fpnumkg])?", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")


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
    """One .subckt with its device lines: X calls when calls is true, device letters otherwise."""
    lines = [line.strip() for line in re.sub(r"\n\s*\+", " ", text).splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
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
    devices = tuple(_device(line, source, calls) for line in lines[1:ends[0]])
    if not devices:
        raise NetlistError(f"{source}: {name} holds no device")
    return Circuit(name, ports, devices)


def _device(line, source, calls):
    words = line.split()
    parameters = []
    while words and "=" in words[-1]:
        found = PARAMETER.fullmatch(words.pop())
        if not found or not NUMBER.fullmatch(found[2]):
            raise NetlistError(f"{source}: cannot read a parameter in {line!r}")
        parameters.insert(0, (found[1], found[2]))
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
