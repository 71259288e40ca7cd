import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "blocks" / "gilbert"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


@pytest.fixture
def rows():
    corners, rows, stretch = datasheet.load_rows(CASES / "limits.toml")
    assert corners == ("tt", "slow") and stretch == [("iip3", "iip3")]
    return {row.name: row for row in rows}


def values_file(tmp_path, change):
    """A copy of the case's values.csv with its lines changed by change(lines)."""
    path = tmp_path / "values.csv"
    path.write_text("\n".join(change((CASES / "values.csv").read_text().splitlines())) + "\n")
    return path


def test_a_value_reads_back_as_the_file_gives_it(rows):
    values = datasheet.read_values(CASES / "values.csv", "layout")
    offset = datasheet.figures(rows["offset"], values, "case")
    assert offset["tt"] == (-12.812345678901234, 12.1)
    assert datasheet.figures(rows["supply_current"], values, "case") == {"tt": 7.82016, "slow": 6.93728}
    assert datasheet.figures(rows["lo_isolation"], values, "case") == {"tt": 47.53, "slow": 46.1}


def test_the_worst_agrees_with_table_md(rows):
    values = datasheet.read_values(CASES / "values.csv", "layout")
    table = datasheet.read_table(CASES / "table.md")
    for row in rows.values():
        assert datasheet.held_to_table(row, datasheet.figures(row, values, "case"), table, "case") == "met"


def test_a_worst_that_table_md_does_not_give_fails(rows, tmp_path):
    path = values_file(tmp_path, lambda lines: [line.replace("tt sample 2,47.53", "tt sample 2,45.5") for line in lines])
    isolation = datasheet.figures(rows["lo_isolation"], datasheet.read_values(path, "layout"), "case")
    with pytest.raises(DatasheetError, match="46.1 at worst in table.md and 45.5"):
        datasheet.held_to_table(rows["lo_isolation"], isolation, datasheet.read_table(CASES / "table.md"), "case")


@pytest.mark.parametrize("order", [("40.5", "39.5"), ("39.5", "40.5")])
def test_the_worst_sample_whichever_comes_first(rows, tmp_path, order):
    def change(lines):
        lines = [line.replace("slow sample 1,46.1", f"slow sample 1,{order[0]}") for line in lines]
        return [line.replace("slow sample 2,49.0", f"slow sample 2,{order[1]}") for line in lines]

    values = datasheet.read_values(values_file(tmp_path, change), "layout")
    assert datasheet.figures(rows["lo_isolation"], values, "case")["slow"] == 39.5


@pytest.mark.parametrize("order, offset", [((7.9, 8.1), 8.1), ((8.1, 7.9), -8.1)])
def test_the_worst_of_a_maximum_row_and_of_a_two_sided_row(rows, order, offset):
    assert datasheet.worst(rows["supply_current"], {"tt": order[0], "slow": order[1]}) == 8.1
    assert datasheet.worst(rows["offset"], {"tt": (-order[0], 1.0), "slow": (-1.0, order[1])}) == offset


def test_a_missing_row_fails(rows, tmp_path):
    path = values_file(tmp_path, lambda lines: [line for line in lines if not line.startswith("supply_current")])
    with pytest.raises(DatasheetError, match="has no row supply_current"):
        datasheet.figures(rows["supply_current"], datasheet.read_values(path, "layout"), "case")


def test_a_garbled_number_fails(tmp_path):
    path = values_file(tmp_path, lambda lines: [line.replace("6.93728", "6.93.728") for line in lines])
    with pytest.raises(DatasheetError, match=r"line 3: '6.93.728' is not a number"):
        datasheet.read_values(path, "layout")
    path = values_file(tmp_path, lambda lines: [line.replace("6.93728", "nan") for line in lines])
    with pytest.raises(DatasheetError, match="not a finite number"):
        datasheet.read_values(path, "layout")


def test_a_missing_corner_or_sample_fails(rows, tmp_path):
    path = values_file(tmp_path, lambda lines: [line for line in lines if not line.startswith("supply_current,slow")])
    with pytest.raises(DatasheetError, match="supply_current has no value at slow"):
        datasheet.figures(rows["supply_current"], datasheet.read_values(path, "layout"), "case")
    path = values_file(tmp_path, lambda lines: [line for line in lines if "slow sample 3" not in line])
    with pytest.raises(DatasheetError, match="lo_isolation has no value at slow sample 3"):
        datasheet.figures(rows["lo_isolation"], datasheet.read_values(path, "layout"), "case")
    path = values_file(tmp_path, lambda lines: [line for line in lines if "slow, 3sigma" not in line or "-14.9" in line])
    with pytest.raises(DatasheetError, match="offset has 1 values at slow, 3sigma of 3 samples, not 2"):
        datasheet.figures(rows["offset"], datasheet.read_values(path, "layout"), "case")


def test_values_of_the_other_netlist_or_an_unnamed_corner_fail(rows, tmp_path):
    with pytest.raises(DatasheetError, match="from the layout netlist, not the schematic"):
        datasheet.read_values(CASES / "values.csv", "schematic")
    path = values_file(tmp_path, lambda lines: lines + ["supply_current,fast,9.9,mA,layout"])
    with pytest.raises(DatasheetError, match="values at fast, which the row does not name"):
        datasheet.figures(rows["supply_current"], datasheet.read_values(path, "layout"), "case")


def test_missing_inputs_fail(tmp_path, capsys):
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.read_values(tmp_path / "values.csv", "layout")
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.read_gain(tmp_path / "run.log")
    assert datasheet.main(["--build", str(tmp_path), "--out", str(tmp_path / "datasheet.rst")]) == 2
    assert "signoff/gilbert.run.json does not exist: the run was not recorded" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.rst").exists()


def test_the_gain_curve_reads_back(tmp_path):
    points = datasheet.read_gain(CASES / "ifbw_run.txt")
    assert len(points) == 40 and points[0] == (0.05, 15.595) and points[-1][0] == pytest.approx(2.0)
    lines = (CASES / "ifbw_run.txt").read_text().splitlines()
    (tmp_path / "short.log").write_text("\n".join(line for line in lines if not line.startswith("if_gain 1E+08")))
    with pytest.raises(DatasheetError, match="39 gain points"):
        datasheet.read_gain(tmp_path / "short.log")
    (tmp_path / "garbled.log").write_text("\n".join(line.replace("15.58", "15.5x8") for line in lines))
    with pytest.raises(DatasheetError, match="'15.5x8' is not a number"):
        datasheet.read_gain(tmp_path / "garbled.log")


def test_the_samples_of_make_mc(tmp_path):
    path = tmp_path / "lo.csv"
    path.write_text("corner,sample,offset_mv,iso_db\ntt,1,1.0,50.0\ntt,2,3.0,40.0\ntt,3,5.0,45.0\ntt,4,,\n")
    samples = datasheet.read_samples(path, ["tt"], 4)
    # mean 3, sigma 2, so mean ± 3 sigma spans -3 to 9; the fourth sample printed nothing
    (low, high), worst, silent = datasheet.spread(samples["tt"])
    assert (low, high) == pytest.approx((-3.0, 9.0)) and worst == 40.0 and silent == 1
    with pytest.raises(DatasheetError, match="slow has 0 samples, not samples 1 to 4"):
        datasheet.read_samples(path, ["tt", "slow"], 4)
    with pytest.raises(DatasheetError, match="tt has 4 samples, not samples 1 to 5"):
        datasheet.read_samples(path, ["tt"], 5)
    path.write_text("corner,sample,offset_mv,iso_db\ntt,1,1.0,5O.0\n")
    with pytest.raises(DatasheetError, match="'5O.0' is not a number"):
        datasheet.read_samples(path, ["tt"], 1)


def test_a_file_written_outside_its_run_fails(tmp_path):
    import datetime
    import os

    now = datetime.datetime.now(datetime.timezone.utc)
    run = datasheet.Run("signoff", tmp_path, "signoff run signoff/gilbert.toml", "0" * 40, (), 0,
                        now - datetime.timedelta(hours=2), now - datetime.timedelta(hours=1))
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="outside the signoff run"):
        datasheet.written_by(run, path)
    stamp = (now - datetime.timedelta(minutes=90)).timestamp()
    os.utime(path, (stamp, stamp))
    datasheet.written_by(run, path)


def test_a_row_missing_from_table_md_fails(rows, tmp_path):
    path = tmp_path / "table.md"
    path.write_text("\n".join(line for line in (CASES / "table.md").read_text().splitlines() if "DC current" not in line))
    values = datasheet.read_values(CASES / "values.csv", "layout")
    with pytest.raises(DatasheetError, match="has no row supply_current"):
        datasheet.held_to_table(rows["supply_current"], datasheet.figures(rows["supply_current"], values, "case"),
                                datasheet.read_table(path), "case")


def test_a_report_without_verdict_or_inputs_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "PASS", "inputs": {"build/gds/gilbert.gds": "00"}}')
    assert datasheet.read_report(path) == ("SIGNOFF PASS", {"build/gds/gilbert.gds": "00"})
    path.write_text('{"verdict": "PASS"}')
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_report(path)


def test_the_schematic_ports_must_be_the_eight_pins(tmp_path):
    path = tmp_path / "gilbert.spice"
    path.write_text(".param rf_nx = 2\n.subckt gilbert VCC VSS RFP RFN LOP LON IFP IFN\n.ends\n")
    assert datasheet.ports(path) == list(datasheet.PINS)
    path.write_text(".subckt gilbert VCC VSS RFP RFN LOP LON IFN IFP\n.ends\n")
    with pytest.raises(DatasheetError, match="the ports are"):
        datasheet.ports(path)
