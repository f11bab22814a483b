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
