# ------------------------------------------------------------------------------------------
# test_spice.py - ngspice runner, abort detection, result parsing and cache
# ------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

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
    runner = Runner(folder=tmp_path / "run", use_cache=False)
    deck = OUTPUT_DECK.format(writes="echo 1 > table.txt")
    runner.outputs(deck, [], ["table.txt"], "table")
    runner.outputs(deck, [], ["table.txt"], "table")
    assert (runner.runs, runner.hits) == (2, 0) and runner.cache_dir is None


def test_runner_without_a_folder_fails():
    with pytest.raises(SpiceError, match="needs a build folder or a run folder"):
        Runner().run_dir
