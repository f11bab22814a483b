# ------------------------------------------------------------------------------------------
# test_playback.py - noise table playback: points, ratio, glitch, function and runs
# ------------------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from irna.cell import state_name
from irna.kit import corner, load_kit
from irna.liberty.function import Function, sensitising_states
from irna.liberty.header import LibertyError
from irna.prove import bench
from irna.prove import playback as pb
from irna.table import Table2D

CASES = Path(__file__).parent / "cases"
NAND4 = "sky130_fd_sc_hd__nand4_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
WIDTHS = [5e-12, 2e-11, 8e-11, 3e-10, 1e-9, 3e-9]
LOADS = [1e-15, 4e-15, 1.5e-14, 5e-14]
NOISE_KINDS = ("low", "high", "above_high", "below_low")
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def sloped_table():
    values = [[0.8 + 0.03e-9 / w * math.sqrt(c / 4e-15) for c in LOADS] for w in WIDTHS]
    return Table2D(WIDTHS, LOADS, np.minimum(values, 1.8))


def fraction_of(index, value):
    """Interval of `value` and its fraction of that log interval."""
    i = int(np.searchsorted(index, value)) - 1
    low, high = index[i], index[i + 1]
    return i, (math.log(value) - math.log(low)) / (math.log(high) - math.log(low))


# ------------------------------------------------------------------------------------------
# Point drawer
# ------------------------------------------------------------------------------------------

def test_points_sit_at_fractions_of_log_intervals():
    table = sloped_table()
    points = pb.draw_points(table, 6, np.random.default_rng(1), True)
    assert len(points) >= 6 and len(set(points)) == len(points)
    for width, load in points:
        for index, value in ((table.index_1, width), (table.index_2, load)):
            assert value not in index
            _, fraction = fraction_of(index, value)
            assert min(abs(fraction - 0.3), abs(fraction - 0.7)) < 1e-9


def test_points_include_last_interval_of_each_axis():
    table = sloped_table()
    for seed in range(20):
        points = pb.draw_points(table, 6, np.random.default_rng(seed), True)
        assert any(fraction_of(table.index_1, w)[0] == len(WIDTHS) - 2 for w, _ in points)
        assert any(fraction_of(table.index_2, c)[0] == len(LOADS) - 2 for _, c in points)


def test_points_repeat_with_seed():
    table = sloped_table()
    first = pb.draw_points(table, 6, np.random.default_rng(7), True)
    again = pb.draw_points(table, 6, np.random.default_rng(7), True)
    assert first == again


def test_half_the_points_from_intervals_that_differ():
    # One sloped corner only: intervals touching entry (0, 0) differ, all others are flat
    values = np.full((len(WIDTHS), len(LOADS)), 1.8)
    values[0, 0] = 1.2
    table = Table2D(WIDTHS, LOADS, values)
    points = pb.draw_points(table, 6, np.random.default_rng(3), True)
    differing = [p for p in points
                 if fraction_of(WIDTHS, p[0])[0] == 0 and fraction_of(LOADS, p[1])[0] == 0]
    assert len(points) >= 6 and len(differing) >= 3


def test_corners_within_the_bound_are_not_steep():
    # Every interval differs by 10 mV, under the 90 mV bound at 1.8 V; one corner drops 0.6 V
    values = 1.8 - 0.01 * np.add.outer(np.arange(len(WIDTHS)), np.arange(len(LOADS))) / 10
    values[-1, -1] = 1.2
    table = Table2D(WIDTHS, LOADS, values)
    points = pb.draw_points(table, 6, np.random.default_rng(5), True)
    steep = [p for p in points if fraction_of(WIDTHS, p[0])[0] == len(WIDTHS) - 2
             and fraction_of(LOADS, p[1])[0] == len(LOADS) - 2]
    assert len(steep) >= 3


def test_the_rail_edge_is_played_back_at_every_load():
    # Rail edge falling diagonally: the steep interval moves one width per load
    values = np.full((len(WIDTHS), len(LOADS)), 1.8)
    for k in range(len(LOADS)):
        values[min(k + 1, len(WIDTHS) - 1):, k] = 1.0
    table = Table2D(WIDTHS, LOADS, values)
    points = pb.draw_points(table, 6, np.random.default_rng(4), True)
    edge_cells = {(fraction_of(WIDTHS, w)[0], fraction_of(LOADS, c)[0]) for w, c in points}
    for k in range(len(LOADS) - 1):
        spread = [np.ptp(values[i:i + 2, k:k + 2]) for i in range(len(WIDTHS) - 1)]
        assert (int(np.argmax(spread)), k) in edge_cells
    assert len(points) >= 6 + len(LOADS) - 1 - 2


def test_zero_load_entry_cut_linearly():
    table = Table2D(WIDTHS, [0.0, 4e-15], np.ones((len(WIDTHS), 2)))
    loads = {load for _, load in pb.draw_points(table, 6, np.random.default_rng(2), False)}
    assert loads <= {1.2e-15, 2.8e-15}


def test_flat_table_falls_back_to_any_interval():
    table = Table2D(WIDTHS, LOADS, np.full((len(WIDTHS), len(LOADS)), 1.8))
    points = pb.draw_points(table, 6, np.random.default_rng(3), True)
    assert len(set(points)) == 6


# ------------------------------------------------------------------------------------------
# Ratio, bound and picks
# ------------------------------------------------------------------------------------------

def test_bound_floor_at_15_mv():
    assert pb.ratio(0.2 + 0.0151, 0.2) > 1
    assert pb.ratio(0.2 + 0.0149, 0.2) < 1


def test_bound_at_5_percent():
    assert pb.ratio(1.0 - 0.0501, 1.0) > 1
    assert pb.ratio(1.0 - 0.0499, 1.0) < 1


def test_worst_point_in_both_orders():
    assert pb.worst_index([0.4, 1.3]) == 1
    assert pb.worst_index([1.3, 0.4]) == 0


def test_least_state_in_both_orders():
    assert pb.least_state({"B0": 0.91, "B1": 0.84}) == "B1"
    assert pb.least_state({"B0": 0.84, "B1": 0.91}) == "B0"


def test_thresholds_least_vil_greatest_vih_in_both_orders():
    first = pb.Levels("A", "B0", 0.72, 0.95)
    second = pb.Levels("A", "B1", 0.70, 0.90)
    assert pb.pin_thresholds([first, second], "A") == (0.70, 0.95)
    assert pb.pin_thresholds([second, first], "A") == (0.70, 0.95)


def test_point_takes_least_height_over_states():
    point = pb.Point("A", "low", 1e-9, 3e-15, 0.85, heights={"B0": 0.92, "B1": 0.86})
    assert point.worst_state == "B1" and point.h_direct == 0.86
    assert point.ratio == pytest.approx(0.01 / 0.043)


# ------------------------------------------------------------------------------------------
# Glitch
# ------------------------------------------------------------------------------------------

def test_trapezoid_corners_and_width():
    corners = pb.glitch_corners(200e-12, 100e-12, 20e-12)
    assert corners == pytest.approx((200e-12, 220e-12, 300e-12, 320e-12), rel=1e-6, abs=0)
    # 50 % at 210 ps rising and 310 ps falling
    assert pb.half_width(corners) == pytest.approx(100e-12, rel=1e-6, abs=0)


def test_triangle_corners_and_width():
    corners = pb.glitch_corners(200e-12, 10e-12, 20e-12)
    assert corners == pytest.approx((200e-12, 210e-12, 220e-12), rel=1e-6, abs=0)
    # 50 % at 205 ps rising and 215 ps falling
    assert pb.half_width(corners) == pytest.approx(10e-12, rel=1e-6, abs=0)


def test_width_equal_to_edge_is_a_triangle():
    assert len(pb.glitch_corners(0.0, 20e-12, 20e-12)) == 3


# ------------------------------------------------------------------------------------------
# Function and sensitising states
# ------------------------------------------------------------------------------------------

def test_function_operators():
    cases = [("!(A&B)", {"A": 1, "B": 1}, 0), ("(A B)'", {"A": 1, "B": 1}, 0),
             ("A+B*C", {"A": 1, "B": 0, "C": 0}, 1), ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
             ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0), ("!A&B", {"A": 0, "B": 0}, 0),
             ("(A&!B)|1", {"A": 0, "B": 1}, 1)]
    for text, values, expected in cases:
        assert Function(text)(values) == expected, text


def test_states_of_nand():
    assert sensitising_states(Function("!(A&B)"), "A", ["A", "B"]) == [{"B": 1}]


def test_states_of_nor():
    assert sensitising_states(Function("!(A|B|C)"), "B", ["A", "B", "C"]) == \
        [{"A": 0, "C": 0}]


def test_states_of_xnor():
    assert sensitising_states(Function("!(A^B)"), "A", ["A", "B"]) == [{"B": 0}, {"B": 1}]


def test_states_of_mux():
    function = Function("(A0&!S)|(A1&S)")
    inputs = ["A0", "A1", "S"]
    assert sensitising_states(function, "A0", inputs) == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert sensitising_states(function, "S", inputs) == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert state_name({"A0": 0, "A1": 1}) == "A00A11"


def test_garbled_function_fails():
    for text in ("A &", "(A|B", "A % B", ""):
        with pytest.raises(LibertyError):
            Function(text)


# ------------------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------------------

def environment(monkeypatch, folder, header, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def listing(folder: Path, text: str = "") -> list[str]:
    """Pending-list arguments of the bench, with the given rows."""
    path = folder / "pending"
    path.write_text(text)
    return ["--pending", str(path), "--name", "irna-ci"]


def test_missing_liberty_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    code = pb.main(["--lib", str(tmp_path / "absent.lib"), "--cell", NAND4, *listing(tmp_path)])
    captured = capsys.readouterr()
    assert code != 0
    assert "Liberty not found" in captured.err and "absent.lib" in captured.err
    assert "worst_ratio" not in captured.out


def test_missing_cell_fails(tmp_path, monkeypatch, capsys):
    lib = write_inverter_library(tmp_path)
    environment(monkeypatch, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    code = pb.main(["--lib", str(lib), "--cell", NAND4, *listing(tmp_path)])
    captured = capsys.readouterr()
    assert code != 0
    assert f"cell {NAND4} not in" in captured.err
    assert "worst_ratio" not in captured.out


def test_garbled_liberty_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    code = pb.main(["--lib", str(CASES / "liberty_garbled.lib"), "--cell", NAND4, *listing(tmp_path)])
    captured = capsys.readouterr()
    assert code != 0
    assert "cannot read Liberty" in captured.err and "liberty_garbled.lib" in captured.err


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(bench.BenchError, match=f"holds no .subckt {NAND4}"):
        bench.subckt_ports(netlist, NAND4)


def test_unknown_port_fails():
    facts = bench.CellFacts(INVERTER, Function("!A"), ["A"], "Y", {}, [])
    with pytest.raises(bench.BenchError, match="port KAPWR"):
        bench.port_nodes(["A", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "Y"], facts)


def test_no_table_and_no_row_leaves_every_table_unlisted(tmp_path, monkeypatch):
    facts = bench.CellFacts(INVERTER, Function("!A"), ["A"], "Y", {}, [])
    monkeypatch.setattr(pb, "read_cell", lambda path, cell: facts)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    figures = pb.playback(tmp_path / "any.lib", INVERTER, 1, 20e-12, tmp_path, header, netlist, 1.8)
    assert figures["unlisted"] == 4 and figures["points"] == 0 and figures["tables"] == 0


def test_timestep_too_small_fails(tmp_path, monkeypatch):
    # Stand-in ngspice: writes a complete result file yet reports an aborted transient
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text("#!/bin/sh\necho end > session.txt\n"
                    "echo 'doAnalyses: TRAN:  Timestep too small; time = 2.1e-10'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:/usr/bin:/bin")
    with pytest.raises(bench.BenchError, match="Timestep too small"):
        bench.session(bench.bench_runner(tmp_path / "run"), "session", "* deck\n.end\n")


def test_short_transient_fails():
    fields = {"point": "3", "h_mv": "900", "tstop_ps": "4000", "start_mv": "1800", "high": "1",
              "werr_fs": "1", "tend_ps": "3999.95"}
    assert pb.check_transient(dict(fields, tend_ps="3999.97"), (0.7, 0.9), "case") == 1e-15
    with pytest.raises(pb.PlaybackError, match="stopped at 3999.95 ps of 4000.0 ps"):
        pb.check_transient(fields, (0.7, 0.9), "case")


def test_result_file_without_closing_line_fails():
    with pytest.raises(bench.BenchError, match="closing line"):
        bench.parse_records("height point=0 h_mv=810 rail=0 transients=12\n", "case")


# ------------------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------------------

def write_bench_files(folder: Path, cell: str) -> tuple[Path, Path]:
    kit = load_kit("sky130hd")
    header = folder / "header.spice"
    lines = ["* tt", *kit.model_lines(corner("tt")), ".option seed=1 method=gear reltol=1e-4",
             ".temp 25", ".param vdd=1.8"]
    header.write_text("\n".join(lines) + "\n")
    text = kit.cell_spice.read_text()
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
    netlist = folder / "cells.spice"
    netlist.write_text(match.group(0) + "\n")
    return header, netlist


def write_inverter_library(folder: Path) -> Path:
    from irna.liberty.header import shipped_header
    from irna.liberty.writer import write_library

    table = sloped_table().as_dict()
    nldm = {"index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-14],
            "values": [[2e-11, 3e-11], [4e-11, 5e-11]]}
    pin = {"sense": "negative_unate", "states": ["none"], "vil": 0.71, "vih": 0.98,
           "capacitance": {"rise": 2.3e-15, "fall": 2.2e-15},
           "noise": {kind: table for kind in NOISE_KINDS},
           "nldm": {name: nldm for name in NLDM_TABLES}}
    result = {"cell": INVERTER, "corner": "tt", "vdd": 1.8, "temp": 25.0, "area": 3.7536,
              "inputs": ["A"], "output": "Y", "function": "!A", "pins": {"A": pin}}
    return write_library([result], shipped_header("tt"), "tt", folder / "inverter.lib",
                         {"id": "test", "command": "pytest tests/test_playback.py"})


def test_nand4_pin_a_single_point(tmp_path, require):
    require("ngspice")

    header, netlist = write_bench_files(tmp_path, NAND4)
    inputs = ["A", "B", "C", "D"]
    facts = bench.CellFacts(NAND4, Function("!(A&B&C&D)"), inputs, "Y", {}, [])
    nodes = bench.port_nodes(bench.subckt_ports(netlist, NAND4), facts)
    nand4 = pb.Bench(tmp_path / "run", header, netlist, 1.8, 20e-12, facts, nodes)

    states = {"A": sensitising_states(facts.function, "A", inputs)}
    assert states["A"] == [{"B": 1, "C": 1, "D": 1}]
    levels = pb.measure_levels(nand4, states)
    vil, vih = pb.pin_thresholds(levels, "A")

    point = pb.Point("A", "low", 3e-9, 3e-15, 0.0)
    pb.measure_heights(nand4, "A", states["A"][0], [point], (vil, vih))
    print(f"nand4_1 A: VIL {vil:.4f} V, VIH {vih:.4f} V, H(3 ns, 3 fF, low) "
          f"{point.h_direct:.4f} V, {nand4.transients} transients, "
          f"width error {nand4.width_error * 1e12:.4f} ps")

    # Measured here: VIL 0.713 V, VIH 0.894 V, H 0.810 V
    assert vil == pytest.approx(0.713, abs=0.01)
    assert vih == pytest.approx(0.894, abs=0.02)
    assert point.h_direct == pytest.approx(0.81, abs=0.01)
    assert nand4.transients == 12
    assert nand4.width_error < 0.5e-12


def test_inverter_playback_prints_figures(tmp_path, monkeypatch, capsys, require):
    require("ngspice")

    header, netlist = write_bench_files(tmp_path, INVERTER)
    lib = write_inverter_library(tmp_path)
    environment(monkeypatch, tmp_path / "run", header, netlist)
    code = pb.main(["--lib", str(lib), "--cell", INVERTER, "--seed", "1", "--edge", "2e-11",
                    *listing(tmp_path)])
    captured = capsys.readouterr()
    assert code == 0, captured.err

    figures = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    assert set(figures) >= {"worst_ratio", "points", "width_error_ps", "points_short", "tables",
                            "unlisted", "listed_written"}
    assert figures["tables"] == "4" and figures["unlisted"] == "0" and figures["points_short"] == "0"
    assert int(figures["points"]) >= 2 * pb.POINTS_PER_STEEP_TABLE + 2 * pb.POINTS_PER_TABLE
    assert float(figures["width_error_ps"]) < 0.5
    rows = (tmp_path / "run" / "playback.csv").read_text().splitlines()
    assert rows[0] == "pin,kind,width_ps,load_ff,h_table_v,h_direct_v,ratio,worst_state"
    assert len(rows) == int(figures["points"]) + 1
    assert (tmp_path / "run" / "playback_levels.csv").read_text().startswith("pin,state,vil_v")
