import re
import statistics
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import cdl
from himpl.pex import compare, extract, wires

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/pex"
MIXER_LAYOUT = ROOT / "build/gds/gilbert.gds"
MIXER_SCHEMATIC = ROOT / "build/gilbert/gilbert.spice"
OWN_NETLIST = ROOT / "build/pex/gilbert.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def box(left, bottom, right, top):
    return kdb.Region(kdb.Box(left, bottom, right, top))


def cuts(centres, size=190):
    half = size // 2
    return kdb.Region([kdb.Box(x - half, y - half, x + half, y + half) for x, y in centres])


def between(network, first, second, style="nominal"):
    return network.resistance([network.at[first]], [network.at[second]], style)


def inputs(*paths):
    for path in paths:
        assert path.is_file(), f"{path} does not exist; run make all"


# wires

def test_straight_wire_is_its_squares_at_each_sheet_value():
    # 10 squares at 0.110, 0.135 and 0.085 ohm a square
    wire = wires.network({"Metal1": box(0, 0, 10000, 1000)},
                         [("west", "Metal1", 0, 500), ("east", "Metal1", 10000, 500)])
    assert between(wire, "west", "east", "nominal") == pytest.approx(1.10, rel=1e-6)
    assert between(wire, "west", "east", "high") == pytest.approx(1.35, rel=1e-6)
    assert between(wire, "west", "east", "low") == pytest.approx(0.85, rel=1e-6)


def via_stack(centre_x, centre_y):
    """3 x 3 Via1 cuts of 0.19 um at a pitch of 0.41 um, between Metal1 and Metal2 squares of 1.8 um."""
    centres = [(centre_x + column * 410, centre_y + row * 410) for column in (-1, 0, 1) for row in (-1, 0, 1)]
    plate = box(centre_x - 900, centre_y - 900, centre_x + 900, centre_y + 900)
    return wires.network({"Metal1": plate, "Metal2": plate, "Via1": cuts(centres)},
                         [("lower", "Metal1", centre_x, centre_y), ("upper", "Metal2", centre_x, centre_y)])


def test_via_array_in_one_tile_is_one_cut_over_the_count():
    # 9 ohm / 9 cuts = 1.0 ohm; both attachments sit on the array's centre, so the metal adds nothing.
    stack = via_stack(1000, 1000)
    assert stack.arrays == 1
    assert between(stack, "lower", "upper") == pytest.approx(1.0, abs=0.01)
    assert between(stack, "lower", "upper", "high") == pytest.approx(20 / 9, abs=0.01)


def test_via_array_across_four_tiles_adds_up_in_parallel():
    # The same 9 cuts centred on a tile corner form arrays of 1, 2, 2 and 4 cuts: again 1.0 ohm, and the metal
    # from the centre to each array's centre adds a few hundredths.
    stack = via_stack(2000, 2000)
    assert stack.arrays == 4
    assert between(stack, "lower", "upper") == pytest.approx(1.0, abs=0.05)


def test_branch_gives_the_squares_of_each_path():
    # A 20 x 1 um bar with a 0.5 x 8 um stem at x = 6 um: west-east 20 squares, west-stem 6 + 16, east-stem 14 + 16.
    # The junction, where the current turns, is allowed one square.
    tee = box(0, 0, 20000, 1000) + box(5750, 1000, 6250, 9000)
    network = wires.network({"Metal1": tee}, [("west", "Metal1", 0, 500), ("east", "Metal1", 20000, 500),
                                              ("stem", "Metal1", 6000, 9000)])
    square = 0.110
    assert between(network, "west", "east") == pytest.approx(20 * square, abs=square)
    assert between(network, "west", "stem") == pytest.approx(22 * square, abs=square)
    assert between(network, "east", "stem") == pytest.approx(30 * square, abs=square)


def test_an_attachment_off_the_net_fails():
    with pytest.raises(wires.WireError, match=r"far at \(12\.000, 0\.500\) um lies on no Metal1"):
        wires.network({"Metal1": box(0, 0, 10000, 1000)}, [("far", "Metal1", 12000, 500)])


def test_a_cut_on_no_metal_fails():
    with pytest.raises(wires.WireError, match=r"Via1 cut at \(5\.000, 0\.500\) um lands on no Metal2"):
        wires.network({"Metal1": box(0, 0, 10000, 1000), "Metal2": box(0, 0, 2000, 1000), "Via1": cuts([(5000, 500)])},
                      [("west", "Metal1", 0, 500)])


# the mixer's own netlist

def test_the_own_netlist_keeps_every_device_of_the_schematic_as_drawn():
    inputs(OWN_NETLIST, MIXER_SCHEMATIC)
    schematic = cdl.read(MIXER_SCHEMATIC.read_text(), str(MIXER_SCHEMATIC), calls=True)
    own = compare.read(OWN_NETLIST)
    expected = Counter(device.model.lower() for device in schematic.devices)
    assert Counter(device.model for device in own.devices) == expected
    assert {device.name for device in own.devices} == {device.name for device in schematic.devices}

    # Each unit is a device of its own, with its own mismatch draw (R18).
    multiplied = [device.name for device in own.devices if "m" in device.parameters]
    assert not multiplied


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The units bench on the own netlist at tt: the deck's figures in the nominal run and in the first sample."""
    inputs(OWN_NETLIST, MIXER_LAYOUT, MIXER_SCHEMATIC)
    out = tmp_path_factory.mktemp("signoff")
    command = ["signoff", "sim", str(CASES / "own_netlist.toml"), "units", "--corner", "tt", "--out", str(out)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    runs = out / "spec/units"
    nominal, sample = figures(runs / "tt", run), figures(runs / "tt_sample_1", run)
    assert "extracted by the project" in (runs / "tt/cells.spice").read_text()
    return nominal, sample


def figures(folder, run):
    log = folder / "run.log"
    assert log.is_file(), run.stdout + run.stderr
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    assert {"p1_ic_ua", "p8_ic_ua"} <= set(found), f"{log} prints no collector currents"
    return found


def relative_difference(printed):
    return (printed["p1_ic_ua"] - printed["p8_ic_ua"]) / statistics.fmean([printed["p1_ic_ua"], printed["p8_ic_ua"]])


def test_units_of_one_transistor_are_wired_alike(simulated):
    nominal, _ = simulated
    assert 100 < nominal["p1_ic_ua"] < 1000 and 100 < nominal["p8_ic_ua"] < 1000
    # The wiring alone puts two units a few percent apart.
    assert abs(relative_difference(nominal)) < 0.05


def test_units_of_one_transistor_draw_their_own_mismatch(simulated):
    # The kit draws each npn13G2's area with a sigma of 10 %. Two units on the same base and emitter nets share
    # their current by area, so independent draws move the relative difference from its nominal, wired value
    # with a sigma of about 14 %, and land within 1 % of it with a chance of about 6 %. A draw shared by the
    # units would leave the difference at its wired value.
    nominal, sample = simulated
    assert abs(relative_difference(sample) - relative_difference(nominal)) > 0.01


# extraction of the mixer

def extract_command(gds, tmp_path):
    return [sys.executable, "-m", "himpl.pex.extract", "--gds", str(gds), "--schematic", str(MIXER_SCHEMATIC),
            "--out", str(tmp_path / "gilbert.spice"), "--build", str(tmp_path / "build"), "--kpex", "/nonexistent"]


@pytest.mark.parametrize("content", [None, "not a layout\n"], ids=["missing", "garbled"])
def test_a_missing_or_garbled_layout_fails_naming_the_file(tmp_path, content):
    inputs(MIXER_SCHEMATIC)
    gds = tmp_path / "gilbert.gds"
    if content is not None:
        gds.write_text(content)
    run = subprocess.run(extract_command(gds, tmp_path), cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert str(gds) in run.stderr
    assert "Traceback" not in run.stderr
    assert not (tmp_path / "gilbert.spice").exists()


@pytest.fixture(scope="module")
def own_model(tmp_path_factory):
    """The mixer's netlist extracted with klayout-pex taken away."""
    inputs(MIXER_LAYOUT, MIXER_SCHEMATIC)
    folder = tmp_path_factory.mktemp("own_model")
    result = extract.extract(MIXER_LAYOUT, MIXER_SCHEMATIC, folder, kpex_program="/nonexistent/kpex")
    return extract.text(result, MIXER_LAYOUT)


def test_without_kpex_the_own_model_gives_every_net_capacitance(own_model):
    header = [line for line in own_model.splitlines() if line.startswith("* capacitance:")]
    assert header == ["* capacitance: the own area and fringe model to substrate (himpl/pex/caps.py), "
                      "klayout-pex being missing"]

    netlist = compare.parse(own_model, "own model")
    capacitive = {netlist.net_of(node) for capacitor in netlist.capacitors for node in capacitor[:2]}
    assert netlist.nets() - capacitive == set()


def test_a_kpex_that_writes_nothing_fails_the_extraction(tmp_path):
    # the smallest test cell, a resistor with its substrate tap
    layout, schematic = ROOT / "build/gds/rppd_w1_l2.gds", ROOT / "cells/rppd_w1_l2.spice"
    inputs(layout)
    silent = tmp_path / "kpex"
    silent.write_text("#!/bin/sh\nexit 0\n")
    silent.chmod(0o755)
    with pytest.raises(extract.ExtractionError, match="klayout-pex failed: kpex wrote no"):
        extract.extract(layout, schematic, tmp_path / "build", kpex_program=silent)


# reduction of the netlist's wires

def effective(edges, first, second):
    """Effective resistance between two nodes of a list of (node, node, ohms)."""
    network = wires.Network()
    index = {}
    for a, b, _ in edges:
        for node in (a, b):
            if node not in index:
                index[node] = network.node("Metal1", 0, 0)
    network.resistors = [wires.Resistor(index[a], index[b], "Via1", ohms / 9.0) for a, b, ohms in edges]
    return network.resistance([index[first]], [index[second]])


def test_the_reduction_keeps_the_resistance_between_kept_nodes():
    # a ladder with a dangling branch, a series chain, a three-wire star and a mesh of four
    edges = [("A", "n1", 1.0), ("n1", "n2", 2.0), ("n2", "B", 3.0), ("n1", "n3", 5.0), ("n3", "n4", 1.5),
             ("n2", "n4", 2.5), ("n4", "C", 0.7), ("n3", "dangling", 4.0), ("n4", "n5", 1.1), ("n5", "n6", 0.9),
             ("n6", "n3", 1.3), ("n5", "B", 2.2), ("A", "n6", 6.0)]
    reduced, moved = extract._reduced(edges, {"A", "B", "C"})
    assert {node for a, b, _ in reduced for node in (a, b)} == {"A", "B", "C"}
    for first, second in (("A", "B"), ("A", "C"), ("B", "C")):
        assert effective(reduced, first, second) == pytest.approx(effective(edges, first, second), rel=1e-9)


def test_the_reduction_merges_a_short_into_the_named_node():
    reduced, moved = extract._reduced([("out_p", "out_p__3", 1e-4), ("out_p__3", "IFP", 2.0)], {"out_p", "out_p__3", "IFP"})
    assert moved["out_p__3"] == "out_p"
    assert reduced == [("IFP", "out_p", pytest.approx(2.0))]


def small_extraction():
    """Net A from its label through a short and a chain of two wires to a resistor's end, whose other end is B."""
    network = wires.Network()
    nodes = [network.node("Metal1", 0, 0) for _ in range(4)]
    network.resistors = [wires.Resistor(nodes[0], nodes[1], "Metal1", 1e-5), wires.Resistor(nodes[1], nodes[2], "Metal1", 10.0),
                         wires.Resistor(nodes[2], nodes[3], "Metal1", 20.0)]
    naming = {nodes[0]: "A", nodes[1]: "A__1", nodes[2]: "A__2", nodes[3]: "A__3"}
    device = ("XR1", "rppd", ["A__3", "B", "B"], (("w", "1u"), ("l", "2u")))
    return extract.Extraction("small", ("A", "B"), [device], {"A": (network, naming)}, [("A__1", "0", 1e-15)],
                              engine="none", terminals={("XR1", "rppd_1"): "A__3"})


def test_the_unreduced_netlist_keeps_every_wire_and_node_and_says_so():
    reduced = extract.text(small_extraction(), "small.gds").splitlines()
    unreduced = extract.text(small_extraction(), "small.gds", reduce=False).splitlines()
    assert [line for line in reduced if line[0] in "RC"] == ["R0 A A__3 3.3", "C0 A 0 1e-15"]
    assert [line for line in unreduced if line[0] in "RC"] == ["R0 A A__1 1.1e-06", "R1 A__1 A__2 1.1", "R2 A__2 A__3 2.2",
                                                              "C0 A__1 0 1e-15"]
    assert [line for line in unreduced if line.startswith("* unreduced:")]
    assert not [line for line in reduced if "unreduced" in line]
    assert [line for line in unreduced if line[0] not in "RC*"] == [line for line in reduced if line[0] not in "RC*"]
