# ------------------------------------------------------------------------------------------
# test_progress.py - progress lines inside a job
# ------------------------------------------------------------------------------------------

import pytest

from irna import spice
from irna.flow import Job, Progress, parse_job, FlowError
from irna.spice import Runner, Schema

SCHEMA = Schema({"irna-run": {"index": float, "tend_ps": float, "tstop_ps": float}})

DECK = """\
* rc steps, one result line each
v_in a 0 pwl(0 0 10p 1)
r_in a y 1k
c_load y 0 10f

.control
let k = 0
while k lt {count}
  tran 1p 2n
  let tend = time[length(time) - 1] * 1e12
  echo irna-run index=$&k tend_ps=$&tend tstop_ps=2000 >> results.txt
  destroy all
  let k = k + 1
end
echo irna-done >> results.txt
.endc
.end
"""


def lines_of(capsys):
    return [line for line in capsys.readouterr().out.splitlines() if line.startswith("irna:")]


def test_grid_prints_each_tenth_once(capsys):
    report = Progress("nokit_cell/A/immunity/low").part("grid")
    for done in range(1, 101):
        report(done, 100)
    report(100, 100)
    printed = lines_of(capsys)
    assert len(printed) == 10
    assert printed[0].startswith("irna: nokit_cell/A/immunity/low grid 10/100 points, ")
    assert printed[-1].startswith("irna: nokit_cell/A/immunity/low grid 100/100 points, ")


def test_other_parts_print_once_when_finished(capsys):
    report = Progress("nokit_cell/A/nldm").part("middles 1")
    for done in (3, 17, 19):
        report(done, 20)
    assert lines_of(capsys) == []
    report(20, 20)
    report(20, 20)
    printed = lines_of(capsys)
    assert len(printed) == 1 and " middles 1 20/20 points, " in printed[0]


def test_a_grid_smaller_than_ten_points_prints_at_each_point(capsys):
    report = Progress("nokit_cell/A/immunity/high").part("grid")
    for done in range(1, 4):
        report(done, 3)
    assert len(lines_of(capsys)) == 3


def test_runner_reports_counts_while_running_and_from_the_cache(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "POLL_SECONDS", 0.01)
    calls = []
    runner = Runner(tmp_path)
    deck = DECK.format(count=40)
    records = runner.run(deck, [], SCHEMA, "progress case", {"irna-run": 40},
                         lambda done, total: calls.append((done, total)))
    assert len(records) == 40
    assert calls[-1] == (40, 40)
    assert all(total == 40 for _, total in calls)
    assert [done for done, _ in calls] == sorted(done for done, _ in calls)

    cached = []
    runner.run(deck, [], SCHEMA, "progress case", {"irna-run": 40},
               lambda done, total: cached.append((done, total)))
    assert runner.hits == 1 and cached == [(40, 40)]


def test_job_names_parse_both_ways():
    job = Job("nokit_cell", "A", "immunity", "low")
    assert parse_job(job.name) == job
    assert parse_job("nokit_cell/A/nldm") == Job("nokit_cell", "A", "nldm")


@pytest.mark.parametrize("name", ["nokit_cell/A/immunity", "nokit_cell/A/nldm/low",
                                  "nokit_cell/A/immunity/sideways", "nokit_cell/A", ""])
def test_garbled_job_names_fail(name):
    with pytest.raises(FlowError):
        parse_job(name)


# ------------------------------------------------------------------------------------------
# irna jobs: the table of points and transients
# ------------------------------------------------------------------------------------------

class Config:
    def __init__(self, root):
        self.root = root


def test_jobs_table_prints_estimates_and_last_run(tmp_path, monkeypatch):
    from irna import flow
    listing = [(Job("nokit_cell", "A", "immunity", "low"), 77, 924.0),
               (Job("nokit_cell", "A", "nldm"), 70, 140.0)]
    monkeypatch.setattr(flow, "list_jobs", lambda config, corner: listing)
    folder = tmp_path / "build" / "results" / "tt"
    folder.mkdir(parents=True)
    (folder / "jobs.json").write_text(
        '{"workers": 1, "seconds": 9, "jobs": [{"job": "nokit_cell/A/immunity/low", '
        '"seconds": 12.5, "points": 101, "transients": 812}]}')
    lines = flow.jobs_table(Config(tmp_path), "tt")
    low = next(line for line in lines if line.startswith("nokit_cell/A/immunity/low"))
    assert low.split()[1:] == ["77", "924", "101", "812", "12.5"]
    nldm = next(line for line in lines if line.startswith("nokit_cell/A/nldm"))
    assert nldm.split()[1:] == ["70", "140", "-", "-", "-"]
    assert lines[-1].split()[1:] == ["147", "1064", "101", "812"]


def test_jobs_table_without_a_run_says_so(tmp_path, monkeypatch):
    from irna import flow
    monkeypatch.setattr(flow, "list_jobs", lambda config, corner: [])
    assert flow.jobs_table(Config(tmp_path), "tt")[-1].startswith("no earlier run")


@pytest.mark.parametrize("text", ["not json", '{"jobs": [{"seconds": 1}]}', '{"workers": 1}'])
def test_garbled_job_list_fails(tmp_path, text):
    from irna import flow
    folder = tmp_path / "build" / "results" / "tt"
    folder.mkdir(parents=True)
    (folder / "jobs.json").write_text(text)
    with pytest.raises(FlowError, match="job list"):
        flow.last_run(Config(tmp_path), "tt")


def test_devices_counts_instance_and_mosfet_lines_only():
    from irna.probe import devices
    text = (".subckt nokit_cell A Y VGND VNB VPB VPWR\n"
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "+ ad=0.17\n"
            "* M9 a comment\n"
            "  m1 Y A VPWR VPB pfet w=1\n"
            "C0 Y VGND 0.5f\n"
            ".ends\n")
    assert devices(text) == 2


def test_heavier_cell_weighs_more_at_equal_points():
    from irna import flow
    job = Job("nokit_cell", "A", "immunity", "low")
    grid = {"pins": {"A": {"states": ["none"], "td": {"c_min": 1e-11, "c_max": 1e-9}}},
            "c_min": 5e-16, "c_max": 5e-14}
    light, heavy = dict(grid, devices=4), dict(grid, devices=20)
    assert flow.estimate(job, light) == flow.estimate(job, heavy)
    assert flow.weight(job, heavy) == pytest.approx(3 * flow.weight(job, light))
