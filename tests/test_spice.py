# ------------------------------------------------------------------------------------------
# test_spice.py - ngspice runner, abort detection, result parsing and cache
# ------------------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from irna.prove.bench import bench_runner
from irna.spice import (ABORT_WORDS, DONE, Runner, Schema, SpiceError, cache_key, check_log,
                        parse_results)

CASES = Path(__file__).parent / "cases"
SCHEMA = Schema({"irna-run": {"name": str, "tend_ps": float, "tstop_ps": float}})
RUN_SCHEMA = Schema({"irna-run": {"tend_ps": float, "tstop_ps": float}})

RC_DECK = """\
* rc step for the cache
.include {include}
v_in a 0 pwl(0 0 10p 1)
r_in a y 1k
c_load y 0 10f

.control
tran 1p 100p
let tend = time[length(time) - 1] * 1e12
echo irna-run tend_ps=$&tend tstop_ps=100 >> results.txt
echo irna-done >> results.txt
.endc
.end
"""


def results(*lines: str) -> str:
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------
# Aborted transient
# ------------------------------------------------------------------------------------------

def test_aborted_second_transient_fails_and_is_not_cached(tmp_path):
    deck = (CASES / "abort_second_tran.sp").read_text()
    runner = Runner(tmp_path)
    with pytest.raises(SpiceError, match="reports"):
        runner.run(deck, [], RUN_SCHEMA, "abort case")

    # The deck really reached its closing marker, as in the design review
    written = (runner.run_dir / "results.txt").read_text()
    assert written.splitlines()[-1] == DONE
    log = (runner.run_dir / "deck.log").read_text()
    assert "Timestep too small" in log and "tran simulation(s) aborted" in log

    cache = tmp_path / "cache"
    assert not cache.exists() or not any(cache.iterdir())
    assert runner.runs == 1 and runner.hits == 0


# ------------------------------------------------------------------------------------------
# Result parsing
# ------------------------------------------------------------------------------------------

def test_good_line_passes():
    records = parse_results(results("irna-run name=a tend_ps=1000 tstop_ps=1000", DONE),
                            SCHEMA, "good")
    assert len(records) == 1
    assert records[0].tag == "irna-run"
    assert records[0]["name"] == "a"
    assert records[0]["tend_ps"] == 1000.0


def test_end_time_just_inside_passes():
    parse_results(results("irna-run name=a tend_ps=999.995 tstop_ps=1000", DONE), SCHEMA, "inside")


def test_end_time_short_of_stop_fails():
    with pytest.raises(SpiceError, match="stopped at 999.985 ps of 1000"):
        parse_results(results("irna-run name=a tend_ps=999.985 tstop_ps=1000", DONE), SCHEMA,
                      "short")


def test_missing_field_fails():
    with pytest.raises(SpiceError, match="lacks tstop_ps"):
        parse_results(results("irna-run name=a tend_ps=1000", DONE), SCHEMA, "missing")


@pytest.mark.parametrize("value, message", [("abc", "not a number"), ("nan", "is nan"),
                                            ("inf", "is inf")])
def test_non_number_fails(value, message):
    with pytest.raises(SpiceError, match=message):
        parse_results(results(f"irna-run name=a tend_ps={value} tstop_ps=1000", DONE),
                      SCHEMA, "garbled")


def test_missing_closing_marker_fails():
    with pytest.raises(SpiceError, match="closing marker"):
        parse_results(results("irna-run name=a tend_ps=1000 tstop_ps=1000"), SCHEMA, "cut")
    with pytest.raises(SpiceError, match="closing marker"):
        parse_results("", SCHEMA, "empty")


def test_unknown_tag_fails():
    with pytest.raises(SpiceError, match="unparsed result line 1"):
        parse_results(results("irna-other name=a", DONE), SCHEMA, "unknown tag")


def test_blank_line_fails():
    with pytest.raises(SpiceError, match="unparsed result line 1"):
        parse_results(results("", DONE), SCHEMA, "blank")


def test_unknown_field_fails():
    with pytest.raises(SpiceError, match="unknown field 'bogus=1'"):
        parse_results(results("irna-run name=a bogus=1 tend_ps=1000 tstop_ps=1000", DONE),
                      SCHEMA, "unknown field")


# ------------------------------------------------------------------------------------------
# Log words
# ------------------------------------------------------------------------------------------

def test_error_glued_to_another_line_is_found():
    log = "Circuit: rc\n Reference value :  1.0e-09Error: no such vector\n"
    with pytest.raises(SpiceError, match="line 2 reports 'Error'"):
        check_log(log, "glued")


@pytest.mark.parametrize("word", ABORT_WORDS)
def test_each_abort_word_is_found(word):
    with pytest.raises(SpiceError, match=f"reports '{word}'"):
        check_log(f"No. of Data Rows : 1\nsomething {word} here\n", "word")


def test_clean_log_passes():
    check_log("Circuit: rc\nNo. of Data Rows : 108\nNote: Simulation executed\n", "clean")


# ------------------------------------------------------------------------------------------
# Cache
# ------------------------------------------------------------------------------------------

def test_cache_key_follows_included_content(tmp_path):
    include = tmp_path / "part.spice"
    include.write_text("r_part y 0 1meg\n")
    deck = RC_DECK.format(include=include)
    first = cache_key(deck, [include])
    assert cache_key(deck, [include]) == first

    include.write_text("r_part y 0 2meg\n")
    assert cache_key(deck, [include]) != first


def test_cache_key_follows_nested_include(tmp_path):
    # The kit's corners/tt.spice includes tt/nonfet.spice and others in turn, so a change two
    # levels down must change the key
    inner = tmp_path / "inner.spice"
    outer = tmp_path / "outer.spice"
    inner.write_text("r_inner y 0 1meg\n")
    outer.write_text(f".include {inner}\n")
    deck = RC_DECK.format(include=outer)
    first = cache_key(deck, [outer])

    inner.write_text("r_inner y 0 2meg\n")
    assert cache_key(deck, [outer]) != first


def test_cache_key_missing_include_fails(tmp_path):
    with pytest.raises(SpiceError, match="included file not found: .*absent.spice"):
        cache_key("* deck\n", [tmp_path / "absent.spice"])


def test_second_run_is_served_from_cache(tmp_path):
    include = tmp_path / "part.spice"
    include.write_text("r_part y 0 1meg\n")
    deck = RC_DECK.format(include=include)
    runner = Runner(tmp_path / "build")

    first = runner.run(deck, [include], RUN_SCHEMA, "rc")
    second = runner.run(deck, [include], RUN_SCHEMA, "rc")
    assert (runner.runs, runner.hits) == (1, 1)
    assert first == second
    assert first[0]["tend_ps"] == pytest.approx(100.0)

    # A changed include is a new key and runs again
    include.write_text("r_part y 0 2meg\n")
    runner.run(deck, [include], RUN_SCHEMA, "rc")
    assert (runner.runs, runner.hits) == (2, 1)


# ------------------------------------------------------------------------------------------
# Named outputs
# ------------------------------------------------------------------------------------------

OUTPUT_DECK = """\
* named outputs
v_in a 0 1
r_in a 0 1k

.control
op
{writes}
.endc
.end
"""


def test_named_outputs_are_read_and_cached(tmp_path, require):
    require("ngspice")
    deck = OUTPUT_DECK.format(writes="echo 0.25 0.5 > table.txt")
    runner = Runner(tmp_path / "build")
    first = runner.outputs(deck, [], ["table.txt"], "table", stem="table")
    second = runner.outputs(deck, [], ["table.txt"], "table", stem="table")
    assert first == second == {"table.txt": "0.25 0.5\n"}
    assert (runner.runs, runner.hits) == (1, 1)
    assert (runner.run_dir / "table.sp").is_file() and (runner.run_dir / "table.log").is_file()


@pytest.mark.parametrize("writes, message", [
    ("echo 0.25 > other.txt", "no table.txt written"),
    ("echo > table.txt", "table.txt is empty"),
    ("echo trouble with node a > table.txt", "reports 'trouble with node'")])
def test_missing_empty_or_aborted_output_fails_and_is_not_cached(tmp_path, require, writes,
                                                                  message):
    require("ngspice")
    runner = Runner(tmp_path / "build")
    with pytest.raises(SpiceError, match=message):
        runner.outputs(OUTPUT_DECK.format(writes=writes), [], ["table.txt"], "table")
    cache = tmp_path / "build" / "cache"
    assert not cache.exists() or not any(cache.iterdir())


def test_bench_runner_keeps_no_cache(tmp_path, require):
    require("ngspice")
    runner = bench_runner(tmp_path / "run")
    deck = OUTPUT_DECK.format(writes="echo 1 > table.txt")
    runner.outputs(deck, [], ["table.txt"], "table")
    runner.outputs(deck, [], ["table.txt"], "table")
    assert (runner.runs, runner.hits) == (2, 0) and runner.cache_dir is None


def test_runner_without_a_folder_fails():
    with pytest.raises(SpiceError, match="needs a build folder or a run folder"):
        Runner().run_dir


# ------------------------------------------------------------------------------------------
# Cache across roots
# ------------------------------------------------------------------------------------------

# A stage deck in small: a results file and a waveform file that the bench reads afterwards
STAGE_DECK = """\
* stage-like deck for the cache
.include {part}
v_in a 0 pwl(0 0 10p 1)
r_in a y 1k

.control
set wr_singlescale
tran 1p 100p
wrdata case_a.txt v(y)
echo case name=case_a >> stage.txt
echo end >> stage.txt
.endc
.end
"""


def stage_root(root: Path, load: str = "10f") -> Path:
    """A root whose part.spice includes inner.spice by a relative path; the part's path."""
    (root / "kit").mkdir(parents=True)
    (root / "kit" / "part.spice").write_text(f"c_load y 0 {load}\n.include inner.spice\n")
    (root / "kit" / "inner.spice").write_text("r_leak y 0 1meg\n")
    return root / "kit" / "part.spice"


def stage_run(root: Path, part: Path) -> tuple[Runner, dict[str, str]]:
    runner = Runner(root / "build", folder=root / "run")
    texts = runner.outputs(STAGE_DECK.format(part=part), [], ["stage.txt"], "stage", "stage")
    return runner, texts


def test_moved_stage_deck_is_served_with_every_file_it_wrote(tmp_path, require):
    require("ngspice")
    one, two = tmp_path / "one", tmp_path / "two"
    part = stage_root(one)
    (one / "run").mkdir()
    (one / "run" / "untouched.txt").write_text("left by another step\n")
    (one / "run" / "case_a.txt").write_text("stale\n")
    runner, first = stage_run(one, part)
    assert (runner.runs, runner.hits) == (1, 0)
    [entry] = (one / "build" / "cache").iterdir()
    assert sorted(path.name for path in (entry / "written").iterdir()) == ["case_a.txt",
                                                                          "stage.txt"]

    # A fault's copy: the kit's files and build/ at another root
    shutil.copytree(one / "kit", two / "kit")
    shutil.copytree(one / "build", two / "build")
    runner, second = stage_run(two, two / "kit" / "part.spice")
    assert (runner.runs, runner.hits) == (0, 1)
    assert second == first
    waveform = (one / "run" / "case_a.txt").read_text()
    assert waveform.count("\n") > 100 and (two / "run" / "case_a.txt").read_text() == waveform
    assert not (two / "run" / "untouched.txt").exists()


def test_changed_included_content_runs_again(tmp_path, require):
    require("ngspice")
    runner, _ = stage_run(tmp_path, stage_root(tmp_path))
    (tmp_path / "kit" / "inner.spice").write_text("r_leak y 0 100k\n")
    runner, _ = stage_run(tmp_path, tmp_path / "kit" / "part.spice")
    assert (runner.runs, runner.hits) == (1, 0)


def test_cache_key_ignores_include_paths_only(tmp_path, require):
    require("ngspice")
    part = stage_root(tmp_path / "one")
    moved = stage_root(tmp_path / "two" / "deeper")
    key = cache_key(STAGE_DECK.format(part=part), [], folder=tmp_path)
    assert cache_key(STAGE_DECK.format(part=f'"{moved}"'), [], folder=tmp_path) == key
    assert cache_key(STAGE_DECK.format(part=moved), [moved], folder=tmp_path) != key

    # Nested two levels down, by content alone
    (tmp_path / "two" / "deeper" / "kit" / "inner.spice").write_text("r_leak y 0 2meg\n")
    assert cache_key(STAGE_DECK.format(part=moved), [], folder=tmp_path) != key


def test_cache_key_takes_relative_paths_from_the_run_folder(tmp_path, require):
    require("ngspice")
    part = stage_root(tmp_path)
    deck = STAGE_DECK.format(part="../kit/part.spice")
    (tmp_path / "run").mkdir()
    assert (cache_key(deck, [], folder=tmp_path / "run")
            == cache_key(STAGE_DECK.format(part=part), [], folder=tmp_path))
    with pytest.raises(SpiceError, match="included file not found: .*kit/part.spice"):
        cache_key(deck, [], folder=tmp_path)


def test_cache_key_keeps_the_section_of_a_lib_line(tmp_path, require):
    require("ngspice")
    models = tmp_path / "models.lib.spice"
    models.write_text(".lib tt\n.include tt.spice\n.endl tt\n.lib ff\n.include ff.spice\n"
                      ".endl ff\n")
    (tmp_path / "tt.spice").write_text("* tt\n")
    (tmp_path / "ff.spice").write_text("* ff\n")
    typical = cache_key(f".lib {models} tt\n", [])
    assert cache_key(f".lib {models} ff\n", []) != typical

    (tmp_path / "ff.spice").unlink()
    with pytest.raises(SpiceError, match="included file not found: .*ff.spice"):
        cache_key(f".lib {models} tt\n", [])


def test_cache_key_of_a_file_included_twice_or_in_a_cycle_ends(tmp_path, require):
    require("ngspice")
    keys = []
    for root in (tmp_path / "one", tmp_path / "two"):
        root.mkdir()
        (root / "outer.spice").write_text(".include inner.spice\n.include inner.spice\n")
        (root / "inner.spice").write_text("r_inner y 0 1meg\n.include outer.spice\n")
        keys.append(cache_key(f".include {root / 'outer.spice'}\n", [root / "inner.spice"]))
    assert keys[0] == keys[1]


def test_missing_included_file_fails_by_name(tmp_path, require):
    require("ngspice")
    with pytest.raises(SpiceError, match="included file not found: .*absent.spice"):
        cache_key(STAGE_DECK.format(part=tmp_path / "absent.spice"), [])
    part = stage_root(tmp_path)
    (tmp_path / "kit" / "inner.spice").unlink()
    with pytest.raises(SpiceError, match="included file not found: .*kit/inner.spice"):
        stage_run(tmp_path, part)
    assert not (tmp_path / "build" / "cache").exists()


def test_bench_runner_with_a_build_folder_keeps_its_sessions(tmp_path, require):
    require("ngspice")
    deck = OUTPUT_DECK.format(writes="echo 1 > table.txt")
    for folder in ("one", "two"):
        runner = bench_runner(tmp_path / folder, tmp_path / "build")
        runner.outputs(deck, [], ["table.txt"], "table")
        assert (tmp_path / folder / "table.txt").read_text() == "1\n"
    assert (runner.runs, runner.hits) == (0, 1)
    assert runner.cache_dir == tmp_path / "build" / "cache"


def test_workers_of_two_hosts_with_one_process_id_get_their_own_run_folders(tmp_path,
                                                                             monkeypatch):
    monkeypatch.setattr("os.getpid", lambda: 4242)
    monkeypatch.setattr("socket.gethostname", lambda: "node1")
    first = Runner(tmp_path)
    monkeypatch.setattr("socket.gethostname", lambda: "node2")
    second = Runner(tmp_path)
    assert first.run_dir != second.run_dir
    assert first.run_dir.parent == second.run_dir.parent == tmp_path / "runs"
