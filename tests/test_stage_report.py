# ------------------------------------------------------------------------------------------
# test_stage_report.py - stage reference report and its findings section
# ------------------------------------------------------------------------------------------

import pytest

from irna.prove.stage_report import FINDINGS_TITLE, ReportError, read_rows, replace_section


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
