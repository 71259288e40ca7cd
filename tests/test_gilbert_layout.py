import json
import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "blocks/gilbert"
sys.path.insert(0, str(BLOCK))
import layout  # noqa: E402

PORTS = ["VCC", "VSS", "RFP", "RFN", "LOP", "LON", "IFP", "IFN"]
PROBED = ["lo_base_p", "lo_base_n", "quad_emitter_p", "quad_emitter_n"]
SYMBOLS = {"npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cap_cmim", "sg13_hv_nmos": "sg13_hv_nmos"}


@pytest.fixture(scope="module")
def block():
    return layout.gilbert(layout.read_sizes(BLOCK / "sizes.json"))


@pytest.fixture(scope="module")
def mixer(block):
    return block.layout, block.top


def region(top, layer):
    return kdb.Region(top.begin_shapes_rec(top.layout().layer(layer.number, layer.datatype)))


def run(tmp_path, capsys, text):
    sizes = tmp_path / "sizes.json"
    if text is not None:
        sizes.write_text(text)
    out = tmp_path / "gds" / "gilbert.gds"
    status = layout.main(["--sizes", str(sizes), "--out", str(out)])
    return status, capsys.readouterr().err, tmp_path / "gds"


def test_a_missing_sizes_file_fails_and_writes_nothing(tmp_path, capsys):
    status, error, out = run(tmp_path, capsys, None)
    assert status != 0 and "sizes.json is missing" in error
    assert not out.exists()


@pytest.mark.parametrize("change, message", [
    (lambda sizes: "{ not json", "is not JSON"),
    (lambda sizes: json.dumps([1, 2]), "holds no object"),
    (lambda sizes: json.dumps({key: value for key, value in sizes.items() if key != "quad_units"}), "quad_units is None"),
    (lambda sizes: json.dumps(sizes | {"rf_units": 2.5}), "rf_units is 2.5"),
    (lambda sizes: json.dumps(sizes | {"load_l": "long"}), "load_l is 'long'"),
    (lambda sizes: json.dumps(sizes | {"filter_w": -4}), "filter_w is -4"),
    (lambda sizes: json.dumps(sizes | {"tail_units": 7}), "tail_units is 7"),
])
def test_garbled_sizes_fail_with_a_message_and_write_nothing(tmp_path, capsys, change, message):
    sizes = json.loads((BLOCK / "sizes.json").read_text())
    status, error, out = run(tmp_path, capsys, change(sizes))
    assert status != 0 and message in error
    assert not out.exists()


def test_ports_and_probed_nets_are_labelled_on_metal_in_the_top_cell(mixer):
    layout_, top = mixer
    found = {}
    for index in layout_.layer_indexes():
        info = layout_.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            assert info.datatype == tech.METAL1.label.datatype
            metal = kdb.Region(top.begin_shapes_rec(layout_.layer(info.layer, 0)))
            point = shape.text.trans.disp
            assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() >= 1, shape.text.string
            found[shape.text.string] = found.get(shape.text.string, 0) + 1
    assert found == {net: 1 for net in PORTS + PROBED}


def test_the_layout_holds_as_many_devices_of_each_kind_as_the_schematic(mixer):
    _, top = mixer
    schematic = {kind: 0 for kind in SYMBOLS}
    for name in re.findall(r"^C \{sg13g2_pr/(\w+)\.sym\}", (BLOCK / "gilbert.sch").read_text(), re.MULTILINE):
        schematic[name] += 1

    texts = [found.shape().text.string for found in top.begin_shapes_rec(top.layout().layer(tech.HEATTRANS.number, 0)).each()
             if found.shape().is_text()]
    gates = region(top, tech.ACTIV).interacting(region(top, tech.GATPOLY)).interacting(region(top, tech.THICKGATEOX))
    drawn = {
        "npn13G2": texts.count("npn13G2"),
        "rppd": region(top, tech.POLYRES).merged().count(),
        "cap_cmim": region(top, tech.MIM).merged().count(),
        "sg13_hv_nmos": gates.merged().count(),
    }
    assert drawn == schematic


def test_the_core_is_mirror_symmetric_about_the_axis(mixer):
    # Devices of the matched groups, by their active area, map onto themselves under x -> -x.
    _, top = mixer
    for layer in (tech.EMWIND, tech.POLYRES, tech.MIM):
        shapes = region(top, layer).merged()
        mirrored = shapes.transformed(kdb.Trans(kdb.Trans.M90, 0, 0))
        core = kdb.Region(kdb.Box(-20000, -10**7, 20000, 10**7))
        assert ((shapes & core) ^ (mirrored & core)).is_empty(), layer.name


@pytest.mark.parametrize("pins, edge", [(("IFP", "IFN"), "left"), (("RFP", "RFN"), "bottom"), (("LOP", "LON"), "top")])
def test_each_pair_is_labelled_at_the_block_edge_on_its_twin_ends(mixer, pins, edge):
    layout_, top = mixer
    outline = top.bbox()
    metal = region(top, tech.METAL3)
    texts = {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout_.layer(tech.METAL3.label.number,
                                                                                             tech.METAL3.label.datatype)).each()
             if shape.is_text()}
    halves = []
    for net in pins:
        point = texts[net]
        half = metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
        assert half.count() == 1, net
        reach = {"left": half.bbox().left, "bottom": half.bbox().bottom, "top": half.bbox().top}[edge]
        assert reach == getattr(outline, edge), f"{net} does not reach the block's {edge} edge"
        across = point.x - outline.left if edge == "left" else abs(point.y - getattr(outline, edge))
        assert across * tech.DBU <= layout.TWIN_WIDTH, f"{net} is labelled {across * tech.DBU:g} µm inside the edge"
        halves.append(half)
    assert (halves[0] & halves[1]).is_empty()


def wide_line_space_errors(metal, rule):
    """Edge pairs closer than the rule's space over a common run longer than its run, one edge bounding a part of
    the metal wider than its width."""
    metal = metal.merged()
    half = tech.units(tech.WIDE_LINE[rule] / 2)
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(tech.units(tech.RULES[rule]), False, kdb.Metrics.Projection, None,
                              tech.units(tech.COMMON_RUN[rule]) + 1, None)
    return [pair for pair in pairs.each()
            if any(not (kdb.Edges(edge) & wide_edges).is_empty() for edge in (pair.first, pair.second))]


def assert_wide_line_space(metal, name, rule):
    assert not metal.is_empty(), f"no {name} in the layout"
    errors = wide_line_space_errors(metal, rule)
    assert not errors, f"{name} lines closer than {rule}: " + ", ".join(str(pair.to_dtype(tech.DBU)) for pair in errors)


def lines(*boxes):
    return kdb.Region([kdb.DBox(*box).to_itype(tech.DBU) for box in boxes])


def side_by_side(first, space, second, run):
    return (0, 0, first, run), (first + space, 0, first + space + second, run)


@pytest.mark.parametrize("rule, boxes, errors", [
    ("Mn.e", side_by_side(0.40, 0.23, 0.40, 5), 1),
    ("Mn.e", side_by_side(0.40, 0.24, 0.40, 5), 0),
    ("Mn.e", side_by_side(0.39, 0.23, 0.20, 5), 0),
    ("Mn.e", side_by_side(0.20, 0.21, 0.40, 5), 1),
    ("Mn.e", side_by_side(0.40, 0.21, 0.20, 5), 1),
    ("Mn.e", side_by_side(0.40, 0.21, 0.40, 1.0), 0),
    ("Mn.e", side_by_side(0.40, 0.21, 0.40, 1.01), 1),
    ("Mn.e", ((0, 0, 0.40, 5), (0.61, 0, 1.01, 5), (1.22, 0, 1.62, 5)), 2),
    ("Mn.e", ((0, 0, 2.5, 1.5), (-0.75, 1.71, 3.25, 3.6)), 1),
    ("Mn.e", ((0, 0, 2.5, 1.5), (1.49, 1.71, 5.49, 3.6)), 1),
    ("Mn.e", ((0, 0, 2.5, 1.5), (1.5, 1.71, 5.5, 3.6)), 0),
    ("M1.e", side_by_side(0.31, 0.21, 0.31, 5), 1),
    ("M1.e", side_by_side(0.30, 0.18, 0.30, 5), 0),
    ("Mn.f", side_by_side(10.01, 0.59, 0.40, 20), 1),
    ("Mn.f", side_by_side(10.01, 0.60, 0.39, 20), 0),
    ("Mn.f", side_by_side(10.0, 0.30, 0.70, 20), 0),
    ("M1.f", side_by_side(10.01, 0.29, 0.70, 10.0), 0),
    ("M1.f", side_by_side(10.01, 0.29, 0.70, 10.01), 1),
])
def test_the_wide_line_space_finder_on_lines_just_past_and_just_inside_each_limit(rule, boxes, errors):
    assert len(wide_line_space_errors(lines(*boxes), rule)) == errors


def test_the_wide_line_space_finder_fails_on_an_empty_layer():
    with pytest.raises(AssertionError, match="no Metal4"):
        assert_wide_line_space(kdb.Region(), "Metal4", "Mn.e")


@pytest.mark.parametrize("metal", tech.METALS, ids=lambda metal: metal.name)
def test_wide_lines_keep_their_space(mixer, metal):
    # The kit's KLayout deck marked these rules between a wide line and a narrow one but not between two wide lines.
    _, top = mixer
    for rule in ("M1.e", "M1.f") if metal == tech.METAL1 else ("Mn.e", "Mn.f"):
        assert_wide_line_space(region(top, metal), metal.name, rule)


def test_the_if_pair_runs_from_the_filter_heads_to_its_pins_in_halves_of_equal_length_and_cuts(block):
    twin, feeds = block.paths["twin_if"], block.paths["if_feed"]
    assert twin["P"] == twin["N"] and twin["P"][0] > 0 and twin["P"][1] > 0
    assert feeds["P"] == feeds["N"] and feeds["P"][1] > 0
