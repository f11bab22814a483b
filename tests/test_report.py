# ------------------------------------------------------------------------------------------
# test_report.py - figures taken from signoff's report.json
# ------------------------------------------------------------------------------------------

import pytest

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
