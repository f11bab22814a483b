# ------------------------------------------------------------------------------------------
# test_left_out_tables.py - noise tables left out alone, and their rows
# ------------------------------------------------------------------------------------------

import copy
from pathlib import Path
from types import SimpleNamespace

import pytest

from irna import flow
from irna.config import ConfigError, noise_pins
from irna.liberty.header import LibertyError, shipped_header
from irna.liberty.reader import read_library
from irna.liberty.writer import write_library
from irna.prove import playback as pb

NAND = "sky130_fd_sc_hd__nand2_1"
KINDS = ("low", "high", "below_low", "above_high")
RUN = {"id": "test-run", "command": "pytest tests/test_left_out_tables.py"}
CI = SimpleNamespace(name="irna-ci")


@pytest.fixture(scope="module")
def header():
    return shipped_header("tt")


def table(base):
    return {"index_1": [2e-11, 1e-10, 1e-9], "index_2": [1e-15, 1e-14],
            "values": [[base + 0.01 * i + 0.003 * k for k in range(2)] for i in range(3)]}


def nand_result(out_of_bound=None):
    nldm = {name: {"index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-14],
                   "values": [[2e-11 * n, 3e-11 * n], [4e-11 * n, 5e-11 * n]]}
            for n, name in enumerate(("cell_rise", "cell_fall", "rise_transition",
                                      "fall_transition"), 1)}
    pins = {}
    for pin in ("A", "B"):
        pins[pin] = {"sense": "negative_unate", "states": ["none"], "vil": 0.7, "vih": 0.95,
                     "capacitance": {"rise": 2.4e-15, "fall": 2.2e-15},
                     "noise": {kind: table(0.8 + 0.1 * n) for n, kind in enumerate(KINDS)},
                     "nldm": copy.deepcopy(nldm),
                     "immunity": {"out_of_bound": (out_of_bound or {}).get(pin, {})}}
    return {"cell": NAND, "corner": "tt", "vdd": 1.8, "temp": 25.0, "area": 3.75,
            "inputs": ["A", "B"], "output": "Y", "function": "!(A&B)", "pins": pins,
            "runs": {"immunity": "20261220T000000Z-test"}}


def write(result, folder: Path, header, noise_pins_=None) -> tuple[Path, list]:
    written, missed = flow.for_library(result, noise_pins_)
    path = write_library([written], header, "tt", folder / "cells.lib", RUN)
    return path, missed


def groups(path: Path, pin: str) -> set[str]:
    return set(read_library(path).cells[NAND].timing[pin].tables)


# ------------------------------------------------------------------------------------------
# Characteriser side
# ------------------------------------------------------------------------------------------

def test_missed_table_is_left_out_alone_with_its_row(tmp_path, header):
    result = nand_result({"A": {"low": [[4.236e-10, 5.167e-14, 2.49], [4e-10, 5e-14, 1.2]]}})
    path, missed = write(result, tmp_path, header)

    assert groups(path, "A") == {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                 "noise_immunity_high", "noise_immunity_below_low",
                                 "noise_immunity_above_high"}
    assert "noise_immunity_low" in groups(path, "B")
    assert [(miss["pin"], miss["kind"]) for miss in missed] == [("A", "low")]
    assert flow.pending_key(CI, missed[0]) == f"left_out:noise:irna-ci/{NAND}/A/low"
    text = flow.miss_text(missed[0])
    assert "2.49 of the playback bound" in text and "W 423.6 ps" in text and "C 51.67 fF" in text
    assert "run 20261220T000000Z-test" in text
    assert "noise_immunity_low left out: refinement leaves" in path.read_text()


def test_every_table_missed_leaves_the_arcs_alone(tmp_path, header):
    misses = {pin: {kind: [[1e-10, 1e-14, 1.5]] for kind in KINDS} for pin in ("A", "B")}
    path, missed = write(nand_result(misses), tmp_path, header)
    for pin in ("A", "B"):
        assert groups(path, pin) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert len(missed) == 8
    cell = read_library(path).cells[NAND]
    assert cell.pins["A"].rise_capacitance == pytest.approx(2.4e-15, rel=1e-6, abs=0)


def test_garbled_out_of_bound_entry_fails():
    with pytest.raises(flow.FlowError, match="not a list of"):
        flow.table_misses(nand_result({"A": {"low": [[1e-10, 1e-14]]}}))


def test_pins_outside_the_configured_noise_pins_carry_no_noise(tmp_path, header):
    result = nand_result({"A": {"low": [[1e-10, 1e-14, 1.5]]}})
    path, missed = write(result, tmp_path, header, ["B"])
    assert not {group for group in groups(path, "A") if group.startswith("noise")}
    assert len({group for group in groups(path, "B") if group.startswith("noise")}) == 4
    assert missed == []
    assert "not characterised in this configuration" in path.read_text()


def test_noise_pins_missing_from_results_leave_the_cell_out():
    result = nand_result()
    del result["pins"]["B"]["noise"]
    assert flow.cell_misses(result) == ["pin B has no noise tables"]
    assert flow.cell_misses(result, ["A"]) == []
    del result["pins"]["A"]["nldm"]
    assert flow.cell_misses(result, ["A"]) == ["pin A has no NLDM tables"]


def test_writer_refuses_a_table_dropped_without_a_reason(tmp_path, header):
    written, _ = flow.for_library(nand_result())
    del written["pins"]["A"]["noise"]["high"]
    with pytest.raises(LibertyError, match="pin A noise: missing 'high'"):
        write_library([written], header, "tt", tmp_path / "cells.lib", RUN)


def test_writer_refuses_a_table_given_and_left_out(tmp_path, header):
    written, _ = flow.for_library(nand_result())
    written["pins"]["B"]["noise_left_out"] = {"low": "a reason"}
    with pytest.raises(LibertyError, match="noise_immunity_low is given and also left out"):
        write_library([written], header, "tt", tmp_path / "cells.lib", RUN)


@pytest.mark.parametrize("text, message", [
    ("nokit_cell:A", "not in \\[library\\] cells"),
    (f"{NAND}", "is not CELL:PIN,PIN"),
    (f"{NAND}:A,", "is not CELL:PIN,PIN"),
    (f"{NAND}:A {NAND}:B", "twice"),
    ("", "not \"CELL:PIN,PIN"),
    (3, "not \"CELL:PIN,PIN"),
])
def test_garbled_noise_pins_fail(text, message):
    with pytest.raises(ConfigError, match=message):
        noise_pins(text, [NAND], Path("case.toml"))


def test_noise_pins_parse():
    assert noise_pins(f"{NAND}:B,A", [NAND], Path("case.toml")) == {NAND: ["B", "A"]}
    assert noise_pins(None, [NAND], Path("case.toml")) == {}


# ------------------------------------------------------------------------------------------
# Playback bench side
# ------------------------------------------------------------------------------------------

def pending(folder: Path, *rows: str) -> Path:
    path = folder / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def test_rows_match_the_configuration_name_and_the_cell(tmp_path):
    path = pending(tmp_path, "release2:stage  not built yet",
                   f"left_out:noise:irna*/{NAND}/A/low  refinement leaves a probe",
                   f"left_out:noise:irna/{NAND}/B/high  refinement leaves a probe",
                   "left_out:noise:irna-ci/sky130_fd_sc_hd__inv_1/A/low  refinement leaves a probe")
    assert pb.listed_tables(path, "irna-ci", NAND) == {("A", "low")}
    assert pb.listed_tables(path, "irna", NAND) == {("A", "low"), ("B", "high")}


@pytest.mark.parametrize("row, message", [
    (f"left_out:noise:irna-ci/{NAND}/A  reason", "is not left_out:CHECK:NAME/CELL/PIN/WHAT"),
    (f"left_out:noise:irna-ci/{NAND}/A/middle  reason", "names kind middle"),
    (f"left_out:noise:irna-ci/{NAND}//low  reason", "is not left_out:CHECK"),
    (f"left_out:nldm:irna-ci/{NAND}/A/low  reason", "CHECK one of noise, receiver"),
    (f"left_out:noise:irna-ci/{NAND}/A/low", "has no reason"),
])
def test_garbled_row_fails(tmp_path, row, message):
    with pytest.raises(pb.PlaybackError, match=message):
        pb.listed_tables(pending(tmp_path, row), "irna-ci", NAND)


def test_row_listed_twice_fails(tmp_path):
    row = f"left_out:noise:irna-ci/{NAND}/A/low  reason"
    with pytest.raises(pb.PlaybackError, match="listed twice"):
        pb.listed_tables(pending(tmp_path, row, row), "irna-ci", NAND)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(pb.PlaybackError, match="pending list not found"):
        pb.listed_tables(tmp_path / "absent", "irna-ci", NAND)


def facts_of(path: Path) -> pb.CellFacts:
    return pb.read_cell(path, NAND)


def test_dropped_table_without_a_row_is_unlisted(tmp_path, header):
    path, missed = write(nand_result({"A": {"low": [[1e-10, 1e-14, 1.5]]}}), tmp_path, header)
    tables = pb.account(facts_of(path), None, set())
    assert tables.unlisted == {("A", "low")} and tables.listed_written == set()
    assert tables.points_floor == 6 * 7

    listed = pb.account(facts_of(path), None, {("A", "low")})
    assert listed.unlisted == set() and listed.listed_written == set()


def test_written_table_that_is_listed_is_counted(tmp_path, header):
    path, _ = write(nand_result(), tmp_path, header)
    tables = pb.account(facts_of(path), None, {("B", "high")})
    assert tables.listed_written == {("B", "high")} and tables.unlisted == set()


def test_row_for_a_table_the_cell_need_not_have_fails(tmp_path, header):
    path, _ = write(nand_result(), tmp_path, header)
    with pytest.raises(pb.PlaybackError, match="not asked to have"):
        pb.account(facts_of(path), ["B"], {("A", "low")})
    with pytest.raises(pb.PlaybackError, match="not input pins"):
        pb.account(facts_of(path), ["C"], set())


def bench_main(tmp_path, monkeypatch, capsys, path: Path, rows: list[str],
               extra: list[str] = ()) -> tuple[int, dict]:
    for key, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", tmp_path / "h.spice"),
                       ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(key, str(value))
    (tmp_path / "run").mkdir(exist_ok=True)
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(f".subckt {NAND} A B VGND VNB VPB VPWR Y\n.ends\n")
    code = pb.main(["--lib", str(path), "--cell", NAND, "--pending",
                    str(pending(tmp_path, *rows)), "--name", "irna-ci", *extra])
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_cell_with_every_table_listed_passes_with_no_points(tmp_path, header, monkeypatch, capsys):
    misses = {pin: {kind: [[1e-10, 1e-14, 1.5]] for kind in KINDS} for pin in ("A", "B")}
    path, _ = write(nand_result(misses), tmp_path, header)
    rows = [f"left_out:noise:irna-ci/{NAND}/{pin}/{kind}  refinement leaves a probe"
            for pin in ("A", "B") for kind in KINDS]

    code, figures = bench_main(tmp_path, monkeypatch, capsys, path, rows)
    assert code == 0
    assert figures["points"] == "0" and figures["unlisted"] == "0" and figures["tables"] == "0"
    assert figures["listed"] == "8" and figures["points_short"] == "0"

    code, figures = bench_main(tmp_path, monkeypatch, capsys, path, rows[:-1])
    assert code == 0 and figures["unlisted"] == "1"


def test_only_the_given_pins_are_required(tmp_path, header, monkeypatch, capsys):
    result = nand_result({"B": {kind: [[1e-10, 1e-14, 1.5]] for kind in KINDS}})
    path, _ = write(result, tmp_path, header, ["B"])
    rows = [f"left_out:noise:irna-ci/{NAND}/B/{kind}  refinement leaves a probe"
            for kind in KINDS]
    code, figures = bench_main(tmp_path, monkeypatch, capsys, path, rows, ["--pins", "B"])
    assert code == 0 and figures["unlisted"] == "0" and figures["points"] == "0"

    code, figures = bench_main(tmp_path, monkeypatch, capsys, path, rows)
    assert code == 0 and figures["unlisted"] == "4"
