import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import groups  # noqa: E402


def ports(name):
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        if line.startswith(f".subckt {name} "):
            return line.split()[2:]
    raise AssertionError(f"cells/{name}.spice has no .subckt {name}")


def test_the_configuration_lists_every_group_with_wire_resistance():
    config = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    cells = {cell["name"]: cell for cell in config["cell"]}
    for name in groups.CELLS:
        assert cells[name]["parasitics"] == "rc"
        assert cells[name]["layout"] == f"build/gds/{name}.gds" and cells[name]["schematic"] == f"cells/{name}.spice"


@pytest.mark.parametrize("name", list(groups.CELLS))
def test_each_port_is_labelled_once_on_its_metal_in_the_top_cell(name):
    layout = groups.CELLS[name]()
    top = layout.cell(name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                assert info.datatype == tech.METAL1.label.datatype
                metal = kdb.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
                point = shape.text.trans.disp
                assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1
                found[shape.text.string] = found.get(shape.text.string, 0) + 1
    assert found == {port: 1 for port in ports(name)}


def test_the_quad_halves_are_mirror_images_with_their_nets_exchanged():
    # The vertical axis maps Q1 to Q4 and Q2 to Q3, so OUTP to OUTN and EP to EN; wiring that is its own mirror image
    # gives both halves equal wire resistance. Each pair of buses lies on Metal3 and Metal5, and Via3 and Via4 are alike.
    layout, _ = groups.group_quad()
    top = layout.cell("group_quad")
    array = layout.cell("group_quad_array").bbox()
    mirror = kdb.Trans(kdb.Trans.M90, array.left + array.right, 0)
    swapped = [(tech.METAL3, tech.METAL5), (tech.VIA3, tech.VIA4)]
    alone = [layer for layer in (tech.ACTIV, tech.PSD, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL4,
                                 tech.TRANS, tech.EMWIND)]
    for layers in [(layer,) for layer in alone] + swapped:
        shapes = kdb.Region()
        for layer in layers:
            shapes += kdb.Region(top.begin_shapes_rec(layout.layer(layer.number, layer.datatype)))
        shapes.merge()
        assert not shapes.is_empty()
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), "/".join(layer.name for layer in layers)


@pytest.mark.parametrize("name", list(groups.CELLS))
def test_committed_matching_descriptions_are_what_the_placement_writes(name):
    assert (ROOT / "cells" / f"{name}.matching.toml").read_text() == groups.matching_description(name)
