import importlib.util
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import place, tech
from himpl.check import matching
from himpl.check.deck import CheckError
from himpl.devices import add_box, add_text
from himpl.devices.cmim import cmim
from himpl.devices.mos_hv import nmos_hv, pmos_hv
from himpl.devices.npn13g2 import npn13g2
from himpl.devices.rppd import rppd
from himpl.route import strap, via_stack

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/matching"
WORKERS = 2

# The block of tests/cases/matching/block.toml: the quad's array, dummy border included, and the load's row.
PITCH = (7.0, 8.0)
COLUMNS, ROWS = 6, 4
QUAD = ("Q4 Q3 Q2 Q1", "Q1 Q2 Q3 Q4")
CROSS = ("Q1 Q3 Q1 Q3", "Q4 Q2 Q4 Q2")
NETS = {"Q1": ("IFP", "LOP", "EA"), "Q2": ("IFN", "LON", "EA"), "Q3": ("IFP", "LON", "EB"), "Q4": ("IFN", "LOP", "EB")}
BUSES = ("IFP", "IFN", "LOP", "LON", "EA", "EB")
LOAD_X, LOAD_Y, LOAD_PITCH = 46.0, 10.0, 3.0
LOAD = ("dummy", "INA", "INB", "OUTB", "OUTA", "dummy")
QUAD_HOLE = kdb.DBox(-4.5, -4.5, 39.5, 29.0)
LOAD_HOLE = kdb.DBox(44.5, 8.0, 63.5, 14.0)
OUTER_HOLE = kdb.DBox(-7.0, -7.0, 66.0, 31.5)
RING_WIDTH = 1.0
QUAD_GAP = kdb.DBox(17.0, -6.0, 19.0, -4.0)
LOAD_SIDES_ONLY = (kdb.DBox(45.0, 6.5, 63.0, 8.5), kdb.DBox(45.0, 13.5, 63.0, 15.5))


# layouts

def ring(cell, hole, gaps=()):
    """A ptap loop of plain boxes, RING_WIDTH wide around hole, with gaps cut through every layer."""
    def loop(grow):
        outer, inner = hole.enlarged(RING_WIDTH + grow, RING_WIDTH + grow), hole.enlarged(-grow, -grow)
        region = kdb.Region(outer.to_itype(tech.DBU)) - kdb.Region(inner.to_itype(tech.DBU))
        for gap in gaps:
            region -= kdb.Region(gap.to_itype(tech.DBU))
        return region

    layout = cell.layout()
    for layer, grow in ((tech.ACTIV, 0.0), (tech.METAL1, 0.0), (tech.PSD, tech.RULES["pSD.c1"])):
        cell.shapes(layout.layer(layer.number, layer.datatype)).insert(loop(grow))
    inside = loop(-tech.RULES["Cnt.c"])
    half, step = tech.RULES["Cnt.a"] / 2, 0.5
    middle = hole.enlarged(RING_WIDTH / 2, RING_WIDTH / 2)
    points = [(middle.left + step * index, y) for index in range(int(middle.width() / step) + 1)
              for y in (middle.bottom, middle.top)]
    points += [(x, middle.bottom + step * index) for index in range(1, int(middle.height() / step))
               for x in (middle.left, middle.right)]
    for x, y in points:
        cut = kdb.DBox(x - half, y - half, x + half, y + half)
        if (kdb.Region(cut.to_itype(tech.DBU)) - inside).is_empty():
            add_box(cell, tech.CONT, cut.left, cut.bottom, cut.right, cut.top)


def bus_y(net, down):
    index = BUSES.index(net)
    return -10.0 - index if down else 34.5 + index


def wire_npn(cell, x, y, member, down):
    """Each terminal up to Metal3 and on a Metal3 strap to its net's Metal4 bus below or above the array."""
    collector, base, emitter = NETS[member]
    via_stack(cell, kdb.DBox(x - 0.75, y + 1.01, x - 0.45, y + 1.31), 0, 2)
    via_stack(cell, kdb.DBox(x - 0.15, y - 1.32, x + 0.15, y - 1.02), 0, 2)
    via_stack(cell, kdb.DBox(x + 0.45, y - 0.15, x + 0.75, y + 0.15), 1, 2)
    for offset, start, net in ((-0.6, 1.16, collector), (0.0, -1.17, base), (0.6, 0.0, emitter)):
        end = bus_y(net, down)
        strap(cell, tech.METAL3, [(x + offset, y + start), (x + offset, end)], 0.3)
        via_stack(cell, kdb.DBox(x + offset - 0.15, end - 0.2, x + offset + 0.15, end + 0.2), 2, 3)


def short_npn(cell, x, y, column, row):
    """C, B and E joined on Metal1 and taken to the quad's ring."""
    add_box(cell, tech.METAL1, x - 1.0, y - 1.26, x - 0.6, y + 1.25)
    via_stack(cell, kdb.DBox(x - 0.925, y - 0.3, x - 0.6, y + 0.3), 0, 1)
    middle = QUAD_HOLE.enlarged(RING_WIDTH / 2, RING_WIDTH / 2)
    if column == 0:
        strap(cell, tech.METAL1, [(x - 0.8, y), (middle.left, y)], 0.4)
    elif column == COLUMNS - 1:
        strap(cell, tech.METAL1, [(x - 0.8, y), (middle.right, y)], 0.4)
    elif row == 0:
        strap(cell, tech.METAL1, [(x - 0.8, y - 1.2), (x - 0.8, middle.bottom)], 0.4)
    else:
        strap(cell, tech.METAL1, [(x - 0.8, y + 1.2), (x - 0.8, middle.top)], 0.4)


def block(pattern=QUAD, without=(), moves=None, gaps=None):
    """The test block: without names dummy sites ("npn", column, row) to leave out, moves shifts units by (dx, dy),
    gaps cuts the rings "quad", "load" or "outer"."""
    moves, gaps = moves or {}, gaps or {}
    layout = tech.new_layout()
    top = layout.create_cell("block")
    unit = npn13g2(layout, 1, name="unit")
    half = rppd(layout, 1.0, 2.0, name="half")

    # quad
    for column in range(COLUMNS):
        for row in range(ROWS):
            key = ("npn", column, row)
            if key in without:
                continue
            x, y = column * PITCH[0], row * PITCH[1]
            dx, dy = moves.get(key, (0.0, 0.0))
            top.insert(kdb.DCellInstArray(unit.cell.cell_index(), kdb.DTrans(kdb.DVector(x + dx, y + dy))))
            if 0 < column < COLUMNS - 1 and 0 < row < ROWS - 1:
                wire_npn(top, x, y, pattern[row - 1].split()[column - 1], down=row == 1)
            else:
                short_npn(top, x, y, column, row)
    for index, net in enumerate(BUSES):
        join = -10.0 - index
        for down in (True, False):
            strap(top, tech.METAL4, [(join, bus_y(net, down)), (30.0, bus_y(net, down))], 0.4)
            via_stack(top, kdb.DBox(join - 0.2, bus_y(net, down) - 0.2, join + 0.2, bus_y(net, down) + 0.2), 3, 4)
        strap(top, tech.METAL5, [(join, bus_y(net, True)), (join, bus_y(net, False))], 0.4)
        add_text(top, tech.METAL4.label, net, 29.5, bus_y(net, True))

    # load
    heads = half.terminals
    for index, role in enumerate(LOAD):
        x = LOAD_X + index * LOAD_PITCH
        dx, dy = moves.get(("rppd", index), (0.0, 0.0))
        top.insert(kdb.DCellInstArray(half.cell.cell_index(), kdb.DTrans(kdb.DVector(x + dx, LOAD_Y + dy))))
        low, high = heads["P"][1].moved(x, LOAD_Y), heads["M"][1].moved(x, LOAD_Y)
        if role == "dummy":
            add_box(top, tech.METAL1, low.left, low.bottom, high.right, high.top)
            side = LOAD_HOLE.left - RING_WIDTH / 2 if index == 0 else LOAD_HOLE.right + RING_WIDTH / 2
            strap(top, tech.METAL1, [(x + 0.5, LOAD_Y + 1.0), (side, LOAD_Y + 1.0)], 0.4)
        else:
            add_text(top, tech.METAL1.label, role, low.center().x, low.center().y)
            pad = kdb.DBox(x + 0.2, high.bottom, x + 0.8, high.top)
            via_stack(top, pad, 0, 2 if role.endswith("A") else 1)
    middle = heads["M"][1].center().y + LOAD_Y
    strap(top, tech.METAL3, [(LOAD_X + 1.5, middle), (LOAD_X + 12.5, middle)], 0.3)
    strap(top, tech.METAL2, [(LOAD_X + 6.5, middle), (LOAD_X + 9.5, middle)], 0.3)

    # rings
    for name, hole in (("quad", QUAD_HOLE), ("load", LOAD_HOLE), ("outer", OUTER_HOLE)):
        ring(top, hole, gaps.get(name, ()))
    add_text(top, tech.METAL1.label, "VSS", OUTER_HOLE.left - RING_WIDTH / 2, 10.0)
    return layout


# A twin drawn with plain boxes: two halves on Metal3 that turn left and then right, so that both are 28 µm
# long between their end points, a shield on each side at the halves' own gap, and a via stack to Metal2 at each end.
HALVES = {"TP": [(0.0, 0.5), (9.5, 0.5), (9.5, 8.5), (20.0, 8.5)],
          "TN": [(0.0, -0.5), (10.5, -0.5), (10.5, 7.5), (20.0, 7.5)]}
SHIELDS = {"TP": [(0.0, 1.5), (8.5, 1.5), (8.5, 9.5), (20.0, 9.5)],
           "TN": [(0.0, -1.5), (11.5, -1.5), (11.5, 6.5), (20.0, 6.5)]}
TWIN_WIDTH, PAD_LENGTH = 0.4, 1.0


def twin(longer=None, by=0.0, unshielded=None, cut_removed=None):
    """The twin: longer names a half whose far end moves on by µm, unshielded a box cut out of the shields,
    cut_removed the half that loses one Via2 cut at its start."""
    layout = tech.new_layout()
    top = layout.create_cell("twin")
    for name, points in HALVES.items():
        points = list(points)
        if name == longer:
            points[-1] = (points[-1][0] + by, points[-1][1])
        strap(top, tech.METAL3, points, TWIN_WIDTH)
        for x, y in (points[0], points[-1]):
            via_stack(top, kdb.DBox(x - PAD_LENGTH / 2, y - TWIN_WIDTH / 2, x + PAD_LENGTH / 2, y + TWIN_WIDTH / 2), 1, 2)
        add_text(top, tech.METAL3.label, name, *points[0])
        strap(top, tech.METAL3, SHIELDS[name], TWIN_WIDTH)
    if unshielded:
        metal = layout.layer(tech.METAL3.number, tech.METAL3.datatype)
        region = kdb.Region(top.shapes(metal)) - kdb.Region(unshielded.to_itype(tech.DBU))
        top.shapes(metal).clear()
        top.shapes(metal).insert(region)
    if cut_removed:
        start = kdb.DPoint(*HALVES[cut_removed][0])
        cuts = top.shapes(layout.layer(tech.VIA2.number, tech.VIA2.datatype))
        cuts.erase(min(cuts.each(), key=lambda shape: shape.dbbox().center().distance(start)))
    return layout


# runs of the checker

def run_checker(gds, description, build, *options):
    started = time.monotonic()
    command = [sys.executable, "-m", "himpl.check.matching", str(gds), str(description), "--build", str(build), *options]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=600)
    return result.returncode, result.stdout, result.stderr, time.monotonic() - started


def row(output, group, figure):
    """Value, limit and result of one row of the checker's table."""
    for line in output.splitlines():
        cells = re.split(r"\s{2,}", line.strip(), maxsplit=4)
        if cells[:2] == [group, figure]:
            return tuple(cells[2:])
    raise AssertionError(f"no row {group} {figure} in:\n{output}")


def mismatched_schematic(folder):
    """The block's description over a schematic in which Q1A's collector is on IFN."""
    text = (CASES / "block.spice").read_text()
    assert "XQ1A IFP LOP EA" in text
    (folder / "block.spice").write_text(text.replace("XQ1A IFP LOP EA", "XQ1A IFN LOP EA"))
    (folder / "block.toml").write_text((CASES / "block.toml").read_text())
    return folder / "block.toml"


def listed_dummies(folder):
    """The block's description over a schematic that lists the dummies too, every terminal on VSS."""
    dummies = [f"XD{index} VSS VSS VSS VSS npn13G2 Nx=1" for index in range(16)]
    dummies += [f"XRD{index} VSS VSS VSS rppd w=1u l=2u" for index in range(2)]
    text = (CASES / "block.spice").read_text().replace(".ends", "\n".join(dummies) + "\n.ends")
    (folder / "block.spice").write_text(text)
    (folder / "block.toml").write_text((CASES / "block.toml").read_text())
    return folder / "block.toml"


BLOCKS = {
    "clean": {},
    "corner_dummy": dict(without={("npn", 0, 0)}),
    "edge_dummy": dict(without={("npn", 0, 1)}),
    "quad_ring_gap": dict(gaps={"quad": (QUAD_GAP,)}),
    "load_without_ring": dict(gaps={"load": LOAD_SIDES_ONLY}),
    "moved_more": dict(moves={("rppd", 1): (0.024, 0.0)}),
    "moved_less": dict(moves={("rppd", 1): (0.016, 0.0)}),
    "moved_q1": dict(moves={("npn", 1, 2): (0.4, 0.0)}),
    "cross": dict(pattern=CROSS),
    "mismatch": {},
    "listed_dummies": {},
}
SCHEMATICS = {"mismatch": mismatched_schematic, "listed_dummies": listed_dummies}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every block case through the checker, WORKERS at a time, each in a run folder of its own."""
    folder = tmp_path_factory.mktemp("blocks")

    def one(name):
        case = folder / name
        case.mkdir()
        block(**BLOCKS[name]).write(str(case / "block.gds"))
        description = SCHEMATICS[name](case) if name in SCHEMATICS else CASES / "block.toml"
        return name, run_checker(case / "block.gds", description, case / "run")

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, BLOCKS))


def test_a_correct_block_passes(runs, capsys):
    code, output, errors, seconds = runs["clean"]
    assert code == 0, output + errors
    # k = 2 parallel npn13G2 units a member and two series rppd halves a member, each unit found
    assert row(output, "quad", "units")[2] == "pass (Q1 2, Q2 2, Q3 2, Q4 2)"
    assert row(output, "load", "units")[2] == "pass (A 2, B 2)"
    for group, sites in (("quad", 16), ("load", 2)):
        assert row(output, group, "centroid error")[:2] == ("0.0000", "0.0050")
        assert row(output, group, "missing dummy") == ("0", "0", f"pass ({sites} sites held)")
        assert row(output, group, "ring gap")[:2] == ("closed", "closed")
        assert row(output, group, "ring contents")[0] == "0"
    reported = re.search(r"^check-matching: PASS: .*, ([0-9.]+) s$", output, re.MULTILINE)
    assert reported, output
    with capsys.disabled():
        print(f"\ncheck-matching on the test block (12 units, 18 dummy sites, 3 rings): {reported[1]} s by its own "
              f"clock, {seconds:.1f} s with the interpreter's start")


@pytest.mark.parametrize("case, site", [("corner_dummy", "(0, 0)"), ("edge_dummy", "(0, 8)")])
def test_a_removed_dummy_fails(runs, case, site):
    code, output, errors, _ = runs[case]
    assert code == 1, output + errors
    assert row(output, "quad", "missing dummy") == ("1", "0", f"MISS missing dummy: no npn13G2 Nx=1 at {site}")
    assert "check-matching: FAIL: missing dummy in quad;" in output


def test_a_gap_in_an_inner_ring_inside_a_closed_outer_ring_fails(runs):
    code, output, errors, _ = runs["quad_ring_gap"]
    assert code == 1, output + errors
    value, limit, result = row(output, "quad", "ring gap")
    assert (value, limit) == ("open", "closed")
    assert "the ptap loop around the group at (-5.5, -5.5; 40.5, 30) is open" in result
    assert "ring gap in quad" in output
    # the outer ring holds the load as well
    assert "also holds group load" in row(output, "quad", "ring contents")[2]
    assert row(output, "load", "ring gap")[:2] == ("closed", "closed")


def test_a_ring_cut_down_to_its_sides_inside_a_ring_around_another_group_fails(runs):
    code, output, errors, _ = runs["load_without_ring"]
    assert code == 1, output + errors
    value, _, result = row(output, "load", "ring gap")
    assert value == "open" and "the ptap loop around the group at (43.5, 7; 64.5, 15) is open" in result
    value, _, result = row(output, "load", "ring contents")
    assert value == "24"
    assert "also holds group quad: Q4 (2 units), Q3 (2 units), Q2 (2 units), Q1 (2 units), 16 dummies" in result


def test_a_unit_moved_just_past_the_tolerance_fails(runs):
    # one half of A moved by 24 nm: A's centroid moves 12 nm, the group's 6 nm, so each member is 6 nm off
    code, output, errors, _ = runs["moved_more"]
    assert code == 1, output + errors
    assert row(output, "load", "centroid error")[:2] == ("0.0060", "0.0050")
    assert "MISS centroid error" in row(output, "load", "centroid error")[2]


def test_a_unit_moved_just_inside_the_tolerance_passes(runs):
    code, output, errors, _ = runs["moved_less"]
    assert code == 0, output + errors
    assert row(output, "load", "centroid error")[:2] == ("0.0040", "0.0050")


def test_centroid_error_against_a_hand_calculation(runs):
    # One of Q1's two units moved 0.4 µm: Q1's centroid moves 0.2 µm and the centroid of all eight units
    # 0.05 µm, so Q1 is 0.15 µm from the group's centroid and every other member 0.05 µm.
    code, output, errors, _ = runs["moved_q1"]
    assert code == 1, output + errors
    value, _, result = row(output, "quad", "centroid error")
    assert value == "0.1500"
    assert "member Q1 is 0.1500 µm" in result


def test_a_two_by_two_cross_of_two_pairs_fails(runs):
    # Q1 Q3 Q1 Q3 under Q4 Q2 Q4 Q2: the pairs Q1 + Q2 and Q3 + Q4 share a centroid, yet each member sits half
    # a pitch off it both ways, sqrt(3.5² + 4²) = 5.3151 µm.
    code, output, errors, _ = runs["cross"]
    assert code == 1, output + errors
    assert row(output, "quad", "centroid error")[0] == "5.3151"
    assert "centroid error in quad" in output


def test_a_schematic_that_lists_the_dummies_passes_as_well(runs):
    code, output, errors, _ = runs["listed_dummies"]
    assert code == 0, output + errors
    assert row(output, "quad", "missing dummy")[2] == "pass (16 sites held)"


def test_a_layout_that_does_not_match_its_schematic_cannot_run(runs):
    code, output, errors, _ = runs["mismatch"]
    assert code == 2
    assert "cannot run: the layout does not match" in errors and "kit's LVS deck" in errors
    assert not output


# inputs that must stop the check

@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("clean") / "block.gds"
    block().write(str(path))
    return path


def description(folder, text, schematic=CASES / "block.spice"):
    path = folder / "description.toml"
    path.write_text(f'schematic = "{schematic}"\n' + text)
    return path


def quad(members='Q1 = ["XQ1A", "XQ1B"], Q2 = ["XQ2A", "XQ2B"]'):
    return f'[[group]]\nname = "quad"\nmembers = {{ {members} }}\n'


def test_a_garbled_gds_cannot_run(tmp_path):
    gds = tmp_path / "block.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled" * 40)
    code, _, errors, _ = run_checker(gds, CASES / "block.toml", tmp_path / "run")
    assert code == 2 and "is not a readable layout" in errors


def test_a_missing_gds_cannot_run(tmp_path):
    code, _, errors, _ = run_checker(tmp_path / "none.gds", CASES / "block.toml", tmp_path / "run")
    assert code == 2 and "none.gds" in errors


def test_a_check_that_cannot_run_leaves_no_report(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / matching.REPORT).write_text("check-matching: PASS: an earlier run\n")
    code, _, _, _ = run_checker(tmp_path / "none.gds", CASES / "block.toml", tmp_path / "run")
    assert code == 2 and not (tmp_path / "run" / matching.REPORT).exists()


def test_an_unknown_instance_name_cannot_run(tmp_path, clean_gds):
    path = description(tmp_path, quad('Q1 = ["XQ1A", "XQ9B"]'))
    code, _, errors, _ = run_checker(clean_gds, path, tmp_path / "run")
    assert code == 2 and "unknown instance name XQ9B" in errors


def test_an_instance_in_two_members_cannot_run(tmp_path, clean_gds):
    path = description(tmp_path, quad('Q1 = ["XQ1A", "XQ1B"], Q2 = ["XQ1B"]'))
    code, _, errors, _ = run_checker(clean_gds, path, tmp_path / "run")
    assert code == 2 and "listed twice" in errors


def test_a_dummy_as_a_member_cannot_run(tmp_path, clean_gds):
    folder = tmp_path / "dummies"
    folder.mkdir()
    listed_dummies(folder)
    path = description(tmp_path, quad('Q1 = ["XQ1A", "XQ1B"], Q2 = ["XD3"]'), schematic=folder / "block.spice")
    code, _, errors, _ = run_checker(clean_gds, path, tmp_path / "run")
    assert code == 2 and "XD3 has every terminal on one net, so it is a dummy" in errors


def test_a_group_with_no_devices_cannot_run(tmp_path, clean_gds):
    path = description(tmp_path, quad(""))
    code, _, errors, _ = run_checker(clean_gds, path, tmp_path / "run")
    assert code == 2 and "group quad has no devices" in errors


def test_a_missing_schematic_cannot_run(tmp_path, clean_gds):
    path = description(tmp_path, quad(), schematic=tmp_path / "none.spice")
    code, _, errors, _ = run_checker(clean_gds, path, tmp_path / "run")
    assert code == 2 and "none.spice does not exist" in errors


def test_a_group_without_a_schematic_cannot_run(tmp_path, clean_gds):
    path = tmp_path / "description.toml"
    path.write_text(quad())
    code, _, errors, _ = run_checker(clean_gds, path, tmp_path / "run")
    assert code == 2 and "names its schematic" in errors


@pytest.mark.parametrize("text, message", [
    ("[[group]\nname =", "description.toml"),
    ('[[group]]\nname = "quad"\nmembers = { Q1 = ["XQ1A"] }\ntolerence = 0.01\n', "unknown key tolerence"),
    ('[[group]]\nname = "quad"\nmembers = { Q1 = ["XQ1A"] }\ndummies = [{ at = [0.0, 0.0], kind = "npn13G2" }]\n',
     "needs Nx"),
    ('[[group]]\nname = "quad"\nmembers = { Q1 = ["XQ1A"] }\ndummies = [{ at = [0.0], kind = "npn13G2", Nx = 1 }]\n',
     "a point is [x, y]"),
    ('[[group]]\nname = "quad"\nmembers = { Q1 = ["XQ1A"] }\ntolerance = -0.001\n', "tolerance is a distance"),
])
def test_a_garbled_description_cannot_run(tmp_path, clean_gds, text, message):
    path = tmp_path / "description.toml"
    path.write_text(f'schematic = "{CASES / "block.spice"}"\n' + text)
    code, _, errors, _ = run_checker(clean_gds, path, tmp_path / "run")
    assert code == 2 and message in errors


def test_a_deck_that_is_not_there_cannot_run(tmp_path, clean_gds):
    code, _, errors, _ = run_checker(clean_gds, CASES / "block.toml", tmp_path / "run",
                                     "--deck", str(tmp_path / "nokit/libs.tech/klayout/tech/lvs"))
    assert code == 2 and "has no" in errors and "run_lvs.py" in errors


def test_a_deck_that_fails_cannot_run(tmp_path, clean_gds):
    deck = tmp_path / "nokit"
    deck.mkdir()
    (deck / "run_lvs.py").write_text("import sys\nsys.exit(3)\n")
    code, _, errors, _ = run_checker(clean_gds, CASES / "block.toml", tmp_path / "run", "--deck", str(deck))
    assert code == 2 and "the kit's LVS deck failed" in errors


def test_a_top_cell_that_is_not_the_schematic_circuit_cannot_run(tmp_path):
    layout = block()
    layout.rename_cell(layout.top_cells()[0].cell_index(), "other")
    gds = tmp_path / "other.gds"
    layout.write(str(gds))
    code, _, errors, _ = run_checker(gds, CASES / "block.toml", tmp_path / "run")
    assert code == 2 and "the top cell" in errors and "is other" in errors


# dummy sites, read from the geometry alone

@pytest.fixture(scope="module")
def geometry(clean_gds):
    return matching.Geometry(clean_gds)


@pytest.mark.parametrize("site, problem", [
    (matching.Site((7.0, 0.0), "npn13G2", (("Nx", 1),)), ""),
    (matching.Site((7.0, 0.0), "npn13G2", (("Nx", 2),)), "(7, 0) holds npn13G2 Nx=1, not npn13G2 Nx=2"),
    (matching.Site((46.5, 11.0), "rppd", (("w", 1.0), ("l", 2.0))), ""),
    (matching.Site((46.5, 11.0), "rppd", (("w", 1.0), ("l", 2.005))), "(46.5, 11) holds rppd w=1 l=2, not rppd w=1 l=2.005"),
    (matching.Site((46.5, 11.0), "rppd", (("w", 1.005), ("l", 2.0))), "(46.5, 11) holds rppd w=1 l=2, not rppd w=1.005 l=2"),
    (matching.Site((46.5, 11.0), "npn13G2", (("Nx", 1),)), "(46.5, 11) holds rppd w=1 l=2, not npn13G2 Nx=1"),
    (matching.Site((3.5, 4.0), "npn13G2", (("Nx", 1),)), "no npn13G2 Nx=1 at (3.5, 4)"),
], ids=["npn", "npn of another size", "rppd", "rppd just longer", "rppd just wider", "another kind", "nothing"])
def test_a_dummy_site_holds_a_device_of_its_kind_and_size(geometry, site, problem):
    assert matching.dummy_problem(site, geometry, []) == problem


def test_every_kind_of_device_is_read_with_its_size(tmp_path):
    layout = tech.new_layout()
    top = layout.create_cell("kinds")
    drawn = [(npn13g2(layout, 2), "npn13G2", {"Nx": 2}),
             (rppd(layout, 0.5, 4.0), "rppd", {"w": 0.5, "l": 4.0}),
             (cmim(layout, 5.0, 7.0), "cap_cmim", {"w": 5.0, "l": 7.0}),
             (nmos_hv(layout, 1.0, 0.45, fingers=2), "sg13_hv_nmos", {"w": 2.0, "l": 0.45, "ng": 2}),
             (pmos_hv(layout, 1.5, 0.4, fingers=3), "sg13_hv_pmos", {"w": 4.5, "l": 0.4, "ng": 3})]
    for index, (device, *_) in enumerate(drawn):
        top.insert(kdb.DCellInstArray(device.cell.cell_index(), kdb.DTrans(kdb.DVector(20.0 * index, 0.0))))
    layout.write(str(tmp_path / "kinds.gds"))
    found = sorted(matching.Geometry(tmp_path / "kinds.gds").devices, key=lambda device: device.box.left)
    assert [(device.kind, pytest.approx(device.size)) for device in found] == [(kind, size) for _, kind, size in drawn]


def test_a_site_on_a_connected_unit_is_no_dummy(geometry):
    unit = matching.Unit("Q4", (7.0, 8.225), kdb.DBox(4.55, 5.57, 9.45, 10.88))
    site = matching.Site((7.0, 8.0), "npn13G2", (("Nx", 1),))
    assert matching.dummy_problem(site, geometry, [unit]) == "(7, 8) holds a connected npn13G2 (Q4), not a dummy"


# rings, read from the geometry alone

def rings(folder, gaps=(), contacts=True):
    """The quad's ring, cut by gaps, without an outer ring; contacts False draws it without Cont."""
    layout = tech.new_layout()
    top = layout.create_cell("rings")
    ring(top, QUAD_HOLE, gaps)
    if not contacts:
        layout.clear_layer(layout.layer(tech.CONT.number, tech.CONT.datatype))
    layout.write(str(folder / "rings.gds"))
    return matching.Geometry(folder / "rings.gds").ptap


INSIDE = [("Q1", kdb.DBox(4.55, 13.57, 9.45, 18.88)), ("Q2", kdb.DBox(25.55, 5.57, 30.45, 10.88))]


def test_a_closed_ring_holds_its_group(tmp_path):
    gap, contents = matching.ring_rows("quad", rings(tmp_path), INSIDE, [], tech.DBU)
    assert (gap.value, gap.miss, contents.value, contents.miss) == ("closed", "", "0", "")


@pytest.mark.parametrize("gaps, contacts", [((QUAD_GAP,), True), ((), False)], ids=["gap", "no contacts"])
def test_a_ring_with_a_gap_or_without_contacts_is_no_loop(tmp_path, gaps, contacts):
    gap, _ = matching.ring_rows("quad", rings(tmp_path, gaps, contacts), INSIDE, [], tech.DBU)
    assert (gap.value, gap.miss) == ("open", "no closed ptap loop holds the whole group")


def test_an_open_ring_inside_a_closed_one_is_a_gap_but_a_tap_among_the_devices_is_not(tmp_path):
    layout = tech.new_layout()
    top = layout.create_cell("rings")
    ring(top, QUAD_HOLE, (kdb.DBox(0.0, -6.0, 35.0, -4.0), kdb.DBox(0.0, 28.5, 35.0, 30.5)))
    ring(top, OUTER_HOLE)
    layout.write(str(tmp_path / "rings.gds"))
    gap, _ = matching.ring_rows("quad", matching.Geometry(tmp_path / "rings.gds").ptap, INSIDE, [], tech.DBU)
    assert gap.value == "open" and "at (-5.5, -5.5; 40.5, 30) is open" in gap.miss

    layout = tech.new_layout()
    top = layout.create_cell("rings")
    ring(top, QUAD_HOLE)
    tap = kdb.DBox(5.0, 12.0, 30.0, 13.0)
    for layer in (tech.ACTIV, tech.PSD, tech.METAL1):
        add_box(top, layer, tap.left, tap.bottom, tap.right, tap.top)
    add_box(top, tech.CONT, 10.0, 12.42, 10.16, 12.58)
    layout.write(str(tmp_path / "tap.gds"))
    gap, _ = matching.ring_rows("quad", matching.Geometry(tmp_path / "tap.gds").ptap, INSIDE, [], tech.DBU)
    assert (gap.value, gap.miss) == ("closed", "")


def test_a_device_across_the_ring_or_another_group_inside_it_fails(tmp_path):
    across = ("Q3", kdb.DBox(36.0, 10.0, 41.0, 15.0))
    stranger = ("load", "A", kdb.DBox(20.0, 20.0, 21.0, 22.0))
    _, contents = matching.ring_rows("quad", rings(tmp_path), INSIDE + [across], [stranger], tech.DBU)
    assert contents.value == "2"
    assert contents.miss == "the ring at (-5.5, -5.5; 40.5, 30) leaves Q3 outside its hole; also holds group load: A"


# centroid error

@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_the_worst_member_is_found_in_either_order(order):
    units = {"A": [(0.0, 0.0), (2.0, 0.0)], "B": [(1.0, 0.0), (1.0, 0.0)], "C": [(1.0, 0.3), (1.0, 0.3)]}
    # the group's centroid is (1, 0.1): A and B are 0.1 from it, C 0.2
    worst, error = matching.centroid_error({name: units[name] for name in order})
    assert worst == "C" and error == pytest.approx(0.2)


def test_a_two_by_two_cross_fails_although_its_pair_centroids_coincide():
    cross = {"Q1": [(0.0, 0.0)], "Q2": [(1.0, 1.0)], "Q3": [(1.0, 0.0)], "Q4": [(0.0, 1.0)]}
    assert matching.centroid_error({"Q1 Q2": cross["Q1"] + cross["Q2"], "Q3 Q4": cross["Q3"] + cross["Q4"]})[1] == 0
    assert matching.centroid_error(cross)[1] == pytest.approx(0.5 ** 0.5)


# schematics

def test_a_cdl_schematic_is_read_as_it_stands(tmp_path):
    path = tmp_path / "pair.cdl"
    path.write_text(".subckt pair A B VSS\nR1 A M VSS rppd w=1u l=2u\nR2 M B VSS rppd w=1u l=2u\n.ends\n")
    circuit, names = matching.read_schematic(path)
    assert [device.name for device in circuit.devices] == ["R1", "R2"] and names["R1"] == "R1"


def test_a_spice_schematic_answers_to_both_names(tmp_path):
    circuit, names = matching.read_schematic(CASES / "block.spice")
    assert names["XQ1A"] == names["Q1A"] == "Q1A" and names["XRA1"] == "RA1"


JOINED = """.subckt joined A B C {port}VSS
R1 A M VSS rppd w=1u l=2u
R2 M B VSS rppd w=1u l=2u
R3 A C VSS rppd w=1u l=2u
R4 C A VSS rppd w=1u l=2u
R5 B C VSS rppd w=2u l=2u
Q1 A B C VSS npn13G2 Nx=1 le=900n we=70n
Q2 A B C VSS npn13G2 Nx=1 le=900n we=70n
Q3 A B C VSS npn13G2 Nx=2 le=900n we=70n
.ends
"""


@pytest.mark.parametrize("port, halves", [("", [{"R1", "R2"}]), ("M ", [{"R1"}, {"R2"}])], ids=["inner", "port"])
def test_devices_join_as_the_deck_joins_them(tmp_path, port, halves):
    path = tmp_path / "joined.cdl"
    path.write_text(JOINED.format(port=port))
    circuit, _ = matching.read_schematic(path)
    classes = kdb.Netlist()
    for name, device_class in (("RPPD", kdb.DeviceClassResistorWithBulk()), ("NPN13G2", kdb.DeviceClassBJT4Transistor())):
        device_class.name = name
        classes.add(device_class)
    joined = [set(names) for _, names in matching.combine(circuit, classes)]
    # parallel units of one size, in either terminal order; series halves through a net that is no port
    expected = halves + [{"R3", "R4"}, {"R5"}, {"Q1", "Q2"}, {"Q3"}]
    assert sorted(map(sorted, joined)) == sorted(map(sorted, expected))


def test_a_garbled_schematic_cannot_run(tmp_path):
    path = tmp_path / "pair.cdl"
    path.write_text(".subckt pair A B\nR1 A B rppd w=1u l=\n.ends\n")
    with pytest.raises(CheckError, match="cannot read"):
        matching.read_schematic(path)


# twins

TWINS = {
    "clean": {},
    "longer_p": dict(longer="TP", by=0.006),
    "longer_n": dict(longer="TN", by=0.006),
    "just_longer_p": dict(longer="TP", by=0.004),
    "cut_fewer_p": dict(cut_removed="TP"),
    "cut_fewer_n": dict(cut_removed="TN"),
    "unshielded_p": dict(unshielded=kdb.DBox(2.0, 1.0, 5.0, 2.0)),
    "unshielded_n": dict(unshielded=kdb.DBox(11.0, 1.0, 12.0, 4.0)),
    "notched_p": dict(unshielded=kdb.DBox(4.0, 1.0, 4.1, 1.4)),
}


@pytest.fixture(scope="module")
def twins(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twins")
    found = {}
    for name, change in TWINS.items():
        twin(**change).write(str(folder / f"{name}.gds"))
        found[name] = run_checker(folder / f"{name}.gds", CASES / "twin.toml", folder / name)
    return found


def test_a_correct_twin_passes(twins):
    code, output, errors, _ = twins["clean"]
    assert code == 0, output + errors
    assert row(output, "lo", "twin length") == ("0.0000", "0.0050", "pass (TP 29.000 µm, TN 29.000 µm)")
    assert row(output, "lo", "twin vias") == ("0", "0", "pass (TP 4, TN 4)")
    assert row(output, "lo", "twin shield")[0] == "0.00"


@pytest.mark.parametrize("case, lengths", [("longer_p", "TP 29.006 µm, TN 29.000 µm"),
                                           ("longer_n", "TP 29.000 µm, TN 29.006 µm")])
def test_a_half_just_longer_than_the_other_fails(twins, case, lengths):
    code, output, errors, _ = twins[case]
    assert code == 1, output + errors
    assert row(output, "lo", "twin length") == ("0.0060", "0.0050", f"MISS twin length: the halves differ: {lengths}")


def test_a_half_longer_by_less_than_the_tolerance_passes(twins):
    code, output, errors, _ = twins["just_longer_p"]
    assert code == 0, output + errors
    assert row(output, "lo", "twin length")[0] == "0.0040"


@pytest.mark.parametrize("case, counts", [("cut_fewer_p", "TP 3, TN 4"), ("cut_fewer_n", "TP 4, TN 3")])
def test_a_half_with_one_via_fewer_fails(twins, case, counts):
    code, output, errors, _ = twins[case]
    assert code == 1, output + errors
    assert row(output, "lo", "twin vias") == ("1", "0", f"MISS twin vias: the halves differ: {counts}")


@pytest.mark.parametrize("case, half, length", [("unshielded_p", "TP", "3.00"), ("unshielded_n", "TN", "3.00"),
                                                ("notched_p", "TP", "0.10")])
def test_a_shield_removed_along_part_of_one_side_fails(twins, case, half, length):
    code, output, errors, _ = twins[case]
    assert code == 1, output + errors
    assert row(output, "lo", "twin shield") == (length, "0", f"MISS twin shield: {length} µm beside {half} has no shield")


def test_the_report_is_kept_in_the_run_folder(tmp_path):
    twin().write(str(tmp_path / "twin.gds"))
    code, output, errors, _ = run_checker(tmp_path / "twin.gds", CASES / "twin.toml", tmp_path / "run")
    assert code == 0, output + errors
    assert (tmp_path / "run" / matching.REPORT).read_text() == output


def test_a_twin_given_by_points_passes(tmp_path):
    twin().write(str(tmp_path / "twin.gds"))
    (tmp_path / "twin.toml").write_text('[[twin]]\nname = "lo"\nlayer = "Metal3"\npoints = [[5.0, 0.5], [5.0, -0.5]]\n')
    code, output, errors, _ = run_checker(tmp_path / "twin.gds", tmp_path / "twin.toml", tmp_path / "run")
    assert code == 0, output + errors
    assert row(output, "lo", "twin length")[2] == "pass ((5, 0.5) 29.000 µm, (5, -0.5) 29.000 µm)"


@pytest.mark.parametrize("nets, message", [('["TP", "TX"]', "0 labels TX on Metal3"),
                                           ('["TP", "TP"]', "lie on one Metal3 shape")])
def test_a_twin_whose_halves_cannot_be_found_cannot_run(tmp_path, nets, message):
    twin().write(str(tmp_path / "twin.gds"))
    (tmp_path / "twin.toml").write_text(f'[[twin]]\nname = "lo"\nlayer = "Metal3"\nnets = {nets}\n')
    code, _, errors, _ = run_checker(tmp_path / "twin.gds", tmp_path / "twin.toml", tmp_path / "run")
    assert code == 2 and message in errors


# the mixer

BLOCK = ROOT / "blocks/gilbert"
MIXER_DESCRIPTION = BLOCK / "matching.toml"
MIXER_SCHEMATIC = ROOT / "build/gilbert/gilbert.spice"
MIXER_REPORT = ROOT / "build/check-matching/gilbert" / matching.REPORT


def mixer_module(name, path):
    module = importlib.util.module_from_spec(importlib.util.spec_from_file_location(name, path))
    module.__spec__.loader.exec_module(module)
    return module


def mixer(cross=False):
    """The mixer's layout as blocks/gilbert/layout.py draws it; with cross, its quad is tiled 2 × 2 crosses of the
    two pairs, Q1 (0, 0), Q2 (1, 1), Q3 (1, 0), Q4 (0, 1), which the placer would refuse."""
    drawing = mixer_module("gilbert_layout", BLOCK / "layout.py")
    with pytest.MonkeyPatch.context() as patch:
        if cross:
            patch.setattr(drawing, "quad_pattern", lambda k: ("DB" * k, "AC" * k))
            patch.setattr(place, "check_centroids", lambda positions, tolerance: place.centroid_errors(positions))
        return drawing.gilbert(drawing.read_sizes(BLOCK / "sizes.json")).layout


def without_corner_dummy(layout):
    layout.delete_cell(layout.cell("gilbert_quad_array_dummy_r0c0").cell_index())
    return layout


def quad_dummies():
    groups = tomllib.loads(MIXER_DESCRIPTION.read_text())["group"]
    return next(group for group in groups if group["name"] == "quad")["dummies"]


@pytest.fixture(scope="module")
def mixer_runs(tmp_path_factory):
    """The checker on the mixer without the quad's corner dummy, and with the quad as crosses."""
    assert MIXER_SCHEMATIC.is_file(), f"{MIXER_SCHEMATIC} does not exist; run make all"
    folder = tmp_path_factory.mktemp("mixer")
    layouts = {"corner_dummy": without_corner_dummy(mixer()), "cross": mixer(cross=True)}

    def one(name):
        layouts[name].write(str(folder / f"{name}.gds"))
        return name, run_checker(folder / f"{name}.gds", MIXER_DESCRIPTION, folder / name)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, layouts))


def test_the_mixer_passes_with_every_unit_found():
    # make check-matching holds the mixer as drawn to its description and keeps the report.
    assert MIXER_REPORT.is_file(), f"{MIXER_REPORT} does not exist; make check-matching writes it"
    output = MIXER_REPORT.read_text()
    assert output.splitlines()[-1].startswith("check-matching: PASS: "), output
    # parallel units of the quad and the RF pair, series halves of the loads, each found by its nets (R15)
    sizes = json.loads((BLOCK / "sizes.json").read_text())
    quad, rf = sizes["quad_units"], sizes["rf_units"]
    assert row(output, "quad", "units")[2] == f"pass (Q1 {quad}, Q2 {quad}, Q3 {quad}, Q4 {quad})"
    assert row(output, "rf_pair", "units")[2] == f"pass (QRF_P {rf}, QRF_N {rf})"
    assert row(output, "load", "units")[2] == "pass (RL_P 2, RL_N 2)"
    assert row(output, "quad", "missing dummy") == ("0", "0", f"pass ({len(quad_dummies())} sites held)")


def test_the_mixer_without_a_corner_dummy_of_the_quad_fails(mixer_runs):
    code, output, errors, _ = mixer_runs["corner_dummy"]
    assert code == 1, output + errors
    x, y = quad_dummies()[0]["at"]
    assert row(output, "quad", "missing dummy") == ("1", "0", f"MISS missing dummy: no npn13G2 Nx=2 at ({x:g}, {y:g})")
    assert "check-matching: FAIL: missing dummy in quad;" in output


def test_the_mixer_with_its_quad_as_crosses_of_the_two_pairs_fails(mixer_runs):
    # Each member's centroid lies half a pitch off the quad's in x and in y; the pitch is that of the dummy border.
    code, output, errors, _ = mixer_runs["cross"]
    assert code == 1, output + errors
    dummies = [tuple(site["at"]) for site in quad_dummies()]
    step_x = min(abs(b[0] - a[0]) for a, b in zip(dummies, dummies[1:]) if a[1] == b[1])
    step_y = min(abs(b[1] - a[1]) for a, b in zip(dummies, dummies[1:]) if a[1] != b[1])
    value, _, result = row(output, "quad", "centroid error")
    assert float(value) == pytest.approx(math.hypot(step_x / 2, step_y / 2), abs=1e-4)
    assert result.startswith("MISS centroid error")
    assert "check-matching: FAIL: centroid error in quad;" in output


def test_the_committed_description_is_what_the_placement_writes():
    writer = mixer_module("gilbert_matching", BLOCK / "matching.py")
    assert MIXER_DESCRIPTION.read_text() == writer.description()


def test_the_description_writer_fails_on_missing_sizes_and_writes_nothing(tmp_path, capsys):
    writer = mixer_module("gilbert_matching", BLOCK / "matching.py")
    out = tmp_path / "matching.toml"
    assert writer.main(["--sizes", str(tmp_path / "sizes.json"), "--out", str(out)]) == 2
    assert "sizes.json is missing" in capsys.readouterr().err
    assert not out.exists()
