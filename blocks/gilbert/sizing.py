"""Sizes the Gilbert mixer from the gain, headroom, current, offset and isolation budgets of the design plan.

Writes blocks/gilbert/sizes.json and sizes.spice and prints the budget at every corner of the locked
specification. Device facts (V_BE, V_GS, the mirror's output current, the resistor and capacitor corner
factors, the V_BE mismatch of the units and the switching efficiency of the core) come from short
ngspice runs of the kit's models in build/sizing.
"""

import argparse
import cmath
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wiring as wiring_file  # noqa: E402

BLOCK = Path(__file__).resolve().parent
ROOT = BLOCK.parents[1]
LIMITS = ROOT / "signoff" / "gilbert.limits.toml"
BUILD = ROOT / "build" / "sizing"
GRID = 0.005
RUN_MINUTES = 5

# rppd: sheet resistance, contact resistance of one head (Ω·µm) and width bias of the kit's model
SHEET = 260.0
HEAD = 35.0
WIDTH_BIAS = 0.006
RPPD_MIN = 0.5
# cap_cmim area capacitance, fF/µm², and smallest side
MIM_DENSITY = 1.5
MIM_MIN = 1.14

# npn13G2 card at Nx = 4 (sg13g2_hbt_mod.lib), scaled by the corner's vbic_re and vbic_rbx
EMITTER_RESISTANCE = 7.13
BASE_RESISTANCE = 6.93 + 22.0
HBT_FACTORS = {"typ": (1.0, 1.0), "bcs": (0.73, 0.88), "wcs": (1.27, 1.12)}
# zero-bias collector capacitance of one Nx = 4 unit (cbco, cjc, cjcp), fF, taken at 0.7 for V_CB near 1 V
COLLECTOR_CAPACITANCE = (2.36, 1.53, 4.56)
REVERSE_BIAS = 0.7

BOLTZMANN_OVER_Q = 8.617333e-5
LO_AVAILABLE = 0.447
# the kit's extraction values that each corner's resistors follow: high-R at the slow corner, low-R at the fast ones
STYLES = {"typ": "nominal", "wcs": "high", "bcs": "low"}
NO_WIRING = {style: {"emitter": 0.0, "load": 0.0, "collector": 0.0, "output": 0.0} for style in STYLES.values()}
SOURCE_HALF = 50.0
LOAD_HALF = 1000.0
LOAD_CAPACITANCE = 0.1e-12
WORST_OF_40 = 2.3


class SizingError(Exception):
    """A size breaks a rule or a limit, or a device fact could not be found."""


@dataclass
class Design:
    """The choices the sizes follow from; every other size is computed."""

    supply: float = 3.3
    tail: float = 8.0e-3                 # at tt
    reference: float = 0.275e-3          # two fingers against the tail's 64
    tail_units: int = 8
    tail_fingers: int = 8
    reference_fingers: int = 2
    mirror_w: float = 10.0               # a finger: the most the model covers
    mirror_l: float = 0.5
    rf_units: int = 16                   # k, each side of the RF pair
    rf_nx: int = 2
    quad_units: int = 4                  # k of each quad transistor, even
    quad_nx: int = 2
    load: float = 200.0                  # R_L, two series halves
    load_w: float = 6.0
    degeneration_w: float = 24.0
    filter: float = 500.0                # series R of the IF ladder, two halves
    filter_w: float = 4.0
    filter_cap: float = 75e-15           # at each IF pin, its wiring included
    gain_target: float = 12.2            # dB at slow with the wiring below: 9 dB on the own netlist and what the equation leaves out
    bandwidth_target: float = 0.62e9     # 1 dB at slow with the wiring below: 0.5 GHz and 24 % room
    # the layout's wiring from the own extraction's report, at each set of via and sheet values (wiring.json)
    wiring: dict = field(default_factory=lambda: wiring_file.load())
    termination: float = 50.0            # each RF and LO pin to VSS: 100 Ω differential
    termination_w: float = 4.0
    rf_bias: float = 1000.0
    lo_bias: float = 500.0
    bias_w: float = 1.0
    reference_w: float = 1.0
    chain: float = 0.25e-3
    chain_w: float = 1.0
    quad_vce: float = 1.0                # at tt
    tail_vds: float = 0.55               # at tt
    rf_coupling: float = 1e-12
    lo_coupling: float = 1e-12
    decoupling: float = 2e-12


@dataclass
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    supply: float
    temp: float
    facts: dict = field(default_factory=dict)

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)

    def header(self, mismatch=False):
        suffix = "_mismatch" if mismatch else ""
        return (f".lib cornerMOShv.lib mos_{self.process}{suffix}\n.lib cornerHBT.lib hbt_{self.hbt}{suffix}\n"
                f".lib cornerRES.lib res_{self.res}{suffix}\n.lib cornerCAP.lib cap_{self.cap}\n.temp {self.temp}\n")


def load_specification(path=LIMITS):
    try:
        text = tomllib.loads(Path(path).read_text())
        corners = [Corner(entry["name"], entry["process"], entry["hbt"], entry["res"], entry["cap"],
                          float(entry["vdd"]), float(entry["temp"])) for entry in text["corner"]]
        limits = {entry["name"]: entry for entry in text["spec"] if not entry.get("stretch")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: cannot read its corners and limits ({error})") from None
    for row in ("supply_current", "vce_max", "conversion_gain", "if_bandwidth", "offset", "lo_isolation"):
        if row not in limits:
            raise SizingError(f"{path} has no row {row}")
    return corners, limits


# drawn sizes

def snap(value):
    return round(round(value / GRID) * GRID, 6)


def rppd_resistance(w, l):
    return SHEET * l / (w + WIDTH_BIAS) + 2 * HEAD / w


def rppd_length(name, resistance, w):
    length = snap((resistance - 2 * HEAD / w) * (w + WIDTH_BIAS) / SHEET)
    if length < RPPD_MIN:
        raise SizingError(f"{name}: {resistance:.4g} Ω needs l = {length} µm at w = {w} µm, under the rppd minimum of {RPPD_MIN} µm")
    return length


def degeneration_width(resistance, w):
    """The narrowest width from w up, in 1 µm steps, at which the resistor is at least the rppd minimum long."""
    while rppd_resistance(w, RPPD_MIN) > resistance:
        w += 1.0
        if w > 200:
            raise SizingError(f"R_E = {resistance:.3g} Ω cannot be drawn as one rppd")
    return w


def mim_side(name, capacitance):
    side = snap(math.sqrt(capacitance * 1e15 / MIM_DENSITY))
    if side < MIM_MIN:
        raise SizingError(f"{name}: {capacitance * 1e15:.3g} fF needs a side of {side} µm, under the cap_cmim minimum of {MIM_MIN} µm")
    return side


def wired(design, corner):
    """The wiring at the corner's via and sheet values."""
    try:
        return design.wiring[STYLES[corner.res]]
    except KeyError:
        raise SizingError(f"no wiring for the {corner.res} resistors of {corner.name}") from None


# IF ladder

def collector_capacitance(design, corner):
    """Junction capacitance on one quad collector node: two quad transistors of k units each."""
    cbco, cjc, cjcp = COLLECTOR_CAPACITANCE
    scale = design.quad_nx / 4
    unit = (cbco + cjc) * scale + cjcp * scale ** 0.8
    return 2 * design.quad_units * unit * REVERSE_BIAS * 1e-15 * corner.facts["cap_factor"]


def transimpedance(design, sizes, corner, frequency):
    """IF pin voltage over quad collector current, one side: R_L and C at the collector, R_F, C_F and the half load."""
    r, c = corner.facts["res_factor"], corner.facts["cap_factor"]
    wires = wired(design, corner)
    omega = 2 * math.pi * frequency
    collector = (1 / (design.load * r + wires["load"])
                 + 1j * omega * (sizes["shunt"] * c + collector_capacitance(design, corner) + wires["collector"]))
    output = 1 / LOAD_HALF + 1j * omega * (sizes["filter_cap"] * c + wires["output"] + LOAD_CAPACITANCE)
    return 1 / (collector * (1 + design.filter * r * output) + output)


def bandwidth(design, sizes, corner):
    reference = abs(transimpedance(design, sizes, corner, 50e6))
    low, high = 50e6, 20e9
    if abs(transimpedance(design, sizes, corner, high)) > reference * 10 ** (-1 / 20):
        return high
    for _ in range(60):
        middle = (low + high) / 2
        if abs(transimpedance(design, sizes, corner, middle)) > reference * 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return low


def shunt_for_bandwidth(design, sizes, corner):
    """The largest collector shunt capacitance that keeps the 1 dB bandwidth at the target."""
    low, high = 0.0, 5e-12
    trial = dict(sizes, shunt=0.0)
    if bandwidth(design, trial, corner) < design.bandwidth_target:
        raise SizingError(f"the IF ladder misses {design.bandwidth_target / 1e9:.2f} GHz at {corner.name} with no shunt capacitance")
    for _ in range(50):
        trial["shunt"] = (low + high) / 2
        if bandwidth(design, trial, corner) >= design.bandwidth_target:
            low = trial["shunt"]
        else:
            high = trial["shunt"]
    return low


# gain, isolation, offset

def emitter_path(design, sizes, corner):
    """R_E + wiring + 1/g_m + r_E + r_B/(β+1) of one side, Ω."""
    re_factor, rb_factor = HBT_FACTORS[corner.hbt]
    side = corner.facts["tail"] / 2
    units = design.rf_units
    emitter = EMITTER_RESISTANCE * 4 / design.rf_nx * re_factor / units
    base = BASE_RESISTANCE * (4 / design.rf_nx) ** 0.95 * rb_factor / units
    return (sizes["degeneration"] * corner.facts["res_factor"] + wired(design, corner)["emitter"] + corner.thermal_voltage / side + emitter
            + base / (corner.facts["beta"] + 1))


def gain(design, sizes, corner):
    ideal = 2 / math.pi * abs(transimpedance(design, sizes, corner, 500e6)) / emitter_path(design, sizes, corner)
    return 20 * math.log10(corner.facts["switching"] * ideal)


def attenuation(design, sizes, corner):
    return 20 * math.log10(abs(transimpedance(design, sizes, corner, 500e6)) / abs(transimpedance(design, sizes, corner, 10e9)))


def isolation(design, sizes, corner):
    pair = corner.facts["rf_sigma"] * math.sqrt(2 / design.rf_units)
    return 20 * math.log10(LO_AVAILABLE / (2 * WORST_OF_40 * pair)) - gain(design, sizes, corner) + attenuation(design, sizes, corner)


def offset(design, sizes, corner):
    """Three sigma of the differential IF offset from the quad's switching instants and the loads."""
    r = corner.facts["res_factor"]
    side = corner.facts["tail"] / 2
    divider = LOAD_HALF / (design.load * r + design.filter * r + LOAD_HALF)
    quad_pair = corner.facts["quad_sigma"] * math.sqrt(2 / design.quad_units)
    swing = corner.facts["lo_swing"]
    quad = math.sqrt(2) * side * 2 / (math.pi * swing) * quad_pair * design.load * r * divider
    load = side * design.load * r * corner.facts["load_sigma"] * divider
    return 3 * math.hypot(quad, load)


def headroom(design, sizes, corner):
    """Node voltages at rest. The RF pair's and the quad's base currents load the chain's two nodes."""
    f = corner.facts
    r = f["res_factor"]
    side = f["tail"] / 2
    base = f["tail"] / (f["beta"] + 1)
    top, middle, bottom = (sizes[name] * r for name in ("chain_top", "chain_mid", "chain_bottom"))
    lower = (corner.supply - 2 * f["vbe_diode"] - base * (middle + top) - base * top) / (top + middle + bottom)
    rf_bias = f["vbe_diode"] + lower * bottom
    lo_bias = rf_bias + (lower + base) * middle + f["vbe_diode"]
    rf_emitter = rf_bias - base / 2 * design.rf_bias * r - f["vbe_rf"]
    quad_emitter = lo_bias - base / 2 * design.lo_bias * r - f["vbe_quad"]
    output = corner.supply - side * design.load * r
    return {"load_drop": side * design.load * r, "if_dc": output, "quad_vce": output - quad_emitter,
            "quad_emitter": quad_emitter, "rf_vce": quad_emitter - rf_emitter, "rf_emitter": rf_emitter,
            "degeneration_drop": side * sizes["degeneration"] * r, "tail_vds": rf_emitter - side * sizes["degeneration"] * r,
            "tail_knee": f["tail_knee"], "chain": lower + 2 * base}


def supply_current(design, sizes, corner):
    return corner.facts["tail"] + corner.facts["reference"] + headroom(design, sizes, corner)["chain"]


# ngspice

def run_deck(text, name):
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not shutil.which("ngspice"):
        raise SizingError("ngspice and PDK_ROOT are needed for the device facts")
    shutil.copy(Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "deck.cir").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True,
                             env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SizingError(f"{name}: ngspice ran past {RUN_MINUTES} minutes") from None
    (folder / "deck.out").write_text(run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                raise SizingError(f"{name}: cannot read {line.strip()!r}; see {folder / 'deck.out'}") from None
    if run.returncode:
        raise SizingError(f"{name}: ngspice ended with code {run.returncode}; see {folder / 'deck.out'}")
    return figures


def require(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SizingError(f"{where} printed no {', '.join(missing)}; see {BUILD / where / 'deck.out'}")
    return figures


def device_facts(design, corner):
    side = design.tail / 2
    rf_unit = side / design.rf_units
    quad_unit = side / 2 / design.quad_units
    finger = design.mirror_w
    deck = f"""device facts at {corner.name}
{corner.header()}
Ichain ediode 0 dc {design.chain}
Xdiode 0 0 ediode 0 npn13G2 Nx=1
Irf erf 0 dc {rf_unit}
Xrf 0 0 erf 0 npn13G2 Nx={design.rf_nx}
Iquad equad 0 dc {quad_unit}
Xquad 0 0 equad 0 npn13G2 Nx={design.quad_nx}
Iref 0 gref dc {design.reference}
Xref gref gref 0 0 sg13_hv_nmos w={finger * design.reference_fingers}u l={design.mirror_l}u ng={design.reference_fingers}
Vtail dtail 0 {design.tail_vds}
Xtail dtail gref 0 0 sg13_hv_nmos w={finger}u l={design.mirror_l}u ng=1
Vres pres 0 1
Xres pres 0 0 rppd w=4u l=20u
Vcap pcap 0 dc 0 ac 1
Xcap pcap 0 cap_cmim w=20u l=20u
.control
set num_threads=1
op
let vbe_diode = -v(ediode)
let vbe_rf = -v(erf)
let vbe_quad = -v(equad)
let vgs = v(gref)
let finger = -i(vtail)
let res_factor = (1 / -i(vres)) / ({SHEET} * 20 / 4.006 + {2 * HEAD} / 4)
echo vbe_diode = $&vbe_diode
echo vbe_rf = $&vbe_rf
echo vbe_quad = $&vbe_quad
echo vgs = $&vgs
echo finger = $&finger
echo res_factor = $&res_factor
dc vtail 0 1.2 0.005
let knee_current = 0.9 * i(vtail)[200]
meas dc tail_knee when i(vtail)=knee_current cross=1
echo tail_knee = $&tail_knee
ac lin 1 1meg 1meg
let cap_factor = imag(i(vcap)) / (2 * pi * 1e6) / {400 * MIM_DENSITY * 1e-15 + 80 * 40e-18} * -1
echo cap_factor = $&cap_factor
.endc
.end
"""
    facts = require(run_deck(deck, f"facts_{corner.name}"), ["vbe_diode", "vbe_rf", "vbe_quad", "vgs", "finger",
                                                              "res_factor", "tail_knee", "cap_factor"], f"facts_{corner.name}")
    facts["beta"] = _beta(design, corner, rf_unit)
    return facts


def _beta(design, corner, current):
    deck = f"""current gain at {corner.name}
{corner.header()}
Ib 0 b dc 1u
Vc c 0 1
Xq c b 0 0 npn13G2 Nx={design.rf_nx}
.control
set num_threads=1
dc ib 0.02u 20u 0.02u
meas dc ib_at when i(vc)=-{current} cross=1
let beta = {current} / ib_at
echo beta = $&beta
.endc
.end
"""
    return require(run_deck(deck, f"beta_{corner.name}"), ["beta"], f"beta_{corner.name}")["beta"]


def mismatch_facts(design, corner, samples=200):
    """V_BE sigma of one unit of the RF pair and of the quad, and ΔR/R sigma of a load pair, from samples pairs each."""
    side = design.tail / 2
    units = {"rf": (design.rf_nx, side / design.rf_units), "quad": (design.quad_nx, side / 2 / design.quad_units)}
    load = rppd_length("R_L half", design.load / 2, design.load_w)
    lines = [".subckt sample"]
    for name, (nx, current) in units.items():
        for half in ("a", "b"):
            lines += [f"X{name}{half} 0 0 {name}_{half} 0 npn13G2 Nx={nx}", f"I{name}{half} {name}_{half} 0 dc {current}"]
    for half in ("a", "b"):
        lines += [f"Xload{half}1 load_{half} load_{half}m 0 rppd w={design.load_w}u l={load}u",
                  f"Xload{half}2 load_{half}m 0 0 rppd w={design.load_w}u l={load}u", f"Iload{half} 0 load_{half} dc 1m"]
    lines.append(".ends sample")
    lines += [f"X{n} sample" for n in range(1, samples + 1)]
    prints = []
    for n in range(1, samples + 1):
        prints += [f"let d = v(x{n}.rf_a) - v(x{n}.rf_b)", f"echo rf_{n} = $&d",
                   f"let d = v(x{n}.quad_a) - v(x{n}.quad_b)", f"echo quad_{n} = $&d",
                   f"let d = v(x{n}.load_a) / v(x{n}.load_b) - 1", f"echo load_{n} = $&d"]
    deck = (f"unit mismatch at {corner.name}\n{corner.header(mismatch=True)}.option seed=1\n" + "\n".join(lines)
            + "\n.control\nset num_threads=1\nop\n" + "\n".join(prints) + "\n.endc\n.end\n")
    figures = run_deck(deck, f"mismatch_{corner.name}")
    result = {}
    for name in ("rf", "quad", "load"):
        values = [figures[f"{name}_{n}"] for n in range(1, samples + 1) if f"{name}_{n}" in figures]
        if len(values) != samples:
            raise SizingError(f"mismatch_{corner.name} printed {len(values)} of {samples} {name} samples")
        # a pair's spread over √2: the sigma of one unit (V) or one load (relative)
        result[f"{name}_sigma"] = statistics.stdev(values) / math.sqrt(2) if name != "load" else statistics.stdev(values)
    return result


def core_deck(design, sizes, corner, stop=6e-9, window=2e-9):
    """The switching core with resistive loads only, driven like the conv bench; prints the collector gain and LO swing."""
    side = design.tail / 2
    lines = [f"switching core at {corner.name}", corner.header(), ".option noopiter", f"Vcc vcc 0 {corner.supply}",
             f"Itail tail 0 dc {corner.facts['tail']}"]
    for side_name, base, emitter, collector in (("p", "rfb_p", "e_p", "qe_p"), ("n", "rfb_n", "e_n", "qe_n")):
        for unit in range(1, design.rf_units + 1):
            lines.append(f"Xrf_{side_name}{unit} {collector} {base} {emitter} 0 npn13G2 Nx={design.rf_nx}")
        lines.append(f"Xre_{side_name} {emitter} tail 0 rppd w={sizes['degeneration_w']}u l={sizes['degeneration_l']}u")
    quad = {"1": ("out_p", "lob_p", "qe_p"), "2": ("out_n", "lob_n", "qe_p"), "3": ("out_p", "lob_n", "qe_n"), "4": ("out_n", "lob_p", "qe_n")}
    for member, (collector, base, emitter) in quad.items():
        for unit in range(1, design.quad_units + 1):
            lines.append(f"Xq{member}_{unit} {collector} {base} {emitter} 0 npn13G2 Nx={design.quad_nx}")
    load = rppd_length("R_L half", design.load / 2, design.load_w)
    for out in ("out_p", "out_n"):
        lines += [f"Xl1_{out} vcc {out}_m 0 rppd w={design.load_w}u l={load}u", f"Xl2_{out} {out}_m {out} 0 rppd w={design.load_w}u l={load}u"]
    facts = corner.facts
    # bases held where the bias chain puts them at tt: tail V_DS and quad V_CE as designed
    rf_bias = facts["vbe_rf"] + design.tail_vds + side * sizes["degeneration"] * facts["res_factor"]
    lo_bias = corner.supply - side * design.load * facts["res_factor"] - design.quad_vce + facts["vbe_quad"]
    amplitude = LO_AVAILABLE / 2
    rf = 4.47e-3 / 2
    lines += [f"Vlob lob 0 {lo_bias}", f"Vrfb rfb 0 {rf_bias}",
              f"Vlop src_lo_p 0 dc 0 sin(0 {2 * amplitude} 10g)", f"Vlon src_lo_n 0 dc 0 sin(0 {-2 * amplitude} 10g)",
              f"Rlop src_lo_p pin_lo_p {SOURCE_HALF}", f"Rlon src_lo_n pin_lo_n {SOURCE_HALF}",
              f"Rtlop pin_lo_p 0 {design.termination}", f"Rtlon pin_lo_n 0 {design.termination}",
              f"Clop pin_lo_p lob_p {design.lo_coupling}", f"Clon pin_lo_n lob_n {design.lo_coupling}",
              f"Rblop lob lob_p {design.lo_bias}", f"Rblon lob lob_n {design.lo_bias}",
              f"Vrfp src_rf_p 0 dc 0 sin(0 {2 * rf} 10.5g)", f"Vrfn src_rf_n 0 dc 0 sin(0 {-2 * rf} 10.5g)",
              f"Rrfp src_rf_p pin_rf_p {SOURCE_HALF}", f"Rrfn src_rf_n pin_rf_n {SOURCE_HALF}",
              f"Rtrfp pin_rf_p 0 {design.termination}", f"Rtrfn pin_rf_n 0 {design.termination}",
              f"Crfp pin_rf_p rfb_p {design.rf_coupling}", f"Crfn pin_rf_n rfb_n {design.rf_coupling}",
              f"Rbrfp rfb rfb_p {design.rf_bias}", f"Rbrfn rfb rfb_n {design.rf_bias}"]
    start = stop - window
    lines += [".control", "set num_threads=1", f"tran 1p {stop} 0 1p", "linearize",
              "let out = v(out_p) - v(out_n)", "let rf = v(pin_rf_p) - v(pin_rf_n)", "let lo = v(lob_p) - v(lob_n)"]
    for name, vector, frequency in (("out", "out", 500e6), ("rf", "rf", 10.5e9), ("lo", "lo", 10e9)):
        lines += [f"let {name}_c = {vector} * cos(2 * pi * {frequency} * time)", f"let {name}_s = {vector} * sin(2 * pi * {frequency} * time)",
                  f"meas tran {name}_ci integ {name}_c from={start} to={stop}", f"meas tran {name}_si integ {name}_s from={start} to={stop}",
                  f"let {name}_amplitude = 2 / {window} * sqrt({name}_ci ^ 2 + {name}_si ^ 2)"]
    lines += ["let core_gain = out_amplitude / rf_amplitude", "echo core_gain = $&core_gain", "echo lo_swing = $&lo_amplitude",
              ".endc", ".end", ""]
    return "\n".join(lines)


def switching(design, sizes, corner):
    figures = require(run_deck(core_deck(design, sizes, corner), f"core_{corner.name}"), ["core_gain", "lo_swing"], f"core_{corner.name}")
    # The core deck has no wiring, so neither has the ideal it is compared with.
    ideal_sizes = dict(sizes, shunt=0.0)
    load = design.load * corner.facts["res_factor"]
    ideal = 2 / math.pi * load / emitter_path(replace(design, wiring=NO_WIRING), ideal_sizes, corner)
    return figures["core_gain"] / ideal, figures["lo_swing"]


# sizing

def characterise(design, corners):
    with ThreadPoolExecutor(len(corners) * 2) as pool:
        facts = list(pool.map(lambda corner: device_facts(design, corner), corners))
        spreads = list(pool.map(lambda corner: mismatch_facts(design, corner), corners))
    for corner, fact, spread in zip(corners, facts, spreads):
        corner.facts = fact | spread


def size(design, corners):
    tt = _corner(corners, "tt")
    slow = _corner(corners, "slow")
    sizes = {}

    # mirror and currents
    sizes["reference"] = (design.supply - tt.facts["vgs"]) / design.reference / tt.facts["res_factor"]
    for corner in corners:
        corner.facts["reference"] = (corner.supply - corner.facts["vgs"]) / (sizes["reference"] * corner.facts["res_factor"])
        # the tail's fingers carry what one finger carries at the reference's V_GS and the tail's V_DS
        ratio = design.tail_units * design.tail_fingers * corner.facts["finger"] / design.reference
        corner.facts["tail"] = corner.facts["reference"] * ratio

    # IF ladder: C_F less the IF pin's wiring, then the shunt that leaves the target bandwidth at slow
    sizes["filter_cap"] = design.filter_cap - wired(design, slow)["output"]
    sizes["shunt"] = shunt_for_bandwidth(design, sizes, slow)

    # degeneration from the slow corner's gain, with the core's switching efficiency
    sizes["degeneration"] = 8.0
    for _ in range(2):
        sizes["degeneration_w"] = degeneration_width(sizes["degeneration"], design.degeneration_w)
        sizes["degeneration_l"] = rppd_length("R_E", sizes["degeneration"], sizes["degeneration_w"])
        with ThreadPoolExecutor(len(corners)) as pool:
            for corner, (efficiency, swing) in zip(corners, pool.map(lambda corner: switching(design, sizes, corner), corners)):
                corner.facts["switching"], corner.facts["lo_swing"] = efficiency, swing
        wanted = 10 ** (design.gain_target / 20) / slow.facts["switching"]
        others = emitter_path(design, dict(sizes, degeneration=0.0), slow)
        resistance = 2 / math.pi * abs(transimpedance(design, sizes, slow, 500e6)) / wanted - others
        sizes["degeneration"] = resistance / slow.facts["res_factor"]
        if sizes["degeneration"] <= 0:
            raise SizingError(f"the gain target of {design.gain_target} dB at slow needs no degeneration at all")
    sizes["degeneration_w"] = degeneration_width(sizes["degeneration"], design.degeneration_w)
    sizes["degeneration_l"] = rppd_length("R_E", sizes["degeneration"], sizes["degeneration_w"])
    sizes["degeneration"] = rppd_resistance(sizes["degeneration_w"], sizes["degeneration_l"])

    # bias chain from the node voltages at tt, with the base currents it feeds
    facts = tt.facts
    r = facts["res_factor"]
    side = facts["tail"] / 2
    base = facts["tail"] / (facts["beta"] + 1)
    rf_bias = facts["vbe_rf"] + design.tail_vds + side * sizes["degeneration"] * r + base / 2 * design.rf_bias * r
    lo_bias = design.supply - side * design.load * r - design.quad_vce + facts["vbe_quad"] + base / 2 * design.lo_bias * r
    drops = {"chain_top": (design.supply - lo_bias, design.chain + 2 * base),
             "chain_mid": (lo_bias - facts["vbe_diode"] - rf_bias, design.chain + base),
             "chain_bottom": (rf_bias - facts["vbe_diode"], design.chain)}
    for name, (drop, current) in drops.items():
        if drop <= 0:
            raise SizingError(f"the bias chain has no room for {name}: {drop:.3f} V at tt")
        sizes[name] = drop / current / r
    return sizes


def _corner(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise SizingError(f"the specification has no corner {name}")


def estimates(design, sizes, corners):
    """Every row's estimate at every corner, and the headroom table."""
    rows = {}
    for corner in corners:
        room = headroom(design, sizes, corner)
        rows[corner.name] = {
            "supply_current": supply_current(design, sizes, corner) * 1e3,
            "vce_max": max(room["quad_vce"], room["rf_vce"]),
            "conversion_gain": gain(design, sizes, corner),
            "if_bandwidth": bandwidth(design, sizes, corner) / 1e9,
            "offset": offset(design, sizes, corner) * 1e3,
            "lo_isolation": isolation(design, sizes, corner),
            "headroom": room,
        }
    return rows


HEADROOM_RULES = [
    ("quad_vce", "quad V_CE at least 0.8 V, for the IF swing", lambda room: room["quad_vce"] >= 0.8),
    ("quad_vce", "quad V_CE at most 1.25 V, so that 0.25 V of swing stays under 1.5 V", lambda room: room["quad_vce"] <= 1.25),
    ("rf_vce", "RF pair V_CE at least 0.8 V, for linearity", lambda room: room["rf_vce"] >= 0.8),
    ("tail_vds", "tail V_DS at least its knee plus 0.1 V", lambda room: room["tail_vds"] >= room["tail_knee"] + 0.1),
]
CURRENT_MARGIN = 0.9


def breaches(rows, limits):
    """Each broken rule and limit, as a sentence."""
    found = []
    for corner, row in rows.items():
        for figure, text, holds in HEADROOM_RULES:
            if not holds(row["headroom"]):
                found.append(f"{corner}: {text} ({figure} = {row['headroom'][figure]:.3f} V)")
        for name, limit in limits.items():
            value = row[name]
            if "min" in limit and value < limit["min"]:
                found.append(f"{corner}: {name} {value:.3g} {limit.get('unit', '')} is under its limit of {limit['min']}")
            if "max" in limit and value > limit["max"]:
                found.append(f"{corner}: {name} {value:.3g} {limit.get('unit', '')} is over its limit of {limit['max']}")
        if row["supply_current"] > CURRENT_MARGIN * limits["supply_current"]["max"]:
            found.append(f"{corner}: supply_current {row['supply_current']:.3g} mA leaves less than 10 % of its limit")
    return found


def drawn_sizes(design, sizes):
    return {
        "rf_units": design.rf_units, "quad_units": design.quad_units, "tail_units": design.tail_units,
        "rf_nx": design.rf_nx, "quad_nx": design.quad_nx, "diode_nx": 1,
        "degeneration_w": sizes["degeneration_w"], "degeneration_l": sizes["degeneration_l"],
        "load_w": design.load_w, "load_l": rppd_length("R_L half", design.load / 2, design.load_w),
        "filter_w": design.filter_w, "filter_l": rppd_length("R_F half", design.filter / 2, design.filter_w),
        "termination_w": design.termination_w, "termination_l": rppd_length("termination", design.termination, design.termination_w),
        "rf_bias_w": design.bias_w, "rf_bias_l": rppd_length("RF bias", design.rf_bias, design.bias_w),
        "lo_bias_w": design.bias_w, "lo_bias_l": rppd_length("LO bias", design.lo_bias, design.bias_w),
        "reference_w": design.reference_w, "reference_l": rppd_length("reference", sizes["reference"], design.reference_w),
        "chain_top_w": design.chain_w, "chain_top_l": rppd_length("chain top", sizes["chain_top"], design.chain_w),
        "chain_mid_w": design.chain_w, "chain_mid_l": rppd_length("chain middle", sizes["chain_mid"], design.chain_w),
        "chain_bottom_w": design.chain_w, "chain_bottom_l": rppd_length("chain bottom", sizes["chain_bottom"], design.chain_w),
        "shunt_w": mim_side("collector shunt", sizes["shunt"]), "shunt_l": mim_side("collector shunt", sizes["shunt"]),
        "filter_cap_w": mim_side("C_F", sizes["filter_cap"]), "filter_cap_l": mim_side("C_F", sizes["filter_cap"]),
        "rf_coupling_w": mim_side("RF coupling", design.rf_coupling), "rf_coupling_l": mim_side("RF coupling", design.rf_coupling),
        "lo_coupling_w": mim_side("LO coupling", design.lo_coupling), "lo_coupling_l": mim_side("LO coupling", design.lo_coupling),
        "decoupling_w": mim_side("decoupling", design.decoupling), "decoupling_l": mim_side("decoupling", design.decoupling),
        "mirror_w": design.mirror_w, "mirror_l": design.mirror_l, "tail_fingers": design.tail_fingers,
        "reference_fingers": design.reference_fingers,
    }


COUNTS = ("rf_units", "quad_units", "tail_units")
GENERATOR = "blocks/gilbert/sizing.py"


def write(drawn, folder=BLOCK):
    (folder / "sizes.json").write_text(json.dumps({"generator": f"generated by {GENERATOR}; do not edit"} | drawn, indent=1) + "\n")
    lines = [f"* generated by {GENERATOR}; do not edit. Widths and lengths in um."]
    lines += [f".param {name} = {value:g}" for name, value in drawn.items() if name not in COUNTS]
    (folder / "sizes.spice").write_text("\n".join(lines) + "\n")


def table(rows, limits):
    names = list(rows)
    lines = ["row".ljust(18) + "".join(name.rjust(10) for name in names) + "   limit      worst margin"]
    for row, unit in (("supply_current", "mA"), ("vce_max", "V"), ("conversion_gain", "dB"), ("if_bandwidth", "GHz"),
                      ("offset", "mV"), ("lo_isolation", "dB")):
        values = [rows[name][row] for name in names]
        limit = limits[row]
        if "min" in limit and "max" in limit:
            bound, margin = f"±{limit['max']:g}", limit["max"] - max(abs(value) for value in values)
        elif "min" in limit:
            bound, margin = f"≥ {limit['min']:g}", min(values) - limit["min"]
        else:
            bound, margin = f"≤ {limit['max']:g}", limit["max"] - max(values)
        lines.append(f"{row:<18}" + "".join(f"{value:10.3g}" for value in values) + f"   {bound:<8} {unit:<4} {margin:+.3g}")
    lines.append("")
    lines.append("headroom (V)".ljust(18) + "".join(name.rjust(10) for name in names))
    for figure in ("load_drop", "if_dc", "quad_vce", "quad_emitter", "rf_vce", "rf_emitter", "degeneration_drop", "tail_vds", "tail_knee"):
        lines.append(f"{figure:<18}" + "".join(f"{rows[name]['headroom'][figure]:10.3f}" for name in names))
    return "\n".join(lines)


def facts_table(corners):
    keys = ["vbe_rf", "vbe_quad", "vbe_diode", "vgs", "beta", "res_factor", "cap_factor", "tail", "reference",
            "switching", "lo_swing", "rf_sigma", "quad_sigma", "load_sigma"]
    lines = ["device fact".ljust(18) + "".join(corner.name.rjust(10) for corner in corners)]
    for key in keys:
        lines.append(f"{key:<18}" + "".join(f"{corner.facts[key]:10.4g}" for corner in corners))
    return "\n".join(lines)


def sizes_table(sizes):
    rows = [("R_E", sizes["degeneration"], "Ω"), ("R_ref", sizes["reference"], "Ω"), ("C_shunt", sizes["shunt"] * 1e15, "fF"),
            ("C_F", sizes["filter_cap"] * 1e15, "fF"),
            ("R_chain_top", sizes["chain_top"], "Ω"), ("R_chain_mid", sizes["chain_mid"], "Ω"), ("R_chain_bottom", sizes["chain_bottom"], "Ω")]
    return "\n".join(f"{name:<18}{value:10.4g} {unit}" for name, value, unit in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(BLOCK), help="folder for sizes.json and sizes.spice")
    parser.add_argument("--check", action="store_true", help="write nothing; fail when the committed sizes differ")
    arguments = parser.parse_args(argv)
    try:
        corners, limits = load_specification(arguments.limits)
        design = Design()
        characterise(design, corners)
        sizes = size(design, corners)
        drawn = drawn_sizes(design, sizes)
        rows = estimates(design, sizes, corners)
    except (SizingError, wiring_file.WiringError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(facts_table(corners))
    print()
    print(sizes_table(sizes))
    print()
    print(table(rows, limits))
    broken = breaches(rows, limits)
    if broken:
        print("sizing: refused, nothing written:", file=sys.stderr)
        for line in broken:
            print(f"  {line}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    if arguments.check:
        committed = json.loads((out / "sizes.json").read_text())
        committed.pop("generator", None)
        differing = sorted(key for key in set(committed) | set(drawn) if committed.get(key) != drawn.get(key))
        if differing:
            print(f"sizing: the committed sizes differ in {', '.join(differing)}", file=sys.stderr)
            return 1
        return 0
    out.mkdir(parents=True, exist_ok=True)
    write(drawn, out)
    print(f"\nwrote {out / 'sizes.json'} and {out / 'sizes.spice'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
