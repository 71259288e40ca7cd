import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import generate  # noqa: E402


def labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (info.layer, info.datatype)
    return found


def test_cells_match_the_configuration_and_schematics():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert config["library"]["cells"] == list(generate.CELLS)
    for name in generate.CELLS:
        schematic = (ROOT / "cells" / f"{name}.spice").read_text()
        assert f".subckt {name} " in schematic


@pytest.mark.parametrize("name, ports", [
    ("npn13g2_nx1", {"C": (8, 25), "B": (8, 25), "E": (10, 25), "VSS": (8, 25)}),
    ("rppd_w1_l2", {"P": (8, 25), "M": (8, 25), "VSS": (8, 25)}),
])
def test_ports_labelled_on_metal_in_the_top_cell(name, ports):
    layout = generate.test_cell(name)
    top = layout.cell(name)
    assert labels(layout, top) == ports


def test_schematic_ports_are_the_labels():
    for name in generate.CELLS:
        layout = generate.test_cell(name)
        line = next(line for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines() if line.startswith(".subckt"))
        assert set(line.split()[2:]) == set(labels(layout, layout.cell(name)))


def test_wrong_kit_is_refused(tmp_path):
    with pytest.raises(tech.KitError, match="nokit"):
        tech.new_layout("nokit")
    run = subprocess.run([sys.executable, str(ROOT / "cells/generate.py"), "--kit", "nokit", "--out", str(tmp_path / "gds")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "nokit" in run.stderr
    assert not (tmp_path / "gds").exists()


def test_unknown_cell_is_refused(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "cells/generate.py"), "--out", str(tmp_path), "npn13g2_nx11"],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "npn13g2_nx11" in run.stderr
    assert not list(tmp_path.iterdir())


def test_written_gds_reads_back(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "cells/generate.py"), "--out", str(tmp_path), "rppd_w4_l4"],
                         capture_output=True, text=True, check=True)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "rppd_w4_l4.gds"))
    assert layout.top_cell().name == "rppd_w4_l4"
    assert run.stdout.strip().endswith("rppd_w4_l4.gds")
