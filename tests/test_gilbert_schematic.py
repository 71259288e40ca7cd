import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks/gilbert"
GENERATOR = BLOCK / "schematic.py"
NETLIST = ROOT / "build/gilbert/gilbert.spice"
REFERENCE = ROOT / "tests/cases/gilbert_reference.spice"
PORTS = ["VCC", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN"]
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")


def drawn(stem):
    return {"w": f"{{{stem}_w*1u}}", "l": f"{{{stem}_l*1u}}"}


# The size parameters of every device, as the sizing names them.
SIZES = [
    (r"XQRF_[PN]\d+|XQDUM_RF\d+", {"Nx": "{rf_nx}"}),
    (r"XQ[1-4]_\d+|XQDUM_Q\d+", {"Nx": "{quad_nx}"}),
    (r"XQD_(LO|RF)", {"Nx": "{diode_nx}"}),
    (r"XRE_[PN]", drawn("degeneration")),
    (r"XRL_[PN][12]|XRDUM_L\d", drawn("load")),
    (r"XCS_[PN]", drawn("shunt")),
    (r"XRF_[PN][12]|XRDUM_F\d", drawn("filter")),
    (r"XCF_[PN]", drawn("filter_cap")),
    (r"XMT_\d+|XMDUM\d", {"w": "{mirror_w*tail_fingers*1u}", "l": "{mirror_l*1u}", "ng": "{tail_fingers}"}),
    (r"XMR", {"w": "{mirror_w*reference_fingers*1u}", "l": "{mirror_l*1u}", "ng": "{reference_fingers}"}),
    (r"XRREF", drawn("reference")),
    (r"XRT_(RF|LO)[PN]", drawn("termination")),
    (r"XCC_RF[PN]", drawn("rf_coupling")),
    (r"XCC_LO[PN]", drawn("lo_coupling")),
    (r"XRB_RF[PN]", drawn("rf_bias")),
    (r"XRB_LO[PN]", drawn("lo_bias")),
    (r"XRCH_TOP", drawn("chain_top")),
    (r"XRCH_MID", drawn("chain_mid")),
    (r"XRCH_BOT", drawn("chain_bottom")),
    (r"XCD_(LO|RF)", drawn("decoupling")),
]
FIXED = {"rppd": {"m": "1", "b": "0"}, "cap_cmim": {"m": "1"}, "sg13_hv_nmos": {"m": "1"}, "npn13G2": {}}


def devices(text):
    """Each X line as name: (model, nets, parameters); any other statement but these fails."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".param", ".subckt", ".ends"):
            continue
        assert words[0].startswith("X"), f"cannot read the line {line!r}"
        count = next((index for index, word in enumerate(words) if "=" in word), len(words))
        assert all("=" in word for word in words[count:]), f"cannot read the line {line!r}"
        assert words[0] not in found, f"{words[0]} is there twice"
        name, *nets, model = words[:count]
        found[name] = (model, tuple(nets), dict(word.split("=", 1) for word in words[count:]))
    return found


def built():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make all writes it")
    return NETLIST.read_text()


def generate(sizes, out):
    return subprocess.run([sys.executable, str(GENERATOR), "schematic", "--sizes", str(sizes), "--out", str(out)],
                          capture_output=True, text=True, timeout=60)


def netlisted(schematic, folder):
    """xschem's netlist of a schematic, as the Makefile makes it."""
    rc = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    assert rc.is_file(), f"no xschem rc file {rc}; set PDK_ROOT"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
                          "-o", str(folder), "-N", "netlist.spice", str(schematic)],
                         env=os.environ | {"PDK": "ihp-sg13g2"}, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    text = (folder / "netlist.spice").read_text()
    assert "IS MISSING" not in text
    return text


# the built netlist

def test_netlist_holds_the_reference_devices():
    reference = devices(REFERENCE.read_text())
    netlist = devices(built())
    assert len(reference) == 123
    assert sorted(netlist) == sorted(reference)
    for name, (model, nets, _) in reference.items():
        assert netlist[name][:2] == (model, nets), name


def test_netlist_is_the_sizes_then_the_subcircuit():
    text = built()
    assert text.startswith((BLOCK / "sizes.spice").read_text().rstrip("\n") + "\n")
    assert [line for line in text.splitlines() if line.startswith(".subckt")] == [" ".join([".subckt gilbert", *PORTS])]
    assert text.rstrip().endswith(".ends")


def test_every_size_is_a_parameter_of_sizes_spice():
    defined = set(re.findall(r"^\.param\s+(\w+)\s*=", (BLOCK / "sizes.spice").read_text(), re.MULTILINE))
    for name, (model, _, parameters) in devices(built()).items():
        matches = [sizes for pattern, sizes in SIZES if re.fullmatch(pattern, name)]
        assert len(matches) == 1, f"{name} has {len(matches)} rows of sizes"
        assert parameters == matches[0] | FIXED[model], name
        for value in matches[0].values():
            assert set(NAME.findall(value)) <= defined, f"{name}: {value} uses a parameter that sizes.spice lacks"


def test_netlist_refuses_a_parameter_that_sizes_spice_lacks(tmp_path):
    subcircuit = tmp_path / "subcircuit.spice"
    subcircuit.write_text(" ".join([".subckt gilbert", *PORTS]) + "\n"
                          "XMR mirror_gate mirror_gate VSS VSS sg13_hv_nmos w={mirror_w*1u} l={mirror_l*1u} ng=1 m=1\n.ends\n")
    sizes = tmp_path / "sizes.spice"
    sizes.write_text(".param mirror_w = 10\n")
    out = tmp_path / "gilbert.spice"
    run = subprocess.run([sys.executable, str(GENERATOR), "netlist", "--parameters", str(sizes),
                          "--subcircuit", str(subcircuit), "--out", str(out)], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert f"{sizes} defines no parameter mirror_l, which XMR uses" in run.stderr
    assert not out.exists()


# the generator

def test_committed_schematic_is_what_its_generator_writes(tmp_path):
    run = generate(BLOCK / "sizes.json", tmp_path / "gilbert.sch")
    assert run.returncode == 0, run.stderr
    committed = (BLOCK / "gilbert.sch").read_text()
    assert committed == (tmp_path / "gilbert.sch").read_text()
    first = committed.splitlines()[0]
    assert first.startswith("v {xschem version=") and "Generated by blocks/gilbert/schematic.py" in first


@pytest.mark.parametrize("content, message", [
    (None, "sizes.json is missing"),
    ('{"rf_units": 8, "quad_units": ', "sizes.json is not JSON"),
    ('{"rf_units": 8, "tail_units": 8}', "sizes.json has no quad_units"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, content, message):
    sizes = tmp_path / "sizes.json"
    if content is not None:
        sizes.write_text(content)
    run = generate(sizes, tmp_path / "gilbert.sch")
    assert run.returncode != 0
    assert message in run.stderr
    assert sorted(tmp_path.iterdir()) == ([] if content is None else [sizes])


def test_two_quad_units_give_eight_quad_transistors_and_sixteen_dummies(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"rf_units": 8, "quad_units": 2, "tail_units": 8}))
    run = generate(sizes, tmp_path / "gilbert.sch")
    assert run.returncode == 0, run.stderr
    names = devices(netlisted(tmp_path / "gilbert.sch", tmp_path))
    assert sorted(name for name in names if re.fullmatch(r"XQ[1-4]_\d+", name)) == \
        sorted(f"XQ{transistor}_{unit}" for transistor in range(1, 5) for unit in (1, 2))
    assert sorted(name for name in names if name.startswith("XQDUM_Q")) == sorted(f"XQDUM_Q{unit}" for unit in range(1, 17))


# the symbol

def test_symbol_calls_the_subcircuit_with_its_ports(tmp_path):
    text = (BLOCK / "gilbert.sym").read_text()
    assert "type=subcircuit" in text
    pins = re.findall(r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\w+) dir=(\w+)\}$", text, re.MULTILINE)
    assert [name for _, _, name, _ in pins] == PORTS
    places = {name: (float(x) + 2.5, float(y) + 2.5) for x, y, name, _ in pins}
    assert all(places[name][0] < 0 for name in ("RFP", "RFN", "LOP", "LON"))
    assert all(places[name][0] > 0 for name in ("IFP", "IFN"))
    assert places["VCC"][1] < 0 < places["VSS"][1]
    # Each pin of the symbol meets a port of the top schematic, so that every net is driven.
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    labels = "\n".join(f"C {{{kinds[direction]}.sym}} {places[name][0]:g} {places[name][1]:g} 0 0 "
                       f"{{name=p{index} lab={name.lower()}}}" for index, (_, _, name, direction) in enumerate(pins))
    top = tmp_path / "top.sch"
    top.write_text(f"v {{xschem version=3.4.7 file_version=1.2}}\nG {{}}\nK {{}}\nV {{}}\nS {{}}\nE {{}}\n"
                   f"C {{{BLOCK / 'gilbert.sym'}}} 0 0 0 0 {{name=xmixer}}\n{labels}\n")
    calls = [line.split() for line in netlisted(top, tmp_path).splitlines() if line.startswith("xmixer ")]
    assert calls == [["xmixer", *(name.lower() for name in PORTS), "gilbert"]]
