from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech
from himpl.devices import add_box, add_text
from himpl.views import lef
from himpl.views.symbol import symbol_pins

ROOT = Path(__file__).resolve().parent.parent
NETLIST = """* two-port test block
.subckt block {ports}
*.PININFO {info}
R1 A B 1k
.ends
"""


def netlist(folder, ports=("A", "B"), info="A:I B:O"):
    path = folder / "block.spice"
    path.write_text(NETLIST.format(ports=" ".join(ports), info=info))
    return path


def layout(folder, labels=("A", "B", "inner")):
    """A block with a Metal2 wire for each label and an unlabelled Metal1 wire."""
    gds = tech.new_layout()
    top = gds.create_cell("block")
    for number, name in enumerate(("A", "B", "inner")):
        add_box(top, tech.METAL2, 10.0 * number, 0.0, 10.0 * number + 2.0, 20.0)
        if name in labels:
            add_text(top, tech.METAL2.label, name, 10.0 * number + 1.0, 10.0)
    add_box(top, tech.METAL1, 0.0, 30.0, 22.0, 32.0)
    path = folder / "block.gds"
    gds.write(str(path))
    return path


def pin_names(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]


def test_the_pins_follow_the_schematic_in_either_order(tmp_path):
    gds = layout(tmp_path)
    assert pin_names(lef.lef(gds, netlist(tmp_path, ("A", "B")), "block")) == ["A", "B"]
    assert pin_names(lef.lef(gds, netlist(tmp_path, ("B", "A")), "block")) == ["B", "A"]


def test_an_inner_label_is_no_pin_and_its_wire_is_obstructed(tmp_path):
    text = lef.lef(layout(tmp_path), netlist(tmp_path), "block")
    obstruction = text[text.index("  OBS"):]
    assert "inner" not in text
    assert "RECT 20.000 0.000 22.000 20.000 ;" in obstruction
    assert "LAYER Metal1 ;" in obstruction
    assert "RECT 0.000 0.000 2.000 20.000 ;" not in obstruction


def test_a_pin_lies_on_its_labelled_wire_with_its_direction(tmp_path):
    text = lef.lef(layout(tmp_path), netlist(tmp_path), "block")
    pin = text[text.index("  PIN B"):text.index("  END B")]
    assert "DIRECTION OUTPUT ;" in pin and "USE SIGNAL ;" in pin
    assert "LAYER Metal2 ;" in pin and "RECT 10.000 0.000 12.000 20.000 ;" in pin
    assert "SIZE 22.000 BY 32.000 ;" in text


def test_a_port_with_no_label_fails_with_a_message(tmp_path):
    with pytest.raises(lef.LefError, match="port B has no label"):
        lef.lef(layout(tmp_path, labels=("A", "inner")), netlist(tmp_path), "block")


def test_a_label_on_no_metal_fails(tmp_path):
    gds = tech.new_layout()
    top = gds.create_cell("block")
    add_box(top, tech.METAL2, 0.0, 0.0, 2.0, 20.0)
    add_text(top, tech.METAL2.label, "A", 1.0, 10.0)
    add_text(top, tech.METAL2.label, "B", 8.0, 10.0)
    gds.write(str(tmp_path / "block.gds"))
    with pytest.raises(lef.LefError, match="label B .* lies on no Metal2"):
        lef.lef(tmp_path / "block.gds", netlist(tmp_path), "block")


def test_a_garbled_gds_fails(tmp_path):
    (tmp_path / "block.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    with pytest.raises(lef.LefError, match="not a readable layout"):
        lef.lef(tmp_path / "block.gds", netlist(tmp_path), "block")


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="does not exist"):
        lef.lef(tmp_path / "block.gds", netlist(tmp_path), "block")


@pytest.mark.parametrize("info, message", [("A:I", "PININFO names"), ("A:I B:X", "garbled"), (None, "PININFO line")])
def test_a_garbled_port_list_fails(tmp_path, info, message):
    path = netlist(tmp_path, info=info or "")
    if info is None:
        path.write_text(path.read_text().replace("*.PININFO \n", ""))
    with pytest.raises(lef.LefError, match=message):
        lef.schematic_ports(path, "block")


def test_the_main_job_fails_on_a_missing_label(tmp_path, capsys):
    code = lef.main(["--gds", str(layout(tmp_path, labels=("A",))), "--schematic", str(netlist(tmp_path)), "--cell", "block",
                     "--out", str(tmp_path / "block.lef")])
    assert code == 1 and "port B has no label" in capsys.readouterr().err
    assert not (tmp_path / "block.lef").exists()


def test_the_committed_lef_has_the_mixers_eight_ports_as_pins():
    text = (ROOT / "blocks/gilbert/gilbert.lef").read_text()
    assert pin_names(text) == ["VCC", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN"]


def test_the_symbol_pins_equal_the_schematic_ports():
    assert symbol_pins(ROOT / "blocks/gilbert/gilbert.sym") == lef.schematic_ports(ROOT / "build/gilbert/gilbert.spice", "gilbert")


def test_a_symbol_with_a_pin_of_the_wrong_direction_differs_from_the_schematic(tmp_path):
    symbol = (ROOT / "blocks/gilbert/gilbert.sym").read_text()
    changed = symbol.replace("{name=IFN dir=out}", "{name=IFN dir=in}")
    assert changed != symbol
    (tmp_path / "gilbert.sym").write_text(changed)
    assert symbol_pins(tmp_path / "gilbert.sym") != lef.schematic_ports(ROOT / "build/gilbert/gilbert.spice", "gilbert")


def test_a_garbled_symbol_pin_fails(tmp_path):
    (tmp_path / "block.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\nB 5 0 0 5 5 {name=A dir=sideways}\n")
    with pytest.raises(lef.LefError, match="garbled pin"):
        symbol_pins(tmp_path / "block.sym")


def test_a_symbol_with_no_pins_fails(tmp_path):
    (tmp_path / "block.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    with pytest.raises(lef.LefError, match="has no pins"):
        symbol_pins(tmp_path / "block.sym")


def test_a_shape_off_the_manhattan_grid_fails(tmp_path):
    gds = layout(tmp_path)
    drawn = kdb.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    top.shapes(drawn.layer(tech.METAL3.number, tech.METAL3.datatype)).insert(
        kdb.DPolygon([kdb.DPoint(0, 40), kdb.DPoint(10, 50), kdb.DPoint(20, 40)]))
    drawn.write(str(gds))
    with pytest.raises(lef.LefError, match="not Manhattan"):
        lef.lef(gds, netlist(tmp_path), "block")
