import os
from pathlib import Path

import klayout.db as kdb
import pytest

from himpl import tech
from himpl.pex import caps, stack

AF = 1e-18


def box(left, bottom, right, top):
    return kdb.Region(kdb.Box(*(tech.units(value) for value in (left, bottom, right, top))))


def near(farads):
    # pytest.approx also allows 1e-12 absolute by default, more than any capacitance here.
    return pytest.approx(farads, rel=1e-6, abs=0)


def kit_coefficients():
    """{(keyword, Magic plane): value} from the nominal ngspice extraction of the kit's Magic technology."""
    path = Path(os.environ.get("PDK_ROOT", "")) / tech.KIT / "libs.tech/magic/ihp-sg13g2-extract.tech"
    assert path.is_file(), f"no Magic extraction technology {path}; set PDK_ROOT"
    values = {}
    section = style = variants = None
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if section is None:
            section = words[0]
        elif words == ["end"]:
            section = style = variants = None
        elif words[0] == "style":
            style, variants = words[1], None
        elif words[0] == "variants":
            variants = "".join(words[1:])
        elif (section, style, variants) == ("extract", "ngspice", "()") \
                and words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4:
            values[words[0], words[2]] = float(words[3])
    return values


def test_constants_are_the_kits():
    kit = kit_coefficients()
    assert list(caps.COEFFICIENTS) == [conductor.layer.name for conductor in stack.CONDUCTORS]
    for name, (area_cap, perimeter_cap) in caps.COEFFICIENTS.items():
        plane = stack.MAGIC_NAMES[name]
        assert ("defaultareacap", plane) in kit and ("defaultperimeter", plane) in kit, f"{plane} not in the kit's file"
        assert (area_cap, perimeter_cap) == (kit["defaultareacap", plane], kit["defaultperimeter", plane]), name


def test_metal1_wire_against_hand_value():
    farads = caps.ground_capacitance({"out": {"Metal1": box(0, 0, 10, 1)}})["out"]
    assert farads == near((10 * 35.015 + 22 * 39.585) * AF)


def test_topmetal2_plate():
    area, fringe = caps.plate("TopMetal2", 20, 30)
    assert area == near(600 * 3.233 * AF)
    assert fringe == near(100 * 31.175 * AF)
    farads = caps.ground_capacitance({"pad": {"TopMetal2": box(0, 0, 20, 30)}})["pad"]
    assert farads == near(area + fringe)


def test_each_net_keeps_its_own_value():
    wire = {"Metal1": box(0, 0, 10, 1)}
    plate = {"Metal3": box(0, 0, 5, 5)}
    expected = {"wire": sum(caps.plate("Metal1", 1, 10)), "plate": sum(caps.plate("Metal3", 5, 5))}
    assert expected["wire"] != near(expected["plate"])
    for nets in ({"wire": wire, "plate": plate}, {"plate": plate, "wire": wire}):
        result = caps.ground_capacitance(nets)
        assert result == near(expected)


def test_overlapping_shapes_are_merged():
    region = box(0, 0, 10, 1) + box(5, 0, 15, 1)
    farads = caps.ground_capacitance({"net": {"Metal2": region}})["net"]
    assert farads == near(sum(caps.plate("Metal2", 1, 15)))


def test_cuts_are_ignored_and_an_empty_net_is_zero():
    nets = {"cut": {"Cont": box(0, 0, 0.16, 0.16), "Via1": box(0, 0, 0.19, 0.19)}, "empty": {}}
    assert caps.ground_capacitance(nets) == {"cut": 0.0, "empty": 0.0}


def test_unknown_layer_fails():
    with pytest.raises(ValueError, match="Metal8"):
        caps.ground_capacitance({"net": {"Metal8": box(0, 0, 1, 1)}})
    with pytest.raises(ValueError):
        caps.plate("metal1", 1, 1)
