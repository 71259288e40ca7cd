import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "blocks/gilbert/benches"
STANDINS = ROOT / "tests/cases/benches"
REFERENCE = ROOT / "tests/cases/gilbert_reference.spice"

VDD = 3.3
IF_GRID_GHZ = 0.05
# 0 dBm available from 100 ohm differential, the reference of the LO isolation
LO_AVAILABLE_VOLTS = math.sqrt(2 * 1e-3 * 100)
MULTIPLIER = {"multiplier_gain": 5.0, "output_offset": 0.005, "lo_leak": 0.01, "lo_swing": 0.4}


def printed(stdout, *names):
    """The figures that a bench echoes as `name = value`; a missing, repeated or non-finite one is refused."""
    figures = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", stdout)
        if len(lines) != 1:
            raise ValueError(f"{name} is printed {len(lines)} times, not once")
        try:
            value = float(lines[0])
        except ValueError:
            raise ValueError(f"{name} = {lines[0]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {lines[0]} is not finite")
        figures[name] = value
    return figures


def run_bench(folder, bench, standin, parameters, may_fail=()):
    """The stdout of one bench deck run on one stand-in by plain ngspice, in a folder of its own."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    given = [f".param vdd={VDD}", *(f".param {name}={value!r}" for name, value in parameters.items())]
    deck = "\n".join([title, *given, (STANDINS / f"{standin}.spice").read_text(), body])
    deck = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), deck)

    folder.mkdir(parents=True)
    (folder / f"{bench}.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (folder / "stdout.log").write_text(done.stdout)
    (folder / "stderr.log").write_text(done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr

    # A measure named in may_fail may fail; any other failed measure or error line fails the run.
    text = done.stdout + "\n" + done.stderr
    allowed = [re.compile(rf"Error: measure\s+{name}\s") for name in may_fail]
    errors = [line for line in text.splitlines() if "error" in line.lower() and not any(rule.match(line) for rule in allowed)]
    failed = [name for name in re.findall(r"(?m)^\s*meas\s+\w+\s+(\w+)\s.*failed!", text) if name not in may_fail]
    assert not errors and not failed, f"{folder}: {errors + failed}"
    return done.stdout


def single_pole_droop_ghz(pole_ghz):
    """The IF at which one pole sits 1 dB under its gain at the first grid point."""
    return pole_ghz * math.sqrt(10 ** 0.1 * (1 + (IF_GRID_GHZ / pole_ghz) ** 2) - 1)


# parser

@pytest.mark.parametrize("stdout", ["gain_db = nan", "gain_db = -nan", "gain_db = inf", "gain_db =", "gain_db = ", "gain_db = 6.0 dB",
                                    "", "gain_50mhz_db = 6.02", "gain_db      =  6.02 from=  4.0e-09",
                                    "gain_db = 6.02\ngain_db = 6.02"])
def test_parser_refuses_a_garbled_missing_or_repeated_figure(stdout):
    with pytest.raises(ValueError):
        printed(stdout, "gain_db")


def test_parser_reads_an_echoed_figure():
    assert printed("steered             =  2.0e-09\ngain_db = 6.02445\n", "gain_db") == {"gain_db": 6.02445}


# conv

def test_conversion_gain_of_an_ideal_multiplier(tmp_path):
    # An LO of amplitude A_LO times K / A_LO leaves K / 2 in each sideband.
    stdout = run_bench(tmp_path / "conv", "conv", "multiplier", MULTIPLIER)
    hand = 20 * math.log10(MULTIPLIER["multiplier_gain"] / 2)
    assert printed(stdout, "gain_db")["gain_db"] == pytest.approx(hand, abs=0.1)


# ifbw

def test_if_bandwidth_without_droop_is_the_top_of_the_grid(tmp_path):
    stdout = run_bench(tmp_path / "ifbw", "ifbw", "multiplier", MULTIPLIER)
    figures = printed(stdout, "gain_50mhz_db", "gain_500mhz_db", "bw1db_ghz")
    hand = 20 * math.log10(MULTIPLIER["multiplier_gain"] / 2)
    assert figures["gain_50mhz_db"] == pytest.approx(hand, abs=0.1)
    assert figures["gain_500mhz_db"] == pytest.approx(hand, abs=0.1)
    assert figures["bw1db_ghz"] == 2


@pytest.mark.parametrize("capacitance", [100e-15, 60e-15])
def test_if_bandwidth_of_a_single_pole(tmp_path, capacitance):
    resistance = 1e3
    parameters = {"multiplier_gain": MULTIPLIER["multiplier_gain"], "pole_resistance": resistance, "pole_capacitance": capacitance}
    stdout = run_bench(tmp_path / "ifbw", "ifbw", "single_pole", parameters)
    figures = printed(stdout, "gain_50mhz_db", "bw1db_ghz")

    pole_ghz = 1e-9 / (2 * math.pi * resistance * capacitance)
    passband = 20 * math.log10(MULTIPLIER["multiplier_gain"] / 2) - 10 * math.log10(1 + (IF_GRID_GHZ / pole_ghz) ** 2)
    assert 0.5 < single_pole_droop_ghz(pole_ghz) < 1.5
    assert figures["gain_50mhz_db"] == pytest.approx(passband, abs=0.1)

    # Between grid points the bench interpolates linearly in dB, which follows one pole to far better than a tenth of a step.
    assert figures["bw1db_ghz"] == pytest.approx(single_pole_droop_ghz(pole_ghz), abs=IF_GRID_GHZ / 10)


# iip3

CUBIC = {"multiplier_gain": 5.0, "cubic": 133.0, "pole_frequency": 700e6}


def cubic_levels_dbm(fundamental_hz=500e6, im3_hz=400e6):
    """The cubic stand-in's IF lines by hand, in dBm into the 2 kohm load. Two tones of amplitude A across the pins
    (the open-circuit amplitude of one side, -25 dBm available each) leave A (1 - 9/4 c A^2) at each tone and
    3/4 c A^3 at each IM3 product after x - c x^3; the LO's product halves both, and the pole scales each line."""
    amplitude = math.sqrt(0.2 * 10 ** (-25 / 10))
    cubic, gain = CUBIC["cubic"], CUBIC["multiplier_gain"]
    fundamental = gain / 2 * amplitude * (1 - 9 / 4 * cubic * amplitude ** 2)
    im3 = gain / 2 * 3 / 4 * cubic * amplitude ** 3

    def at(volts, hertz):
        volts /= math.sqrt(1 + (hertz / CUBIC["pole_frequency"]) ** 2)
        return 10 * math.log10(volts ** 2 / (2 * 2000) / 1e-3)

    return at(fundamental, fundamental_hz), at(im3, im3_hz)


def test_two_tone_levels_and_intercept_of_a_cubic(tmp_path):
    sys.path.insert(0, str(ROOT / "blocks/gilbert"))
    from iip3 import intercept_dbm, read_levels

    levels = read_levels(run_bench(tmp_path / "iip3", "iip3", "cubic", CUBIC))
    fundamental, im3 = cubic_levels_dbm()
    assert levels.tone_dbm == -25
    assert levels.fundamental_dbm == pytest.approx(fundamental, abs=0.02)
    assert levels.im3_dbm == pytest.approx(im3, abs=0.02)
    assert intercept_dbm(levels) == pytest.approx(-25 + (fundamental - im3) / 2, abs=0.02)


@pytest.mark.parametrize("fundamental_hz, im3_hz", [(600e6, 400e6), (500e6, 700e6), (600e6, 700e6)])
def test_the_cubic_tells_each_tone_and_product_apart(fundamental_hz, im3_hz):
    # Another pick of the fundamental or the IM3 product would move the intercept by ten times the tolerance above.
    right, other = cubic_levels_dbm(), cubic_levels_dbm(fundamental_hz, im3_hz)
    assert abs((right[0] - right[1]) - (other[0] - other[1])) / 2 > 0.2


# lo

@pytest.mark.parametrize("offset_mv", [5.0, -5.0])
def test_output_offset_has_its_size_and_sign(tmp_path, offset_mv):
    parameters = MULTIPLIER | {"output_offset": offset_mv / 1000}
    stdout = run_bench(tmp_path / "lo", "lo", "multiplier", parameters)
    assert printed(stdout, "offset_mv")["offset_mv"] == pytest.approx(offset_mv, abs=0.05)


def test_lo_isolation_of_a_known_leak(tmp_path):
    stdout = run_bench(tmp_path / "lo", "lo", "multiplier", MULTIPLIER)
    hand = 20 * math.log10(LO_AVAILABLE_VOLTS / MULTIPLIER["lo_leak"])
    assert printed(stdout, "iso_db")["iso_db"] == pytest.approx(hand, abs=0.1)


def test_steered_quad_prints_offset_and_isolation(tmp_path):
    stdout = run_bench(tmp_path / "lo", "lo", "multiplier", MULTIPLIER)
    assert set(printed(stdout, "offset_mv", "iso_db")) == {"offset_mv", "iso_db"}


def test_quad_with_its_lo_bases_joined_runs_no_transient_and_prints_neither_figure(tmp_path):
    stdout = run_bench(tmp_path / "lo", "lo", "unsteered_quad", MULTIPLIER)
    assert len(re.findall(r"(?m)^No\. of Data Rows : ", stdout)) == 1
    assert not re.search(r"(?m)^\s*meas\s+tran\b|^(steered|if_integral)\s+=", stdout)
    assert not re.search(r"(?m)^(offset_mv|iso_db)\b", stdout)


def hottest_steering_drive():
    # In a bare pair, (I1 - I2) / (I1 + I2) = tanh(V_B1,B2 / 2 V_T); the gate asks 80 % at the hottest corner.
    hottest = 1.380649e-23 * (120 + 273.15) / 1.602176634e-19
    return 2 * hottest * math.atanh(0.8)


@pytest.mark.parametrize("scale, shown", [(0.97, False), (1.03, True)])
def test_figures_need_the_base_drive_that_steers_four_fifths_at_120_c(tmp_path, scale, shown):
    swing = scale * hottest_steering_drive()
    stdout = run_bench(tmp_path / "lo", "lo", "multiplier", MULTIPLIER | {"lo_swing": swing}, may_fail=[] if shown else ["steered"])
    if shown:
        printed(stdout, "offset_mv", "iso_db")
    else:
        assert not re.search(r"(?m)^(offset_mv|iso_db)\b", stdout)


@pytest.mark.parametrize("scale, shown", [(0.97, False), (1.03, True)])
def test_the_transient_gate_holds_a_drive_that_passes_small_signal_to_its_peak(tmp_path, scale, shown):
    parameters = MULTIPLIER | {"lo_peak": scale * hottest_steering_drive()}
    stdout = run_bench(tmp_path / "lo", "lo", "compressed_quad", parameters, may_fail=[] if shown else ["steered"])
    assert len(re.findall(r"(?m)^No\. of Data Rows : ", stdout)) == 2
    if shown:
        printed(stdout, "offset_mv", "iso_db")
    else:
        assert re.search(r"(?m)^\s*meas\s+tran\s+steered\s.*failed!", stdout)
        assert not re.search(r"(?m)^(offset_mv|iso_db)\b", stdout)


@pytest.mark.parametrize("scale, shown", [(0.97, False), (1.03, True)])
def test_the_small_signal_gate_holds_a_drive_whose_peak_passes(tmp_path, scale, shown):
    parameters = MULTIPLIER | {"lo_small": scale * hottest_steering_drive()}
    stdout = run_bench(tmp_path / "lo", "lo", "expanded_quad", parameters)
    if shown:
        printed(stdout, "offset_mv", "iso_db")
    else:
        assert len(re.findall(r"(?m)^No\. of Data Rows : ", stdout)) == 1
        assert not re.search(r"(?m)^(offset_mv|iso_db)\b", stdout)


# op

def npn_terminals():
    """The collector and emitter nets of each kind of npn13G2 in the reference netlist, dummies left out."""
    found = re.findall(r"(?im)^x\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+npn13G2\b", REFERENCE.read_text())
    return sorted({(collector.lower(), emitter.lower()) for collector, emitter in found} - {("vss", "vss")})


@pytest.mark.parametrize("collector, emitter", npn_terminals(), ids=lambda net: net)
def test_largest_vce_is_found_on_each_npn(tmp_path, collector, emitter):
    # Every net at 1.2 V except the terminals of one npn, which then has the one largest V_CE.
    nets = {net for pair in npn_terminals() for net in pair} | {"tail"}
    volts = dict.fromkeys(nets, 1.2) | {"tail": 0.35, collector: 2.8, emitter: 0.3}
    parameters = {"supply_resistance": 550.0, "ifp_volts": 2.6, "ifn_volts": 2.4} | {f"{net}_volts": value for net, value in volts.items()}
    stdout = run_bench(tmp_path / "op", "op", "operating_point", parameters)
    figures = printed(stdout, "idd_ma", "vce_max_v", "tail_vds_v", "if_dc_v")

    assert figures["idd_ma"] == pytest.approx(1000 * VDD / parameters["supply_resistance"], rel=1e-3)
    assert figures["vce_max_v"] == pytest.approx(max(volts[high] - volts[low] for high, low in npn_terminals()), abs=1e-6)
    assert figures["tail_vds_v"] == pytest.approx(volts["tail"], abs=1e-6)
    assert figures["if_dc_v"] == pytest.approx((parameters["ifp_volts"] + parameters["ifn_volts"]) / 2, abs=1e-6)
