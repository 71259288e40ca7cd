import klayout.db as kdb
import pytest

from himpl import tech
from himpl.check import devices as check
from himpl.check.devices import CheckError, Extracted


def extracted(**parameters):
    return Extracted("R", "rppd", parameters)


# comparison

def test_equal_parameters_pass():
    assert check.compare(extracted(w=1e-6, l=2e-6), extracted(w=1e-6, l=2e-6)) == []


@pytest.mark.parametrize("own, kit", [(2.005e-6, 2e-6), (2e-6, 2.005e-6)])
def test_a_parameter_larger_or_smaller_fails(own, kit):
    assert check.compare(extracted(w=1e-6, l=own), extracted(w=1e-6, l=kit)) == [("l", own, kit)]


@pytest.mark.parametrize("own, kit", [({"w": 1e-6}, {"w": 1e-6, "ps": 0.0}), ({"w": 1e-6, "ps": 0.0}, {"w": 1e-6})])
def test_a_parameter_on_one_side_only_fails(own, kit):
    assert [key for key, *_ in check.compare(extracted(**own), extracted(**kit))] == ["ps"]


def test_another_model_fails():
    assert check.compare(Extracted("R", "rsil", {}), Extracted("R", "rppd", {})) == [("model", "rsil", "rppd")]


# netlist reading

def test_netlist_with_continuation_lines():
    text = "* comment\n.SUBCKT top\nQ$1 a b c d npn13G2\n+ we=70n le=900n Nx=2 m=1\n.ENDS top\n"
    device, = check.parse_netlist(text)
    assert device.model == "npn13G2"
    assert device.parameters == pytest.approx({"we": 7e-8, "le": 9e-7, "nx": 2, "m": 1})


@pytest.mark.parametrize("line", ["R$1 a b rppd w=1x", "R$1 a b rppd w=", "   ???"])
def test_garbled_netlist_fails(line):
    with pytest.raises(CheckError):
        check.parse_netlist(f".SUBCKT top\n{line}\n.ENDS\n")


def test_no_device_on_either_side_fails():
    with pytest.raises(CheckError, match="found 0 own and 1 kit devices"):
        check.compare_all([], [extracted()], "x")
    with pytest.raises(CheckError, match="found 1 own and 0 kit devices"):
        check.compare_all([extracted()], [], "x")


@pytest.mark.parametrize("own, kit", [(2, 3), (3, 2)])
def test_more_or_fewer_fingers_fail(own, kit):
    finger = extracted(w=1e-6, l=4.5e-7)
    assert check.compare_all([finger] * own, [finger] * kit, "x") == [("devices", own, kit)]


def test_fingers_pair_in_any_order():
    outer, inner = extracted(w=1e-6, ps=2.68e-6), extracted(w=1e-6, ps=1.38e-6)
    assert check.compare_all([outer, inner, outer], [inner, outer, outer], "x") == []


@pytest.mark.parametrize("own, kit", [(1.39e-6, 1.38e-6), (1.38e-6, 1.39e-6)])
def test_one_finger_of_several_differing_fails(own, kit):
    outer = extracted(w=1e-6, ps=2.68e-6)
    differences = check.compare_all([outer, extracted(w=1e-6, ps=own)], [outer, extracted(w=1e-6, ps=kit)], "x")
    assert differences == [("ps", own, kit)]


# sizes file

def test_sizes_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CheckError):
        check.load_sizes(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[size]\ndevice =")
    with pytest.raises(CheckError):
        check.load_sizes(tmp_path / "bad.toml")
    (tmp_path / "unknown.toml").write_text('[[size]]\ndevice = "nokit_device"\n')
    with pytest.raises(CheckError, match="nokit_device"):
        check.load_sizes(tmp_path / "unknown.toml")


# runs of the kit's deck

def test_one_finger_more_than_the_pcell_fails(tmp_path):
    check.draw_own("sg13_hv_nmos", {"w": 1.0, "l": 0.45, "ng": 3}, tmp_path / "more_own.gds")
    check.draw_kit([{"cell": "more_kit", "pcell": "nmosHV", "parameters": {"w": "2u", "l": "0.45u", "ng": 2},
                     "gds": str(tmp_path / "more_kit.gds")}], tmp_path)
    own = check.extract(tmp_path / "more_own.gds", check.DECK, tmp_path / "own")
    kit = check.extract(tmp_path / "more_kit.gds", check.DECK, tmp_path / "kit")
    assert check.compare_all(own, kit, "more") == [("devices", 3, 2)]


def test_one_grid_step_longer_than_the_pcell_fails(tmp_path):
    check.draw_own("rppd", {"w": 1.0, "l": 2.005}, tmp_path / "long_own.gds")
    check.draw_kit([{"cell": "long_kit", "pcell": "rppd", "parameters": {"w": "1u", "l": "2u"},
                     "gds": str(tmp_path / "long_kit.gds")}], tmp_path)
    own, = check.extract(tmp_path / "long_own.gds", check.DECK, tmp_path / "own")
    kit, = check.extract(tmp_path / "long_kit.gds", check.DECK, tmp_path / "kit")
    assert check.compare(own, kit) == [("l", pytest.approx(2.005e-6), pytest.approx(2e-6))]


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(CheckError, match="not a readable layout"):
        check.extract(tmp_path / "garbled.gds", check.DECK, tmp_path / "run")


def test_shapes_that_are_no_device_fail(tmp_path):
    layout = tech.new_layout()
    top = layout.create_cell("metal_only")
    top.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "metal_only.gds"))
    with pytest.raises(CheckError, match="found 0 own"):
        check.compare_all(check.extract(tmp_path / "metal_only.gds", check.DECK, tmp_path / "run"), [extracted()], "metal_only")


def test_missing_deck_fails(tmp_path):
    check.draw_own("rppd", {"w": 1.0, "l": 2.0}, tmp_path / "own.gds")
    with pytest.raises(CheckError, match="run_lvs.py"):
        check.extract(tmp_path / "own.gds", tmp_path / "no_deck", tmp_path / "run")
    assert check.main(["--deck", str(tmp_path / "no_deck"), "--build", str(tmp_path / "build")]) == 2


def test_wrong_kit_fails(tmp_path, capsys):
    assert check.main(["--kit", "nokit", "--build", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
