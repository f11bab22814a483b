# ------------------------------------------------------------------------------------------
# test_stage_guards.py - guards of stage runs, replays, holds and figures
# ------------------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from irna.liberty.function import Function
from irna.stage.cases import DRIVES, Case, Stage, StageError
from irna.stage.waveform import Waveform
from irna.stage.outcome import Outcome, outcome_of, set_figures
from irna.stage.replay import replay
from irna.stage.bench import Bench, greatest_load, holding_resistance

CASES = Path(__file__).parent / "cases"
VDD = 1.8
INV = "sky130_fd_sc_hd__inv_1"
STAGE = Stage(1, 100.0, 100.0, 10e-15, 1, 100e-12, 1e-9, 1e-12)


def case(name="c", kind="low", load=3e-15, pair=""):
    return Case(name, kind, "A", {}, 1, 50e-15, 50e-12, 20e-15, load, pair)


def outcome(rip=0.5, share=0.3, rop=0.1, **keys):
    return Outcome(case(**keys), rip, 300e-12, share, rop, 0.9, 0.7, 100e-12)


def bench(folder: Path) -> Bench:
    return Bench(folder, folder / "header.spice", folder / "cells.spice",
                       folder / "drivers.spice", VDD, STAGE, INV,
                       ["a", "vgnd", "vgnd", "vpwr", "vpwr", "y"], ["A"], "Y")


def answer(monkeypatch, records):
    monkeypatch.setattr(Bench, "session",
                        lambda self, stem, template, **values: (records, "run.txt"))


# ------------------------------------------------------------------------------------------
# Stage runs
# ------------------------------------------------------------------------------------------

def ended(name, end="1000", stop="1000"):
    return ("case", {"name": name, "tend_ps": end, "tstop_ps": stop, "points": "10"})


def test_run_ending_within_one_part_in_1e5_gives_each_waveform(tmp_path, monkeypatch):
    answer(monkeypatch, [ended("c1"), ended("c2", end="999.995")])
    test_bench = bench(tmp_path)
    found = test_bench.run("low", [case("c1"), case("c2")])
    assert found == {"c1": tmp_path / "c1.txt", "c2": tmp_path / "c2.txt"}
    assert test_bench.transients == 2


def test_run_stopped_just_past_one_part_in_1e5_fails(tmp_path, monkeypatch):
    answer(monkeypatch, [ended("c1", end="999.98")])
    with pytest.raises(StageError, match="c1 stopped at 999.98 ps of 1000.0 ps"):
        bench(tmp_path).run("low", [case("c1")])


def test_run_with_an_unexpected_result_line_fails(tmp_path, monkeypatch):
    answer(monkeypatch, [ended("c1"), ("hold", {"name": "c2", "tend_ps": "1000",
                                                "tstop_ps": "1000"})])
    with pytest.raises(StageError, match="unexpected result line 'hold'"):
        bench(tmp_path).run("low", [case("c1"), case("c2")])


@pytest.mark.parametrize("records, message", [
    ([("case", {"tend_ps": "1000", "tstop_ps": "1000"})], "case None, which was not run"),
    ([], r"no result for cases \['c2'\]")], ids=["no_name", "no_line"])
def test_run_missing_a_case_result_fails(tmp_path, monkeypatch, records, message):
    answer(monkeypatch, [ended("c1")] + records)
    with pytest.raises(StageError, match=message):
        bench(tmp_path).run("low", [case("c1"), case("c2")])


@pytest.mark.parametrize("fields", [{"tstop_ps": "1000"}, {"tend_ps": "1000"},
                                    {"tend_ps": "1e3ps", "tstop_ps": "1000"},
                                    {"tend_ps": "1000", "tstop_ps": ""}],
                         ids=["no_end", "no_stop", "garbled_end", "empty_stop"])
def test_run_with_an_unparsed_end_or_stop_time_fails(tmp_path, monkeypatch, fields):
    answer(monkeypatch, [("case", {"name": "c1", **fields})])
    with pytest.raises(StageError, match="c1: unparsed end or stop time"):
        bench(tmp_path).run("low", [case("c1")])


# ------------------------------------------------------------------------------------------
# Replay
# ------------------------------------------------------------------------------------------

def replayed(name="c", end="1000", stop="1000", peak="123.4"):
    return ("replay", {"name": name, "tend_ps": end, "tstop_ps": stop, "peak_mv": peak})


def replay_with(tmp_path, monkeypatch, records) -> tuple[Outcome, Bench]:
    answer(monkeypatch, records)
    time = np.linspace(0, 1e-9, 5)
    waveform = Waveform(time, np.zeros(5), np.full(5, VDD), np.zeros(5))
    found, test_bench = outcome(), bench(tmp_path)
    replay(test_bench, found, waveform, Function("!A"))
    return found, test_bench


def test_replay_within_one_part_in_1e5_stores_its_peak_clamped_at_zero(tmp_path, monkeypatch):
    found, test_bench = replay_with(tmp_path, monkeypatch, [replayed(end="999.995")])
    assert found.replay == pytest.approx(0.1234)
    assert test_bench.transients == 1
    found, _ = replay_with(tmp_path, monkeypatch, [replayed(peak="-2.5")])
    assert found.replay == 0.0


@pytest.mark.parametrize("records", [
    [], [replayed(), replayed()], [("case", replayed()[1])], [replayed(name="other")]],
    ids=["none", "two", "wrong_tag", "wrong_name"])
def test_replay_needs_exactly_one_line_of_its_case(tmp_path, monkeypatch, records):
    with pytest.raises(StageError, match="expected one replay line for case c"):
        replay_with(tmp_path, monkeypatch, records)


@pytest.mark.parametrize("fields", [{"peak_mv": None}, {"tend_ps": None}, {"tstop_ps": None},
                                    {"peak_mv": "12mV"}, {"tend_ps": "x"}],
                         ids=["no_peak", "no_end", "no_stop", "garbled_peak", "garbled_end"])
def test_unparsed_replay_line_fails(tmp_path, monkeypatch, fields):
    line = {**replayed()[1], **fields}
    line = {key: value for key, value in line.items() if value is not None}
    with pytest.raises(StageError, match="case c: unparsed replay line"):
        replay_with(tmp_path, monkeypatch, [("replay", line)])


def test_replay_stopped_just_past_one_part_in_1e5_fails(tmp_path, monkeypatch):
    with pytest.raises(StageError, match="replay stopped at 999.98 ps"):
        replay_with(tmp_path, monkeypatch, [replayed(end="999.98")])


@pytest.mark.parametrize("peak", ["nan", "inf", "-inf"])
def test_non_finite_replay_peak_fails(tmp_path, monkeypatch, peak):
    with pytest.raises(StageError, match=f"replay peak is {peak}"):
        replay_with(tmp_path, monkeypatch, [replayed(peak=peak)])


# ------------------------------------------------------------------------------------------
# Holding resistance
# ------------------------------------------------------------------------------------------

def holds():
    """One hold line per drive, r_ohm 1000 x drive."""
    return [("hold", {"drive": str(drive), "r_ohm": str(1000.0 * drive)})
            for drive in DRIVES]


def hold_with(tmp_path, monkeypatch, records) -> dict:
    answer(monkeypatch, records)
    return holding_resistance(bench(tmp_path), "low")


def test_holding_resistance_of_each_drive(tmp_path, monkeypatch):
    found = hold_with(tmp_path, monkeypatch, holds())
    assert found == {drive: 1000.0 * drive for drive in DRIVES}
    found = hold_with(tmp_path, monkeypatch, holds()[:-1] + [hold_line(value="1e-9")])
    assert found[8] == 1e-9


def hold_line(drive="8", value="1000"):
    return ("hold", {"drive": drive, "r_ohm": value})


@pytest.mark.parametrize("line", [("hold", {"drive": "8"}), ("hold", {"r_ohm": "1000"}),
                                  hold_line(value="1k"), hold_line(drive="eight")],
                         ids=["no_value", "no_drive", "garbled_value", "garbled_drive"])
def test_unparsed_hold_line_fails(tmp_path, monkeypatch, line):
    with pytest.raises(StageError, match="unparsed hold line"):
        hold_with(tmp_path, monkeypatch, holds()[:-1] + [line])


@pytest.mark.parametrize("value", ["0", "-5", "nan", "inf"])
def test_non_positive_or_non_finite_holding_resistance_fails(tmp_path, monkeypatch, value):
    with pytest.raises(StageError, match=f"drive 8: holding resistance {value}"):
        hold_with(tmp_path, monkeypatch, holds()[:-1] + [hold_line(value=value)])


def test_hold_result_of_another_tag_fails(tmp_path, monkeypatch):
    with pytest.raises(StageError, match="drive 8: holding resistance"):
        hold_with(tmp_path, monkeypatch, holds()[:-1] + [("case", hold_line()[1])])


@pytest.mark.parametrize("records", [holds()[1:], holds()[:-1], holds()[:-1] + [hold_line("3")]],
                         ids=["first_missing", "last_missing", "unknown_drive"])
def test_drive_without_a_hold_result_fails(tmp_path, monkeypatch, records):
    with pytest.raises(StageError, match="holding resistance for drives"):
        hold_with(tmp_path, monkeypatch, records)


# ------------------------------------------------------------------------------------------
# Settled output floor
# ------------------------------------------------------------------------------------------

def settled_run(output_end, output_peak=0.008):
    """Low kind on an inverter: Y dips `output_peak` below 1.8 V and ends `output_end`
    below it, with the input back at rest."""
    time = np.linspace(0, 4e-9, 4001)
    pin = np.interp(time, [0, 0.2e-9, 0.3e-9, 0.6e-9, 4e-9], [0, 0, 0.6, 0.3, 0.0])
    output = np.interp(time, [0, 0.3e-9, 0.5e-9, 4e-9],
                       [VDD, VDD, VDD - output_peak, VDD - output_end])
    aggressor = np.interp(time, [0, 0.2e-9, 0.4e-9, 4e-9], [0, 0, VDD, VDD])
    return Waveform(time, pin, output, aggressor)


def test_output_just_past_the_settled_floor_fails():
    # A peak of 8 mV puts half of ROP at 4 mV, under the 5 mV floor, so the floor decides
    function = Function("!A")
    found = outcome_of(case(), settled_run(0.0048), function, 0.7, 0.9, VDD)
    assert found.rop == pytest.approx(0.008)
    with pytest.raises(StageError, match="still 5.2 mV from rest"):
        outcome_of(case(), settled_run(0.0052), function, 0.7, 0.9, VDD)


# ------------------------------------------------------------------------------------------
# Greatest load
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["greatest_first", "greatest_last"])
def test_greatest_load_over_unequal_delay_tables(cell):
    # Last loads 0.05, 0.06, 0.08 and 0.2 pF, the greatest first or last. The bound is
    # relative only: approx's default absolute 1e-12 would pass any load under a picofarad.
    assert greatest_load(CASES / "greatest_load.lib", cell) == \
        pytest.approx(0.2e-12, rel=1e-9, abs=0)


def test_cell_without_a_delay_table_has_no_greatest_load():
    with pytest.raises(StageError, match="no_delay: no delay table"):
        greatest_load(CASES / "greatest_load.lib", "no_delay")


def test_garbled_liberty_has_no_greatest_load():
    with pytest.raises(StageError, match="cannot read Liberty"):
        greatest_load(CASES / "liberty_garbled.lib", INV)


# ------------------------------------------------------------------------------------------
# Set figures, each the least over the kinds
# ------------------------------------------------------------------------------------------

def near_flip_set(low, high):
    """`low` and `high` cases near flip in each kind, and one far from it."""
    return [outcome(kind=kind, rop=0.9 if index else 0.1, name=f"{kind}{index}")
            for kind, count in (("low", low), ("high", high)) for index in range(count + 1)]


def matched_pairs(low, high):
    """`low` and `high` matched pairs in each kind, and one pair too close in shape."""
    found = []
    for kind, count in (("low", low), ("high", high)):
        for index in range(count + 1):
            name = f"{kind}_pair_{index}"
            found += [outcome(kind=kind, share=0.2, name=f"{name}_a", pair=name),
                      outcome(kind=kind, share=0.5 if index else 0.3, name=f"{name}_b",
                              pair=name)]
    return found


@pytest.mark.parametrize("low, high", [(3, 2), (2, 3)])
def test_cases_near_flip_and_pairs_take_the_least_kind(low, high):
    figures = set_figures(near_flip_set(low, high), 3e-15)
    assert (figures["cases"], figures["near_flip"]) == (3, 2)
    assert set_figures(matched_pairs(low, high), 3e-15)["pairs"] == 2


# ------------------------------------------------------------------------------------------
# Inputs that were once taken silently
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("end, stop", [("nan", "1000"), ("1000", "nan"), ("inf", "inf")])
def test_run_with_a_non_finite_end_or_stop_time_fails(tmp_path, monkeypatch, end, stop):
    answer(monkeypatch, [ended("c1", end=end, stop=stop)])
    with pytest.raises(StageError, match="c1: end or stop time is not finite"):
        bench(tmp_path).run("low", [case("c1")])


@pytest.mark.parametrize("records, message", [
    ([ended("c1"), ended("c1")], "case c1, which was given already"),
    ([ended("c1"), ended("c9")], "case c9, which was not run")], ids=["twice", "unknown"])
def test_run_with_a_repeated_or_unknown_case_fails(tmp_path, monkeypatch, records, message):
    answer(monkeypatch, records)
    with pytest.raises(StageError, match=message):
        bench(tmp_path).run("low", [case("c1")])


def test_replay_with_a_non_finite_end_time_fails(tmp_path, monkeypatch):
    with pytest.raises(StageError, match="replay end or stop time is not finite"):
        replay_with(tmp_path, monkeypatch, [replayed(end="nan")])


def test_drive_with_two_hold_lines_fails(tmp_path, monkeypatch):
    with pytest.raises(StageError, match="drive 8 has two hold lines"):
        hold_with(tmp_path, monkeypatch, holds() + [hold_line(value="900")])


def test_cell_missing_from_the_liberty_has_no_greatest_load():
    with pytest.raises(StageError, match="cell nokit_cell not in"):
        greatest_load(CASES / "greatest_load.lib", "nokit_cell")
