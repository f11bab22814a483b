# ------------------------------------------------------------------------------------------
# test_companion.py - the three tools read a Liberty with its receiver models
# ------------------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from irna.liberty.receivers import write_models
from irna.prove import companion
from irna.prove.companion import CompanionError, judged, read_all
from irna.receiver.tables import Model, SegmentModel, Table

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "libs" / "irna_sky130_fd_sc_hd__tt.lib"


def small_model() -> Model:
    axis = [-0.2, 0.9, 2.0]
    current = Table(["vin", "Y"], [axis, axis], [[1e-6 * (a - b) for b in axis] for a in axis])
    own = Table(["Y"], [axis], [2e-15, 2.5e-15, 3e-15])
    segment = SegmentModel("s0", ("Y", "VGND"), True, ["X0"], {"Y": current},
                           {("Y", "Y"): own})
    return Model("sky130_fd_sc_hd__inv_1", "A", {}, "Y", "one_node", ["Y"], 1.8, [segment])


# ------------------------------------------------------------------------------------------
# Judging a tool's output
# ------------------------------------------------------------------------------------------

def test_clean_output_has_no_complaint():
    assert judged("sta", "irna-read 2 libraries\n", 2).complaints == []


@pytest.mark.parametrize("line", ["Warning: lib.lib line 4, unknown attribute",
                                  "Error: 1866 lib.lib line 2443, unterminated string",
                                  "[WARNING ORD-0001] something"])
def test_a_warning_or_error_line_is_a_complaint(line):
    assert judged("sta", f"{line}\nirna-read 2 libraries\n", 2).complaints == [line]


def test_a_script_that_stopped_early_fails():
    with pytest.raises(CompanionError, match="did not reach its end"):
        judged("sta", "read_liberty ...\n", 2)


def test_a_wrong_library_count_fails():
    with pytest.raises(CompanionError, match="holds 1 libraries, expected 2"):
        judged("openroad", "irna-read 1 libraries\n", 2)


def test_a_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(companion.shutil, "which", lambda name: None)
    with pytest.raises(CompanionError, match="sta: sta is not on PATH"):
        companion.run(["sta"], tmp_path, "sta")


@pytest.mark.parametrize("tool", ["sta", "openroad"])
def test_empty_output_of_a_tcl_tool_fails(tool):
    with pytest.raises(CompanionError, match=f"{tool}: the read script did not reach its end"):
        judged(tool, "", 2)


def test_a_tool_past_its_time_out_fails(monkeypatch, tmp_path):
    # A clean Yosys read prints nothing, so its time-out must not pass as one
    def answer(command, **options):
        if command[0] == "yosys":
            raise subprocess.TimeoutExpired(command, options["timeout"])
        return subprocess.CompletedProcess(command, 0, "irna-read 2 libraries\n", "")

    monkeypatch.setattr(companion.shutil, "which", lambda name: f"/bin/{name}")
    monkeypatch.setattr(companion.subprocess, "run", answer)
    with pytest.raises(CompanionError, match=f"yosys: no end within {companion.TIMEOUT} s"):
        read_all(SAMPLE, SAMPLE, tmp_path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(CompanionError, match="receiver model file not found"):
        read_all(SAMPLE, tmp_path / "absent.lib", tmp_path)


# ------------------------------------------------------------------------------------------
# The tools themselves
# ------------------------------------------------------------------------------------------

def test_the_tools_read_a_written_model_file_cleanly(tmp_path):
    path = write_models([small_model()], "tt", 1.8, 25, tmp_path / "models.lib",
                        {"id": "test", "command": "test"}, [])
    readings = read_all(SAMPLE, path, tmp_path / "run")
    assert [reading.tool for reading in readings] == ["sta", "openroad", "yosys"]
    assert all(not reading.complaints for reading in readings)


def test_a_cut_model_file_fails(tmp_path):
    path = write_models([small_model()], "tt", 1.8, 25, tmp_path / "models.lib",
                        {"id": "test", "command": "test"}, [])
    text = path.read_text()
    path.write_text(text[:text.index("values (") + 20])
    with pytest.raises(CompanionError, match="sta exited"):
        read_all(SAMPLE, path, tmp_path / "run")
