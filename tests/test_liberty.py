# ------------------------------------------------------------------------------------------
# test_liberty.py - Liberty header, units, writer, reader and tool reads
# ------------------------------------------------------------------------------------------

import copy
import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from irna.kit import KitError, load_kit
from irna.liberty.header import (HeaderError, LibertyError, from_liberty, read_header,
                                 shipped_header, to_liberty)
from irna.liberty.reader import read_library
from irna.liberty.writer import write_library

CASES = Path(__file__).parent / "cases"
RUN = {"id": "test-run", "command": "pytest tests/test_liberty.py"}
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def header():
    return shipped_header("tt")


def unit_header(header, time_unit="1ns", voltage_unit="1V", capacitance=(1.0, "pf")):
    return dataclasses.replace(header, time_unit=time_unit, voltage_unit=voltage_unit,
                               capacitive_load_unit=capacitance)


# ------------------------------------------------------------------------------------------
# Synthetic results
# ------------------------------------------------------------------------------------------

def table(index_1, index_2, base):
    # Every entry differs and carries ten digits, so a transposed or rounded table shows
    return {"index_1": index_1, "index_2": index_2,
            "values": [[base * (1 + 0.1234567891 * i + 0.0198765432 * k + 0.0031415927 * i * k)
                        for k in range(len(index_2))] for i in range(len(index_1))]}


def pin_results(sense, scale):
    slews = [1.23e-11, 1.1e-10, 5.07e-10]
    loads = [5.1e-16, 4.9e-15, 5.3e-14]
    nldm = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    noise = ("low", "high", "above_high", "below_low")
    return {
        "sense": sense, "states": [],
        "vil": 0.7123456789 * scale, "vih": 0.9812345678 * scale,
        "capacitance": {"rise": 2.1234567891e-15 * scale, "fall": 2.3456789123e-15 * scale},
        "noise": {kind: table([2.1e-11 * (n + 1), 1.03e-10 * (n + 1), 1.07e-9],
                              [1.1e-15, 1.3e-14 * (n + 1)], 0.8 + 0.1 * n)
                  for n, kind in enumerate(noise)},
        "nldm": {name: table(slews, loads, 1.7e-11 * (n + 1) * scale)
                 for n, name in enumerate(nldm)},
    }


def cell_results(cell, inputs, function, sense, scale):
    return {"cell": cell, "corner": "tt", "vdd": 1.8, "temp": 25.0, "area": 3.7536 * len(inputs),
            "inputs": inputs, "output": "Y", "function": function,
            "pins": {pin: pin_results(sense, scale + 0.1 * n) for n, pin in enumerate(inputs)}}


@pytest.fixture
def results():
    return [cell_results(INVERTER, ["A"], "!A", "negative_unate", 1.0),
            cell_results(NAND, ["A", "B"], "!(A&B)", "negative_unate", 1.3)]


# ------------------------------------------------------------------------------------------
# Header and units
# ------------------------------------------------------------------------------------------

def test_shipped_header(header):
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.voltage_unit == "1V"
    assert header.delay_model == "table_lookup"
    assert header.operating_conditions.name == header.default_operating_conditions == "tt_025C_1v80"
    assert header.voltage_map["VPWR"] == 1.8 and header.voltage_map["VGND"] == 0.0
    assert header.slew_upper_threshold_pct_rise == 80.0


def test_header_without_time_unit():
    with pytest.raises(HeaderError, match=r"liberty_no_time_unit\.lib.*time_unit"):
        read_header(CASES / "liberty_no_time_unit.lib")


def test_header_missing_file(tmp_path):
    with pytest.raises(HeaderError, match="absent.lib"):
        read_header(tmp_path / "absent.lib")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")
    with pytest.raises(KitError, match="nokit"):
        shipped_header("tt", kit_name="nokit")


@pytest.mark.parametrize("quantity, units, value_si, value", [
    ("time", {"time_unit": "1ns"}, 2.5e-10, 0.25),
    ("time", {"time_unit": "1ps"}, 2.5e-10, 250.0),
    ("voltage", {"voltage_unit": "1V"}, 0.9, 0.9),
    ("voltage", {"voltage_unit": "1mV"}, 0.9, 900.0),
    ("capacitance", {"capacitance": (1.0, "pf")}, 2e-15, 0.002),
    ("capacitance", {"capacitance": (1, "ff")}, 2e-15, 2.0),
])
def test_unit_conversion(header, quantity, units, value_si, value):
    scaled = unit_header(header, **units)
    assert to_liberty(value_si, quantity, scaled) == pytest.approx(value, rel=1e-12, abs=0)
    assert from_liberty(value, quantity, scaled) == pytest.approx(value_si, rel=1e-12, abs=0)


@pytest.mark.parametrize("quantity, units", [
    ("time", {"time_unit": "1ks"}),
    ("time", {"time_unit": "1nA"}),
    ("voltage", {"voltage_unit": "1MV"}),
    ("capacitance", {"capacitance": (1.0, "pq")}),
])
def test_unknown_unit(header, quantity, units):
    with pytest.raises(HeaderError, match=f"unknown {quantity} unit"):
        to_liberty(1.0, quantity, unit_header(header, **units))


def test_unknown_quantity(header):
    with pytest.raises(LibertyError, match="unknown quantity 'current'"):
        from_liberty(1.0, "current", header)


# ------------------------------------------------------------------------------------------
# Writer and reader
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("units", [
    {"capacitance": (1.0, "pf")},
    {"capacitance": (1.0, "ff")},
    {"time_unit": "1ps", "voltage_unit": "1mV", "capacitance": (1.0, "ff")},
])
def test_round_trip(header, results, tmp_path, units):
    path = write_library(results, unit_header(header, **units), "tt", tmp_path / "irna.lib", RUN)
    library = read_library(path)
    assert library.name == "irna_sky130_fd_sc_hd__tt"
    assert set(library.cells) == {INVERTER, NAND}

    for result in results:
        cell = library.cells[result["cell"]]
        assert cell.area == pytest.approx(result["area"], rel=1e-9)
        assert cell.function == result["function"]
        assert cell.pins["Y"].direction == "output"
        for pin, data in result["pins"].items():
            view = cell.pins[pin]
            rise, fall = data["capacitance"]["rise"], data["capacitance"]["fall"]
            assert view.direction == "input"
            assert view.rise_capacitance == pytest.approx(rise, rel=1e-9)
            assert view.fall_capacitance == pytest.approx(fall, rel=1e-9)
            assert view.capacitance == pytest.approx((rise + fall) / 2, rel=1e-9)
            assert (view.vil, view.vih) == pytest.approx((data["vil"], data["vih"]), rel=1e-9)

            timing = cell.timing[pin]
            assert timing.sense == data["sense"]
            expected = dict(data["nldm"])
            expected.update({f"noise_immunity_{kind}": entry
                             for kind, entry in data["noise"].items()})
            assert set(timing.tables) == set(expected)
            for group, entry in expected.items():
                for key in ("index_1", "index_2", "values"):
                    np.testing.assert_allclose(getattr(timing.tables[group], key), entry[key],
                                               rtol=1e-9, atol=0, err_msg=f"{group} {key}")


def first_number(text, pattern):
    return float(re.search(pattern, text).group(1))


def test_capacitance_unit_scales_file_text(header, results, tmp_path):
    picofarad = write_library(results, unit_header(header, capacitance=(1.0, "pf")), "tt",
                              tmp_path / "pf.lib", RUN).read_text()
    femtofarad = write_library(results, unit_header(header, capacitance=(1.0, "ff")), "tt",
                               tmp_path / "ff.lib", RUN).read_text()
    assert 'capacitive_load_unit (1, "pf")' in picofarad
    assert 'capacitive_load_unit (1, "ff")' in femtofarad
    for pattern in (r"rise_capacitance : ([^;]+);", r'cell_rise \("irna_delay_\d+x\d+"\) \{\s*index_1 '
                    r'\("[^"]*"\);\s*index_2 \("([^,]+),'):
        ratio = first_number(femtofarad, pattern) / first_number(picofarad, pattern)
        assert ratio == pytest.approx(1000.0, rel=1e-9)


def test_delay_template_for_each_size(header, results, tmp_path):
    """ABC needs each delay table's template to hold indices of the table's own size."""
    library = parse_liberty(write_library(results, header, "tt", tmp_path / "irna.lib", RUN).read_text())
    templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("lu_table_template")}
    used = 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for group in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table = timing.get_group(group)
                    template = templates[str(table.args[0]).strip('"')]
                    for key in ("index_1", "index_2"):
                        assert template.get_array(key).shape == table.get_array(key).shape
                    used += 1
    assert used > 0


def test_header_comment_and_ramp(header, results, tmp_path):
    path = write_library(results, header, "tt", tmp_path / "irna.lib", RUN)
    text = path.read_text()
    assert text.startswith("/* Generated by irna (irna.liberty.writer)")
    assert f"command: {RUN['command']}" in text.splitlines()[1]
    assert f"run: {RUN['id']}" in text.splitlines()[2]

    # Straight ramp: 20-80 % takes the slew, 0-100 % takes slew / 0.6
    waveform = parse_liberty(text).get_group("normalized_driver_waveform")
    levels = waveform.get_array("index_2")[0].tolist()
    assert levels == [0.0, 0.2, 0.8, 1.0]
    for slew, times in zip(waveform.get_array("index_1")[0], waveform.get_array("values")):
        assert times[2] - times[1] == pytest.approx(slew, rel=1e-9)
        assert times[3] == pytest.approx(slew / 0.6, rel=1e-9)


def drop(path):
    def change(results):
        *parents, key = path
        target = results
        for step in parents:
            target = target[step]
        del target[key]
    return change


def set_value(path, value):
    def change(results):
        *parents, key = path
        target = results
        for step in parents:
            target = target[step]
        target[key] = value
    return change


@pytest.mark.parametrize("change, message", [
    (set_value([1, "pins", "B", "nldm", "cell_fall", "values"], [[1e-11, 2e-11], [3e-11, 4e-11]]),
     f"cell {NAND} pin B table cell_fall: values are \\(2, 2\\), indices 3 x 3"),
    (set_value([0, "pins", "A", "noise", "above_high", "index_2"], [1e-14, 1e-15]),
     f"cell {INVERTER} pin A table noise_immunity_above_high: index_2 does not rise"),
    (drop([0, "pins", "A", "vih"]), f"cell {INVERTER} pin A: missing 'vih'"),
    (drop([1, "pins", "B", "noise", "below_low"]), f"cell {NAND} pin B noise: missing 'below_low'"),
    (drop([1, "pins", "B"]), f"cell {NAND} pins: missing 'B'"),
    (set_value([0, "pins", "A", "sense"], "unate"), f"cell {INVERTER} pin A: sense 'unate'"),
    (set_value([0, "corner"], "ss"), f"cell {INVERTER}: results are for corner 'ss'"),
])
def test_writer_rejects_bad_results(header, results, tmp_path, change, message):
    change(results)
    with pytest.raises(LibertyError, match=message):
        write_library(results, header, "tt", tmp_path / "irna.lib", RUN)
    assert list(tmp_path.iterdir()) == []


def test_writer_keeps_old_library_on_failure(header, results, tmp_path):
    path = write_library(results, header, "tt", tmp_path / "irna.lib", RUN)
    before = path.read_text()
    broken = copy.deepcopy(results)
    del broken[1]["pins"]["A"]["nldm"]["rise_transition"]
    with pytest.raises(LibertyError, match=f"cell {NAND} pin A nldm: missing 'rise_transition'"):
        write_library(broken, header, "tt", path, RUN)
    assert path.read_text() == before
    assert [item.name for item in tmp_path.iterdir()] == ["irna.lib"]


@pytest.mark.parametrize("field, value", [("slew_upper_threshold_pct_fall", 80.5),
                                          ("slew_lower_threshold_pct_rise", 19.5),
                                          ("slew_derate_from_library", 0.99)])
def test_writer_rejects_other_slew_thresholds(header, results, tmp_path, field, value):
    with pytest.raises(LibertyError, match="slew thresholds"):
        write_library(results, dataclasses.replace(header, **{field: value}), "tt",
                      tmp_path / "irna.lib", RUN)


def test_reader_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib"):
        read_library(tmp_path / "absent.lib")


def test_reader_garbled_file():
    with pytest.raises(LibertyError, match=r"liberty_garbled\.lib: not readable as Liberty"):
        read_library(CASES / "liberty_garbled.lib")


# ------------------------------------------------------------------------------------------
# Tool reads
# ------------------------------------------------------------------------------------------

def run_tool(command, cwd):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_opensta_reads_library(header, results, tmp_path):
    path = write_library(results, header, "tt", tmp_path / "irna.lib", RUN)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      f"puts \"cells [llength [get_lib_cells irna_sky130_fd_sc_hd__tt/*]]\"\n")
    code, output = run_tool(["sta", "-no_init", "-exit", str(script)], tmp_path)
    assert code == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output, output


def test_yosys_reads_library(header, results, tmp_path):
    path = write_library(results, header, "tt", tmp_path / "irna.lib", RUN)
    code, output = run_tool(["yosys", "-q", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert code == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output
