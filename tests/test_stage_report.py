# ------------------------------------------------------------------------------------------
# test_stage_report.py - stage reference report and its findings section
# ------------------------------------------------------------------------------------------

import pytest

from irna.stage.report import FINDINGS_TITLE, ReportError, read_rows, replace_section


def test_findings_section_is_replaced_in_place():
    text = "# Findings\n\n## Noise table properties\n\nold\n\n" + FINDINGS_TITLE + \
        "\n\nstale\n\n## Later\n\nkept\n"
    section = FINDINGS_TITLE + "\n\nnew\n"
    result = replace_section(text, section)
    assert "stale" not in result
    assert result.index("new") < result.index("## Later")
    assert "old" in result and "kept" in result


def test_findings_section_is_added_when_absent():
    result = replace_section("# Findings\n\nold\n", FINDINGS_TITLE + "\n\nnew\n")
    assert result.endswith(FINDINGS_TITLE + "\n\nnew\n")


def test_missing_bench_table_fails(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        read_rows(tmp_path / "stage.csv")


def test_prediction_line_takes_the_worst_magnitude_in_either_order():
    from irna.stage.report import prediction_line
    rows = [{"kind": "low", "name": "a", "error_mv": "+3.000"},
            {"kind": "low", "name": "b", "error_mv": "-7.500"},
            {"kind": "high", "name": "c", "error_mv": "-1.000"},
            {"kind": "high", "name": "d", "error_mv": "+2.000"}]
    forward = prediction_line(rows, "cell")
    backward = prediction_line(list(reversed(rows)), "cell")
    assert forward == backward == "| cell | -7.500 mV (b, 2 cases) | +2.000 mV (d, 2 cases) |"


def test_prediction_line_says_when_a_kind_has_no_prediction():
    from irna.stage.report import prediction_line
    rows = [{"kind": "low", "name": "a", "error_mv": "+3.000"},
            {"kind": "high", "name": "c", "error_mv": ""}]
    assert prediction_line(rows, "cell") == "| cell | +3.000 mV (a, 1 cases) | none predicted |"
