# ------------------------------------------------------------------------------------------
# test_paths.py - whole-path check: bound, worst pick, report parser, hand check
# ------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

from irna import cell as cellmod
from irna import spice
from irna.prove import paths
from irna.table import Table2D

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CASE_LIB = CASES / "paths_case.lib"

NAND_A = paths.Stage("case_nand2", "A", {"B": 1}, True)
NAND_B = paths.Stage("case_nand2", "B", {"A": 1}, True)
XNOR_A = paths.Stage("case_xnor2", "A", {"B": 0}, True)


def canned_chain() -> paths.Chain:
    return paths.Chain("p1", [NAND_A, XNOR_A], {1: [NAND_B]})


def row(sta_ps: float, spice_ps: float) -> paths.Row:
    return paths.Row("p1", "rise", 40e-12, 2e-15, sta_ps * 1e-12, spice_ps * 1e-12)


# ------------------------------------------------------------------------------------------
# Bound and worst pick
# ------------------------------------------------------------------------------------------

def test_just_past_the_bound_misses_both_ways():
    assert row(110.01, 100.0).misses
    assert row(89.99, 100.0).misses


def test_just_inside_the_bound_passes_both_ways():
    assert not row(109.99, 100.0).misses
    assert not row(90.01, 100.0).misses


def test_worst_is_the_largest_magnitude_in_either_order():
    small, large = row(103.0, 100.0), row(93.0, 100.0)
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large
    lower, upper = row(104.0, 100.0), row(106.0, 100.0)
    assert paths.worst([lower, upper]) is upper
    assert paths.worst([upper, lower]) is upper


def test_non_positive_reference_fails():
    with pytest.raises(paths.PathsError, match="cannot compare"):
        paths.error_pct(100e-12, 0.0)


# ------------------------------------------------------------------------------------------
# OpenSTA report
# ------------------------------------------------------------------------------------------

def test_canned_report_parses_and_matches_the_chain():
    library = paths.read_liberty(CASE_LIB)
    found = paths.parse_report((CASES / "paths_report.txt").read_text(), "canned")
    rise = found[paths.key("p1", 70, 7, "rise")]
    fall = found[paths.key("p1", 70, 7, "fall")]
    assert rise.delay == pytest.approx(97.1617e-12, abs=1e-18)
    assert fall.delay == pytest.approx(94.0741e-12, abs=1e-18)
    paths.check_path(library, canned_chain(), rise)
    paths.check_path(library, canned_chain(), fall)


def test_garbled_report_fails():
    with pytest.raises(paths.PathsError, match="unparsed report line 25"):
        paths.parse_report((CASES / "paths_report_garbled.txt").read_text(), "garbled")


def test_warning_in_report_fails():
    text = (CASES / "paths_report.txt").read_text()
    text = text.replace("irna-paths-done", "Warning: paths.v line 5, module case_or2 not found.\n"
                                           "irna-paths-done")
    with pytest.raises(paths.PathsError, match="Warning: paths.v line 5"):
        paths.parse_report(text, "warned")


def test_unintended_edge_fails():
    library = paths.read_liberty(CASE_LIB)
    text = (CASES / "paths_report.txt").read_text()
    text = text.replace("30.1852 v p1_u2/A (case_xnor2)", "30.1852 ^ p1_u2/A (case_xnor2)", 1)
    rise = paths.parse_report(text, "edited")[paths.key("p1", 70, 7, "rise")]
    with pytest.raises(paths.PathsError, match="other arcs than intended"):
        paths.check_path(library, canned_chain(), rise)


def test_missing_fanout_load_fails():
    library = paths.read_liberty(CASE_LIB)
    found = paths.parse_report((CASES / "paths_report.txt").read_text(), "canned")
    with pytest.raises(paths.PathsError, match="p1_u1/Y .* carries 6.5 fF"):
        paths.check_path(library, paths.Chain("p1", [NAND_A, XNOR_A]),
                         found[paths.key("p1", 70, 7, "rise")])


# ------------------------------------------------------------------------------------------
# Inputs that are missing or garbled
# ------------------------------------------------------------------------------------------

def test_missing_liberty_fails_with_its_name(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert paths.main(["signoff/irna-ci.toml", "--build", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "Liberty not found" in error
    assert str(tmp_path / "lib" / "tt" / "irna_sky130_fd_sc_hd__tt.lib") in error


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text('library ("broken") {\n  cell ("case_nand2") {\n    area : ;\n')
    with pytest.raises(paths.PathsError, match="broken.lib: Liberty does not parse"):
        paths.read_liberty(broken)


def test_missing_sta_fails(tmp_path, monkeypatch):
    library = paths.read_liberty(CASE_LIB)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathsError, match="sta .* is not on PATH"):
        paths.run_sta(library, [canned_chain()], [70e-12], [7e-15], tmp_path)


def test_output_off_its_rail_fails():
    chain = paths.Chain("p1", [NAND_A, XNOR_A])
    records = [spice.Record("irna-spice", {"tag": "p1s1l1", "start_mv": 1.0, "middle_mv": 1200.0,
                                           "end_mv": 1.0, "first_ps": 50.0, "second_ps": 60.0})]
    with pytest.raises(paths.PathsError, match="p1s1l1: output is 1.200 V before the falling input"):
        paths.spice_delays(records, [chain], [40e-12], [2e-15], 1.8)


# ------------------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------------------

def test_chains_use_every_pin_with_sensitising_sides():
    library = paths.read_liberty(CASE_LIB)
    chains = paths.build_chains(library, ["case_nand2", "case_xnor2"])
    assert len(chains) >= 3
    assert all(len(chain.stages) >= 4 for chain in chains)
    used = {(stage.cell, stage.pin) for chain in chains for stage in chain.stages}
    assert used == {(cell, pin) for cell in ("case_nand2", "case_xnor2") for pin in ("A", "B")}
    assert max(1 + len(loads) for chain in chains for loads in chain.loads.values()) >= 2
    for chain in chains:
        for stage in chain.stages:
            logic = library.cells[stage.cell].logic
            assert logic.value({**stage.state, stage.pin: 0}) != logic.value({**stage.state, stage.pin: 1})


# ------------------------------------------------------------------------------------------
# One stage against its table
# ------------------------------------------------------------------------------------------

def test_one_stage_equals_the_liberty_table(tmp_path):
    library = paths.read_liberty(CASE_LIB)
    slew, load = 70e-12, 7e-15
    found = paths.run_sta(library, [paths.Chain("p1", [NAND_A])], [slew], [load], tmp_path)

    # case_nand2 A to Y, copied from paths_case.lib in ns and pF
    slews = [0.01e-9, 0.1e-9, 1.0e-9]
    loads = [0.001e-12, 0.01e-12, 0.1e-12]
    cell_rise = [[0.020, 0.050, 0.300], [0.035, 0.068, 0.320], [0.110, 0.150, 0.420]]
    cell_fall = [[0.012, 0.028, 0.160], [0.024, 0.041, 0.178], [0.080, 0.104, 0.250]]
    rise = Table2D(slews, loads, [[value * 1e-9 for value in line] for line in cell_rise])
    fall = Table2D(slews, loads, [[value * 1e-9 for value in line] for line in cell_fall])

    assert found[paths.key("p1", 70, 7, "rise")].delay == pytest.approx(rise(slew, load), abs=1e-16)
    assert found[paths.key("p1", 70, 7, "fall")].delay == pytest.approx(fall(slew, load), abs=1e-16)


# ------------------------------------------------------------------------------------------
# Non-unate arcs: the edge at each stage is the one the chain's side states make
# ------------------------------------------------------------------------------------------

XNOR_A_FOLLOWS = paths.Stage("case_xnor2", "A", {"B": 1}, False)


@pytest.mark.parametrize("xnor", [XNOR_A, XNOR_A_FOLLOWS])
def test_non_unate_stage_is_timed_for_the_chains_edges(tmp_path, xnor):
    # The side pins are tied in the Verilog, and OpenSTA propagates those constants through
    # the function, so the non_unate arc is timed only for the edge that the side state
    # makes: asked for the other input edge, OpenSTA 3.1 found no path (run on this
    # machine). check_path inside run_sta fails on any other edge.
    library = paths.read_liberty(CASE_LIB)
    chain = paths.Chain("p1", [NAND_A, xnor, NAND_B])
    found = paths.run_sta(library, [chain], [40e-12, 400e-12], [2e-15], tmp_path)
    assert len(found) == 4


# ------------------------------------------------------------------------------------------
# Side states: the slowest of a pin's sensitising states
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_has_the_largest_delay_sum_in_either_order(order):
    sums = [(("case_xnor2", "A", "B0"), 120e-12), (("case_xnor2", "A", "B1"), 150e-12)]
    found = paths.slowest_of(dict(sums[k] for k in order))
    assert found == {("case_xnor2", "A"): "B1"}


def test_equal_sums_keep_the_earlier_state():
    found = paths.slowest_of({("c", "A", "s0"): 1e-10, ("c", "A", "s1"): 1e-10})
    assert found == {("c", "A"): "s0"}


def test_garbled_delay_sum_fails():
    with pytest.raises(paths.PathsError, match="delay sum"):
        paths.slowest_of({("c", "A", "s0"): float("nan")})


def test_chains_take_the_given_states():
    library = paths.read_liberty(CASE_LIB)
    states = {("case_xnor2", "A"): {"B": 1}}
    options = paths.stage_options(library, ["case_nand2", "case_xnor2"], states)
    xnor_a = next(stage for stage in options if (stage.cell, stage.pin) == ("case_xnor2", "A"))
    assert xnor_a.state == {"B": 1} and not xnor_a.inverting
    candidates = paths.candidate_stages(library, ["case_nand2", "case_xnor2"])
    assert {(stage.cell, stage.pin) for stage in candidates} == {("case_xnor2", "A"),
                                                                ("case_xnor2", "B")}
    assert len(candidates) == 4


# ------------------------------------------------------------------------------------------
# Non-unate arcs that the chains time
# ------------------------------------------------------------------------------------------

def test_case_library_times_both_xnor_arcs():
    library = paths.read_liberty(CASE_LIB)
    chains = paths.build_chains(library, ["case_nand2", "case_xnor2"])
    arcs = paths.non_unate_arcs(library, chains)
    assert set(arcs) == {"case_xnor2.A(B0)", "case_xnor2.B(A0)"}
    assert all(arcs.values())


def test_non_unate_arc_in_two_chains_counts_once():
    library = paths.read_liberty(CASE_LIB)
    chains = [paths.Chain("p1", [NAND_A, XNOR_A, NAND_B]), paths.Chain("p2", [XNOR_A, NAND_A])]
    assert paths.non_unate_arcs(library, chains) == {"case_xnor2.A(B0)": ["p1", "p2"]}
    assert paths.non_unate_arcs(library, [paths.Chain("p1", [NAND_A, NAND_B])]) == {}


@pytest.mark.parametrize("replacement, written", [
    ("", "no timing_sense"),
    ('        timing_sense : "non-unate";\n', "timing_sense 'non-unate'"),
])
def test_missing_or_garbled_timing_sense_fails(tmp_path, replacement, written):
    liberty = tmp_path / "sense.lib"
    liberty.write_text(CASE_LIB.read_text().replace('        timing_sense : "non_unate";\n',
                                                    replacement, 1))
    library = paths.read_liberty(liberty)
    with pytest.raises(paths.PathsError, match=f"case_xnor2 arc from A has {written}"):
        paths.non_unate_arcs(library, [paths.Chain("p1", [NAND_A, XNOR_A])])


# ------------------------------------------------------------------------------------------
# Every pin is timed: nine cells with 23 input pins, and any pin count
# ------------------------------------------------------------------------------------------

# Pins, function and non-unate pins, as in the kit's cells of the same base names
NINE_CELLS = {
    "case_nand4":  ("A B C D",        "!(A&B&C&D)",            ""),
    "case_nor3":   ("A B C",          "!(A|B|C)",              ""),
    "case_a221oi": ("A1 A2 B1 B2 C1", "!((A1&A2)|(B1&B2)|C1)", ""),
    "case_mux2i":  ("A0 A1 S",        "!((A0&!S)|(A1&S))",     "S"),
    "case_xnor2":  ("A B",            "!(A^B)",                "A B"),
    "case_clkinv": ("A",              "!A",                    ""),
    "case_buf":    ("A",              "A",                     ""),
    "case_nand2":  ("A B",            "!(A&B)",                ""),
    "case_nor2":   ("A B",            "!(A|B)",                ""),
}

TABLES = """        cell_rise ("delay_3x3") {
          values ("0.020, 0.050, 0.300", "0.035, 0.068, 0.320", "0.110, 0.150, 0.420");
        }
        cell_fall ("delay_3x3") {
          values ("0.012, 0.028, 0.160", "0.024, 0.041, 0.178", "0.080, 0.104, 0.250");
        }
        rise_transition ("delay_3x3") {
          values ("0.020, 0.080, 0.700", "0.040, 0.100, 0.710", "0.160, 0.210, 0.780");
        }
        fall_transition ("delay_3x3") {
          values ("0.012, 0.045, 0.380", "0.034, 0.064, 0.390", "0.130, 0.160, 0.460");
        }"""


def nine_cell_liberty(folder: Path) -> Path:
    """The case library's header with the nine cells, all with the same made-up tables."""
    header = CASE_LIB.read_text().split("\n  cell (")[0]
    lines = [header]
    for name, (pins, function, non_unate) in NINE_CELLS.items():
        lines += [f'  cell ("{name}") {{', "    area : 5.0;"]
        for pin in pins.split():
            lines += [f'    pin ("{pin}") {{', '      direction : "input";',
                      "      capacitance : 0.0025;", "    }"]
        lines += ['    pin ("Y") {', '      direction : "output";', f'      function : "{function}";']
        for pin in pins.split():
            if pin in non_unate.split():
                sense = "non_unate"
            else:
                sense = "positive_unate" if function == "A" else "negative_unate"
            lines += ["      timing () {", f'        related_pin : "{pin}";',
                      f'        timing_sense : "{sense}";', '        timing_type : "combinational";',
                      TABLES, "      }"]
        lines += ["    }", "  }"]
    lines.append("}")
    path = folder / "nine_cells.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_every_pin_of_nine_cells_is_timed(tmp_path):
    library = paths.read_liberty(nine_cell_liberty(tmp_path))
    assert not library.skipped
    cells = list(NINE_CELLS)
    pins = {(cell, pin) for cell in cells for pin in library.cells[cell].inputs}
    assert len(pins) == 23

    # The written senses agree with the functions, so the test data are sound
    for cell, pin in pins:
        assert library.cells[cell].arcs[pin] == [library.cells[cell].logic.sense(pin)]

    chains = paths.build_chains(library, cells)
    assert len(chains) == 4
    assert all(paths.MIN_STAGES <= len(chain.stages) <= paths.MAX_STAGES for chain in chains)
    assert {(stage.cell, stage.pin) for chain in chains for stage in chain.stages} == pins
    paths.check_arcs(library, chains)
    assert set(paths.non_unate_arcs(library, chains)) == {
        "case_mux2i.S(A00A11)", "case_xnor2.A(B0)", "case_xnor2.B(A0)"}

    # check_path inside run_sta fails unless OpenSTA times every stage's arc
    found = paths.run_sta(library, chains, [40e-12], [2e-15], tmp_path / "sta")
    assert len(found) == 2 * len(chains)


def one_pin_library(count: int) -> paths.Library:
    cells = {}
    for k in range(count):
        logic = cellmod.Logic(["A"], {(0,): 1, (1,): 0})
        cells[f"c{k}"] = paths.LibertyCell(f"c{k}", ["A"], "Y", "!A", logic,
                                           {"A": {"rise": 2e-15, "fall": 2e-15}},
                                           {"A": ["negative_unate"]})
    return paths.Library(Path("synthetic.lib"), cells, {}, dict(paths.THRESHOLD_DEFAULTS), 1.0, 1.8)


@pytest.mark.parametrize("count", range(1, 49))
def test_every_pin_is_placed_for_any_pin_count(count):
    library = one_pin_library(count)
    chains = paths.build_chains(library, list(library.cells))
    assert len(chains) >= paths.MIN_PATHS
    assert all(paths.MIN_STAGES <= len(chain.stages) <= paths.MAX_STAGES for chain in chains)
    assert {stage.cell for chain in chains for stage in chain.stages} == set(library.cells)


@pytest.mark.parametrize("arcs, shown", [
    ({"case_xnor2.A(B0)": ["p1", "p2"], "case_xnor2.B(A0)": ["p3"]},
     "case_xnor2.A(B0) in p1 p2, case_xnor2.B(A0) in p3"),
    ({}, "none"),
])
def test_report_names_and_counts_the_non_unate_arcs(tmp_path, monkeypatch, capsys, arcs, shown):
    monkeypatch.chdir(ROOT)
    chains = [canned_chain()]
    rows = [row(103.0, 100.0)]
    monkeypatch.setattr(paths, "prove", lambda *_: (chains, rows, [], arcs))
    assert paths.main(["signoff/irna-ci.toml", "--build", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert f"paths: non-unate arcs timed: {shown}\n" in output
    assert output.endswith(f"paths = 1\nnon_unate_arcs = {len(arcs)}\n")


# ------------------------------------------------------------------------------------------
# Fixed paths
# ------------------------------------------------------------------------------------------

FIXED = """
[[path]]
name     = "slow_node"
about    = "case_nand2 A drives three B pins"
stages   = ["case_nand2.A", "case_nand2.B"]
fanout   = { 1 = ["case_nand2.B", "case_nand2.B"] }
slews_ps = [30]
loads_ff = [0.5, 5]
"""


def fixed_of(tmp_path, text: str, cells=("case_nand2", "case_xnor2")) -> list:
    path = tmp_path / "paths.toml"
    path.write_text(text)
    return paths.read_fixed(path, paths.read_liberty(CASE_LIB), list(cells))


def test_fixed_path_is_read_with_its_fanout_slews_and_loads(tmp_path):
    (item,) = fixed_of(tmp_path, FIXED)
    assert item.chain.name == "slow_node"
    assert [stage.label for stage in item.chain.stages] == ["case_nand2.A(B1)", "case_nand2.B(A1)"]
    assert [stage.label for stage in item.chain.loads[1]] == ["case_nand2.B(A1)"] * 2
    assert item.slews == pytest.approx((30e-12,))
    assert item.loads == pytest.approx((0.5e-15, 5e-15))


def test_fixed_path_is_timed_with_its_fanout_on_the_net(tmp_path):
    # Each extra B pin adds its written capacitance to net 1; check_path inside run_sta
    # fails unless OpenSTA carries them all
    (item,) = fixed_of(tmp_path, FIXED)
    found = paths.run_sta(paths.read_liberty(CASE_LIB), [item.chain], item.slews, item.loads,
                          tmp_path / "sta")
    assert len(found) == 4


def test_missing_fixed_paths_file_fails(tmp_path):
    with pytest.raises(paths.PathsError, match="fixed paths not found"):
        paths.read_fixed(tmp_path / "none.toml", paths.read_liberty(CASE_LIB), ["case_nand2"])


@pytest.mark.parametrize("old, new, message", [
    ('name     = "slow_node"', 'name     = "p1"', "not a lower-case identifier"),
    ('"case_nand2.A", ', '"case_nand2 A", ', "is not CELL.PIN"),
    ('"case_nand2.A", ', '"case_or2.A", ', "case_or2 is not among the cells"),
    ('"case_nand2.A", ', '"case_nand2.C", ', "has no input pin C"),
    ("{ 1 = ", "{ 2 = ", "fanout net '2' is not between two stages"),
    ("slews_ps = [30]", "slews_ps = [0]", "slews_ps holds 0, not a positive number"),
    ("loads_ff = [0.5, 5]", "loads_ff = [5, 5]", "loads_ff repeats a value"),
    ("loads_ff = [0.5, 5]", 'loads_ff = ["5"]', "not a positive number"),
    ('about    = "case_nand2 A drives three B pins"', "", "missing keys \\['about'\\]"),
    ("slews_ps = [30]", "slews_ps = [30]\nslew = 1", "unknown keys \\['slew'\\]"),
    ("[[path]]", "[[path]\n", "does not parse"),
])
def test_garbled_fixed_path_fails(tmp_path, old, new, message):
    with pytest.raises(paths.PathsError, match=message):
        fixed_of(tmp_path, FIXED.replace(old, new, 1))


def test_fixed_path_name_used_twice_fails(tmp_path):
    with pytest.raises(paths.PathsError, match="name slow_node is used twice"):
        fixed_of(tmp_path, FIXED + FIXED)


def test_fixed_paths_file_without_paths_fails(tmp_path):
    with pytest.raises(paths.PathsError, match="not only \\[\\[path\\]\\] entries"):
        fixed_of(tmp_path, "[other]\nname = 1\n")


def test_fixed_path_takes_the_chains_state_of_a_pin_with_several(tmp_path):
    text = FIXED.replace('"case_nand2.B"]\n', '"case_xnor2.A"]\n', 1)
    (plain,) = fixed_of(tmp_path, text)
    assert plain.chain.stages[1].label == "case_xnor2.A(B0)"
    path = tmp_path / "paths.toml"
    (given,) = paths.read_fixed(path, paths.read_liberty(CASE_LIB), ["case_nand2", "case_xnor2"],
                                {("case_xnor2", "A"): {"B": 1}})
    assert given.chain.stages[1].label == "case_xnor2.A(B1)"
    assert given.chain.stages[0].label == "case_nand2.A(B1)"
