import importlib.util
import re
import shutil
import subprocess
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech
from himpl.check import antenna
from himpl.check.deck import CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/antenna"
PATCH = ROOT / "tests/faults/antenna_gate_wire.patch"

# A 0.45 × 0.3 µm gate, 0.135 µm², whose GatPoly runs on over field oxide for the given length; Ant.a allows 200 times
# the gate's area, 27 µm², which 0.45 µm of width reaches at 60 µm.
GATE = (0.45, 0.3)
UNDER, OVER = 59.0, 61.0


def poly_gate(path, length, name="poly_gate"):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    width, height = GATE
    cell.shapes(layout.layer(tech.ACTIV.number, tech.ACTIV.datatype)).insert(kdb.DBox(-0.5, 0, width + 0.5, height))
    cell.shapes(layout.layer(tech.GATPOLY.number, tech.GATPOLY.datatype)).insert(kdb.DBox(0, 0, width, height + length))
    layout.write(str(path))
    return path


def fake_deck(folder, report=None, code=0, seconds=0):
    """A runner in the place of the kit's run_drc.py: it copies report to where the kit's runner writes its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / antenna.RUNNER).write_text(f"""import shutil, subprocess, sys
from pathlib import Path
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
run = Path(options["run_dir"])
if {seconds}:
    child = subprocess.Popen(["sleep", "{seconds}"])
    (run / "child").write_text(str(child.pid))
    child.wait()
if {str(report) if report else ''!r}:
    shutil.copy({str(report) if report else ''!r}, run / (Path(options["path"]).stem + "_" + options["topcell"] + "_antenna.lyrdb"))
sys.exit({code})
""")
    return folder


def checked(tmp_path, report=None, code=0, seconds=0, minutes=antenna.MINUTES):
    layout = poly_gate(tmp_path / "poly_gate.gds", UNDER)
    deck = fake_deck(tmp_path / "deck", report, code, seconds)
    return antenna.check_cell("poly_gate", layout, deck, tmp_path / "run", minutes)


def garbled(tmp_path, old, new, source="one_violation.lyrdb"):
    text = (CASES / source).read_text()
    assert old in text
    path = tmp_path / "garbled.lyrdb"
    path.write_text(text.replace(old, new))
    return path


def project(folder, cells, kit=tech.KIT):
    (folder / "signoff").mkdir(parents=True)
    names = ", ".join(f'"{name}"' for name in cells)
    (folder / "signoff/cells.toml").write_text(
        f'kit = "{kit}"\n[library]\ncells = [{names}]\nlayout = "cells/{{cell}}.gds"\nschematic = "cells/{{cell}}.spice"\n')
    return folder / "signoff/cells.toml"


# the deck's reports

def test_clean_report_passes(tmp_path):
    result = checked(tmp_path, CASES / "clean.lyrdb", 0)
    assert (result.count, result.violations) == (0, {})


def test_report_with_one_violation_fails(tmp_path):
    result = checked(tmp_path, CASES / "one_violation.lyrdb", 1)
    assert result.violations == {"Ant.a": 1}
    assert result.detail() == "Ant.a 1 at (0.225, 30.800) µm"


def test_every_item_of_every_rule_counts(tmp_path):
    text = (CASES / "one_violation.lyrdb").read_text()
    item = re.search(r"  <item>.*?</item>\n", text, re.DOTALL).group()
    other = item.replace("'Ant.a'", "'Ant.i'")
    path = tmp_path / "three.lyrdb"
    path.write_text(text.replace(item, item + other + other))
    assert checked(tmp_path, path, 1).violations == {"Ant.a": 1, "Ant.i": 2}


def test_missing_report_fails(tmp_path):
    with pytest.raises(CheckError, match="wrote no report"):
        checked(tmp_path, None, 1)
    with pytest.raises(CheckError, match="wrote no report"):
        checked(tmp_path, None, 0)


@pytest.mark.parametrize("old, new, message", [
    ("</report-database>", "", "cannot read"),
    ("<report-database>", "<report-database><", "cannot read"),
    ("report-database>", "database>", "not a KLayout report database"),
    ("rule_decks/antenna.drc", "rule_decks/density.drc", "not the antenna deck's"),
    ("<top-cell>poly_gate</top-cell>", "<top-cell>other</top-cell>", "of the cell 'other'"),
    ("items>", "things>", "no categories or no items"),
    ("<name>Ant.b_TopMetal2</name>", "<name>Ant.x</name>", "lacks the rules Ant.b_TopMetal2"),
    ("<category>'Ant.a'</category>", "<category>'Ant.z'</category>", "item of no known rule"),
    ("<category>'Ant.a'</category>", "", "item of no known rule"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    with pytest.raises(CheckError, match=message):
        checked(tmp_path, garbled(tmp_path, old, new), 1)


def test_garbled_clean_report_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        checked(tmp_path, garbled(tmp_path, "</items>", "", "clean.lyrdb"), 0)


# the deck's exit code against its report

@pytest.mark.parametrize("report, code, message", [
    ("clean.lyrdb", 1, r"failed \(1\) and its report holds no violation"),
    ("clean.lyrdb", 2, r"failed \(2\)"),
    ("one_violation.lyrdb", 2, r"failed \(2\)"),
    ("one_violation.lyrdb", 0, "passed a report of 1 violations"),
])
def test_deck_whose_exit_code_its_report_does_not_bear_out_fails(tmp_path, report, code, message):
    with pytest.raises(CheckError, match=message):
        checked(tmp_path, CASES / report, code)


def test_deck_that_does_not_finish_fails_and_is_ended(tmp_path):
    start = time.monotonic()
    with pytest.raises(CheckError, match="took more than"):
        checked(tmp_path, CASES / "clean.lyrdb", 0, seconds=60, minutes=0.02)
    assert time.monotonic() - start < 30
    # the runner's own child, as KLayout is the kit's runner's, ends with it
    child = int((tmp_path / "run/child").read_text())
    time.sleep(0.2)
    assert not Path(f"/proc/{child}").exists() or "Z" in Path(f"/proc/{child}/stat").read_text().split()[2]


def test_missing_layout_or_deck_fails(tmp_path):
    deck = fake_deck(tmp_path / "deck", CASES / "clean.lyrdb")
    with pytest.raises(CheckError, match="does not exist"):
        antenna.check_cell("poly_gate", tmp_path / "poly_gate.gds", deck, tmp_path / "run")
    layout = poly_gate(tmp_path / "poly_gate.gds", UNDER)
    with pytest.raises(CheckError, match="run_drc.py"):
        antenna.check_cell("poly_gate", layout, tmp_path / "no_deck", tmp_path / "run")


def test_layout_of_another_top_cell_fails(tmp_path):
    layout = poly_gate(tmp_path / "poly_gate.gds", UNDER, name="other")
    with pytest.raises(CheckError, match="the top cell of .* is other"):
        antenna.check_cell("poly_gate", layout, fake_deck(tmp_path / "deck"), tmp_path / "run")


# the command

def test_run_prints_each_cell_and_fails_on_one_violation(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    poly_gate(tmp_path / "cells/poly_gate.gds", UNDER)
    config = project(tmp_path, ["poly_gate"])
    for report, code, row, summary in (
            ("clean.lyrdb", 0, "0 +[0-9.]+ s +clean", "PASS: 1 cells, 0 violations in 0 cells, 0 cells could not run"),
            ("one_violation.lyrdb", 1, "1 +[0-9.]+ s +VIOLATED: Ant.a 1 at",
             "FAIL: 1 cells, 1 violations in 1 cells, 0 cells could not run")):
        deck = fake_deck(tmp_path / report, CASES / report, code)
        assert antenna.main(["--config", str(config), "--deck", str(deck), "--build", str(tmp_path / "run")]) == code
        output = capsys.readouterr().out
        assert re.search(f"^poly_gate +{row}", output, re.MULTILINE)
        assert f"check-antenna: {summary}" in output


def test_run_that_cannot_check_a_cell_fails(tmp_path, capsys):
    config = project(tmp_path, ["poly_gate"])
    deck = fake_deck(tmp_path / "deck", CASES / "clean.lyrdb")
    assert antenna.main(["--config", str(config), "--deck", str(deck), "--build", str(tmp_path / "run")]) == 2
    output = capsys.readouterr().out
    assert "cannot run" in output and "check-antenna: FAIL" in output and "1 cells could not run" in output


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "nokit"),
    (["--deck", "no_deck"], "run_drc.py"),
    (["--cell", "poly_gate", "other.gds"], "given twice"),
])
def test_run_that_cannot_start_fails(tmp_path, capsys, arguments, message):
    config = project(tmp_path, ["poly_gate"])
    arguments = [str(tmp_path / part) if part == "no_deck" else part for part in arguments]
    assert antenna.main(["--config", str(config), "--build", str(tmp_path / "run"), *arguments]) == 2
    assert message in capsys.readouterr().err


def test_the_cells_are_those_of_check_lvs():
    cells = antenna.load_cells(ROOT / "signoff/primitives.toml")
    assert len(cells) == 23
    assert ("group_quad", ROOT / "build/gds/group_quad.gds") in cells


# the kit's deck itself

def test_deck_passes_a_gate_just_under_the_limit_and_fails_one_just_over(tmp_path):
    for length, fixture in ((UNDER, "clean.lyrdb"), (OVER, "one_violation.lyrdb")):
        layout = poly_gate(tmp_path / f"poly_gate_{length:g}.gds", length)
        result = antenna.check_cell("poly_gate", layout, antenna.DECK, tmp_path / f"run_{length:g}")
        expected, _ = antenna.read_report("poly_gate", CASES / fixture, "poly_gate")
        assert result.violations == expected


def test_deck_finds_a_long_metal1_wire_on_a_gate_without_diode(tmp_path):
    copy = tmp_path / "project"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells/generate.py", copy / "cells/generate.py")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(PATCH)], check=True)
    specification = importlib.util.spec_from_file_location("patched_generate", copy / "cells/generate.py")
    generate = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(generate)

    name = "sg13_hv_nmos_w0p3_l0p45_ng1"
    layout = tmp_path / f"{name}.gds"
    generate.test_cell(name).write(str(layout))
    result = antenna.check_cell(name, layout, antenna.DECK, tmp_path / "run")
    assert result.violations == {f"Ant.b_{metal}": 1 for metal in antenna.METALS}


def test_deck_leaves_the_unpatched_cell_clean(tmp_path):
    spec = importlib.util.spec_from_file_location("generate", ROOT / "cells/generate.py")
    generate = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generate)
    name = "sg13_hv_nmos_w0p3_l0p45_ng1"
    layout = tmp_path / f"{name}.gds"
    generate.test_cell(name).write(str(layout))
    assert antenna.check_cell(name, layout, antenna.DECK, tmp_path / "run").violations == {}
