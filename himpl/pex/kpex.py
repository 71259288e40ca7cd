"""Capacitances of a layout's wiring from klayout-pex (kpex) and its 2.5D engine, the MIM left to its model.

kpex gets a flat copy of the layout. Its LVS deck takes the bottom plate of a cap_cmim from the Metal5 under the MIM
without merging it across cells, so a plate drawn in three cells is three plates and no device; kpex then counts
the MIM as wiring (about 1 pF on LOP of the mixer) whatever --blackbox says.
"""

import math
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..check.deck import CheckError, read_layout

PROGRAM = "build/kpex-venv/bin/kpex"
VERSION = "0.6.12"  # as the Makefile installs it
MINUTES = 5
SUBSTRATE = "VSUBS"
HEADER = "Device;Net1;Net2;Capacitance [fF];Resistance [Ω]"
METALS = {"metal1_con": "Metal1", "metal2_con": "Metal2", "metal3_con": "Metal3", "metal4_con": "Metal4",
          "metal5_con": "Metal5", "topmetal1_con": "TopMetal1", "topmetal2_con": "TopMetal2"}
CAPACITOR = re.compile(r"C\S*\s+\S+\s+\S+\s+(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[fpnum]?", re.IGNORECASE)


class KpexError(Exception):
    """kpex failed, took too long, or left output that cannot be read."""


@dataclass(frozen=True)
class Result:
    capacitances: list  # (net1, net2, farads)
    lvsdb: Path
    netlist: Path

    def nets(self):
        """The nets of the capacitances, without the substrate."""
        return sorted({net for net1, net2, _ in self.capacitances for net in (net1, net2)} - {SUBSTRATE})


def available(kpex=PROGRAM):
    return Path(kpex).is_file() and os.access(kpex, os.X_OK)


def run(gds, schematic, folder, kpex=PROGRAM, minutes=MINUTES):
    """Extracts the capacitances of the top cell of gds in an emptied folder, with one thread."""
    gds, schematic, folder = Path(gds), Path(schematic), Path(folder)
    for path in (gds, schematic):
        if not path.is_file():
            raise KpexError(f"{path} does not exist")
    if not available(kpex):
        raise KpexError(f"no kpex at {kpex}")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    folder = folder.resolve()
    top = flat_copy(gds, folder)

    netlist = folder / "kpex.spice"
    command = [os.path.abspath(kpex), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--blackbox", "true",
               "--gds", str(folder / f"{top}.gds"), "--schematic", str(schematic.resolve()),
               "--out-dir", str(folder / "out"), "--out-netlist", str(netlist), "--threads", "1"]
    log = folder / "kpex.out"
    with log.open("w") as out:
        # kpex runs KLayout for its LVS; its own session lets a timeout end both.
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            try:
                os.killpg(process.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
            process.wait()
            raise KpexError(f"kpex took more than {minutes} minutes on {gds}; see {log}") from None
    if code:
        raise KpexError(f"kpex failed on {gds} ({code}); see {log}")
    return read(folder, top)


def read(folder, top):
    """The outputs of a finished run of kpex in folder on the top cell top."""
    folder = Path(folder)
    netlist = folder / "kpex.spice"
    outputs = folder / "out" / f"{top}__{top}"
    capacitances = read_capacitances(outputs / f"{top}_k25d_pex_netlist.csv")
    check_netlist(netlist, top)
    lvsdb = outputs / f"{top}.lvsdb.gz"
    if not lvsdb.is_file():
        raise KpexError(f"kpex wrote no LVS database {lvsdb}")
    return Result(capacitances, lvsdb, netlist)


def flat_copy(gds, folder):
    """Writes the top cell of gds flat to folder, under the cell's name, which kpex names its outputs by."""
    try:
        layout, top = read_layout(gds)
    except CheckError as error:
        raise KpexError(str(error)) from None
    top.flatten(-1, True)
    layout.write(str(folder / f"{top.name}.gds"))
    return top.name


def read_capacitances(path):
    """kpex's CSV netlist as (net1, net2, farads); a line that is no capacitance is a KpexError."""
    path = Path(path)
    if not path.is_file():
        raise KpexError(f"kpex wrote no {path}")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError:
        raise KpexError(f"{path} is not text") from None
    if not lines or lines[0] != HEADER:
        raise KpexError(f"{path} does not start with {HEADER!r}")

    capacitances = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(";")
        if len(fields) != 5 or not re.fullmatch(r"C\d+", fields[0]) or not fields[1] or not fields[2] or fields[4]:
            raise KpexError(f"{path}:{number}: not a capacitance: {line!r}")
        try:
            femtofarads = float(fields[3])
        except ValueError:
            raise KpexError(f"{path}:{number}: not a capacitance: {line!r}") from None
        if not math.isfinite(femtofarads) or femtofarads < 0:
            raise KpexError(f"{path}:{number}: not a capacitance: {line!r}")
        capacitances.append((fields[1], fields[2], femtofarads * 1e-15))
    if not capacitances:
        raise KpexError(f"{path} has no capacitances")
    return capacitances


def check_netlist(path, cell):
    """kpex's SPICE netlist holds the cell as a subcircuit, and each of its capacitors reads."""
    path = Path(path)
    if not path.is_file():
        raise KpexError(f"kpex wrote no {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise KpexError(f"{path} is empty")
    words = [line.split() for line in lines]
    if not any(word[:2] == [".SUBCKT", cell] for word in words) or [".ENDS"] not in [word[:1] for word in words]:
        raise KpexError(f"{path} holds no subcircuit {cell}")

    capacitors = [line for line in lines if line[0] in "Cc"]
    for line in capacitors:
        if not CAPACITOR.fullmatch(line.strip()):
            raise KpexError(f"{path}: not a capacitor: {line!r}")
    if not capacitors:
        raise KpexError(f"{path} has no capacitors")


def probes(lvsdb, nets=None):
    """A point on a metal shape of each net, {net: (layer, x, y)} in µm at the top level, from kpex's LVS database.

    Without nets, every net of the top cell that has metal; a net of nets that has none is a KpexError.
    """
    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(lvsdb))
    except RuntimeError as error:
        raise KpexError(f"{lvsdb} is not a readable LVS database: {str(error).splitlines()[0]}") from None
    layers = {}
    for name, ours in METALS.items():
        region = database.layer_by_name(name)
        if region is None:
            raise KpexError(f"{lvsdb} has no layer {name}")
        layers[ours] = region
    top = database.internal_top_cell().name
    circuit = database.netlist().circuit_by_name(top)
    if circuit is None:
        raise KpexError(f"{lvsdb} has no circuit {top}")

    dbu = database.internal_layout().dbu
    found = {}
    for net in circuit.each_net():
        name = net.expanded_name()
        if nets is not None and name not in nets:
            continue
        point = probe(database, net, layers)
        if point:
            layer, x, y = point
            found[name] = (layer, x * dbu, y * dbu)
    if nets is not None:
        missing = sorted(set(nets) - set(found))
        if missing:
            raise KpexError(f"{lvsdb} has no metal shape of the nets {', '.join(missing)}")
    return found


def probe(database, net, layers):
    """The centre of the widest piece of the net's metal, cut into trapezoids, in database units."""
    best = None
    for layer, region in layers.items():
        for polygon in database.shapes_of_net(net, region, True).merged().each():
            for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                box = piece.bbox()
                size = (min(box.width(), box.height()), box.area())
                if best is None or size > best[0]:
                    points = list(piece.each_point())
                    x = sum(point.x for point in points) / len(points)
                    y = sum(point.y for point in points) / len(points)
                    best = (size, layer, x, y)
    return best and best[1:]
