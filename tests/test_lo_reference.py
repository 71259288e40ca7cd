import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks/gilbert"))

from lo_reference import (BENCH, ISOLATION_ABOVE_DB, ISOLATION_BELOW_DB, OFFSET_MV, REFERENCE, ReferenceError, Result,  # noqa: E402
                          bench_body, misses, read_figures, sample_deck, simulate, with_transient)

OWN_NETLIST = ROOT / "build/pex/gilbert.spice"
REFERENCE_RESULT = Result(3.0, 42.0, 5.0)


# holding to the reference

@pytest.mark.parametrize("above, held", [(ISOLATION_ABOVE_DB - 0.001, True), (ISOLATION_ABOVE_DB + 0.001, False),
                                         (-ISOLATION_BELOW_DB + 0.001, True), (-ISOLATION_BELOW_DB - 0.001, False)])
def test_isolation_holds_within_its_unequal_bounds(above, held):
    result = Result(REFERENCE_RESULT.offset_mv, REFERENCE_RESULT.iso_db + above, 1.0)
    assert (misses(result, REFERENCE_RESULT) == []) == held


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, held", [(OFFSET_MV - 0.001, True), (OFFSET_MV + 0.001, False)])
def test_offset_holds_within_its_bound_either_way(sign, step, held):
    result = Result(REFERENCE_RESULT.offset_mv + sign * step, REFERENCE_RESULT.iso_db, 1.0)
    assert (misses(result, REFERENCE_RESULT) == []) == held


def test_offset_only_leaves_isolation_out():
    result = Result(REFERENCE_RESULT.offset_mv, REFERENCE_RESULT.iso_db + 1.0, 1.0)
    assert misses(result, REFERENCE_RESULT) and misses(result, REFERENCE_RESULT, offset_only=True) == []


def test_a_bench_that_prints_nothing_does_not_hold_and_a_silent_reference_cannot_run():
    assert misses(Result(None, None, 1.0), REFERENCE_RESULT) == ["no figures printed"]
    with pytest.raises(ReferenceError):
        misses(REFERENCE_RESULT, Result(None, None, 1.0))


# reading and building decks

def test_figures_are_read_both_or_neither():
    assert read_figures("offset_mv = 2.5\niso_db = 43.1\n") == (2.5, 43.1)
    assert read_figures("No. of Data Rows : 1\n") == (None, None)


@pytest.mark.parametrize("text", ["offset_mv = 2.5\n", "offset_mv = 2.5\niso_db = high\n",
                                  "offset_mv = 2.5\niso_db = 43.1\niso_db = 43.1\n"])
def test_one_figure_alone_garbled_or_twice_cannot_be_read(text):
    with pytest.raises(ReferenceError):
        read_figures(text)


def test_the_bench_takes_the_reference_transient():
    body = with_transient(bench_body(BENCH.read_text()), REFERENCE)
    assert ".option method=gear" in body and "let lo_settle = 2.5e-9" in body and "let lo_step = 1e-12" in body
    assert "let lo_window = 0.5e-9" in body and "Vlop lo_source_p" in body


def test_a_bench_without_its_settings_cannot_take_a_transient():
    body = bench_body(BENCH.read_text()).replace("let lo_step", "let lo_stride")
    with pytest.raises(ReferenceError, match="lo_step"):
        with_transient(body, REFERENCE)
    with pytest.raises(ReferenceError, match="sources.inc"):
        bench_body("title\n.control\n.endc\n")


def test_a_deck_without_a_seed_or_cells_cannot_be_built(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.temp 27\n.include cells.spice\n.end\n")
    with pytest.raises(ReferenceError, match="seed"):
        sample_deck(deck, 10, "")
    deck.write_text("* run\n.option seed=3\n.end\n")
    with pytest.raises(ReferenceError, match="cells.spice"):
        sample_deck(deck, 10, "")
    deck.write_text("* run\n.option seed=3 \n.include cells.spice\n.end\n")
    assert ".option seed=10\n" in sample_deck(deck, 10, "body")


# a second simulation

@pytest.mark.xfail(strict=True, reason="listed in tests/known_misses.toml")
def test_the_bench_holds_to_the_reference_at_the_worst_sample_of_fast_hot_on_the_own_netlist(tmp_path):
    # Sample 8 is the worst of 40 in isolation at fast_hot on the own netlist (doc/gilbert_design.rst). signoff
    # writes the deck of two samples; the sample's seed is then set in it.
    assert OWN_NETLIST.is_file(), f"{OWN_NETLIST} is missing; make all builds it"
    command = ["signoff", "sim", "signoff/gilbert.toml", "lo", "--corner", "fast_hot", "--samples", "2", "--out", str(tmp_path / "signoff")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    deck = tmp_path / "signoff/spec/lo/fast_hot_sample_1/run.sp"
    assert deck.is_file(), done.stdout[-2000:] + done.stderr[-2000:]

    reference = simulate(deck, 8, with_transient(bench_body(BENCH.read_text()), REFERENCE), tmp_path / "reference")
    chosen = simulate(deck, 8, bench_body(BENCH.read_text()), tmp_path / "bench")
    assert chosen.iso_db == pytest.approx(45.7, abs=0.5)
    assert misses(chosen, reference) == []
