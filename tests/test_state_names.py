# ------------------------------------------------------------------------------------------
# test_state_names.py - one name for a side state across benches, files and reports
# ------------------------------------------------------------------------------------------

import csv
import io
from pathlib import Path

import pytest

from irna.cell import StateError, parse_state, state_name
from irna.liberty.function import Function
from irna.prove import playback as pb
from irna.prove.bench import CellFacts
from irna.receiver.tables import Model
from irna.stage.bench import CASE_COLUMNS, case_row, listed_models, model_key
from irna.stage.cases import Case, read_case_file
from irna.stage.outcome import Outcome
from irna.stage.report import case_table

CASES = Path(__file__).parent / "cases"
CELL = "nokit_cell"

# Pin, inputs, function and a state given out of sorted order
STATES = [
    ("A", ["A"], "!A", {}, "none"),
    ("A", ["A", "B", "C"], "!(A|B|C)", {"C": 0, "B": 0}, "B0C0"),
    ("A1", ["A1", "A2", "B1", "B2", "C1"], "!((A1&A2)|(B1&B2)|C1)",
     {"C1": 0, "B2": 1, "B1": 0, "A2": 0}, "A20B10B21C10"),
]


def outcome_of(pin: str, state: dict) -> Outcome:
    case = Case("case_x", "low", pin, state, 1, 50e-15, 50e-12, 20e-15, 3e-15)
    return Outcome(case, 0.5, 300e-12, 0.3, 0.1, 0.9, 0.7, 100e-12)


def report_row(outcome: Outcome) -> dict:
    text = io.StringIO()
    writer = csv.writer(text)
    writer.writerow(CASE_COLUMNS)
    writer.writerow(case_row(outcome))
    return next(csv.DictReader(io.StringIO(text.getvalue())))


@pytest.mark.parametrize("pin, inputs, function, state, name", STATES)
def test_every_part_names_a_state_alike(tmp_path, monkeypatch, pin, inputs, function, state,
                                        name):
    assert state_name(state) == name

    # Stage report row, and its line in the reference report
    row = report_row(outcome_of(pin, state))
    assert row["state"] == name
    assert f"| case_x | {pin} | {name} |" in case_table([row])[2]

    # Companion model key, the stage bench's key and the pending row that lists it
    model = Model(CELL, pin, dict(state), "Y", "one_node", ["Y"], 1.8, [])
    key = f"{CELL}/{pin}/{name}"
    assert model.key == model_key(CELL, outcome_of(pin, state).case) == key
    pending = tmp_path / "pending"
    pending.write_text(f"left_out:receiver:irna-ci/{key}  misses the stage bound\n")
    assert listed_models(pending, "irna-ci", CELL) == {key}

    # Playback's worst state, from the heights its deck gives each state
    facts = CellFacts(CELL, Function(function), inputs, "Y", {}, [])
    bench = pb.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8,
                     20e-12, facts, [node.lower() for node in inputs] + ["y"])
    monkeypatch.setattr(pb, "session",
                        lambda runner, stem, deck: [("height", {"point": "0", "h_mv": "500"})])
    point = pb.Point(pin, "low", 1e-10, 3e-15, 0.5)
    pb.measure_heights(bench, pin, state, [point], (0.7, 0.9))
    assert point.worst_state == name


@pytest.mark.parametrize("pin, inputs, function, state, name", STATES)
def test_report_row_reads_back_as_a_case(tmp_path, pin, inputs, function, state, name):
    row = report_row(outcome_of(pin, state))
    stage = (CASES / "stages_small.toml").read_text().split("[[cell]]")[0]
    entry = ", ".join([f'name = "{row["name"]}"', f'kind = "{row["kind"]}"',
                       f'pin = "{row["pin"]}"', f'state = "{row["state"]}"',
                       f"drive = {row['drive']}", f"cc_ff = {row['cc_ff']}",
                       f"slew_ps = {row['slew_ps']}", f"ground_ff = {row['ground_ff']}",
                       f"load_ff = {row['load_ff']}"])
    path = tmp_path / "stages.toml"
    path.write_text(f'{stage}[[cell]]\nname = "{CELL}"\nlumped = "case_x"\n'
                    f"cases = [\n    {{ {entry} }},\n]\n")
    (case,) = read_case_file(path, CELL, inputs).cases
    assert case.state == state and case.pin == pin
    assert case.load == pytest.approx(3e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("text, message", [
    ("", "must be 'none'"), ("-", "must be 'none'"), ("A0", "must be 'none'")])
def test_one_input_cell_takes_none_alone(text, message):
    with pytest.raises(StateError, match=message):
        parse_state(text, "A", ["A"])


@pytest.mark.parametrize("text, pin, inputs, state", [
    ("B0C0", "A", ["A", "B", "C"], {"B": 0, "C": 0}),
    ("A1C0", "B", ["C", "B", "A"], {"A": 1, "C": 0}),
    ("none", "A", ["A"], {}),
    ("A11A20", "B1", ["A1", "A2", "B1"], {"A1": 1, "A2": 0})])
def test_state_names_read_back(text, pin, inputs, state):
    assert parse_state(text, pin, inputs) == state
    assert state_name(parse_state(text, pin, inputs)) == text


@pytest.mark.parametrize("text, message", [
    ("C0B0", "does not give B"), ("B0", "does not give C"), ("B0C2", "does not give C"),
    ("B0C0D1", "'D1' left after"), ("none", "does not give B"), (None, "not text")])
def test_garbled_state_names_fail(text, message):
    with pytest.raises(StateError, match=message):
        parse_state(text, "A", ["A", "B", "C"])
