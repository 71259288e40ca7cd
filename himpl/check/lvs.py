"""The test cells, the demo groups and the mixer against their schematics, through the kit's KLayout LVS deck in compare mode."""

import argparse
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import cdl, tech
from .deck import DECK, CheckError, deck_runner, run_deck

CONFIG = "signoff/primitives.toml"
NETLISTS = "build/cdl"
WORKERS = 4

# The deck's own verdict, as its runner reads it from the log.
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

# parameters that add up when the deck joins parallel devices (a MOS's width), or series rppd (its length)
PARALLEL_SUM = {"npn13G2": "m", "rppd": "m", "cap_cmim": "m", "sg13_hv_nmos": "w", "sg13_hv_pmos": "w"}
SERIES_SUM = {"rppd": "l"}
# terminals that the deck's device classes take as exchangeable, by their order in the class
EQUIVALENT = {"rppd": (0, 1), "sg13_hv_nmos": (0, 2), "sg13_hv_pmos": (0, 2)}


@dataclass(frozen=True)
class Cell:
    name: str
    layout: Path
    schematic: Path
    netlist: Path


@dataclass(frozen=True)
class Result:
    cell: str
    layout_devices: int
    schematic_devices: int
    matched: bool
    detail: str = ""


def load_cells(config, netlists, kit=tech.KIT):
    """The test cells of a signoff configuration, with the layout, schematic and CDL netlist of each."""
    try:
        settings = tomllib.loads(Path(config).read_text())
        library = settings["library"]
        names, layout, schematic = library["cells"], library["layout"], library["schematic"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"{config}: cannot read its [library] cells, layout and schematic ({error})") from None
    if settings.get("kit") != kit:
        raise CheckError(f"{config} is for the kit {settings.get('kit')!r}, not {kit}")
    if not names:
        raise CheckError(f"{config} lists no cell")
    # Its paths are relative to the project's root, the folder above the configuration's.
    root = Path(config).resolve().parent.parent
    cells = [Cell(name, root / layout.format(cell=name), root / schematic.format(cell=name), Path(netlists) / f"{name}.cdl")
             for name in names]

    # cells of their own, beyond the library's
    for entry in settings.get("cell", []):
        if entry.get("name") in names or not entry.get("layout"):
            continue
        if not entry.get("schematic"):
            raise CheckError(f"{config}: cell {entry.get('name')!r} has a layout and no schematic")
        cells.append(Cell(entry["name"], root / entry["layout"], root / entry["schematic"], Path(netlists) / f"{entry['name']}.cdl"))
    return cells


def extra_cells(entries, netlists, cells):
    """Cells given on the command line as (name, layout, schematic), beside those of the configuration."""
    names = [cell.name for cell in cells]
    extra = []
    for name, layout, schematic in entries:
        if name in names:
            raise CheckError(f"the cell {name} is given twice")
        names.append(name)
        extra.append(Cell(name, Path(layout), Path(schematic), Path(netlists) / f"{name}.cdl"))
    return extra


def check_cell(cell, deck, folder):
    """Runs the deck on one cell; a mismatch is a Result, a deck or file it cannot use a CheckError."""
    for path in (cell.layout, cell.schematic, cell.netlist):
        if not path.is_file():
            raise CheckError(f"{cell.name}: {path} does not exist" + (" (run make all)" if path == cell.netlist else ""))
    try:
        expected = cdl.read(cdl.convert(cell.schematic), str(cell.schematic), calls=False)
        netlist = cdl.read(cell.netlist.read_text(), str(cell.netlist), calls=False)
    except cdl.NetlistError as error:
        raise CheckError(f"{cell.name}: {error}") from None
    if netlist != expected:
        raise CheckError(f"{cell.name}: {cell.netlist} is not the netlist of {cell.schematic} (run make all)")

    run = run_deck(cell.layout, deck, folder, f"--netlist={cell.netlist.resolve()}", "--run_mode=deep")
    if run.top != cell.name:
        raise CheckError(f"{cell.name}: the top cell of {cell.layout} is {run.top}")
    return read_result(cell.name, run, combined_count(netlist))


def combined_count(circuit):
    """Devices left once parallel devices of one size and series rppd halves combine, as the deck combines them."""
    return len(combine(circuit))


def combine(circuit):
    """The circuit's devices joined as the deck joins them: [model, nets, parameters, instance names] of each."""
    ports = {port.upper() for port in circuit.ports}
    devices = []
    for device in circuit.devices:
        try:
            parameters = {key.lower(): cdl.number(value) for key, value in device.parameters}
        except cdl.NetlistError as error:
            raise CheckError(f"{circuit.name}, {device.name}: {error}") from None
        devices.append([device.model, [net.upper() for net in device.nets], parameters, {device.name}])
    while _join_parallel(devices) or _join_series(devices, ports):
        pass
    return devices


def _join_parallel(devices):
    for first in range(len(devices)):
        for second in range(first + 1, len(devices)):
            model, nets, parameters, names = devices[first]
            other = devices[second]
            total = PARALLEL_SUM.get(model, "m")
            if (other[0] == model and device_key(model, nets) == device_key(model, other[1])
                    and _without(parameters, total) == _without(other[2], total)):
                parameters[total] = parameters.get(total, 1.0) + other[2].get(total, 1.0)
                names |= other[3]
                del devices[second]
                return True
    return False


def _join_series(devices, ports):
    uses = {}
    for model, nets, *_ in devices:
        for net in nets:
            uses[net] = uses.get(net, 0) + 1
    for first in range(len(devices)):
        for second in range(first + 1, len(devices)):
            model, nets, parameters, names = devices[first]
            other = devices[second]
            if model not in SERIES_SUM or other[0] != model or nets[2:] != other[1][2:]:
                continue
            shared = [net for net in nets[:2] if net in other[1][:2]]
            if (len(shared) != 1 or shared[0] in ports or uses[shared[0]] != 2
                    or _without(parameters, SERIES_SUM[model]) != _without(other[2], SERIES_SUM[model])):
                continue
            ends = [net for net in nets[:2] if net != shared[0]] + [net for net in other[1][:2] if net != shared[0]]
            total = SERIES_SUM[model]
            parameters[total] = parameters.get(total, 0.0) + other[2].get(total, 0.0)
            devices[first][1] = ends + nets[2:]
            names |= other[3]
            del devices[second]
            return True
    return False


def _without(parameters, key):
    return {name: round(value, 15) for name, value in parameters.items() if name != key}


def device_key(model, nets):
    """A device's class and nets, with the nets of equivalent terminals (an rppd's ends, a MOS's S and D) sorted."""
    nets = list(nets)
    pair = EQUIVALENT.get(model.lower())
    if pair and len(nets) > max(pair):
        first, second = sorted(nets[index] for index in pair)
        nets[pair[0]], nets[pair[1]] = first, second
    return (model.upper(), tuple(nets))


def read_report(name, report):
    """The deck's cross-reference (.lvsdb) with its layout netlist, schematic netlist and net pairs."""
    if not Path(report).is_file():
        raise CheckError(f"{name}: the deck wrote no cross-reference {report}")
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(report))
    except RuntimeError as error:
        raise CheckError(f"{name}: cannot read {report}: {str(error).splitlines()[0]}") from None
    if database.netlist() is None or database.reference is None or database.xref() is None:
        raise CheckError(f"{name}: {report} lacks a netlist or its cross-reference")
    return database


def read_result(name, run, devices, database=None):
    """The deck's verdict from its log, with the device pairs of its cross-reference (.lvsdb) behind it."""
    try:
        log = run.log.read_text()
    except OSError:
        raise CheckError(f"{name}: the deck wrote no log {run.log}") from None
    verdicts = [found for found in (MATCH, MISMATCH) if found in log]
    if len(verdicts) != 1:
        raise CheckError(f"{name}: {run.log} states {'no' if not verdicts else 'two'} verdicts")

    database = database or read_report(name, run.report)
    layout_netlist, schematic_netlist, reference = database.netlist(), database.reference, database.xref()
    layout_devices = device_count(layout_netlist)

    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    circuits = list(reference.each_circuit_pair())
    paired, differences, nets = 0, [], 0
    for circuit in circuits:
        if circuit.first() is None or circuit.second() is None:
            differences.append(f"circuit {(circuit.first() or circuit.second()).name} on one side only")
        for pair in reference.each_device_pair(circuit):
            if pair.status() in good and pair.first() is not None and pair.second() is not None:
                paired += 1
            else:
                differences.append(_device_difference(pair.first(), pair.second()))
        for pair in reference.each_net_pair(circuit):
            nets += pair.status() not in good
            layout, schematic = pair.first(), pair.second()
            if layout and schematic and schematic.pin_count() and layout.name.upper() != schematic.name.upper():
                differences.append(f"port {schematic.name} is on the layout net {layout.expanded_name()}")

    if verdicts == [MATCH]:
        # The deck skips lines it cannot read, so its match must cover every device of the netlist.
        if differences or nets or not layout_devices == device_count(schematic_netlist) == paired == devices:
            raise CheckError(f"{name}: {run.log} states a match that {run.report} does not hold")
        return Result(name, layout_devices, devices, True)
    if not circuits:
        differences.append(f"the deck paired no circuit; the layout gives {layout_devices} devices")
    elif nets and not differences:
        differences.append(f"{nets} nets differ")
    elif not differences:
        differences.append("every device and net pairs up, yet the deck flags the top-level ports")
    return Result(name, layout_devices, devices, False, "; ".join(differences))


def device_count(netlist):
    return sum(1 for circuit in netlist.each_circuit() for _ in circuit.each_device())


def _device_difference(layout, schematic):
    if schematic is None:
        return f"layout only: {_described(layout)}"
    if layout is None:
        return f"schematic only: {_described(schematic)}"
    return f"layout {_described(layout)} against schematic {_described(schematic)}"


def _described(device):
    parameters = " ".join(f"{definition.name}={device.parameter(definition.name):g}"
                          for definition in device.device_class().parameter_definitions())
    return f"{device.device_class().name} {parameters}"


def check(cells, deck, build, workers=WORKERS):
    """A Result or a CheckError for every cell, in the order given; each cell runs in a folder of its own."""
    deck_runner(deck)
    build = Path(build)

    def one(cell):
        try:
            return check_cell(cell, deck, build / cell.name)
        except CheckError as error:
            return error

    with ThreadPoolExecutor(max(1, min(workers, len(cells)))) as pool:
        return list(pool.map(one, cells))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--netlists", default=NETLISTS, help="the folder of the CDL netlists that make all writes")
    parser.add_argument("--build", default="build/check-lvs")
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--cell", nargs=3, action="append", default=[], metavar=("NAME", "LAYOUT", "SCHEMATIC"),
                        help="a cell beyond the configuration's; its CDL netlist is NAME.cdl in the netlists' folder")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        tech.new_layout(arguments.kit)
        cells = load_cells(arguments.config, arguments.netlists, arguments.kit)
        cells += extra_cells(arguments.cell, arguments.netlists, cells)
        outcomes = check(cells, arguments.deck, arguments.build, arguments.workers)
    except (CheckError, ValueError) as error:
        print(f"check-lvs: cannot run: {error}", file=sys.stderr)
        return 2

    header = ("cell", "layout devices", "schematic devices", "result")
    rows = []
    for cell, outcome in zip(cells, outcomes):
        if isinstance(outcome, CheckError):
            rows.append((cell.name, "-", "-", f"cannot run: {outcome}"))
        else:
            rows.append((cell.name, str(outcome.layout_devices), str(outcome.schematic_devices),
                         "match" if outcome.matched else f"MISMATCH: {outcome.detail}"))
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(3)]
    for row in [header] + rows:
        print("  ".join([cell.ljust(width) for cell, width in zip(row, widths)] + [row[3]]))

    errors = sum(isinstance(outcome, CheckError) for outcome in outcomes)
    mismatches = sum(isinstance(outcome, Result) and not outcome.matched for outcome in outcomes)
    compared = sum(outcome.schematic_devices for outcome in outcomes if isinstance(outcome, Result))
    verdict = "PASS" if not errors and not mismatches else "FAIL"
    print(f"check-lvs: {verdict}: {len(cells)} cells, {compared} devices compared, {mismatches} mismatches, "
          f"{errors} cells could not run, {time.monotonic() - start:.0f} s")
    return 2 if errors else 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
