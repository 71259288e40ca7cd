"""Own devices against the kit's SG13_dev PCells, both extracted with the kit's KLayout LVS deck."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..devices.cmim import cmim
from ..devices.mos_hv import nmos_hv, pmos_hv
from ..devices.npn13g2 import npn13g2
from ..devices.rppd import rppd
from .deck import DECK, MINUTES, CheckError, deck_runner, run_deck

KLAYOUT_PATH = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"


@dataclass(frozen=True)
class Kind:
    draw: object
    pcell: str
    pcell_parameters: object


def _microns(value):
    return f"{value:g}u"


def _mos_parameters(size):
    # The PCell's w is the total over all fingers; HIMPL's is per finger.
    return {"w": _microns(round(size["w"] * size["ng"], 6)), "l": _microns(size["l"]), "ng": size["ng"]}


KINDS = {
    "npn13G2": Kind(lambda layout, size, name: npn13g2(layout, size["nx"], name=name),
                    "npn13G2", lambda size: {"Nx": size["nx"]}),
    "rppd": Kind(lambda layout, size, name: rppd(layout, size["w"], size["l"], name=name),
                 "rppd", lambda size: {"w": _microns(size["w"]), "l": _microns(size["l"])}),
    "cap_cmim": Kind(lambda layout, size, name: cmim(layout, size["w"], size["l"], name=name),
                     "cmim", lambda size: {"w": _microns(size["w"]), "l": _microns(size["l"])}),
    "sg13_hv_nmos": Kind(lambda layout, size, name: nmos_hv(layout, size["w"], size["l"], size["ng"], name=name),
                         "nmosHV", lambda size: _mos_parameters(size)),
    "sg13_hv_pmos": Kind(lambda layout, size, name: pmos_hv(layout, size["w"], size["l"], size["ng"], name=name),
                         "pmosHV", lambda size: _mos_parameters(size)),
}


@dataclass(frozen=True)
class Extracted:
    kind: str
    model: str
    parameters: dict


def load_sizes(path):
    try:
        entries = tomllib.loads(Path(path).read_text())["size"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"{path}: cannot read its [[size]] entries ({error})") from None
    sizes = {}
    for entry in entries:
        entry = dict(entry)
        device = entry.pop("device", None)
        if device not in KINDS:
            raise CheckError(f"{path}: device {device!r} is none of {', '.join(KINDS)}")
        name = f"{device.lower()}_" + "_".join(f"{key}{value:g}".replace(".", "p") for key, value in entry.items())
        if name in sizes:
            raise CheckError(f"{path}: {name} is listed twice")
        sizes[name] = (device, entry)
    if not sizes:
        raise CheckError(f"{path} lists no size")
    return sizes


def draw_own(device, size, gds, kit=tech.KIT):
    layout = tech.new_layout(kit)
    top = layout.create_cell(Path(gds).stem)
    drawn = KINDS[device].draw(layout, size, top.name + "_device")
    top.insert(_instance(drawn.cell))
    layout.write(str(gds))


def _instance(cell):
    import klayout.db as kdb
    return kdb.CellInstArray(cell.cell_index(), kdb.Trans())


def draw_kit(requests, folder):
    """Draws the kit's PCells through KLayout, which loads the kit's PCell library."""
    klayout = shutil.which("klayout")
    if not klayout:
        raise CheckError("klayout is not on the path")
    library = Path(os.path.expandvars(KLAYOUT_PATH))
    if "$" in str(library) or not library.is_dir():
        raise CheckError(f"the kit's klayout folder {library} does not exist (is PDK_ROOT set?)")
    request = Path(folder) / "kit_request.json"
    request.write_text(json.dumps(requests, indent=1))
    script = Path(__file__).with_name("kit_pcells.py")
    run = subprocess.run([klayout, "-zz", "-rd", f"request={request}", "-r", str(script)], capture_output=True, text=True,
                         env=os.environ | {"KLAYOUT_PATH": str(library)}, timeout=MINUTES * 60)
    missing = [entry["gds"] for entry in requests if not Path(entry["gds"]).is_file()]
    if run.returncode or missing:
        raise CheckError(f"drawing the kit's PCells failed ({run.returncode}): {(run.stderr or run.stdout).strip()[-400:]}")


def extract(gds, deck, folder):
    """The devices that the kit's LVS deck extracts from the top cell of gds."""
    # Without simplification every gate finger stays a device of its own, as the kit's PCell leaves its fingers unstrapped.
    run = run_deck(gds, deck, folder, "--net_only", "--no_simplify")
    if not run.netlist.is_file():
        raise CheckError(f"the kit's LVS deck wrote no netlist for {gds}; see {run.folder}")
    return parse_netlist(run.netlist.read_text(), str(run.netlist))


DEVICE_LINE = re.compile(r"^([A-Za-z])\S*\s+(.*)$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def parse_netlist(text, source="netlist"):
    devices = []
    lines = [line for line in re.sub(r"\n\+", " ", text).splitlines() if line.strip() and not line.startswith("*")]
    for line in lines:
        if line.upper().startswith((".SUBCKT", ".ENDS", ".END", ".INCLUDE", ".GLOBAL")):
            continue
        match = DEVICE_LINE.match(line)
        if not match:
            raise CheckError(f"{source}: cannot read the line {line!r}")
        words = match[2].split()
        parameters = {}
        while words and "=" in words[-1]:
            found = PARAMETER.match(words.pop())
            if not found:
                raise CheckError(f"{source}: cannot read a parameter in {line!r}")
            parameters[found[1].lower()] = number(found[2], source)
        if not words:
            raise CheckError(f"{source}: {line!r} names no model")
        devices.append(Extracted(match[1].upper(), words[-1], parameters))
    return devices


def number(text, source="netlist"):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise CheckError(f"{source}: {text!r} is not a number")
    return float(found[1]) * SCALE[found[2] or ""]


def compare(own, kit, relative=1e-9):
    """[(parameter, own value, kit value)] of every parameter that differs; a missing one differs too."""
    differences = []
    if own.model != kit.model:
        differences.append(("model", own.model, kit.model))
    for key in sorted(set(own.parameters) | set(kit.parameters)):
        mine, theirs = own.parameters.get(key), kit.parameters.get(key)
        if mine is None or theirs is None or abs(mine - theirs) > relative * max(abs(mine), abs(theirs)):
            differences.append((key, mine, theirs))
    return differences


def compare_all(own, kit, where):
    """Differences between two extracted device lists, paired in sorted order; no device on either side cannot run."""
    if not own or not kit:
        raise CheckError(f"{where}: the kit's LVS deck found {len(own)} own and {len(kit)} kit devices")
    if len(own) != len(kit):
        return [("devices", len(own), len(kit))]
    differences = []
    for mine, theirs in zip(sorted(own, key=_order), sorted(kit, key=_order)):
        differences += [difference for difference in compare(mine, theirs) if difference not in differences]
    return differences


def _order(device):
    return device.model, sorted(device.parameters.items())


def _values(devices, key):
    """A parameter over a device list, as value or value ×count, smallest first."""
    counts = {}
    for device in devices:
        value = device.model if key == "model" else device.parameters.get(key)
        counts[value] = counts.get(value, 0) + 1
    shown = [f"{_shown(value)}" + (f" ×{count}" if count > 1 else "")
             for value, count in sorted(counts.items(), key=lambda item: (item[0] is None, str(item[0]) if key == "model" else item[0] or 0))]
    return ", ".join(shown)


def check(sizes, build, deck=DECK, kit=tech.KIT, workers=None):
    """Returns the table rows and whether every size matched."""
    deck_runner(deck)
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    requests = []
    for name, (device, size) in sizes.items():
        draw_own(device, size, build / f"{name}_own.gds", kit)
        requests.append({"cell": f"{name}_kit", "pcell": KINDS[device].pcell,
                         "parameters": KINDS[device].pcell_parameters(size), "gds": str(build / f"{name}_kit.gds")})
    draw_kit(requests, build)

    jobs = [(name, side) for name in sizes for side in ("own", "kit")]
    with ThreadPoolExecutor(workers or os.cpu_count() or 1) as pool:
        found = dict(zip(jobs, pool.map(lambda job: extract(build / f"{job[0]}_{job[1]}.gds", deck, build / "lvs" / f"{job[0]}_{job[1]}"), jobs)))

    rows, ok = [], True
    for name in sizes:
        own, theirs = found[name, "own"], found[name, "kit"]
        differing = {key for key, *_ in compare_all(own, theirs, name)}
        ok &= not differing
        rows.append((name, "devices", str(len(own)), str(len(theirs)), "differs" if "devices" in differing else "equal"))
        keys = ["model"] + sorted({key for device in own + theirs for key in device.parameters})
        for key in keys:
            rows.append((name, key, _values(own, key), _values(theirs, key), "differs" if key in differing else "equal"))
    return rows, ok


def _shown(value):
    if value is None:
        return "missing"
    return value if isinstance(value, str) else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizes", default="tests/cases/device_sizes.toml")
    parser.add_argument("--build", default="build/check-devices")
    parser.add_argument("--deck", default=DECK)
    parser.add_argument("--kit", default=tech.KIT)
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        tech.new_layout(arguments.kit)
        rows, ok = check(load_sizes(arguments.sizes), arguments.build, arguments.deck, arguments.kit, arguments.workers)
    except (CheckError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"check-devices: cannot run: {error}", file=sys.stderr)
        return 2
    widths = [max(len(str(row[column])) for row in rows + [("size", "parameter", "own", "kit", "result")]) for column in range(5)]
    for row in [("size", "parameter", "own", "kit", "result")] + rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    sizes = len({row[0] for row in rows})
    print(f"check-devices: {'PASS' if ok else 'FAIL'}: {sizes} sizes, "
          f"{sum(row[4] == 'differs' for row in rows)} parameters differ, {time.monotonic() - start:.0f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
