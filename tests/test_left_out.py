# ------------------------------------------------------------------------------------------
# test_left_out.py - figures of the left-out study
# ------------------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from irna.studies.left_out import (INCLUDES, StudyError, arcs_of, configuration, left_out, limits_of,
                           by_load, medians, pairs, reading, reference_rows, variants)

ROOT = Path(__file__).resolve().parents[1]
CELL = "nokit_cell"
LIMITS = {"arc_error_pct": 5, "arc_error_ps": 2}


def reference(table, own, kit, index="0 0", cell=CELL):
    return {"cell": cell, "arc": "A-Y", "table": table, "index": index, "own_ps": own,
            "kit_ps": kit}


def four_tables(factor_rise, factor_fall):
    rows = []
    for number, kit in enumerate((10.0, 20.0, 40.0)):
        index = f"0 {number}"
        rows += [reference("cell_rise", kit * factor_rise, kit, index),
                 reference("rise_transition", kit * factor_rise, kit, index),
                 reference("cell_fall", kit * factor_fall, kit, index),
                 reference("fall_transition", kit * factor_fall, kit, index)]
    return rows


def test_medians_split_by_table_with_sign():
    result = medians(four_tables(0.96, 1.15), CELL)
    assert result["cell_rise"] == pytest.approx((4.0, -4.0))
    assert result["cell_fall"] == pytest.approx((15.0, 15.0))
    assert result["count"] == 12
    assert result["all"] == pytest.approx((4.0 + 15.0) / 2)


def test_medians_of_a_cell_signoff_did_not_compare_fail():
    with pytest.raises(StudyError):
        medians(four_tables(1.0, 1.0), "nokit_other")
    with pytest.raises(StudyError, match="cell_fall"):
        medians([row for row in four_tables(1.0, 1.0) if row["table"] != "cell_fall"], CELL)


def test_pairs_compare_the_same_kit_points():
    extracted = four_tables(1.10, 1.20)
    plain = four_tables(1.0, 1.0)
    result = pairs(extracted, plain, CELL)
    assert result["cell_rise"] == pytest.approx(10.0)
    assert result["fall_transition"] == pytest.approx(20.0)
    with pytest.raises(StudyError):
        pairs(extracted, [], CELL)


def arc(name, table_ps, ngspice_ps, status="pass"):
    return {"name": f"{CELL}/tt/{name}", "status": status, "table_ps": table_ps,
            "ngspice_ps": [ngspice_ps]}


def report(*items):
    return {"checks": {"arcs": {"items": list(items)}}}


def test_arcs_worst_in_both_orders_and_just_past_the_bound():
    inside = arc("delay/A-Y/fall", 104.9, 100.0)      # 4.9 of 5 ps
    past = arc("slew/A-Y/rise", 20.0 + 2.01, 20.0)     # 2.01 of 2 ps
    for order in ((inside, past), (past, inside)):
        result = arcs_of(report(*order), CELL, LIMITS)
        assert result["worst"][0] == pytest.approx(1.005)
        assert result["worst"][1].endswith("slew/A-Y/rise")
    assert arcs_of(report(inside), CELL, LIMITS)["worst"][0] == pytest.approx(0.98)
    assert arcs_of(report(inside), CELL, LIMITS)["tables"]["cell_fall"] == pytest.approx(4.9)


def test_arcs_without_figures_fail():
    with pytest.raises(StudyError):
        arcs_of({"checks": {}}, CELL, LIMITS)
    with pytest.raises(StudyError):
        arcs_of(report(arc("capacitance/A", 1.0, 1.0)), CELL, LIMITS)
    broken = arc("delay/A-Y/fall", 1.0, 1.0)
    broken["ngspice_ps"] = []
    with pytest.raises(StudyError):
        arcs_of(report(broken), CELL, LIMITS)


def project(tmp_path, rows):
    (tmp_path / "signoff").mkdir()
    for name in INCLUDES + ("signoff/irna.toml", "signoff/irna-ci.toml"):
        shutil.copy2(ROOT / name, tmp_path / name)
    (tmp_path / "signoff" / "pending").write_text("\n".join(rows) + "\n")
    return tmp_path


def test_only_cells_left_out_are_studied_with_both_netlists(tmp_path):
    root = project(tmp_path, [
        "irna-ci:liberty:sky130_fd_sc_hd__nand4_1/tt/present  left out: kit median 11.6%",
        "irna:liberty:sky130_fd_sc_hd__nand4_1/tt/present     left out: see the irna-ci row",
        "irna:liberty:sky130_fd_sc_hd__nand2_1/tt/present     not built yet: central cell",
        "release1:mapping                                     not built yet: mapping"])
    cells = left_out(root)
    assert list(cells) == [("sky130_fd_sc_hd__nand4_1", "tt")]
    found = {variant.netlist: variant.cells for variant in variants(cells)}
    assert found == {"extracted": {"sky130_fd_sc_hd__nand4_1": {"parasitics": "c"}},
                     "plain": {"sky130_fd_sc_hd__nand4_1": {}}}
    text = configuration(variants(cells)[0])
    assert 'parasitics = "c"' in text and 'include = ["signoff/irna.limits.toml"' in text


def test_a_row_naming_a_cell_its_configuration_lacks_fails(tmp_path):
    root = project(tmp_path, ["irna-ci:liberty:nokit_cell/tt/present  left out: made up"])
    with pytest.raises(StudyError):
        left_out(root)


def test_a_limits_file_without_the_arc_bounds_fails(tmp_path):
    root = project(tmp_path, [])
    (root / INCLUDES[0]).write_text('kind = "models"\n[limits]\narc_error_pct = 5\n')
    with pytest.raises(StudyError, match="arc_error_ps"):
        limits_of(root)


def test_reading_blames_the_models_only_where_the_arcs_hold():
    figures = medians(four_tables(0.96, 1.15), CELL)
    inside = reading(CELL, "tt", "extracted", 0.99, figures, "cell_fall")
    past = reading(CELL, "tt", "extracted", 1.01, figures, "cell_fall")
    assert "not in irna's characterisation" in inside and "+15.0% signed" in inside
    assert "in question" in past and "not in irna's" not in past


def test_by_load_takes_the_lightest_middle_and_heaviest_columns():
    rows = [reference("cell_fall", kit * (1 + load / 10), kit, f"{slew} {load}")
            for slew, kit in ((0, 10.0), (1, 30.0)) for load in range(5)]
    assert by_load(rows, CELL, "cell_fall") == pytest.approx((0.0, 20.0, 40.0))
    with pytest.raises(StudyError):
        by_load(rows, CELL, "cell_rise")
    with pytest.raises(StudyError, match="not 'SLEW LOAD'"):
        by_load([reference("cell_fall", 1.0, 1.0, "garbled")], CELL, "cell_fall")


def test_reference_rows_with_a_zero_or_garbled_kit_value_fail(tmp_path):
    header = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
    for value in ("0", "n/a"):
        (tmp_path / "reference.tt.csv").write_text(
            header + f"{CELL},A-Y,combinational,cell_fall,0 0,13.3,{value}\n")
        with pytest.raises(StudyError):
            reference_rows(tmp_path)
    (tmp_path / "reference.tt.csv").write_text(
        header + f"{CELL},A-Y,combinational,cell_fall,0 0,13.3,18.0\n")
    assert reference_rows(tmp_path)["tt"][0]["kit_ps"] == 18.0
