# ------------------------------------------------------------------------------------------
# test_non_unate.py - a timing group for each sense of a non-unate pin
# ------------------------------------------------------------------------------------------

import copy
import subprocess

import pytest

from irna import nldm
from irna.liberty.header import LibertyError, shipped_header
from irna.liberty.reader import read_library
from irna.liberty.writer import write_library
from irna.nldm import Measured

XNOR = "sky130_fd_sc_hd__xnor2_1"
RUN = {"id": "test-run", "command": "pytest tests/test_non_unate.py"}
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KINDS = ("low", "high", "below_low", "above_high")


@pytest.fixture(scope="module")
def header():
    return shipped_header("tt")


def delay_tables(base):
    return {name: {"index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-14],
                   "values": [[base * n, base * n * 1.5], [base * n * 2.1, base * n * 3.2]]}
            for n, name in enumerate(DELAYS, 1)}


def xnor_result():
    noise = {kind: {"index_1": [2e-11, 1e-9], "index_2": [1e-15, 1e-14],
                    "values": [[1.1 + 0.1 * n, 1.2], [0.9, 0.95 + 0.01 * n]]}
             for n, kind in enumerate(KINDS)}
    pins = {pin: {"sense": "non_unate", "states": ["B0", "B1"], "vil": 0.6, "vih": 1.0,
                  "capacitance": {"rise": 4.4e-15, "fall": 4.1e-15}, "noise": copy.deepcopy(noise),
                  "nldm": {"negative_unate": delay_tables(2e-11),
                           "positive_unate": delay_tables(5e-11)}}
            for pin in ("A", "B")}
    return {"cell": XNOR, "corner": "tt", "vdd": 1.8, "temp": 25.0, "area": 8.76,
            "inputs": ["A", "B"], "output": "Y", "function": "!(A^B)", "pins": pins}


def test_each_sense_is_its_own_group_and_reads_back(tmp_path, header):
    path = write_library([xnor_result()], header, "tt", tmp_path / "cells.lib", RUN)
    text = path.read_text()
    assert text.count('related_pin : "A";') == 2
    assert "timing_sense : non_unate" not in text

    view = read_library(path).cells[XNOR].timing["A"]
    assert view.sense == "non_unate"
    assert set(view.arcs) == {"negative_unate", "positive_unate"}
    negative = view.arcs["negative_unate"]["cell_rise"]
    positive = view.arcs["positive_unate"]["cell_rise"]
    assert negative.values[0][0] == pytest.approx(2e-11)
    assert positive.values[0][0] == pytest.approx(5e-11)
    assert {name for name in view.tables if name.startswith("noise")} == {
        f"noise_immunity_{kind}" for kind in KINDS}


def test_a_non_unate_pin_without_one_sense_fails(tmp_path, header):
    result = xnor_result()
    del result["pins"]["A"]["nldm"]["positive_unate"]
    with pytest.raises(LibertyError, match="pin A nldm: missing 'positive_unate'"):
        write_library([result], header, "tt", tmp_path / "cells.lib", RUN)


def test_third_group_and_repeated_noise_fail(tmp_path, header):
    path = write_library([xnor_result()], header, "tt", tmp_path / "cells.lib", RUN)
    text = path.read_text()
    start = text.index("timing () {", text.index(f'cell ("{XNOR}")'))
    end = text.index("timing () {", start + 1)
    first = text[start:end]
    (tmp_path / "third.lib").write_text(text[:start] + first + first + text[start:])
    with pytest.raises(LibertyError, match="a second timing group for A"):
        read_library(tmp_path / "third.lib")

    # The second group of A given with the first group's noise tables as well
    second_end = text.index("timing () {", end + 1)
    second = text[end:second_end]
    noise = first[first.index("noise_immunity_high"):]
    doubled = second[:second.rindex("}")] + noise
    (tmp_path / "noise.lib").write_text(text[:end] + doubled + text[second_end:])
    with pytest.raises(LibertyError, match="given in two timing groups"):
        read_library(tmp_path / "noise.lib")


def probe_of(sense, low_at_0):
    return {"pins": {"A": {"sense": sense, "states": list(low_at_0),
                           "output_low_at_0": low_at_0}}}


def test_arc_groups_split_states_by_sense():
    assert nldm.arc_groups(probe_of("non_unate", {"B0": False, "B1": True}), "A") == {
        "B0": "negative_unate", "B1": "positive_unate"}
    assert nldm.arc_groups(probe_of("negative_unate", {"B0C0": False, "B1C0": False}), "A") == {
        "B0C0": "", "B1C0": ""}


def test_opensta_times_the_group_that_the_tied_side_pin_allows(tmp_path, header, require):
    require("sta")

    # The positive group is 2.5 times slower, so a path through it would show
    path = write_library([xnor_result()], header, "tt", tmp_path / "cells.lib", RUN)
    (tmp_path / "top.v").write_text(
        "module top (in, out);\n  input in;\n  output out;\n"
        f"  {XNOR} u1 (.A(1'b0), .B(in), .Y(out));\nendmodule\n")
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {path}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "set_cmd_units -time ps -capacitance fF\nset_input_transition 10 [all_inputs]\n"
        "set_load 1 [all_outputs]\n"
        "report_checks -unconstrained -from [get_ports in] -rise_to [get_ports out] -digits 3\n")
    output = subprocess.run(["sta", "-no_splash", "-exit", str(tmp_path / "run.tcl")],
                            capture_output=True, text=True, timeout=60).stdout
    # cell_rise of the negative group at (10 ps, 1 fF) is 20 ps, of the positive group 50 ps
    assert "20.000 v u1/B" not in output
    assert "20.000   20.000 ^ u1/Y" in output, output
