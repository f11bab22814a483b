# ------------------------------------------------------------------------------------------
# test_cli.py - irna write and irna jobs from the command line
# ------------------------------------------------------------------------------------------

import json

import pytest

from irna import cli, flow
from irna.flow import Job
from irna.liberty.reader import read_library

INV = "sky130_fd_sc_hd__inv_1"
KINDS = ("low", "high", "below_low", "above_high")

CONFIG = f"""\
kind = "models"
kit  = "sky130hd"

[[corner]]
name = "tt"

[library]
cells = ["{INV}"]

[spice]
options = "klu"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    (tmp_path / "signoff" / "cells.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def table(base):
    return {"index_1": [2e-11, 1e-10, 1e-9], "index_2": [1e-15, 1e-14],
            "values": [[base + 0.01 * i + 0.003 * k for k in range(2)] for i in range(3)]}


def inverter_result():
    nldm = {name: {"index_1": [1e-11, 1e-10], "index_2": [1e-15, 1e-14],
                   "values": [[2e-11 * n, 3e-11 * n], [4e-11 * n, 5e-11 * n]]}
            for n, name in enumerate(("cell_rise", "cell_fall", "rise_transition",
                                      "fall_transition"), 1)}
    pin = {"sense": "negative_unate", "states": ["none"], "vil": 0.7, "vih": 0.95,
           "capacitance": {"rise": 2.4e-15, "fall": 2.2e-15},
           "noise": {kind: table(0.8 + 0.1 * n) for n, kind in enumerate(KINDS)},
           "nldm": nldm, "immunity": {"out_of_bound": {}}}
    return {"cell": INV, "corner": "tt", "vdd": 1.8, "temp": 25.0, "area": 3.75,
            "inputs": ["A"], "output": "Y", "function": "!A", "pins": {"A": pin},
            "runs": {"probe": "20261220T000000Z-test", "immunity": "20261220T000000Z-test",
                     "nldm": "20261220T000000Z-test"}}


# ------------------------------------------------------------------------------------------
# irna write
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("extra", [[], ["--cells", INV, "--output", "sample.lib"]])
def test_write_without_results_names_them_and_fails(project, capsys, extra):
    library = project / "build" / "lib" / "tt"
    library.mkdir(parents=True)
    (library / "kept.lib").write_text("earlier library\n")

    assert cli.main(["write", "signoff/cells.toml", *extra]) == 2
    error = capsys.readouterr().err
    assert "build/results/tt holds no cell results of signoff/cells.toml" in error
    assert "run `irna characterise signoff/cells.toml` first" in error
    assert "Traceback" not in error

    # Nothing is removed or half-written
    assert (library / "kept.lib").read_text() == "earlier library\n"
    assert not (project / "build" / "results").exists()
    assert not (project / "sample.lib").exists()


def test_write_with_only_a_job_list_fails(project, capsys):
    folder = project / "build" / "results" / "tt"
    folder.mkdir(parents=True)
    (folder / "jobs.json").write_text('{"workers": 1, "seconds": 1, "jobs": []}')
    assert cli.main(["write", "signoff/cells.toml"]) == 2
    assert "holds no cell results" in capsys.readouterr().err


def test_write_names_the_corner_to_characterise(project, capsys):
    assert cli.main(["write", "signoff/cells.toml", "--corner", "ff"]) == 2
    assert "run `irna characterise signoff/cells.toml --corner ff` first" in capsys.readouterr().err


def test_write_from_stored_results_writes_the_library(project):
    folder = project / "build" / "results" / "tt"
    folder.mkdir(parents=True)
    (folder / f"{INV}.json").write_text(json.dumps(inverter_result()))

    assert cli.main(["write", "signoff/cells.toml"]) == 0
    summary = json.loads((folder / "summary.json").read_text())
    assert summary["written"] == 1 and summary["left_out"] == {}
    library = read_library(project / summary["library"])
    assert set(library.cells[INV].timing["A"].tables) >= {f"noise_immunity_{kind}"
                                                          for kind in KINDS}


# ------------------------------------------------------------------------------------------
# irna jobs --ids
# ------------------------------------------------------------------------------------------

def test_job_ids_are_printed_alone_longest_first(project, capsys, monkeypatch):
    listing = [(Job(INV, "A", "immunity", "low"), 77, 924.0), (Job(INV, "A", "nldm"), 70, 140.0),
               (Job(INV, "A", "receiver"), 400, 800.0)]
    monkeypatch.setattr(flow, "list_jobs", lambda config, corner: listing)
    assert cli.main(["jobs", "signoff/cells.toml", "--ids"]) == 0
    assert capsys.readouterr().out.splitlines() == [f"{INV}/A/immunity/low", f"{INV}/A/nldm",
                                                    f"{INV}/A/receiver"]
