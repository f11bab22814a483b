# ------------------------------------------------------------------------------------------
# test_bisection.py - bracket rules of the immunity deck on an ideal inverter
# ------------------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from irna import config, immunity, kit
from irna.context import Context
from irna.netlist import Netlist
from irna.spice import Runner, Schema, SpiceError, render

ROOT = Path(__file__).resolve().parents[1]
IDEAL = Path(__file__).parent / "cases" / "ideal_inverter.spice"
FILTERED = Path(__file__).parent / "cases" / "filtered_inverter.spice"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
VDD = 1.8
TD = 20e-12
LOAD = 1e-15
WIDE = 1e-9

# Fail decisions closer than this to the threshold would depend on the tanh step and on the
# six digits ngspice prints for the glitch level
MARGIN = 5e-6

# H lands one resolution above the threshold at most, give or take its six printed digits
LANDING = immunity.RESOLUTION + 20e-6

SETTINGS = dict(edge=immunity.EDGE, start=immunity.START, resolution=immunity.RESOLUTION, min_span=immunity.MIN_SPAN, rail_gap=immunity.RAIL_GAP,
                max_transients=immunity.MAX_TRANSIENTS, max_widen=immunity.MAX_WIDEN,
                warm_span=immunity.WARM_SPAN)

EDGE_FIELDS = ("quarter_rise_ps", "threequarter_rise_ps", "threequarter_fall_ps",
               "quarter_fall_ps", "width_ps")
EDGE_SCHEMA = Schema({**immunity.SCHEMA.records,
                      "irna-edges": {name: float for name in EDGE_FIELDS}})
TRAN_LINE = "      tran $&tmax $&tstop 0 $&tmax\n"
EDGE_PROBE = """\
      let quarter = base + sign * h / 4
      let threequarter = base + sign * h * 3 / 4
      let half = base + sign * h / 2
      meas tran ra when v(a)=$&quarter rise=1
      meas tran rb when v(a)=$&threequarter rise=1
      meas tran fb when v(a)=$&threequarter fall=1
      meas tran fa when v(a)=$&quarter fall=1
      meas tran hr when v(a)=$&half rise=1
      meas tran hf when v(a)=$&half fall=1
      let qr = ra * 1e12
      let tr = rb * 1e12
      let tf = fb * 1e12
      let qf = fa * 1e12
      let width = (hf - hr) * 1e12
      echo irna-edges quarter_rise_ps=$&qr threequarter_rise_ps=$&tr threequarter_fall_ps=$&tf quarter_fall_ps=$&qf width_ps=$&width >> results.txt
"""


# ------------------------------------------------------------------------------------------
# Model of the deck's bracket rules
# ------------------------------------------------------------------------------------------

@dataclass
class Outcome:
    code: int
    value: float
    transients: int
    widenings: int
    heights: list = field(default_factory=list)

    def margin(self, threshold: float) -> float:
        return min(abs(height - threshold) for height in self.heights)


def model(fails, first_lo=immunity.FLOOR, guess=0.0, vdd=VDD, resolution=immunity.RESOLUTION,
          max_transients=immunity.MAX_TRANSIENTS, max_widen=immunity.MAX_WIDEN,
          warm_span=immunity.WARM_SPAN, span=None, rail_gap=immunity.RAIL_GAP,
          window=None, narrow=True) -> Outcome:
    span = warm_span if span is None else span
    height, low, high, phase, widen, step = vdd, first_lo, vdd, 0, 0, span
    vdd_fails = low_passed = False
    heights = []
    half = resolution / 2

    # A warm guess well below vdd is tried half a resolution either side first
    if guess > 0 and guess + span < vdd - rail_gap:
        low = max(guess - span, first_lo)
        high = height = guess + span
        phase = 1
        if guess - half > first_lo and narrow:
            narrow_low, height, phase = guess - half, guess + half, 7

    # A probe's window replaces the narrow bracket inside the search range
    windowed = False
    if window and window[1] < vdd - rail_gap and window[0] > first_lo:
        narrow_low, height, phase, windowed = window[0], window[1], 7, True

    def outcome(code, value):
        return Outcome(code, value, len(heights), widen, heights)

    while True:
        # Phase 3 bisects in log H until the bracket is one resolution wide
        if phase == 3:
            if high - low <= resolution * 1.000001:
                return outcome(1, high)
            height = math.sqrt(low * high)
        if len(heights) >= max_transients:
            return outcome(4, high)
        failed = fails(height)
        heights.append(height)

        # Phase 0 checks the rail, 5 checks vdd after widening, 1 widens upward, 2 downward,
        # 7 and 8 try the narrow bracket around a warm guess
        if phase == 7:
            if failed:
                high, height, phase = height, narrow_low, 8
            else:
                low, low_passed, step = height, True, resolution
                high = height = height + step
                phase = 1
                if high >= vdd - rail_gap:
                    high = height = vdd
                    phase = 5
        elif phase == 8:
            if failed:
                high, step = height, resolution
                low = height = max(height - step, first_lo)
                phase = 2
            else:
                low, phase = height, 3
                if windowed:
                    return outcome(7, high)
        elif phase == 0:
            if not failed:
                return outcome(2, vdd)
            high, vdd_fails = vdd, True
            if guess > 0:
                low = max(guess - span, first_lo)
                if guess + span < vdd:
                    high = height = guess + span
                    phase = 1
                else:
                    phase, height = 2, low
            else:
                low, phase, height = first_lo, 2, first_lo
        elif phase == 5:
            if not failed:
                return outcome(2, vdd)
            high, vdd_fails, phase = vdd, True, 3
        elif phase == 1:
            if failed:
                high = height
                if low_passed:
                    phase = 3
                else:
                    phase, height = 2, low
            else:
                low, low_passed, widen, step = height, True, widen + 1, step * 2
                if height + step >= vdd or widen >= max_widen:
                    if vdd_fails:
                        high, phase = vdd, 3
                    else:
                        height, phase = vdd, 5
                else:
                    high = height = height + step
        elif phase == 2:
            if not failed:
                phase = 3
            else:
                high = height
                if low <= first_lo:
                    return outcome(3, height)
                widen, step = widen + 1, step * 2
                low = height = max(height - step, first_lo) if widen < max_widen else first_lo
        elif failed:
            high = height
        else:
            low = height


def above(threshold):
    return lambda height: height > threshold


# ------------------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def signoff_config():
    return config.load("signoff/irna-ci.toml", root=ROOT)


def task_values(kind, widths, guesses, warm, first_lo, fail_level, checks=None, windows=None,
                side=None, diagonal=None, loads=None, narrow=None, far=None):
    high = kind == "high"
    stops = [immunity.stop_time(width, TD) for width in widths]
    fail_below, fail_above = (-1e3, fail_level) if high else (fail_level, 1e3)
    return dict(pin="A", state="none", kind=kind, block=0, levels={"A": VDD if high else 0.0},
                base=VDD if high else 0.0, sign=-1 if high else 1,
                fail_below=fail_below, fail_above=fail_above,
                **immunity.stop_levels(fail_below, fail_above),
                first_lo=first_lo, widths=widths, loads=loads or [LOAD] * len(widths), stops=stops,
                steps=[immunity.max_step(stop) for stop in stops], warm=warm,
                older=[warm[index - 1] if index > 0 else 0 for index in warm],
                side=side or [0] * len(widths), diagonal=diagonal or [0] * len(widths),
                far=far or [0] * len(widths),
                offset=0, total=len(widths), guess=guesses,
                check=checks or [0.0] * len(widths),
                window_low=[low for low, _ in windows or [(0.0, 0.0)] * len(widths)],
                window_high=[high for _, high in windows or [(0.0, 0.0)] * len(widths)],
                narrow=narrow or [1] * len(widths))


def run_deck(configuration, folder, threshold, kind="low", widths=(WIDE,), guesses=None, warm=None,
             first_lo=immunity.FLOOR, probe_edges=False, replace=None, checks=None, windows=None,
             netlist=IDEAL, side=None, diagonal=None, loads=None, narrow=None, far=None,
             **settings):
    """Run the immunity deck on the ideal inverter (or another comparator of the same
    ports); the output fails past mid-rail."""
    name = netlist.stem.replace("inverter", "inv")
    wrapper = folder / f"{name}.spice"
    wrapper.write_text(f".include {netlist}\n.param threshold = {threshold!r}\n")
    cell = Netlist(name, wrapper, PORTS, "file")
    ctx = Context(configuration, kit.corner("tt"), cell, [])
    widths = list(widths)
    task = task_values(kind, widths, list(guesses or [0.0] * len(widths)),
                       list(warm or [0] * len(widths)), first_lo, VDD / 2, checks, windows,
                       side, diagonal, loads, narrow, far)

    deck = render("immunity.sp.j2", **ctx.deck_values(tasks=[task], **{**SETTINGS, **settings}))
    if replace:
        assert deck.count(replace[0]) == 1
        deck = deck.replace(*replace)
    schema = immunity.SCHEMA
    if probe_edges:
        # Measure the applied glitch right after each transient of the deck itself
        assert deck.count(TRAN_LINE) == 1
        deck = deck.replace(TRAN_LINE, TRAN_LINE + EDGE_PROBE)
        schema = EDGE_SCHEMA
    records = Runner(folder / "build").run(deck, ctx.includes(), schema, f"ideal {threshold}")
    points = [record for record in records if record.tag == "irna-point"]
    assert [int(point["index"]) for point in points] == list(range(len(widths)))
    return records if probe_edges else points


def check(point, outcome):
    assert int(point["code"]) == outcome.code
    assert int(point["ntran"]) == outcome.transients
    assert point["h_mv"] == pytest.approx(outcome.value * 1000, rel=1e-5)


# ------------------------------------------------------------------------------------------
# Converged points
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [0.3137, 0.7421, 1.2093])
def test_wide_glitch_lands_within_resolution_above_threshold(signoff_config, tmp_path, threshold):
    first, warmed = run_deck(signoff_config, tmp_path, threshold, widths=[WIDE, WIDE / 2],
                             warm=[0, 1])

    cold = model(above(threshold))
    assert cold.margin(threshold) > MARGIN
    check(first, cold)
    assert cold.code == 1
    assert threshold < first["h_mv"] / 1000 <= threshold + LANDING

    # The narrower point starts from the middle of its neighbour's last bracket
    assert first["h_mv"] - 1.000001 <= first["mid_mv"] < first["h_mv"]
    warm = model(above(threshold), guess=first["mid_mv"] / 1000)
    check(warmed, warm)
    assert warm.code == 1 and warm.transients < cold.transients


@pytest.mark.parametrize("threshold", [0.4137, 1.3421])
def test_high_kind_glitch_falls_from_the_supply(signoff_config, tmp_path, threshold):
    (point,) = run_deck(signoff_config, tmp_path, threshold, kind="high")
    outcome = model(above(VDD - threshold))
    assert outcome.margin(VDD - threshold) > MARGIN
    check(point, outcome)
    assert VDD - threshold < point["h_mv"] / 1000 <= VDD - threshold + LANDING


# ------------------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------------------

def test_passing_at_the_supply_is_rail(signoff_config, tmp_path):
    (point,) = run_deck(signoff_config, tmp_path, 2.0)
    assert (int(point["code"]), point["h_mv"], int(point["ntran"])) == (2, 1800.0, 1)
    assert immunity.STATUS[int(point["code"])] == "rail"


def test_failing_first_low_end_is_an_error(signoff_config, tmp_path):
    (point,) = run_deck(signoff_config, tmp_path, 0.5, first_lo=0.7)
    outcome = model(above(0.5), first_lo=0.7)
    assert outcome.code == 3 and outcome.transients == 2
    check(point, outcome)
    assert immunity.STATUS[int(point["code"])] == "error"


@pytest.mark.parametrize("threshold", [0.7421, 1.2093])
def test_transient_limit_at_the_needed_count(signoff_config, tmp_path, threshold):
    needed = model(above(threshold)).transients

    (point,) = run_deck(signoff_config, tmp_path, threshold, max_transients=needed)
    check(point, model(above(threshold), max_transients=needed))
    assert int(point["code"]) == 1

    (short,) = run_deck(signoff_config, tmp_path, threshold, max_transients=needed - 1)
    cut = model(above(threshold), max_transients=needed - 1)
    assert cut.code == 4 and cut.transients == needed - 1
    check(short, cut)


def test_24th_transient_converges_25th_does_not(signoff_config, tmp_path):
    # At the production 1 mV resolution and 20 mV warm span a sweep of thresholds and guesses
    # in the model never needed more than 23 transients, so the real limit of 24 is shown at
    # a 50 uV resolution and a 10 mV warm span, with warm guesses far above H that widen down
    finer = dict(resolution=5e-5, warm_span=0.01)
    needs_24 = (0.19971, 1.3)
    needs_25 = (0.39474, 1.3)
    for (threshold, guess), needed, code in ((needs_24, 24, 1), (needs_25, 25, 4)):
        unlimited = model(above(threshold), guess=guess, max_transients=99, **finer)
        assert unlimited.code == 1 and unlimited.transients == needed
        assert unlimited.margin(threshold) > MARGIN

        folder = tmp_path / f"needs_{needed}"
        folder.mkdir()
        (point,) = run_deck(signoff_config, folder, threshold, guesses=[guess], **finer)
        outcome = model(above(threshold), guess=guess, **finer)
        assert outcome.code == code and outcome.transients == 24
        check(point, outcome)


# ------------------------------------------------------------------------------------------
# Widening
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-0.2, 0.2])
def test_warm_guess_200_mv_off_widens_and_converges(signoff_config, tmp_path, offset):
    threshold = 0.9037
    guess = threshold + offset
    (point,) = run_deck(signoff_config, tmp_path, threshold, guesses=[guess])
    outcome = model(above(threshold), guess=guess)
    assert outcome.code == 1 and 1 <= outcome.widenings <= immunity.MAX_WIDEN
    assert outcome.margin(threshold) > MARGIN
    check(point, outcome)
    assert threshold < point["h_mv"] / 1000 <= threshold + LANDING


@pytest.mark.parametrize("threshold, code", [(0.9037, 1), (0.0005, 3)])
def test_sixth_downward_widening_goes_to_the_floor(signoff_config, tmp_path, threshold, code):
    # Past the narrow bracket the search widens downward from 1 mV, to 63 mV below it in
    # six steps; the sixth goes to the floor instead, so a height far below the guess
    # converges and one below the floor is an error there
    guess = 0.9037 + 0.2
    (point,) = run_deck(signoff_config, tmp_path, threshold, guesses=[guess])
    outcome = model(above(threshold), guess=guess)
    assert outcome.code == code and outcome.widenings == immunity.MAX_WIDEN
    assert immunity.FLOOR in outcome.heights
    check(point, outcome)


@pytest.mark.parametrize("threshold, code", [(0.9037, 1), (2.0, 2)])
def test_sixth_upward_widening_goes_to_the_supply(signoff_config, tmp_path, threshold, code):
    # A 1 mV span widens upward to 63 mV above the guess in six steps; the sixth goes to the
    # supply instead, so a height far above the guess converges and a rail point is rail
    # (seen on mux2i_1 pin S, whose rail edge at the greatest load lies between 839 ps and
    # 1.2 ns in one state only)
    guess = 0.7037
    (point,) = run_deck(signoff_config, tmp_path, threshold, guesses=[guess], warm_span=1e-3)
    outcome = model(above(threshold), guess=guess, warm_span=1e-3)
    assert outcome.code == code and outcome.widenings == immunity.MAX_WIDEN
    check(point, outcome)


# ------------------------------------------------------------------------------------------
# Glitch shape
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("width, corners", [
    (100e-12, (50.0, 70.0, 150.0, 170.0)),   # trapezoid: t0, t0 + te, t0 + W, t0 + W + te
    (10e-12, (50.0, 60.0, 60.0, 70.0)),      # triangle: t0, t0 + W, t0 + 2 W
])
def test_glitch_corners_and_width_at_half_height(signoff_config, tmp_path, width, corners):
    # A threshold above the supply leaves one transient, at H = vdd
    records = run_deck(signoff_config, tmp_path, 2.0, widths=[width], probe_edges=True)
    (edges,) = [record for record in records if record.tag == "irna-edges"]

    # Straight edges: extend the 25% to 75% segment to 0 and 100%
    rise = edges["threequarter_rise_ps"] - edges["quarter_rise_ps"]
    fall = edges["quarter_fall_ps"] - edges["threequarter_fall_ps"]
    measured = (edges["quarter_rise_ps"] - rise / 2, edges["threequarter_rise_ps"] + rise / 2,
                edges["threequarter_fall_ps"] - fall / 2, edges["quarter_fall_ps"] + fall / 2)
    assert measured == pytest.approx(corners, abs=0.5)
    assert edges["width_ps"] == pytest.approx(width * 1e12, abs=0.5)


# ------------------------------------------------------------------------------------------
# Stopping at the crossing
# ------------------------------------------------------------------------------------------

def stop_lines(deck):
    return [line.split() for line in deck.splitlines() if line.strip().startswith("stop when")]


@pytest.mark.parametrize("kind", ["low", "high"])
def test_stop_levels_lie_just_beyond_a_threshold_of_many_digits(signoff_config, tmp_path, kind):
    # ngspice's $& prints six digits, which would put this threshold's stop 0.3 uV inside it
    threshold = 0.89434073
    task = task_values(kind, [WIDE], [0.0], [0], immunity.FLOOR, threshold)
    ctx = Context(signoff_config, kit.corner("tt"), Netlist("ideal_inv", IDEAL, PORTS, "file"), [])
    deck = render("immunity.sp.j2", **ctx.deck_values(tasks=[task], **SETTINGS))
    (below, above_) = stop_lines(deck)
    assert below[3] == "<" and above_[3] == ">"
    level = float(below[4]) if kind == "low" else float(above_[4])
    beyond = threshold - level if kind == "low" else level - threshold
    assert 0 < beyond <= 1.01 * immunity.STOP_MARGIN
    assert "$&" not in below[4] + above_[4]


def test_failing_transients_stop_early_and_leave_the_end_check_to_passing_ones(signoff_config,
                                                                           tmp_path):
    threshold = 0.7421
    (point,) = run_deck(signoff_config, tmp_path, threshold)
    outcome = model(above(threshold))
    check(point, outcome)
    log = (tmp_path / "build" / "runs").glob("*/deck.log")
    stops = sum(text.count("condition met") for text in (path.read_text() for path in log))
    assert stops > 0
    assert point["tend_ps"] == pytest.approx(point["tstop_ps"], rel=1e-5)


def test_a_run_cut_short_away_from_the_threshold_fails(signoff_config, tmp_path):
    # A stop that is not at a crossing, as an interrupted or aborted run would leave
    cut = "      stop when time > 60p\n" + TRAN_LINE
    with pytest.raises(SpiceError, match="transient stopped at"):
        run_deck(signoff_config, tmp_path, 0.7421, replace=(TRAN_LINE, cut))


# ------------------------------------------------------------------------------------------
# Check points: one transient at a given height
# ------------------------------------------------------------------------------------------

def test_check_just_below_and_just_above_the_threshold(signoff_config, tmp_path):
    threshold = 0.7421
    below, above_, wide_fail = run_deck(signoff_config, tmp_path, threshold,
                                        widths=[WIDE, WIDE * 0.9, WIDE * 0.8],
                                        checks=[threshold - 0.0005, threshold + 0.0005, 1.8],
                                        warm=[0, 1, 2])
    assert immunity.STATUS[int(below["code"])] == "passes"
    assert immunity.STATUS[int(above_["code"])] == "fails"
    assert immunity.STATUS[int(wide_fail["code"])] == "fails"
    for point, height in ((below, threshold - 0.0005), (above_, threshold + 0.0005)):
        assert int(point["ntran"]) == 1
        assert point["h_mv"] == pytest.approx(height * 1000, abs=1e-3)


def test_check_at_the_supply_that_passes(signoff_config, tmp_path):
    (point,) = run_deck(signoff_config, tmp_path, 2.0, checks=[VDD])
    assert (immunity.STATUS[int(point["code"])], point["h_mv"], int(point["ntran"])) == \
        ("passes", 1800.0, 1)


def test_check_results_do_not_warm_start_a_later_point(signoff_config, tmp_path):
    # A check's height is not a converged H, so the next point starts cold, as alone
    threshold = 0.7421
    _, later = run_deck(signoff_config, tmp_path, threshold, widths=[WIDE, WIDE / 2],
                        checks=[1.0, 0.0], warm=[0, 1])
    check(later, model(above(threshold)))


@pytest.mark.parametrize("stop", [1.81319e-9, 1e-9, 3.7e-10])
def test_step_limit_leaves_no_whole_number_of_steps(stop):
    # A whole number of steps once ended a settled run with a 1e-23 s step, which ngspice
    # aborted at the stop time
    count = stop / immunity.max_step(stop)
    assert count == pytest.approx(immunity.STEPS_PER_RUN + 0.5)
    assert abs(count - round(count)) > 0.4


def test_result_codes_of_the_deck_label_table_are_those_decoded():
    text = (Path(immunity.__file__).parent / "decks" / "immunity.sp.j2").read_text()
    start = text.index("* Result code of a point")
    rows = text[start:text.index("set wr_singlescale", start)]
    labelled = {int(code): name for code, name in re.findall(r"(\d)  (\w+)", rows)}
    assert labelled == immunity.STATUS


# ------------------------------------------------------------------------------------------
# Narrow bracket around a warm guess, and probe windows
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, holds", [
    (0.0002, True),      # threshold inside guess +- 0.5 mV
    (-0.0031, False),    # the upper end passes: the search widens upward from 1 mV
    (0.0031, False),     # the lower end fails: the search widens downward from 1 mV
])
def test_narrow_bracket_holds_or_goes_on(signoff_config, tmp_path, offset, holds):
    threshold = 0.9037
    guess = threshold + offset
    (point,) = run_deck(signoff_config, tmp_path, threshold, guesses=[guess])
    outcome = model(above(threshold), guess=guess)
    assert outcome.margin(threshold) > MARGIN
    check(point, outcome)
    assert (int(point["ntran"]) == 2) == holds
    assert immunity.STATUS[int(point["code"])] == "converged"
    assert threshold < point["h_mv"] / 1000 <= threshold + LANDING
    if holds:
        assert point["h_mv"] == pytest.approx((guess + immunity.RESOLUTION / 2) * 1000, abs=1e-3)


@pytest.mark.parametrize("threshold, status", [
    (0.9037, "within"),      # inside the window: two transients
    (0.8760, "converged"),   # just below the window's low end, 878.0 mV
    (0.9250, "converged"),   # just above its high end, 923.1 mV
])
def test_probe_window_settles_inside_and_bisects_outside(signoff_config, tmp_path, threshold,
                                                         status):
    guess = 0.9
    limits = immunity.window(guess, immunity.PROBE_SHARE)
    assert 0.8760 < limits.low < 0.9037 < limits.high < 0.9250
    (point,) = run_deck(signoff_config, tmp_path, threshold, guesses=[guess], windows=[limits])
    outcome = model(above(threshold), guess=guess, window=limits)
    assert outcome.margin(threshold) > MARGIN
    check(point, outcome)
    assert immunity.STATUS[int(point["code"])] == status
    if status == "within":
        assert int(point["ntran"]) == 2
    else:
        assert threshold < point["h_mv"] / 1000 <= threshold + LANDING


def test_window_reaching_the_rail_gap_is_not_used(signoff_config, tmp_path):
    # A window whose high end lies within the rail gap of the supply starts at the supply
    guess = 1.75
    limits = immunity.window(guess, immunity.PROBE_SHARE)
    assert limits.high > VDD - immunity.RAIL_GAP
    (point,) = run_deck(signoff_config, tmp_path, 1.72, guesses=[guess], windows=[limits])
    outcome = model(above(1.72), guess=guess, window=limits)
    check(point, outcome)
    assert immunity.STATUS[int(point["code"])] == "converged"


@pytest.mark.parametrize("widths, holds", [
    ([200e-12, 185e-12, 172e-12], True),
    ([172e-12, 185e-12, 200e-12], True),
    ([60e-12, 50e-12, 42e-12], False),
    ([42e-12, 50e-12, 60e-12], False),
])
def test_guess_from_two_unequal_neighbours(signoff_config, tmp_path, widths, holds):
    # Behind its RC the comparator needs a greater height for a narrower glitch. The third
    # point extrapolates the first two, which differ, in falling and in rising order; its
    # H is taken from a cold run at a 2 uV resolution
    threshold = 0.9037
    first, second, third = run_deck(signoff_config, tmp_path, threshold, widths=widths,
                                    warm=[0, 1, 2], netlist=FILTERED)
    assert first["h_mv"] != second["h_mv"]
    reference = tmp_path / "reference"
    reference.mkdir()
    (cold,) = run_deck(signoff_config, reference, threshold, widths=[widths[2]],
                       netlist=FILTERED, resolution=2e-6)
    height = cold["h_mv"] / 1000

    older, newer = first["mid_mv"] / 1000, second["mid_mv"] / 1000
    span = min(max(abs(newer - older) / 2, immunity.MIN_SPAN), immunity.WARM_SPAN)
    outcome = model(above(height), guess=2 * newer - older, span=span)
    assert outcome.margin(height) > MARGIN + 2e-6
    check(third, outcome)
    assert (int(third["ntran"]) == 2) == holds


@pytest.mark.parametrize("widths", [[110e-12, 95e-12, 82e-12], [60e-12, 50e-12, 42e-12]])
def test_guess_from_the_column_before(signoff_config, tmp_path, widths):
    # Two load columns of three widths, whose heights differ. The second column's middle
    # point takes the step between the same two widths in the first column, and its last
    # point extrapolates its two wider neighbours with the first column's curvature
    threshold = 0.9037
    loads = [LOAD] * 3 + [2 * LOAD] * 3
    points = run_deck(signoff_config, tmp_path, threshold, widths=widths * 2, loads=loads,
                      warm=[0, 1, 2, 0, 4, 5], side=[0, 0, 0, 1, 2, 3],
                      diagonal=[0, 0, 0, 0, 1, 2], far=[0, 0, 0, 0, 0, 1], netlist=FILTERED)
    middle = [point["mid_mv"] / 1000 for point in points]
    assert len(set(middle[:3])) > 1
    for index in (4, 5):
        reference = tmp_path / f"reference_{index}"
        reference.mkdir()
        (cold,) = run_deck(signoff_config, reference, threshold, widths=[widths[index - 3]],
                           loads=[2 * LOAD], netlist=FILTERED, resolution=2e-6)
        height = cold["h_mv"] / 1000
        span = immunity.WARM_SPAN
        if index == 5:
            trend = middle[4] - middle[3]
            span = min(max(abs(trend) / 2, immunity.MIN_SPAN), immunity.WARM_SPAN)
        guess = middle[index - 1] + middle[index - 3] - middle[index - 4]
        if index == 5:
            guess += middle[4] - middle[3] - middle[1] + middle[0]
        outcome = model(above(height), guess=guess, span=span)
        assert outcome.margin(height) > MARGIN + 2e-6
        check(points[index], outcome)


@pytest.mark.parametrize("narrow", [True, False])
def test_point_without_the_narrow_bracket_starts_from_its_span(signoff_config, tmp_path, narrow):
    threshold, guess = 0.9037, 0.9040
    (point,) = run_deck(signoff_config, tmp_path, threshold, guesses=[guess],
                        narrow=[int(narrow)])
    outcome = model(above(threshold), guess=guess, narrow=narrow)
    check(point, outcome)
    assert (int(point["ntran"]) == 2) == narrow
    assert outcome.heights[0] == pytest.approx(guess + (immunity.RESOLUTION / 2 if narrow
                                                        else immunity.WARM_SPAN))


def test_fallback_guess_gives_way_to_a_converged_wider_neighbour(signoff_config, tmp_path):
    # Two points without the narrow bracket, as states that failed their checks: the first
    # searches from its given guess, the second from the middle of the first's bracket
    threshold = 0.9037
    first, second = run_deck(signoff_config, tmp_path, threshold, widths=[WIDE, WIDE / 2],
                             warm=[0, 1], guesses=[0.95, 0.95], narrow=[0, 0])
    check(first, model(above(threshold), guess=0.95, narrow=False))
    check(second, model(above(threshold), guess=first["mid_mv"] / 1000))
    assert int(second["ntran"]) == 2
