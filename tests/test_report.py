# ------------------------------------------------------------------------------------------
# test_report.py - figures taken from signoff's report.json
# ------------------------------------------------------------------------------------------

import pytest

from irna import report as run_report
from irna.report import ReportError, figure, worst_arc

LIMITS = {"arc_error_pct": 5, "arc_error_ps": 2}
CELL = "sky130_fd_sc_hd__nor3_2"


def item(name, table, ngspice):
    return {"name": f"{CELL}/tt/{name}", "status": "pass", "text": "", "table_ps": table,
            "ngspice_ps": [ngspice, ngspice]}


def report(*items):
    return {"checks": {"arcs": {"items": list(items)}}}


def test_worst_arc_against_hand_calculation_in_both_orders():
    # 1 ps off at 10 ps is half of the 2 ps floor; 3 ps off at 100 ps is 0.6 of 5 ps
    small = item("delay/A-Y/fall", 11.0, 10.0)
    large = item("delay/B-Y/rise", 103.0, 100.0)
    for order in ((small, large), (large, small)):
        assert worst_arc(report(*order), CELL, LIMITS).startswith("0.60 (tt/delay/B-Y/rise")


def test_worst_arc_needs_items_and_limits():
    with pytest.raises(ReportError):
        worst_arc({"checks": {}}, CELL, LIMITS)
    with pytest.raises(ReportError):
        worst_arc(report(item("delay/A-Y/fall", 11.0, 10.0)), "nokit_cell", LIMITS)
    with pytest.raises(ReportError):
        worst_arc(report(item("delay/A-Y/fall", 11.0, 10.0)), CELL, {"arc_error_pct": 5})


def test_missing_figure_fails():
    assert figure({"spec.paths_error": 5.087}, "spec.paths_error") == "5.09"
    with pytest.raises(ReportError):
        figure({}, "spec.paths_error")


# ------------------------------------------------------------------------------------------
# The cell's own kit median, the worst path through it and the screen
# ------------------------------------------------------------------------------------------

from irna.report import cell_median, screening, worst_path


def reference_row(cell, table, own, kit):
    return {"cell": cell, "arc": "A", "timing_type": "combinational", "table": table,
            "index": "0 0", "own_ps": str(own), "kit_ps": str(kit)}


def test_cell_median_against_hand_calculation():
    # errors 10%, 2%, 30% (and another cell's 50%): the median of the cell's three is 10%
    rows = [reference_row(CELL, "cell_rise", 110, 100), reference_row(CELL, "rise_transition", 49, 50),
            reference_row(CELL, "cell_fall", 13, 10), reference_row("nokit_cell", "cell_rise", 15, 10)]
    assert cell_median(rows, CELL) == pytest.approx(10.0)
    assert cell_median(rows[::-1], CELL) == pytest.approx(10.0)


def test_cell_median_needs_entries_and_numbers():
    with pytest.raises(ReportError):
        cell_median([reference_row("nokit_cell", "cell_rise", 1, 1)], CELL)
    with pytest.raises(ReportError):
        cell_median([reference_row(CELL, "cell_rise", "x", 1)], CELL)


def path_row(path, error, stages):
    return {"path": path, "error_pct": str(error), "stages": stages}


def test_worst_path_takes_the_largest_magnitude_through_the_cell_in_both_orders():
    rows = [path_row("p1", -6.5, f"{CELL}.A nokit_inv.A"), path_row("p2", 4.0, f"nokit_inv.A {CELL}.B"),
            path_row("p3", 9.0, "nokit_inv.A")]
    assert worst_path(rows, CELL) == "6.50 (p1)"
    assert worst_path(rows[::-1], CELL) == "6.50 (p1)"
    assert worst_path(rows, "nokit_other") == "in no path"
    with pytest.raises(ReportError):
        worst_path([path_row("p1", "nan%", f"{CELL}.A")], CELL)


def test_screening_lists_pins_with_several_states_and_fails_without_a_screen():
    result = {"cell": CELL, "pins": {
        "A": {"noise": {"low": {"screen": {"states": ["B0", "B1"], "kept": ["B1"]}}}},
        "B": {"noise": {"low": {"screen": {"states": ["none"], "kept": ["none"]}}}}}}
    assert screening(result) == [f"| {CELL} | A | low | 1 of 2 | B0 |"]
    del result["pins"]["A"]["noise"]["low"]["screen"]
    with pytest.raises(ReportError):
        screening(result)


def test_worst_arc_compares_with_the_slowest_state():
    # ngspice 938 to 1154 ps over the states; the table's 1188 ps is 34 ps (0.58 of 57.7 ps)
    # above the slowest, not 250 ps above the fastest
    spread = {"name": f"{CELL}/tt/delay/C1-Y/rise", "status": "pass", "text": "",
              "table_ps": 1188.0, "ngspice_ps": [938.0, 1154.0]}
    assert worst_arc(report(spread), CELL, LIMITS).startswith("0.59 (tt/delay/C1-Y/rise, 34.00 ps)")


def test_worst_slew_is_off_the_range_only_outside_it():
    inside = {"name": f"{CELL}/tt/slew/A1-Y/fall", "status": "pass", "text": "",
              "table_ps": 194.8, "ngspice_ps": [192.5, 215.5]}
    assert worst_arc(report(inside), CELL, LIMITS).startswith("0.00 (tt/slew/A1-Y/fall, 0.00 ps)")
    # 4 ps below a range starting at 100 ps: 0.8 of the 5 ps bound
    below = dict(inside, table_ps=96.0, ngspice_ps=[100.0, 120.0])
    assert worst_arc(report(below), CELL, LIMITS).startswith("0.80 (tt/slew/A1-Y/fall, 4.00 ps)")


# ------------------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------------------

from irna.liberty.header import header_text, shipped_header
from irna.report import (bench_capacitance, bench_table, capacitance_benches, capacitance_rows,
                         kit_capacitance)


def test_capacitance_rows_against_hand_calculation():
    written = {("A", "rise"): 2.2e-15, ("A", "fall"): 2.0e-15}
    bench = {("A", "rise"): 2.1e-15, ("A", "fall"): 2.0e-15}
    kit = {("A", "rise"): 2.39e-15, ("A", "fall"): 2.214e-15, ("Y", "rise"): 1e-15}
    # splits 10%, 5% and 2.39 / 2.214 - 1 = 7.9%; the kit's output pin is not listed
    assert capacitance_rows(CELL, written, bench, kit) == [
        f"| {CELL} | A | 2.2000 | 2.0000 | +10.0 | 2.1000 | 2.0000 | +5.0 "
        f"| 2.3900 | 2.2140 | +7.9 |"]


def test_capacitance_rows_need_both_edges_everywhere():
    written = {("A", "rise"): 2.2e-15, ("A", "fall"): 2.0e-15}
    with pytest.raises(ReportError, match="second method gives no fall"):
        capacitance_rows(CELL, written, {("A", "rise"): 2.1e-15}, written)
    with pytest.raises(ReportError, match="kit gives no rise or fall"):
        capacitance_rows(CELL, written, written, {})


def test_bench_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ReportError, match="capacitance bench table not found: .*/spec/"
                                          "capacitance_inv_1/tt/capacitance.csv"):
        bench_capacitance(bench_table(tmp_path, "capacitance_inv_1", "tt"))
    path = tmp_path / "capacitance.csv"
    path.write_text("pin,edge,measured_ff\nA,rise,2.1\nA,fall,x\n")
    with pytest.raises(ReportError, match="not a number"):
        bench_capacitance(path)
    path.write_text("pin,edge,measured_ff\nA,up,2.1\n")
    with pytest.raises(ReportError, match="neither rise nor fall"):
        bench_capacitance(path)
    path.write_text("pin,measured_ff\nA,2.1\n")
    with pytest.raises(ReportError, match="lacks the columns"):
        bench_capacitance(path)
    path.write_text("pin,edge,measured_ff\nA,rise,2.1\nA,fall,2.0\n")
    assert bench_capacitance(path) == {("A", "rise"): pytest.approx(2.1e-15, rel=1e-6, abs=0),
                                       ("A", "fall"): pytest.approx(2.0e-15, rel=1e-6, abs=0)}


def test_capacitance_benches_are_found_by_command():
    raw = {"bench": [{"name": "playback_inv_1", "cell": CELL,
                      "command": ".venv/bin/python -m irna.prove.playback --cell x"},
                     {"name": "capacitance_inv_1", "cell": CELL,
                      "command": ".venv/bin/python -m irna.prove.capacitance --cell x"}]}
    assert capacitance_benches(raw) == [("capacitance_inv_1", CELL)]
    del raw["bench"][1]["cell"]
    with pytest.raises(ReportError, match="names no cell"):
        capacitance_benches(raw)


def test_kit_values_are_read_in_the_kit_units(tmp_path):
    # The shipped header's capacitive_load_unit is 1 pF
    header = header_text(shipped_header("tt").source)
    cell = """
    cell ("case_nand2") {
        pin ("A") {
            direction : input;
            fall_capacitance : 0.0022140000;
            rise_capacitance : 0.0023900000;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
"""
    path = tmp_path / "kit.lib"
    path.write_text(header.rstrip()[:-1] + cell + "}\n")
    found = kit_capacitance(path, ["case_nand2"])
    assert found["case_nand2"] == {("A", "rise"): pytest.approx(2.39e-15, rel=1e-6, abs=0),
                                   ("A", "fall"): pytest.approx(2.214e-15, rel=1e-6, abs=0)}
    with pytest.raises(ReportError, match="holds no cell nokit_inv"):
        kit_capacitance(path, ["nokit_inv"])


def test_noise_tables_count_written_and_name_left_out():
    table = {"index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-14], "values": [[1, 1], [1, 1]]}
    entry = {"noise": {kind: table for kind in ("low", "high", "below_low", "above_high")},
             "immunity": {"out_of_bound": {"low": [[4.2e-10, 5.2e-14, 2.56], [4e-10, 5e-14, 1.1]]}}}
    result = {"cell": "sky130_fd_sc_hd__buf_1", "runs": {"immunity": "run"},
              "pins": {"A": entry}}
    assert run_report.noise_tables(result, None) == "3 | A low (2.56)"
    assert run_report.noise_tables(result, ["B"]) == "0 | none"


def test_playback_points_count_rows_and_fail_when_missing(tmp_path):
    folder = tmp_path / "spec" / "playback_buf_1" / "tt"
    with pytest.raises(run_report.ReportError, match="playback table not found"):
        run_report.playback_points(tmp_path, "buf_1", "tt")
    folder.mkdir(parents=True)
    (folder / "playback.csv").write_text("pin,kind,ratio\nA,high,0.2\nA,low,0.3\n")
    assert run_report.playback_points(tmp_path, "buf_1", "tt") == 2
    (folder / "playback.csv").write_text("pin,kind\nA,high\n")
    with pytest.raises(run_report.ReportError, match="lacks the column ratio"):
        run_report.playback_points(tmp_path, "buf_1", "tt")
