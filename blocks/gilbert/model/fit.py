"""Fits the mixer's Verilog-A model at each corner to the op and ifbw benches on the own extracted netlist, and writes
the parameter table and the model's netlist."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

MODEL = Path(__file__).resolve().parent
BLOCK = MODEL.parent
ROOT = BLOCK.parents[1]
sys.path.insert(0, str(BLOCK))
import sizing  # noqa: E402

CONFIG = "signoff/gilbert.toml"
SCHEMATIC = ROOT / "build" / "gilbert" / "gilbert.spice"
SOURCES = BLOCK / "benches" / "sources.inc"
LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
TABLE = MODEL / "parameters.csv"
NETLIST = MODEL / "gilbert.spice"
BUILD = ROOT / "build" / "model" / "fit"
KIT_MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# the benches' sources: each side 50 ohm, LO 0.447 V and each ifbw RF tone 1.414 mV open-circuit
SOURCE_HALF = 50.0
LO_OPEN = 2 * 0.447
RF_OPEN = 2 * 1.414e-3
RF_FIT_HZ = 10.5e9
LO_HZ = 10e9
MIM_DENSITY = 1.5e-15

COLUMNS = ("corner", "res", "temp", "i_half", "i_rest", "gm", "lo_gain", "r_load", "c_collector", "r_filter", "c_output",
           "r_rf", "c_rf", "r_lo", "c_lo", "load_sigma", "area_sigma", "r_rf_unit", "r_quad_unit", "g_emitter", "capacitance_scale", "shape_error_db")
PARAMETERS = ("i_half", "i_rest", "gm", "lo_gain", "r_load", "c_collector", "r_filter", "c_output", "r_rf", "c_rf", "r_lo", "c_lo",
              "r_rf_unit", "r_quad_unit", "g_emitter")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FitError(Exception):
    """A bench failed, or its output or a kit file cannot be read."""


# bench runs

def run_bench(bench, corner, folder, reuse=False):
    folder = Path(folder)
    log = folder / "spec" / bench / corner / "run.log"
    if reuse:
        if not log.is_file():
            raise FitError(f"{log} does not exist: run fit.py without --reuse")
        return log.read_text(errors="replace")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.out").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise FitError(f"{' '.join(command)} failed ({run.returncode}); see {folder.parent / (folder.name + '.out')}")
    log = folder / "spec" / bench / corner / "run.log"
    if not log.is_file():
        raise FitError(f"{log} does not exist")
    return log.read_text(errors="replace")


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise FitError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"the run printed no {', '.join(missing)}")
    return figures


def read_ifbw(text):
    """{'gain': [(Hz, dB)], 'rf_pin': [(Hz, V)], 'lo': (pin V, base V)} from the ifbw bench's log."""
    found = {"gain": [], "rf_pin": [], "lo": None}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("if_gain", "rf_pin", "lo_amplitude"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise FitError(f"cannot read {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise FitError(f"cannot read {line.strip()!r}")
        if words[0] == "lo_amplitude":
            found["lo"] = tuple(values)
        else:
            found["gain" if words[0] == "if_gain" else "rf_pin"].append(tuple(values))
    if len(found["gain"]) < 10 or len(found["rf_pin"]) != len(found["gain"]) or found["lo"] is None:
        raise FitError(f"the ifbw log holds {len(found['gain'])} gains, {len(found['rf_pin'])} RF pin amplitudes and "
                       f"{'an' if found['lo'] else 'no'} LO amplitude line")
    return found


# kit facts

def kit_file(name):
    path = Path(os.path.expandvars(KIT_MODELS)) / name
    if not path.is_file():
        raise FitError(f"{path} does not exist (set PDK_ROOT)")
    return path.read_text(errors="replace")


def area_sigma():
    """The relative area sigma of one npn13G2 instance in the kit's mismatch models."""
    match = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", kit_file("sg13g2_hbt_mod_mismatch.lib"))
    if not match:
        raise FitError("sg13g2_hbt_mod_mismatch.lib gives no qarea spread")
    return float(match[1])


def rppd_mismatch():
    """smm_rsh (%), smm_w and smm_l (µm) of the kit's rppd model."""
    text = kit_file("resistors_mod_mismatch.lib")
    start = text.find(".model res_rppd")
    if start < 0:
        raise FitError("resistors_mod_mismatch.lib has no res_rppd model")
    card = text[start:text.find(".ends", start)]
    values = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"\+{name}=([0-9.eE+-]+)", card)
        if not match:
            raise FitError(f"res_rppd gives no {name}")
        values[name] = float(match[1])
    return values


def rppd_sheets():
    """The kit's rsh_rppd for each resistor corner: {'typ': 260.0, ...}."""
    text = kit_file("cornerRES.lib")
    sheets = {}
    for corner, body in re.findall(r"\.LIB res_(\w+)\n(.*?)\.ENDL", text, flags=re.S):
        match = re.search(r"rsh_rppd\s*=\s*([0-9.]+)", body)
        if match and not corner.endswith(("_mismatch", "_stat")):
            sheets[corner] = float(match[1])
    if not {"typ", "bcs", "wcs"} <= set(sheets):
        raise FitError(f"cornerRES.lib gives rsh_rppd for {sorted(sheets)} only")
    return sheets


def load_sigma(sizes, smm):
    """ΔR/R sigma between the two loads, each two rppd halves in series; only the body's sheet and size vary."""
    w, l = sizes["load_w"], sizes["load_l"]
    body = sizing.SHEET * l / (w + sizing.WIDTH_BIAS)
    heads = 2 * sizing.HEAD / w
    relative = math.sqrt((smm["smm_rsh"] / 100) ** 2 / (w * l) + (smm["smm_l"] / l) ** 2 / w + (smm["smm_w"] / w) ** 2 / l)
    half = relative * body / (body + heads)
    # two halves in series a load, two loads a pair: √2 / √2
    return half


def series_resistance(nx, corner, beta):
    """Emitter resistance plus base resistance over β + 1 of one npn13G2 unit, from the kit's card at the corner."""
    emitter, base = sizing.HBT_FACTORS[corner.hbt]
    return sizing.EMITTER_RESISTANCE * 4 / nx * emitter + sizing.BASE_RESISTANCE * (4 / nx) ** 0.95 * base / (beta + 1)


def collector_admittance(corner, schematic=SCHEMATIC):
    """Real part of the admittance into the RF pair's P collectors at the LO frequency, in the schematic at the
    corner's operating point with the LO at rest: the RF side's answer to the quad's emitter node."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise FitError(f"{schematic} does not exist: make netlists")
    text, count = re.subn(r"^(XQRF_P\d+) quad_emitter_p ", r"\1 rf_collector_p ", schematic.read_text(), flags=re.M)
    if not count:
        raise FitError(f"{schematic} has no RF pair collector on quad_emitter_p")
    text = text.replace(".ends", "Vprobe rf_collector_p quad_emitter_p dc 0 ac 1\n.ends", 1)
    sources = SOURCES.read_text().replace("{vdd}", str(corner.supply)).replace("{-lo_amplitude}", "-0.447").replace("{lo_amplitude}", "0.447")
    deck = (f"RF pair collector admittance at {corner.name}\n{corner.header()}.option noopiter\n{text}\n{sources}\n"
            "Vrfp rf_source_p 0 0\nVrfn rf_source_n 0 0\n.control\nset num_threads=1\nop\n"
            f"ac lin 1 {LO_HZ:g} {LO_HZ:g}\nlet admittance = abs(real(v.xdut.vprobe#branch))\n"
            "echo admittance = $&admittance\n.endc\n.end\n")
    try:
        return sizing.require(sizing.run_deck(deck, f"admittance_{corner.name}"), ["admittance"], corner.name)["admittance"]
    except sizing.SizingError as error:
        raise FitError(str(error)) from None


# fit

def input_capacitance(resistance, ratio, frequency):
    """C across R at a pin that the 50 ohm source half divides to ratio of its open-circuit voltage; 0 if none fits."""
    square = (resistance / ratio) ** 2 - (resistance + SOURCE_HALF) ** 2
    if square <= 0:
        return 0.0
    return math.sqrt(square) / SOURCE_HALF / (2 * math.pi * frequency * resistance)


def ladder(r_load, c_collector, r_filter, c_output, frequency):
    """IF pin voltage over collector current, one side, with the benches' 1 kohm and 0.1 pF half load."""
    omega = 2 * math.pi * numpy.asarray(frequency)
    collector = 1 / r_load + 1j * omega * c_collector
    output = 1 / sizing.LOAD_HALF + 1j * omega * (c_output + sizing.LOAD_CAPACITANCE)
    return 1 / (collector * (1 + r_filter * output) + output)


def switching(amplitude, thermal_voltage, points=4096):
    """Half the fundamental of tanh(A cos θ / 2 V_T): the conversion factor of the quad, 2/π when hard switched."""
    theta = numpy.linspace(0, 2 * math.pi, points, endpoint=False)
    return float(numpy.mean(numpy.tanh(amplitude * numpy.cos(theta) / (2 * thermal_voltage)) * numpy.cos(theta)))


def fit_corner(corner, op, ifbw, facts, sizes, wiring, smm, sigma, admittance):
    r, c = facts["res_factor"], facts["cap_factor"]
    design = sizing.Design()
    wires = wiring[sizing.STYLES[corner.res]]
    r_load = design.load * r + wires["load"]
    r_filter = design.filter * r
    shunt = sizes["shunt_w"] * sizes["shunt_l"] * MIM_DENSITY * c
    corner.facts = facts
    junction = sizing.collector_capacitance(design, corner)
    c_collector = shunt + junction + wires["collector"]
    c_output = sizes["filter_cap_w"] * sizes["filter_cap_l"] * MIM_DENSITY * c + wires["output"]

    # ladder shape: one scale on both capacitances, least squares in dB over the grid
    frequency = numpy.array([point[0] for point in ifbw["gain"]])
    measured = numpy.array([point[1] for point in ifbw["gain"]])
    shape = measured - measured[0]

    def error(scale):
        response = 20 * numpy.log10(numpy.abs(ladder(r_load, scale * c_collector, r_filter, scale * c_output, frequency)))
        return response - response[0] - shape

    scales = numpy.linspace(0.3, 3.0, 271)
    costs = [float(numpy.sum(error(scale) ** 2)) for scale in scales]
    best = scales[int(numpy.argmin(costs))]
    for step in (0.005, 0.0005):
        trial = numpy.arange(best - 10 * step, best + 10 * step, step)
        best = trial[int(numpy.argmin([float(numpy.sum(error(scale) ** 2)) for scale in trial]))]
    if best <= scales[0] or best >= scales[-1]:
        raise FitError(f"{corner.name}: the ladder's capacitance scale ran to the edge of its range ({best:.3f})")

    # gain, LO drive and ports
    thermal_voltage = sizing.BOLTZMANN_OVER_Q * (corner.temp + 273.15)
    lo_pin, lo_base = ifbw["lo"]
    conversion = switching(lo_base, thermal_voltage)
    transimpedance = abs(ladder(r_load, best * c_collector, r_filter, best * c_output, frequency[0]))
    gm = 10 ** (measured[0] / 20) / (conversion * transimpedance)
    termination = design.termination * r
    rf_ratio = dict(ifbw["rf_pin"])
    rf_at = min(rf_ratio, key=lambda hz: abs(hz - RF_FIT_HZ))
    i_half = (corner.supply - op["if_dc_v"]) / r_load
    return {
        "corner": corner.name, "res": corner.res, "temp": corner.temp,
        "i_half": i_half, "i_rest": op["idd_ma"] * 1e-3 - 2 * i_half, "gm": gm, "lo_gain": lo_base / lo_pin,
        "r_load": r_load, "c_collector": best * c_collector, "r_filter": r_filter, "c_output": best * c_output,
        "r_rf": termination, "c_rf": input_capacitance(termination, rf_ratio[rf_at] / RF_OPEN, rf_at),
        "r_lo": termination, "c_lo": input_capacitance(termination, lo_pin / LO_OPEN, LO_HZ),
        "load_sigma": load_sigma(sizes, smm), "area_sigma": sigma,
        "r_rf_unit": series_resistance(sizes["rf_nx"], corner, facts["beta"]),
        "r_quad_unit": series_resistance(sizes["quad_nx"], corner, facts["beta"]),
        "g_emitter": admittance,
        "capacitance_scale": best, "shape_error_db": float(numpy.sqrt(numpy.mean(error(best) ** 2))),
    }


# table and netlist

def write_table(rows, path=TABLE):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by blocks/gilbert/model/fit.py from the op and ifbw benches on the own extracted netlist; do not edit.\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = []
    for entry in csv.DictReader(lines):
        if set(entry) != set(COLUMNS) or None in entry.values():
            raise FitError(f"{path}: a row does not have the columns {', '.join(COLUMNS)}")
        row = {"corner": entry["corner"], "res": entry["res"]}
        for key in COLUMNS[2:]:
            try:
                row[key] = float(entry[key])
            except ValueError:
                raise FitError(f"{path}: {entry['corner']} has a garbled {key} {entry[key]!r}") from None
            if not math.isfinite(row[key]):
                raise FitError(f"{path}: {entry['corner']} has a garbled {key} {entry[key]!r}")
        rows.append(row)
    if not rows:
        raise FitError(f"{path} holds no corner")
    return rows


def netlist(rows, sheets):
    """The model's subcircuit: the kit's rppd sheet resistance picks the corner's rows, temperature runs between two."""
    groups = {}
    for row in rows:
        groups.setdefault(row["res"], []).append(row)
    ends = {}
    for res, members in groups.items():
        if res not in sheets:
            raise FitError(f"no kit sheet resistance for the {res} resistors of {members[0]['corner']}")
        members.sort(key=lambda row: row["temp"])
        if len({row["temp"] for row in members}) != len(members) or len(members) > 2:
            raise FitError(f"the {res} resistors have corners at {[row['temp'] for row in members]} °C: one or two temperatures")
        ends[res] = (members[0], members[-1])

    def chosen(column, end):
        expression = f"{ends[order[-1]][end][column]:.6g}"
        for res in reversed(order[:-1]):
            expression = f"abs(rsh_rppd - {sheets[res]:g}) < 1 ? {ends[res][end][column]:.6g} : {expression}"
        return "{" + expression + "}"

    order = sorted(ends)
    lines = ["* Generated by blocks/gilbert/model/fit.py from parameters.csv; do not edit.",
             "* The mixer's Verilog-A model (gilbert.va, compiled to build/model/gilbert.osdi by make).",
             "* Corners: " + ", ".join(f"{row['corner']} ({row['res']}, {row['temp']:g} C)" for row in rows),
             "* mismatch=0 leaves out the draws of the RF pair, the quad's two pairs and the loads.",
             ".subckt gilbert VCC VSS RFP RFN LOP LON IFP IFN mismatch=1",
             ".param draw_rf = {mismatch * agauss(0, 1, 1)}",
             ".param draw_quad_left = {mismatch * agauss(0, 1, 1)}",
             ".param draw_quad_right = {mismatch * agauss(0, 1, 1)}",
             ".param draw_load = {mismatch * agauss(0, 1, 1)}",
             "Nmixer VCC VSS RFP RFN LOP LON IFP IFN lo_base_p lo_base_n gilbert_card"]
    lines.append(f"+ temp_a={chosen('temp', 0)} temp_b={chosen('temp', 1)}")
    for name in PARAMETERS:
        lines.append(f"+ {name}_a={chosen(name, 0)} {name}_b={chosen(name, 1)}")
    sigma = {row["area_sigma"] for row in rows}
    loads = {row["load_sigma"] for row in rows}
    if len(sigma) != 1 or len(loads) != 1:
        raise FitError("the corners disagree on the mismatch spreads, which depend on the sizes alone")
    units = sizing.Design()
    lines += [f"+ area_sigma={sigma.pop():.6g} rf_units={units.rf_units} quad_units={units.quad_units} load_sigma={loads.pop():.6g}",
              "+ draw_rf={draw_rf} draw_quad_left={draw_quad_left} draw_quad_right={draw_quad_right} draw_load={draw_load}",
              ".model gilbert_card gilbert_va", ".ends gilbert", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist-only", action="store_true", help="rewrite gilbert.spice from the committed table")
    parser.add_argument("--reuse", action="store_true", help="read the bench runs of the last fit in build/model/fit")
    arguments = parser.parse_args(argv)
    try:
        sheets = rppd_sheets()
        if arguments.netlist_only:
            NETLIST.write_text(netlist(read_table(), sheets))
            print(f"wrote {NETLIST.relative_to(ROOT)}")
            return 0
        corners, _ = sizing.load_specification(LIMITS)
        sizes = json.loads((BLOCK / "sizes.json").read_text())
        design = sizing.Design()
        BUILD.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(len(corners) * 2) as pool:
            ops = {corner.name: pool.submit(run_bench, "op", corner.name, BUILD / f"op_{corner.name}", arguments.reuse) for corner in corners}
            ifbws = {corner.name: pool.submit(run_bench, "ifbw", corner.name, BUILD / f"ifbw_{corner.name}", arguments.reuse) for corner in corners}
            facts = {corner.name: pool.submit(sizing.device_facts, design, corner) for corner in corners}
            admittances = {corner.name: pool.submit(collector_admittance, corner) for corner in corners}
            rows = []
            smm, sigma = rppd_mismatch(), area_sigma()
            for corner in corners:
                op = read_figures(ops[corner.name].result(), ("idd_ma", "if_dc_v"))
                ifbw = read_ifbw(ifbws[corner.name].result())
                rows.append(fit_corner(corner, op, ifbw, facts[corner.name].result(), sizes, design.wiring, smm, sigma,
                                       admittances[corner.name].result()))
        write_table(rows)
        NETLIST.write_text(netlist(rows, sheets))
    except (FitError, sizing.SizingError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print("  ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}" for key, value in row.items()))
    print(f"wrote {TABLE.relative_to(ROOT)} and {NETLIST.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
