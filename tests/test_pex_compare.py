from pathlib import Path

import pytest

from himpl.cdl import NetlistError
from himpl.pex.compare import compare, name_map, net_capacitance, parse, read, terminal_resistance, touches_npn

MAGIC_FILTER = Path(__file__).parent / "cases" / "pex" / "gilbert_magic_filter.spice"


def netlist(*lines):
    return parse("\n".join([".subckt cell a b", *lines, ".ends"]), "cell.spice")


# reading

def test_values_continuations_comments_and_model_case_are_read():
    read_back = netlist("* wires", "R1 a a__1 1k", "R2 a__1 a__2 2.5meg", "C1 a b 1.5f", "C2 a 0 2e-15",
                        "X1 a b c", "+ VSS NPN13G2 nx=2", "X2 a b 0 rppd w=10u l=0.5u", "Rfloat0 b__1 0 1e15")
    assert [resistor.ohms for resistor in read_back.resistors] == [1e3, 2.5e6]
    assert [capacitor.farads for capacitor in read_back.capacitors] == pytest.approx([1.5e-15, 2e-15])
    assert [(device.model, device.nodes) for device in read_back.devices] == [
        ("npn13g2", ("a", "b", "c", "VSS")), ("rppd", ("a", "b", "0"))]
    assert read_back.devices[0].parameters == {"nx": 2.0}
    assert read_back.devices[1].parameters == pytest.approx({"w": 10e-6, "l": 0.5e-6})
    assert read_back.net_of("a__1") == "a" and read_back.net_of("net_n8__a_n1654t0") == "net_n8"


@pytest.mark.parametrize("line", ["R1 a b", "R1 a b 1x", "C1 a b c 1f", "R1 a b 0", "Q1 a b c VSS npn13g2",
                                  "X1 a b rppd w=1u", "X1 a b foo", "X1 a b VSS rppd w=", ".param x=1"])
def test_a_line_that_cannot_be_read_fails_with_its_place(line):
    with pytest.raises(NetlistError, match=r"^cell\.spice:3: "):
        netlist("R0 a a__1 1", line)


def test_magic_excerpt_reads():
    magic = read(MAGIC_FILTER)
    assert (magic.name, len(magic.devices), len(magic.resistors), len(magic.capacitors)) == ("gilbert", 6, 20, 8)
    assert terminal_resistance(magic, "IFP") == pytest.approx(3.0956 + 0.90184 + 2.20333)
    assert net_capacitance(magic)["IFN"] == pytest.approx(2.98e-18 + 1.89991e-15 + 8.94e-18 + 5.69974e-15)
    assert not touches_npn(magic, "IFP")


# capacitance

def test_coupling_counts_on_both_nets_and_within_a_net_on_none():
    capacitance = net_capacitance(netlist("C1 a b 1f", "C2 a a__1 2f", "C3 a__1 0 3f", "C4 b__2 VSS 4f"))
    assert capacitance == pytest.approx({"a": 4e-15, "b": 5e-15, "VSS": 4e-15})


# resistance

def test_chain_adds():
    chain = netlist("X1 a b VSS rppd w=1u l=1u", "X2 c a__3 VSS rppd w=1u l=1u",
                    "R1 a a__1 10", "R2 a__1 a__2 20", "R3 a__2 a__3 30")
    assert terminal_resistance(chain, "a") == pytest.approx(60)


def test_parallel_pair_is_product_over_sum():
    pair = netlist("X1 a b VSS rppd w=1u l=1u", "X2 c a__1 VSS rppd w=1u l=1u", "R1 a a__1 30", "R2 a__1 a 60")
    assert terminal_resistance(pair, "a") == pytest.approx(20)


def test_branch_gives_its_largest_pair():
    branch = netlist("X1 a__1 b VSS rppd w=1u l=1u", "X2 a__2 b VSS rppd w=1u l=1u", "X3 a__3 b VSS rppd w=1u l=1u",
                     "R1 a__1 a 10", "R2 a__2 a 20", "R3 a__3 a 40")
    assert terminal_resistance(branch, "a") == pytest.approx(60)


def test_one_terminal_and_bulk_give_nothing():
    single = netlist("X1 a b VSS__1 rppd w=1u l=1u", "X2 c d VSS__2 rppd w=1u l=1u", "R1 VSS__1 VSS__2 5")
    assert terminal_resistance(single, "a") == 0.0
    assert terminal_resistance(single, "VSS") == 0.0


def test_a_terminal_without_a_path_fails():
    cut = netlist("X1 a b VSS rppd w=1u l=1u", "X2 a__1 c VSS rppd w=1u l=1u", "X3 a__2 d VSS rppd w=1u l=1u",
                  "R1 a a__1 10", "C1 a__2 a 1f")
    with pytest.raises(NetlistError, match="a__2 of a has no path"):
        terminal_resistance(cut, "a")


# comparison

@pytest.mark.parametrize("own, worst", [({"x": 2.0, "y": 0.25}, "y"), ({"x": 4.0, "y": 0.5}, "x")])
def test_worst_row_deviates_most_either_way(own, worst):
    assert compare({"x": 1.0, "y": 1.0}, own, 1.6).worst.net == worst


@pytest.mark.parametrize("ratio, within", [(1.6 * 1.001, False), (1.6 / 1.001, True),
                                           (1 / 1.6 / 1.001, False), (1 / 1.6 * 1.001, True)])
def test_tolerance_edge(ratio, within):
    comparison = compare({"x": 2e-15}, {"x": 2e-15 * ratio}, 1.6)
    assert comparison.rows[0].within is within
    assert comparison.passed is within


def test_a_net_on_one_side_fails():
    comparison = compare({"x": 1.0, "y": 1.0}, {"x": 1.0}, 1.6)
    assert comparison.only_reference == ("y",) and not comparison.passed


# names

OWN_FILTER = """.subckt gilbert VCC VSS RFP RFN LOP LON IFP IFN
XRF_P1 out_p filter_mid_p VSS rppd w=4u l=3.58u
XRF_P2 filter_mid_p IFP VSS rppd w=4u l=3.58u
XRF_N1 out_n filter_mid_n VSS rppd w=4u l=3.58u
XRF_N2 filter_mid_n IFN VSS rppd w=4u l=3.58u
XCF_P IFP VSS cap_cmim w=7.07u l=7.07u
XCF_N IFN VSS cap_cmim w=7.07u l=7.07u
.ends
"""


def test_generated_names_map_through_the_devices():
    mapping = name_map(read(MAGIC_FILTER), parse(OWN_FILTER, "own.spice"))
    assert mapping == {"net_n8_27_178_68": "filter_mid_p", "net_n4_09_178_68": "filter_mid_n"}


def test_two_names_for_one_net_fail():
    own = parse(OWN_FILTER.replace("XRF_N1 out_n filter_mid_n", "XRF_N1 out_n filter_mid_p"), "own.spice")
    with pytest.raises(NetlistError, match="net_n4_09_178_68 is filter_mid_n and filter_mid_p"):
        name_map(read(MAGIC_FILTER), own)
