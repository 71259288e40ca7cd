import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech
from himpl.pex import kpex

ROOT = Path(__file__).resolve().parent.parent
CSV = ROOT / "tests/cases/pex/kpex_netlist.csv"
MIXER_LAYOUT = ROOT / "build/gds/gilbert.gds"
MIXER_KPEX = ROOT / "build/pex/run/kpex"


def femto(value):
    return pytest.approx(value * 1e-15, rel=1e-9, abs=0)


# the CSV netlist

def test_the_csv_netlist_reads_in_farads_with_the_substrate_as_vsubs():
    assert kpex.read_capacitances(CSV) == [
        ("$4", "RFP", femto(2.601)),
        ("LOP", "lo_base_p", femto(3.211)),
        ("LOP", "VSS", femto(5.143)),
        ("LOP", "VSUBS", femto(8.896)),
        ("VSS", "VSUBS", femto(395.792)),
    ]


@pytest.mark.parametrize("garbled", ["C119;LOP;VSS;5,143;", "C119;LOP;VSS;", "C119;LOP;;5.143;", "C119;LOP;VSS;-5.143;",
                                     "", "R119;LOP;VSS;5.143;12.5"])
def test_a_garbled_row_fails(tmp_path, garbled):
    path = tmp_path / "netlist.csv"
    path.write_text(CSV.read_text(encoding="utf-8").replace("C119;LOP;VSS;5.143;", garbled), encoding="utf-8")
    with pytest.raises(kpex.KpexError, match=r"netlist.csv:4: not a capacitance"):
        kpex.read_capacitances(path)


# runs of a stand-in for kpex

STANDIN = """#!{python}
import sys, time
from pathlib import Path

def argument(flag):
    return Path(sys.argv[sys.argv.index(flag) + 1])

top = argument("--gds").stem
outputs = argument("--out-dir") / f"{{top}}__{{top}}"
{body}
"""

WRITES = """
outputs.mkdir(parents=True)
(outputs / f"{{top}}_k25d_pex_netlist.csv").write_bytes(Path("{csv}").read_bytes())
(outputs / f"{{top}}.lvsdb.gz").write_bytes(b"")
argument("--out-netlist").write_text({netlist!r})
"""

NETLIST = ".SUBCKT tiny LOP VSS\nCext_1 LOP lo_base_p 3.211f\nCext_2 LOP VSS 14.039f\n.ENDS tiny\n"


@pytest.fixture
def layout(tmp_path):
    layout = tech.new_layout()
    cell = layout.create_cell("tiny")
    cell.shapes(layout.layer(tech.METAL1.number, tech.METAL1.datatype)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    return path


def standin(tmp_path, body):
    path = tmp_path / "kpex"
    path.write_text(STANDIN.format(python=sys.executable, body=body))
    path.chmod(0o755)
    return path


def test_a_standin_that_writes_its_outputs_gives_its_capacitances(tmp_path, layout):
    program = standin(tmp_path, WRITES.format(csv=CSV, netlist=NETLIST))
    result = kpex.run(layout, CSV, tmp_path / "run", kpex=program)
    assert result.capacitances == kpex.read_capacitances(CSV)
    assert result.lvsdb == (tmp_path / "run/out/tiny__tiny/tiny.lvsdb.gz").resolve()
    assert result.nets() == ["$4", "LOP", "RFP", "VSS", "lo_base_p"]


@pytest.mark.parametrize("netlist", ["", "* only a comment\n", NETLIST.replace("3.211f", "3.211 farad")])
def test_an_empty_or_unreadable_netlist_fails(tmp_path, layout, netlist):
    program = standin(tmp_path, WRITES.format(csv=CSV, netlist=netlist))
    with pytest.raises(kpex.KpexError, match="kpex.spice"):
        kpex.run(layout, CSV, tmp_path / "run", kpex=program)


def test_a_kpex_that_exits_non_zero_fails(tmp_path, layout):
    with pytest.raises(kpex.KpexError, match=r"kpex failed .* \(3\)"):
        kpex.run(layout, CSV, tmp_path / "run", kpex=standin(tmp_path, "sys.exit(3)"))


def test_a_kpex_that_writes_nothing_fails(tmp_path, layout):
    with pytest.raises(kpex.KpexError, match="kpex wrote no"):
        kpex.run(layout, CSV, tmp_path / "run", kpex=standin(tmp_path, "pass"))


def test_a_kpex_that_overruns_its_minutes_fails(tmp_path, layout):
    with pytest.raises(kpex.KpexError, match="took more than"):
        kpex.run(layout, CSV, tmp_path / "run", kpex=standin(tmp_path, "time.sleep(60)"), minutes=0.02)


def test_kpex_is_available_only_where_it_is(tmp_path):
    assert not kpex.available(tmp_path / "missing/kpex")
    assert kpex.available(standin(tmp_path, "pass"))


# the mixer

def test_kpex_on_the_mixer_leaves_the_mim_to_its_model_and_finds_every_net():
    assert MIXER_LAYOUT.is_file(), f"{MIXER_LAYOUT} does not exist; run make all"
    assert MIXER_KPEX.is_dir(), f"{MIXER_KPEX} does not exist; make pex runs kpex there"
    result = kpex.read(MIXER_KPEX, "gilbert")

    # The coupling MIM of LOP alone is about 1 pF.
    lop = sum(farads for first, second, farads in result.capacitances if "LOP" in (first, second))
    assert 1e-15 < lop < 50e-15

    layers = {layer.name: layer for layer in vars(tech).values() if isinstance(layer, tech.Layer)}
    layout = kdb.Layout()
    layout.read(str(MIXER_LAYOUT))
    top = layout.top_cell()
    probes = kpex.probes(result.lvsdb, result.nets())
    assert sorted(probes) == result.nets()
    for net, (name, x, y) in probes.items():
        shapes = kdb.Region(top.begin_shapes_rec(layout.layer(layers[name].number, layers[name].datatype)))
        point = kdb.Region(kdb.Box(tech.units(x) - 1, tech.units(y) - 1, tech.units(x) + 1, tech.units(y) + 1))
        assert not shapes.interacting(point).is_empty(), net
    with pytest.raises(kpex.KpexError, match="no metal shape of the nets nowhere"):
        kpex.probes(result.lvsdb, result.nets() + ["nowhere"])
