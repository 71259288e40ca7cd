import re
import shutil
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import cdl, tech
from himpl.check import lvs
from himpl.check.deck import CheckError, Run, run_deck

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import generate  # noqa: E402


def copy_cell(folder, name, change=None, schematic=None):
    """A test cell written to folder, changed on the copy, with its schematic and CDL netlist beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    layout = generate.test_cell(name)
    if change:
        change(layout, layout.cell(name))
    cell = lvs.Cell(name, folder / f"{name}.gds", folder / f"{name}.spice", folder / f"{name}.cdl")
    layout.write(str(cell.layout))
    cell.schematic.write_text(schematic or (ROOT / "cells" / f"{name}.spice").read_text())
    cell.netlist.write_text(cdl.convert(cell.schematic))
    return cell


def schematic(name, old, new):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    assert old in text
    return text.replace(old, new)


def compared(folder, cell):
    return lvs.check_cell(cell, lvs.DECK, folder / "run")


def project(folder, cells, kit=tech.KIT):
    """A project folder with a signoff configuration over copies of the given cells."""
    (folder / "signoff").mkdir(parents=True)
    names = ", ".join(f'"{cell.name}"' for cell in cells)
    (folder / "signoff/cells.toml").write_text(
        f'kit = "{kit}"\n[library]\ncells = [{names}]\nlayout = "cells/{{cell}}.gds"\nschematic = "cells/{{cell}}.spice"\n')
    return folder / "signoff/cells.toml"


def without_polyres(layout, top):
    layout.clear_layer(layout.layer(tech.POLYRES.number, tech.POLYRES.datatype))


def without_tap(layout, top):
    layout.delete_cell(layout.cell(top.name + "_tap").cell_index())


def one_narrow_emitter(layout, top):
    windows = layout.cell(top.name + "_device").shapes(layout.layer(tech.EMWIND.number, tech.EMWIND.datatype))
    window = sorted(windows.each(), key=lambda shape: shape.box.left)[1]
    narrower = tech.units(0.01)
    window.box = kdb.Box(window.box.left + narrower, window.box.bottom, window.box.right - narrower, window.box.top)


# runs of the kit's deck

def test_clean_cell_passes(tmp_path, capsys):
    cell = copy_cell(tmp_path / "cells", "rppd_w1_l2")
    config = project(tmp_path, [cell])
    assert lvs.main(["--config", str(config), "--netlists", str(tmp_path / "cells"), "--build", str(tmp_path / "run")]) == 0
    output = capsys.readouterr().out
    assert re.search(r"^rppd_w1_l2 +1 +1 +match$", output, re.MULTILINE)
    assert "check-lvs: PASS: 1 cells, 1 devices compared, 0 mismatches" in output


def test_mismatch_fails_the_run(tmp_path, capsys):
    cell = copy_cell(tmp_path / "cells", "npn13g2_nx4", schematic=schematic("npn13g2_nx4", "Nx=4", "Nx=5"))
    config = project(tmp_path, [cell])
    assert lvs.main(["--config", str(config), "--netlists", str(tmp_path / "cells"), "--build", str(tmp_path / "run")]) == 1
    output = capsys.readouterr().out
    assert "MISMATCH" in output and "check-lvs: FAIL" in output


def test_rppd_without_polyres_fails(tmp_path):
    result = compared(tmp_path, copy_cell(tmp_path, "rppd_w2_l20", without_polyres))
    assert not result.matched
    assert (result.layout_devices, result.schematic_devices) == (0, 1)
    assert result.detail == "the deck paired no circuit; the layout gives 0 devices"


def test_npn_with_one_narrow_emitter_window_fails(tmp_path):
    result = compared(tmp_path, copy_cell(tmp_path, "npn13g2_nx4", one_narrow_emitter))
    assert not result.matched
    assert "layout only: npn13G2 we=0.07 le=0.9 Nx=3" in result.detail
    assert "schematic only: NPN13G2 we=0.07 le=0.9 Nx=4" in result.detail


def test_rppd_without_substrate_tap_fails(tmp_path):
    result = compared(tmp_path, copy_cell(tmp_path, "rppd_w2_l20", without_tap))
    assert not result.matched
    assert result.detail.startswith("port VSS is on the layout net $")


@pytest.mark.parametrize("nx", [5, 3])
def test_npn_against_another_nx_fails(tmp_path, nx):
    cell = copy_cell(tmp_path, "npn13g2_nx4", schematic=schematic("npn13g2_nx4", "Nx=4", f"Nx={nx}"))
    result = compared(tmp_path, cell)
    assert not result.matched
    assert "layout only: npn13G2 we=0.07 le=0.9 Nx=4" in result.detail
    assert f"schematic only: NPN13G2 we=0.07 le=0.9 Nx={nx}" in result.detail


@pytest.mark.xfail(strict=True, reason="the kit's deck compares a MOS by its total W and L; it reads no ng")
def test_mos_against_fewer_fingers_of_the_same_total_width_fails(tmp_path):
    name = "sg13_hv_nmos_w1_l0p45_ng8"
    result = compared(tmp_path, copy_cell(tmp_path, name, schematic=schematic(name, "ng=8", "ng=4")))
    assert not result.matched


def test_garbled_layout_fails(tmp_path):
    cell = copy_cell(tmp_path, "rppd_w1_l2")
    cell.layout.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(CheckError, match="not a readable layout"):
        compared(tmp_path, cell)


# inputs that stop the check before the deck runs

@pytest.mark.parametrize("line, message", [
    ("%% garbage ((", "cannot read the line"),
    ("R1 P M VSS rppd w=2x l=2u", "cannot read a parameter"),
    ("R1 P M rppd w=1u l=2u", "rppd has 3 terminals"),
    ("R1 P M VSS rsil w=1u l=2u", "'rsil' .* is none of"),
    ("X1 P M VSS rppd w=1u l=2u", "does not start with R"),
    ("R1 P M VSS rppd w=1u l=2u\n.ends", "not closed by one .ends"),
])
def test_garbled_netlist_fails(tmp_path, line, message):
    cell = copy_cell(tmp_path, "rppd_w1_l2")
    cell.netlist.write_text(cell.netlist.read_text().replace("R1 P M VSS rppd w=1u l=2u", line))
    with pytest.raises(CheckError, match=message):
        compared(tmp_path, cell)


def test_netlist_of_another_schematic_fails(tmp_path):
    cell = copy_cell(tmp_path, "npn13g2_nx4")
    cell.netlist.write_text(cell.netlist.read_text().replace("Nx=4", "Nx=5"))
    with pytest.raises(CheckError, match="is not the netlist of"):
        compared(tmp_path, cell)


@pytest.mark.parametrize("part", ["layout", "schematic", "netlist"])
def test_missing_file_fails(tmp_path, part):
    cell = copy_cell(tmp_path, "rppd_w1_l2")
    getattr(cell, part).unlink()
    with pytest.raises(CheckError, match="does not exist"):
        compared(tmp_path, cell)


def test_missing_netlist_fails_the_run(tmp_path, capsys):
    cell = copy_cell(tmp_path / "cells", "rppd_w1_l2")
    cell.netlist.unlink()
    config = project(tmp_path, [cell])
    assert lvs.main(["--config", str(config), "--netlists", str(tmp_path / "cells"), "--build", str(tmp_path / "run")]) == 2
    assert "cannot run" in capsys.readouterr().out


def test_missing_deck_fails(tmp_path, capsys):
    cell = copy_cell(tmp_path, "rppd_w1_l2")
    with pytest.raises(CheckError, match="run_lvs.py"):
        lvs.check_cell(cell, tmp_path / "no_deck", tmp_path / "run")
    config = str(ROOT / "signoff/primitives.toml")
    assert lvs.main(["--config", config, "--deck", str(tmp_path / "no_deck"), "--build", str(tmp_path / "run")]) == 2
    assert "run_lvs.py" in capsys.readouterr().err


def test_wrong_kit_fails(tmp_path, capsys):
    assert lvs.main(["--kit", "nokit", "--build", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    with pytest.raises(CheckError, match="nokit"):
        lvs.load_cells(project(tmp_path, [], kit="nokit"), tmp_path)


def test_configuration_without_cells_fails(tmp_path):
    with pytest.raises(CheckError, match="lists no cell"):
        lvs.load_cells(project(tmp_path, []), tmp_path)
    (tmp_path / "garbled.toml").write_text("[library\ncells =")
    with pytest.raises(CheckError, match="cannot read"):
        lvs.load_cells(tmp_path / "garbled.toml", tmp_path)


# reading the deck's result

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The deck's run folders of one matching and one mismatching cell."""
    folder = tmp_path_factory.mktemp("runs")
    found = {}
    for label, text in (("match", None), ("mismatch", schematic("npn13g2_nx4", "Nx=4", "Nx=5"))):
        cell = copy_cell(folder / label, "npn13g2_nx4", schematic=text)
        found[label] = run_deck(cell.layout, lvs.DECK, folder / label / "run", f"--netlist={cell.netlist}", "--run_mode=deep")
    return found


def copy_run(run, folder):
    shutil.copytree(run.folder, folder)
    return Run(folder, run.top, folder / run.log.name, folder / run.report.name, folder / run.netlist.name)


def test_result_of_both_runs_reads(runs):
    assert lvs.read_result("npn13g2_nx4", runs["match"], 1) == lvs.Result("npn13g2_nx4", 1, 1, True)
    assert not lvs.read_result("npn13g2_nx4", runs["mismatch"], 1).matched


@pytest.mark.parametrize("old, new, message", [
    (lvs.MATCH, "", "states no verdicts"),
    (lvs.MATCH, lvs.MATCH + "\n" + lvs.MISMATCH, "states two verdicts"),
])
def test_log_without_one_verdict_fails(runs, tmp_path, old, new, message):
    run = copy_run(runs["match"], tmp_path / "run")
    run.log.write_text(run.log.read_text().replace(old, new))
    with pytest.raises(CheckError, match=message):
        lvs.read_result("npn13g2_nx4", run, 1)


def test_match_that_the_cross_reference_does_not_hold_fails(runs, tmp_path):
    run = copy_run(runs["mismatch"], tmp_path / "run")
    run.log.write_text(run.log.read_text().replace(lvs.MISMATCH, lvs.MATCH))
    with pytest.raises(CheckError, match="does not hold"):
        lvs.read_result("npn13g2_nx4", run, 1)


def test_match_over_fewer_devices_than_the_netlist_holds_fails(runs):
    with pytest.raises(CheckError, match="does not hold"):
        lvs.read_result("npn13g2_nx4", runs["match"], 2)


@pytest.mark.parametrize("part, text, message", [
    ("log", None, "no log"),
    ("report", None, "no cross-reference"),
    ("report", "#%lvsdb-klayout\nJ(\n garbage", "cannot read"),
])
def test_missing_or_garbled_output_fails(runs, tmp_path, part, text, message):
    run = copy_run(runs["match"], tmp_path / "run")
    path = getattr(run, part)
    path.unlink()
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        lvs.read_result("npn13g2_nx4", run, 1)


# CDL netlists

@pytest.mark.parametrize("name, line", [
    ("npn13g2_nx4", "Q1 C B E VSS npn13G2 le=900n we=70n Nx=4"),
    ("rppd_w2_l20", "R1 P M VSS rppd w=2u l=20u"),
    ("cmim_w5_l5", "C1 PLUS MINUS cap_cmim w=5u l=5u"),
    ("sg13_hv_nmos_w2_l1_ng3", "M1 D G S VSS sg13_hv_nmos w=6u l=1u ng=3"),
    ("sg13_hv_pmos_w1_l0p4_ng8", "M1 D G S B sg13_hv_pmos w=8u l=0.4u ng=8"),
])
def test_schematic_calls_become_device_lines(name, line):
    netlist = cdl.convert(ROOT / "cells" / f"{name}.spice").splitlines()
    assert line in netlist
    assert netlist[-1] == ".ends"


@pytest.mark.parametrize("old, new", [
    ("XQ1 C B E VSS npn13G2", "XQ1 C B E npn13G2"),
    ("XQ1 C B E VSS npn13G2", "XQ1 C B E VSS nokit_npn"),
    ("Nx=4", "Nx=four"),
    (".ends", ""),
    (".subckt", "* .subckt"),
])
def test_garbled_schematic_fails(tmp_path, old, new):
    path = tmp_path / "npn13g2_nx4.spice"
    path.write_text(schematic("npn13g2_nx4", old, new))
    with pytest.raises(cdl.NetlistError):
        cdl.convert(path)
    assert cdl.main(["--out", str(tmp_path / "cdl"), str(path)]) == 2
    assert not (tmp_path / "cdl").exists()


# known misses

def test_known_misses_are_the_strict_xfails():
    misses = tomllib.loads((ROOT / "tests/known_misses.toml").read_text())["miss"]
    assert all(miss["reason"].strip() for miss in misses)
    marked = set()
    for path in sorted((ROOT / "tests").glob("test_*.py")):
        for name in re.findall(r"^@pytest\.mark\.xfail\(strict=True.*\n(?:@.*\n)*def (\w+)", path.read_text(), re.MULTILINE):
            marked.add(f"tests/{path.name}::{name}")
    assert {miss["test"] for miss in misses} == marked


# combined devices

def circuit(lines, ports="A B VSS"):
    return cdl.read(f".subckt top {ports}\n" + "\n".join(lines) + "\n.ends\n", "case", calls=False)


def test_parallel_units_of_one_member_count_once():
    units = [f"Q{n} C B E VSS npn13G2 le=900n we=70n Nx=2" for n in range(4)]
    assert lvs.combined_count(circuit(units, "C B E VSS")) == 1
    other = ["Q9 C B E2 VSS npn13G2 le=900n we=70n Nx=2"]
    assert lvs.combined_count(circuit(units + other, "C B E E2 VSS")) == 2


def test_series_halves_count_once_unless_their_joint_is_a_port():
    halves = ["R1 A MID VSS rppd w=6u l=2.04u", "R2 MID B VSS rppd w=6u l=2.04u"]
    assert lvs.combined_count(circuit(halves)) == 1
    assert lvs.combined_count(circuit(halves, "A B MID VSS")) == 2


def test_a_resistor_joint_that_a_third_device_touches_stays():
    lines = ["R1 A MID VSS rppd w=6u l=2.04u", "R2 MID B VSS rppd w=6u l=2.04u", "C1 MID VSS cap_cmim w=5u l=5u"]
    assert lvs.combined_count(circuit(lines)) == 3


# sizes given as expressions of .param lines

PARAMETERS = """.param load_w = 6
.param load_l = {load_w*0.34}
.subckt pair A B VSS
XR1 A B VSS rppd w={load_w*1u} l={load_l*1u} m=1 b=0
.ends
"""


def test_sizes_given_as_expressions_are_evaluated_from_the_param_lines(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(PARAMETERS)
    assert "R1 A B VSS rppd w=6u l=2.04u m=1 b=0" in cdl.convert(path).splitlines()


@pytest.mark.parametrize("old, new, message", [
    ("{load_w*1u}", "{load_x*1u}", "no parameter load_x"),
    ("{load_w*1u}", "{load_w}u", "cannot read a parameter"),
    ("{load_w*1u}", "{load_w**2}", "only numbers, parameters"),
    ("{load_w*1u}", "{load_w/(load_l-load_l)}", "divides by zero"),
    (".param load_w = 6", ".param load_w 6", "cannot read the parameter line"),
    (".param load_w = 6", ".param", "assigns nothing"),
])
def test_a_size_that_cannot_be_evaluated_fails(tmp_path, old, new, message):
    path = tmp_path / "pair.spice"
    path.write_text(PARAMETERS.replace(old, new))
    with pytest.raises(cdl.NetlistError, match=message):
        cdl.convert(path)
    assert cdl.main(["--out", str(tmp_path / "cdl"), str(path)]) == 2


def test_a_cell_given_twice_fails(tmp_path):
    cells = [copy_cell(tmp_path, "rppd_w1_l2")]
    with pytest.raises(CheckError, match="given twice"):
        lvs.extra_cells([("rppd_w1_l2", "a.gds", "a.spice")], tmp_path, cells)


# the mixer

MIXER_LAYOUT = ROOT / "build/gds/gilbert.gds"
MIXER_SCHEMATIC = ROOT / "build/gilbert/gilbert.spice"


def mixer_copy(folder, change=None, schematic=None):
    """The mixer's layout and netlist from make all, copied into folder and changed on the copy."""
    for path in (MIXER_LAYOUT, MIXER_SCHEMATIC):
        assert path.is_file(), f"{path} does not exist; run make all"
    folder.mkdir(parents=True)
    layout = kdb.Layout()
    layout.read(str(MIXER_LAYOUT))
    if change:
        change(layout)
    cell = lvs.Cell("gilbert", folder / "gilbert.gds", folder / "gilbert.spice", folder / "gilbert.cdl")
    layout.write(str(cell.layout))
    text = MIXER_SCHEMATIC.read_text()
    for old, new in (schematic or {}).items():
        assert old in text
        text = text.replace(old, new)
    cell.schematic.write_text(text)
    cell.netlist.write_text(cdl.convert(cell.schematic))
    return cell


def without_one_quad_unit(layout):
    layout.delete_cell(layout.cell("gilbert_quad_array_A_r1c1").cell_index())


def test_the_mixer_without_one_unit_of_q1_fails(tmp_path):
    # The deck joins Q1's units into one device before it compares, so the missing unit shows in Q1's nets.
    result = compared(tmp_path, mixer_copy(tmp_path / "mixer", without_one_quad_unit))
    assert not result.matched
    assert "nets differ" in result.detail


def test_the_mixer_against_a_netlist_with_two_nets_swapped_fails(tmp_path):
    swapped = {f"XQ1_{unit} out_p lo_base_p": f"XQ1_{unit} lo_base_p out_p" for unit in range(1, 5)}
    result = compared(tmp_path, mixer_copy(tmp_path / "mixer", schematic=swapped))
    assert not result.matched
    assert "layout npn13G2 we=0.07 le=0.9 Nx=2 m=4 against schematic NPN13G2 we=0.07 le=0.9 Nx=2 m=4" in result.detail
