# ------------------------------------------------------------------------------------------
# test_receivers_file.py - companion Liberty file of receiver models
# ------------------------------------------------------------------------------------------

import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from irna import flow
from irna.liberty.header import LibertyError
from irna.liberty.reader import LIST_MARK, parsed, parsed_apart
from irna.liberty.receivers import (capacitor_text, path_beside, read_capacitors, read_models,
                                    write_models)
from irna.receiver.tables import Model, SegmentModel, Table, model_dict
from irna.receiver.topology import ReceiverError

NAND = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"
RUN = {"id": "test-run", "command": "pytest tests/test_receivers_file.py"}
FEMTO = 1e-15
AXIS = [-0.2, 0.45, 1.1, 2.0]


def rising(variables, axes, base):
    """Every entry differs and carries many digits, so a transposed or rounded table shows."""
    shape = [len(axis) for axis in axes]
    steps = np.arange(int(np.prod(shape)), dtype=float).reshape(shape)
    return Table(variables, axes, base * (1 + 0.1234567891 * steps + 0.0031415927 * steps ** 2))


def inverter():
    currents = {"Y": rising(["vin", "Y"], [[-0.2, 0.9, 2.0], AXIS], -1.234567891e-6)}
    capacitances = {("Y", "Y"): rising(["vin", "Y"], [[-0.2, 0.9, 2.0], AXIS], 1.1 * FEMTO),
                    ("Y", "vin"): rising(["vin", "Y"], [[-0.2, 0.9, 2.0], AXIS], -0.4 * FEMTO)}
    segment = SegmentModel("s0", ("Y", "VGND"), True, ["X0"], currents, capacitances)
    other = SegmentModel("s1", ("Y", "VPWR"), True, ["X1"],
                         {"Y": rising(["vin", "Y"], [[-0.2, 2.0], AXIS], 2.2e-6)},
                         {("Y", "Y"): rising(["Y"], [AXIS], 0.3 * FEMTO)})
    return Model(INV, "A", {}, "Y", "one_node", ["Y"], 1.8, [segment, other],
                 capacitors=[("vin", "Y", 0.0925 * FEMTO), ("Y", "fixed", 0.021 * FEMTO)])


def nand(pin="A", state=None):
    node = "a_113_47"
    three = [[-0.2, 0.5, 1.4, 2.0], [0.6, 1.2, 2.0], [-0.2, 0.3]]
    stack = SegmentModel("s0", ("Y", node), True, ["X3"],
                         {"Y": rising(["vin", "Y", node], three, 3.3e-6),
                          node: rising(["vin", "Y", node], three, -3.3e-6)},
                         {(first, second): rising(["vin", "Y", node], three, 0.5 * FEMTO)
                          for first in ("Y", node) for second in ("vin", "Y", node)})
    ground = SegmentModel("s1", (node, "VGND"), False, ["X2"],
                          {node: rising([node], [[-0.2, 0.3]], 1e-7)},
                          {(node, node): rising([node], [[-0.2, 0.3]], 0.2 * FEMTO)})
    return Model(NAND, pin, state or {"B": 1}, "Y", "stack_3d", ["Y", node], 1.8,
                 [stack, ground], capacitors=[("fixed", node, 0.0064 * FEMTO)])


def assert_same(model, again):
    assert (again.cell, again.pin, again.state, again.output, again.form, again.nodes,
            again.vdd) == (model.cell, model.pin, model.state, model.output, model.form,
                           model.nodes, model.vdd)
    assert [(first, second) for first, second, _ in again.capacitors] == \
        [(first, second) for first, second, _ in model.capacitors]
    assert [value for *_, value in again.capacitors] == \
        pytest.approx([value for *_, value in model.capacitors], rel=1e-6)
    assert len(again.segments) == len(model.segments)
    for mine, theirs in zip(model.segments, again.segments):
        assert (theirs.name, theirs.terminals, theirs.gated, theirs.devices) == \
            (mine.name, mine.terminals, mine.gated, mine.devices)
        for tables, read in ((mine.currents, theirs.currents),
                             (mine.capacitances, theirs.capacitances)):
            assert list(read) == list(tables)
            for key, table in tables.items():
                assert read[key].variables == table.variables
                for axis, read_axis in zip(table.axes, read[key].axes):
                    assert read_axis == pytest.approx(axis, abs=1e-12)
                assert read[key].values == pytest.approx(table.values, rel=1e-6)


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "receivers" / "irna_sky130_fd_sc_hd__tt_receivers.lib"
    models = [nand(), inverter(), nand("B", {"A": 1})]
    write_models(models, "tt", 1.8, 25.0, path, RUN, [f"{NAND}/A/B0: two-stage"])
    return path, models


def rewrite(path: Path, old: str, new: str, count: int = 1) -> Path:
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, count))
    return path


# ------------------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------------------

def test_models_read_back_as_written(written):
    path, models = written
    found = read_models(path)
    assert list(found) == sorted(model.key for model in models)
    assert f"{INV}/A/none" in found and f"{NAND}/B/A1" in found
    for model in models:
        assert_same(model, found[model.key])


def test_file_names_its_run_and_what_it_left_out(written):
    path, _ = written
    text = path.read_text()
    assert "run test-run" in text and "command pytest tests/test_receivers_file.py" in text
    assert f"left out: {NAND}/A/B0: two-stage" in text
    assert "define_group (segment_capacitance, receiver_segment) ;" in text
    assert "define (side_state, receiver_model, string) ;" in text
    assert not list(path.parent.glob("*.partial"))


def test_three_axis_values_are_rows_of_the_last_index(written):
    path, _ = written
    text = path.read_text()
    group = re.search(r'segment_current \(\w+\) \{\s*node : "Y" ;\s*variables : "vin Y a_113_47" ;'
                      r'(.*?)\}', text, re.S).group(1)
    rows = re.findall(r'"([^"]*)"', group.split("values")[1])
    assert len(rows) == 4 * 3 and all(len(row.split(",")) == 2 for row in rows)

    # Written in uA: the first entry is 3.3 uA
    assert float(rows[0].split(",")[0]) == pytest.approx(3.3)


def test_companion_file_sits_beside_the_library_folder():
    library = Path("build/lib/tt/irna_sky130_fd_sc_hd__tt.lib")
    assert path_beside(library) == Path("build/lib/tt/receivers/"
                                        "irna_sky130_fd_sc_hd__tt_receivers.lib")


def test_non_finite_capacitor_writes_no_file(tmp_path):
    model = inverter()
    model.capacitors.append(("Y", "fixed", float("nan")))
    path = tmp_path / "receivers.lib"
    with pytest.raises(ReceiverError, match="non-finite"):
        write_models([model], "tt", 1.8, 25.0, path, RUN, [])
    assert not path.exists() and not list(tmp_path.iterdir())


# ------------------------------------------------------------------------------------------
# Extracted capacitors
# ------------------------------------------------------------------------------------------

def test_capacitor_text_in_femtofarads_and_back():
    capacitors = [("vin", "Y", 0.0925e-15), ("Y", "fixed", 2.1e-17), ("n", "Y", 1.5e-15)]
    text = capacitor_text(capacitors)
    assert text == "vin Y 0.0925, Y fixed 0.021, n Y 1.5"
    again = read_capacitors(text, ["Y", "n"], 1e-15, "here")
    assert [item[:2] for item in again] == [item[:2] for item in capacitors]
    assert [item[2] for item in again] == pytest.approx([item[2] for item in capacitors])
    assert read_capacitors("", ["Y"], 1e-15, "here") == []


@pytest.mark.parametrize("text, message", [
    ("Y vin", "'Y vin' is not 'END END VALUE'"),
    ("Y vin 1.5f", "'Y vin 1.5f' is not 'END END VALUE'"),
    ("Y VPWR 1.5", "'Y VPWR 1.5' names an unknown end"),
    ("Y vin 0.1, m fixed 0.2", "'m fixed 0.2' names an unknown end")])
def test_garbled_capacitors_fail(text, message):
    with pytest.raises(LibertyError, match=message):
        read_capacitors(text, ["Y", "n"], 1e-15, "here")


def test_capacitor_of_four_words_is_named_as_not_end_end_value():
    with pytest.raises(LibertyError, match="is not 'END END VALUE'"):
        read_capacitors("Y vin 1.5 2", ["Y"], 1e-15, "here")


# ------------------------------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="receiver model file not found"):
        read_models(tmp_path / "absent.lib")


def test_file_that_is_not_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { receiver_model (\n")
    with pytest.raises(LibertyError, match="not readable as Liberty"):
        read_models(path)


def test_garbled_values_row_fails(written):
    path = rewrite(written[0], '"3.3, ', '"3.3, volts, ')
    with pytest.raises(LibertyError, match="values holds a non-number in '3.3, volts"):
        read_models(path)


def test_table_with_one_value_short_fails(written):
    path, _ = written
    text = path.read_text()
    first = re.search(r'values \( \\\n\s*"([^"]*)"', text)
    row = first.group(1)
    path.write_text(text.replace(f'"{row}"', '"' + row.rsplit(",", 1)[0] + '"', 1))
    with pytest.raises(LibertyError, match=f"{INV} pin A segment s0 current Y: values rows "
                                           f"differ in length"):
        read_models(path)


def test_table_with_a_whole_row_missing_fails(written):
    path, _ = written
    text = path.read_text()
    match = re.search(r'(values \( \\\n\s*)("[^"]*", \\\n\s*)', text)
    path.write_text(text[:match.start(2)] + text[match.end(2):])
    with pytest.raises(LibertyError, match=r"values hold \d+ numbers in rows of \d+, axes"):
        read_models(path)


def test_one_axis_table_with_one_value_too_many_fails(written):
    path = rewrite(written[0], '"0.3, 0.3379795, 0.377844, 0.4195934" )',
                   '"0.3, 0.3379795, 0.377844, 0.4195934, 0.45" )')
    with pytest.raises(LibertyError, match=r"segment s1 capacitance Y Y: values hold 5 numbers "
                                           r"in rows of 5, axes \(4,\)"):
        read_models(path)


def test_model_given_twice_fails(written):
    path, _ = written
    text = path.read_text()
    start = text.index(f'  receiver_model ("{INV}/A/none")')
    end = text.index("  receiver_model (", start + 1)
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(LibertyError, match=f"model {INV}/A/none given twice"):
        read_models(path)


@pytest.mark.parametrize("old, new, message", [
    ('current_unit : "1uA"', 'current_unit : "1pA"', "units 1pA and 1V are not read"),
    ('voltage_unit : "1V"', 'voltage_unit : "1kV"', "units 1uA and 1kV are not read"),
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"', "voltage_unit 1mV; tables are read in volts"),
    ("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, nf)",
     "capacitive_load_unit .* is not read"),
    ('current_unit : "1uA" ;', "", "current_unit given 0 times")])
def test_unknown_or_missing_units_fail(written, old, new, message):
    with pytest.raises(LibertyError, match=message):
        read_models(rewrite(written[0], old, new))


def test_units_of_the_file_scale_its_tables(written):
    path, models = written
    text = path.read_text().replace('current_unit : "1uA"', 'current_unit : "1mA"')
    path.write_text(text.replace("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, pf)"))
    model = read_models(path)[models[1].key]
    assert model.segments[0].currents["Y"].values == \
        pytest.approx(models[1].segments[0].currents["Y"].values * 1e3, rel=1e-6)
    assert model.capacitors[0][2] == pytest.approx(models[1].capacitors[0][2] * 1e3)


@pytest.mark.parametrize("old, new, message", [
    ('side_state : "B=1"', 'side_state : "B=high"', "side_state entry 'B=high' is not PIN=0|1"),
    ('gate : "pin"', 'gate : "both"', "gate 'both' unreadable"),
    ('terminals : "Y a_113_47"', 'terminals : "Y"', "terminals .* unreadable"),
    ('pin_name : "A" ;', "", "pin_name given 0 times"),
    ('nodes : "Y a_113_47"', 'nodes : "Y a_113_47 a_9"', "node a_9 has no current table"),
    ('output_pin : "Y"', 'output_pin : "Z"', "output Z not a node"),
    ('variables : "a_113_47"', 'variables : "a_114"', r"table over unknown \['a_114'\]"),
    ('capacitors : "fixed a_113_47 0.0064"', 'capacitors : "fixed a_114 0.0064"',
     "capacitor 'fixed a_114 0.0064' names an unknown end")])
def test_garbled_model_fields_fail(written, old, new, message):
    with pytest.raises(LibertyError, match=message):
        read_models(rewrite(written[0], old, new))


def test_node_without_capacitance_to_itself_fails(tmp_path):
    model = nand()
    del model.segments[1].capacitances[("a_113_47", "a_113_47")]
    del model.segments[0].capacitances[("a_113_47", "a_113_47")]
    path = write_models([model], "tt", 1.8, 25.0, tmp_path / "r.lib", RUN, [])
    with pytest.raises(LibertyError, match="node a_113_47 has no capacitance to itself"):
        read_models(path)


# ------------------------------------------------------------------------------------------
# Flow: models written and left out
# ------------------------------------------------------------------------------------------

def project(tmp_path, rows):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("".join(row + "\n" for row in rows))
    return SimpleNamespace(root=tmp_path, name="irna-ci")


def results(unserved_state="B0"):
    return [{"cell": NAND, "pins": {
                "A": {"receiver": {"models": {"B1": model_dict(nand())},
                                   "unserved": {unserved_state: "two-stage"}}},
                "B": {"receiver": {"models": {"A1": model_dict(nand("B", {"A": 1}))},
                                   "unserved": {}}}}},
            {"cell": INV, "pins": {"A": {"nldm": {}}}}]


def test_served_models_are_written_and_an_unlisted_unserved_one_reported(tmp_path, capsys):
    settings = project(tmp_path, [])
    summary = flow.write_receivers(settings, "tt", results(), RUN)
    assert summary["receivers_unlisted"] == [f"{NAND}/A/B0"]
    assert summary["receivers_left_out"] == [f"{NAND}/A/B0: two-stage"]
    path = tmp_path / summary["receivers"]
    assert path == path_beside(flow.library_path(settings, "tt"))
    assert sorted(read_models(path)) == [f"{NAND}/A/B1", f"{NAND}/B/A1"]
    assert f"left_out:receiver:irna-ci/{NAND}/A/B0" in capsys.readouterr().out


def test_listed_models_are_left_out_of_the_file(tmp_path):
    settings = project(tmp_path, [
        f"left_out:receiver:irna-ci/{NAND}/A/B0  two-stage arc",
        f"left_out:receiver:irna-ci/{NAND}/B/A1  misses the stage bound",
        f"left_out:receiver:irna/{NAND}/A/B1     other configuration"])
    summary = flow.write_receivers(settings, "tt", results(), RUN)
    assert summary["receivers_unlisted"] == []
    assert summary["receivers_left_out"] == [f"{NAND}/A/B0: two-stage",
                                             f"{NAND}/B/A1: misses the stage bound"]
    path = tmp_path / summary["receivers"]
    assert list(read_models(path)) == [f"{NAND}/A/B1"]
    assert f"left out: {NAND}/B/A1: misses the stage bound" in path.read_text()


def test_no_served_model_writes_no_file(tmp_path):
    settings = project(tmp_path, [f"left_out:receiver:irna-ci/{NAND}/A/B1  misses the bound",
                                  f"left_out:receiver:irna-ci/{NAND}/B/A1  misses the bound"])
    summary = flow.write_receivers(settings, "tt", results(), RUN)
    assert summary["receivers"] is None
    assert summary["receivers_unlisted"] == [f"{NAND}/A/B0"]
    assert not path_beside(flow.library_path(settings, "tt")).exists()


def test_results_without_receivers_write_no_file(tmp_path):
    settings = project(tmp_path, [])
    summary = flow.write_receivers(settings, "tt", results()[1:], RUN)
    assert summary == {"receivers": None, "receivers_left_out": [], "receivers_unlisted": []}


def test_unlisted_model_is_printed_when_no_model_is_written(tmp_path, capsys):
    settings = project(tmp_path, [f"left_out:receiver:irna-ci/{NAND}/A/B1  misses the bound",
                                  f"left_out:receiver:irna-ci/{NAND}/B/A1  misses the bound"])
    flow.write_receivers(settings, "tt", results(), RUN)
    assert f"left_out:receiver:irna-ci/{NAND}/A/B0" in capsys.readouterr().out


def test_values_read_apart_equal_a_whole_parse(written):
    # The values lists are taken out before the Liberty parser runs; a parse of the whole
    # text must give the same numbers
    path, _ = written
    apart, lists = parsed_apart(path)
    whole = parsed(path)
    marks = [group.get_attributes("values")[0] for group in groups_of(apart)]
    rows = [group.get_attributes("values")[0] for group in groups_of(whole)]
    assert len(marks) == len(rows) == len(lists) > 0
    for index, (mark, row) in enumerate(zip(marks, rows)):
        assert quoted_strings(mark) == [f"{LIST_MARK}{index}"]
        assert quoted_strings(row) == lists[index]


def quoted_strings(value):
    return [str(item).strip('"') for item in (value if isinstance(value, list) else [value])]


def groups_of(group):
    for child in group.groups:
        if child.get_attributes("values"):
            yield child
        yield from groups_of(child)


@pytest.mark.parametrize("values", ['values ( 1.0, 2.0 ) ;', 'values ( "@values 0" ) ;'])
def test_values_that_are_not_a_quoted_list_of_numbers_fail(written, values):
    path, _ = written
    text = path.read_text()
    match = re.search(r'values \( \\\n(?:\s*"[^"]*",? \\?\n?)*\s*\) ;', text)
    path.write_text(text[:match.start()] + values + text[match.end():])
    with pytest.raises(LibertyError, match="values"):
        read_models(path)
