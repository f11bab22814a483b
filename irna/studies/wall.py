# ------------------------------------------------------------------------------------------
# wall.py - glitch height across the rail wall of one pin
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import immunity
from ..config import ConfigError, load
from ..context import Context
from ..flow import build_dir, context_of, run_id, run_probe
from ..spice import Runner, SpiceError
from ..table import Table2D

CONFIG     = "signoff/irna.toml"
CELL       = "sky130_fd_sc_hd__buf_1"
PIN        = "A"
KIND       = "low"
LOAD       = 51.67e-15
BAND_STEPS = (0.10, 0.05, 0.02, 0.01)
REPORT     = Path("reports/wall.md")

# Sweep across the wall, in shares of the rail edge W*. It reaches 1.3 W* because on
# buf_1 pin A H still falls by more than 5 mV a step at 1.1 W*.
SWEEP_FIRST = 0.95
SWEEP_LAST  = 1.30
SWEEP_STEP  = 0.005

# Rail edge bisection on W at full height
EDGE_RESOLUTION = 0.1e-12
EDGE_ROUNDS     = 40

# The foot is the first width from which every later sweep step moves H by less than this
FOOT_STEP = 5e-3

# Only the load column is used, so both columns of the lookup table hold the same row
SECOND_COLUMN = 2.0

# Point states that hold a height
RESOLVED = ("converged", "rail", immunity.ABOVE)


class WallError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------------------

def first_bracket(widths: list[float], rail: list[bool]) -> tuple[float, float]:
    """The last rail width before the first failing one, and that failing width."""
    if len(widths) < 2 or len(widths) != len(rail):
        raise WallError(f"rail edge needs two or more widths with a flag each, got "
                        f"{len(widths)} widths and {len(rail)} flags")
    if any(not (math.isfinite(w) and w > 0) for w in widths) \
            or any(b <= a for a, b in zip(widths, widths[1:])):
        raise WallError(f"rail edge widths must be positive and rise: {widths}")
    if not rail[0]:
        raise WallError(f"the narrowest width {widths[0]:g} already fails at full height")
    if all(rail):
        raise WallError(f"every width up to {widths[-1]:g} passes at full height, no edge")
    first_fail = rail.index(False)
    return widths[first_fail - 1], widths[first_fail]


def bisect_edge(is_rail, low: float, high: float, resolution: float = EDGE_RESOLUTION,
                rounds: int = EDGE_ROUNDS) -> tuple[float, float, int]:
    """Bracket of the rail edge, narrowed with the geometric mean until it is within resolution.

    is_rail(W) is True where a glitch of full height passes. Returns the last rail width, the
    first failing width and the rounds taken.
    """
    if not (0 < low < high) or not resolution > 0:
        raise WallError(f"edge bracket {low:g} .. {high:g} at resolution {resolution:g} "
                        f"is not usable")
    taken = 0
    while high - low > resolution:
        if taken >= rounds:
            raise WallError(f"rail edge not within {resolution:g} after {rounds} rounds "
                            f"({low:g} .. {high:g})")
        middle = math.sqrt(low * high)
        if is_rail(middle):
            low = middle
        else:
            high = middle
        taken += 1
    return low, high, taken


def sweep_widths(edge: float, first: float = SWEEP_FIRST, last: float = SWEEP_LAST,
                 step: float = SWEEP_STEP) -> list[float]:
    """W* x (1 + k step) from first to last, W* itself included."""
    if not (edge > 0 and step > 0 and first <= 1 <= last):
        raise WallError(f"sweep of {first:g} .. {last:g} W* in steps of {step:g} around "
                        f"W* {edge:g} is not usable")
    low, high = round((first - 1) / step), round((last - 1) / step)
    return [edge * (1 + step * k) for k in range(low, high + 1)]


def check_sweep(widths: list[float], heights: list[float], rail: list[bool]) -> None:
    if not widths or not (len(widths) == len(heights) == len(rail)):
        raise WallError(f"sweep has {len(widths)} widths, {len(heights)} heights and "
                        f"{len(rail)} rail flags")
    if any(b <= a for a, b in zip(widths, widths[1:])):
        raise WallError(f"sweep widths do not rise: {widths}")
    bad = [h for h in heights if not (math.isfinite(h) and h > 0)]
    if bad:
        raise WallError(f"sweep holds heights that are not positive numbers: {bad}")


def past_wall(widths: list[float], heights: list[float], rail: list[bool]) -> int:
    """Index of the first point past the last rail point."""
    check_sweep(widths, heights, rail)
    if True not in rail:
        raise WallError("no rail point in the sweep, so it does not cross the wall")
    first = len(rail) - rail[::-1].index(True)
    if first == len(rail):
        raise WallError("every point past the first rail one is rail, no wall in the sweep")
    return first


def foot(widths: list[float], heights: list[float], rail: list[bool],
         limit: float = FOOT_STEP) -> int:
    """Index of the first point past the wall from which every later step moves H by less
    than limit."""
    first = past_wall(widths, heights, rail)
    if len(widths) - first < 2:
        raise WallError("the sweep has no step past the wall")
    found = None
    for index in range(len(widths) - 2, first - 1, -1):
        if abs(heights[index + 1] - heights[index]) >= limit:
            break
        found = index
    if found is None:
        raise WallError(f"H still moves by {limit * 1e3:g} mV or more on the last sweep step, "
                        f"so the foot lies past the sweep")
    return found


def span(edge: float, widths: list[float], index: int) -> tuple[float, float]:
    """Width from the rail edge to the foot, absolute and as a share of the edge."""
    if not (edge > 0 and 0 <= index < len(widths)) or widths[index] <= edge:
        raise WallError(f"foot index {index} of {len(widths)} widths does not lie past "
                        f"the edge {edge:g}")
    return widths[index] - edge, widths[index] / edge - 1


def interpolate(left: tuple[float, float], right: tuple[float, float],
                load: float) -> tuple[float, float]:
    """Geometric centre of a cell between two (W, H) corners at one load, and the H that
    irna's lookup gives there."""
    (w0, h0), (w1, h1) = left, right
    if not all(math.isfinite(value) and value > 0 for value in (w0, h0, w1, h1, load)):
        raise WallError(f"cell corners {left}, {right} and load {load} must be positive numbers")
    if w1 <= w0:
        raise WallError(f"cell corners are not in rising W: {w0:g}, {w1:g}")
    table = Table2D([w0, w1], [load, SECOND_COLUMN * load], [[h0, h0], [h1, h1]])
    centre = math.sqrt(w0 * w1)
    return centre, table(centre, load)


def centre_error(left: tuple[float, float], right: tuple[float, float], load: float,
                 direct: float) -> dict:
    """Interpolated against direct H at the centre of one cell, over the playback bound of
    the direct H."""
    if not (math.isfinite(direct) and direct > 0):
        raise WallError(f"direct H {direct} is not a positive number")
    centre, interpolated = interpolate(left, right, load)
    error = interpolated - direct
    return {"left": left, "right": right, "centre": centre, "interpolated": interpolated,
            "direct": direct, "error": error, "bound": immunity.bound(direct),
            "ratio": abs(error) / immunity.bound(direct)}


def match(values: dict, width: float, share: float = 1e-9):
    """The entry of values (keyed by W) at width, within share."""
    for key, value in values.items():
        if math.isclose(key, width, rel_tol=share):
            return value
    raise WallError(f"no measured point at W {width:g}")


# ------------------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------------------

@dataclass
class Study:
    ctx: Context
    probe: dict
    pin: str
    kind: str
    load: float
    runner: Runner
    states: list
    log: list = field(default_factory=list)

    def rail(self, widths: list[float], label: str) -> list[bool]:
        wanted = [(self.kind, width, self.load) for width in widths]
        found = immunity.rail_tests(self.ctx, self.probe, self.pin, wanted, self.runner, label,
                                    self.log, self.states, quiet=True)
        return [found[item] for item in wanted]

    def session_run(self, session: immunity.Session, label: str) -> dict:
        if not len(session):
            return {}
        found = immunity.run_session(self.ctx, self.probe, self.pin, session, self.runner,
                                     label, quiet=True)
        self.log.append({"label": label, "points": len(found),
                         "transients": sum(point.transients for point in found.values())})
        return found

    def heights(self, wanted: list[tuple[float, float]], label: str) -> dict:
        """W -> least point over the states, each (W, guess) measured as the characteriser
        measures a grid point or probe.

        The first state leads, which for a pin with one state is the characteriser's lead.
        """
        points: dict = {}
        lead = lambda width, load, only=self.states[0]: only
        items = [(width, self.load, guess) for width, guess in wanted]
        immunity.measure_states(self.session_run, {self.kind: items}, {self.kind: lead},
                                self.states, points, self.ctx.vdd, label)
        bad = [f"state {state} W {w:g}: {point.status}"
               for (state, _, w, _), point in points.items() if point.status not in RESOLVED]
        if bad:
            raise WallError(f"{self.ctx.cell} pin {self.pin} {self.kind} {label}: points without "
                            f"a result: {bad[:5]}")
        return {width: immunity.worst_over_states(points, self.states, self.kind, width,
                                                  self.load)[0]
                for width, _ in wanted}


def measure(config, corner: str, cell: str, pin: str, kind: str, load: float,
            steps: tuple, last: float = SWEEP_LAST) -> dict:
    started = time.time()
    if cell not in config.cells:
        raise WallError(f"{cell} is not a cell of {config.path.name}")
    if kind not in immunity.KINDS:
        raise WallError(f"unknown noise kind {kind!r}; known are {list(immunity.KINDS)}")
    found = run_probe(config, corner, cell)
    if pin not in found["pins"]:
        raise WallError(f"{cell} has no input pin {pin!r}; it has {sorted(found['pins'])}")
    if not found["c_min"] <= load <= found["c_max"]:
        raise WallError(f"load {load * 1e15:g} fF lies outside the probe's "
                        f"{found['c_min'] * 1e15:g} .. {found['c_max'] * 1e15:g} fF")
    ctx = context_of(config, corner, cell)
    study = Study(ctx, found, pin, kind, load, Runner(build_dir(config), use_cache=False),
                  list(found["pins"][pin]["states"]))

    # Rail edge from the base widths, then bisection on W
    base = immunity.base_grid(found, pin).widths
    low, high = first_bracket(base, study.rail(base, "rail tests"))
    edge, failing, rounds = bisect_edge(lambda width: study.rail([width], "rail edge")[0],
                                        low, high)

    # Sweep across the wall, each point a grid point of the characteriser
    widths = sweep_widths(edge, SWEEP_FIRST, last)
    swept = study.heights([(width, 0.0) for width in widths], "sweep")
    heights = [swept[width].height for width in widths]
    rail = [swept[width].status == "rail" for width in widths]
    index = foot(widths, heights, rail)
    first = past_wall(widths, heights, rail)
    if not math.isclose(widths[first - 1], edge, rel_tol=1e-9):
        raise WallError(f"the sweep's last rail point is {widths[first - 1]:g}, not the "
                        f"bisected edge {edge:g}")

    # Cells from the edge, from the first point past it and from the foot; corners not in
    # the sweep are measured the same way
    cells = {name: [(left, left * (1 + step)) for step in steps]
             for name, left in (("straddling", edge), ("past", widths[first]),
                                ("foot", widths[index]))}
    corners = dict(swept)
    extra = [right for pairs in cells.values() for _, right in pairs
             if not any(math.isclose(right, width, rel_tol=1e-9) for width in corners)]
    corners.update(study.heights([(width, 0.0) for width in sorted(set(extra))], "corners"))

    # Centres, each probed with the interpolated H as its guess, as refinement does
    rows = {name: [] for name in cells}
    guesses = {}
    for name, pairs in cells.items():
        for left, right in pairs:
            centre, guess = interpolate((left, match(corners, left).height),
                                        (right, match(corners, right).height), load)
            guesses[centre] = guess
    direct = study.heights(sorted(guesses.items()), "centres")
    for name, pairs in cells.items():
        for step, (left, right) in zip(steps, pairs):
            centre = math.sqrt(left * right)
            row = centre_error((left, match(corners, left).height),
                               (right, match(corners, right).height), load,
                               match(direct, centre).height)
            row["step"] = step
            rows[name].append(row)

    return {"cell": cell, "pin": pin, "kind": kind, "load": load, "corner": corner,
            "states": study.states, "vdd": ctx.vdd, "bracket": (low, high), "edge": edge,
            "failing": failing, "rounds": rounds, "widths": widths, "heights": heights,
            "rail": rail, "foot": index, "span": span(edge, widths, index), "cells": rows,
            "log": study.log, "seconds": time.time() - started}


# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------

def height_text(height: float, rail: bool) -> str:
    return f"{height:.3f} (rail)" if rail else f"{height:.3f}"


def cell_table(rows: list[dict]) -> list[str]:
    lines = ["| band step | left W (ps) | left H (V) | right W (ps) | right H (V) | centre W (ps) "
             "| interpolated H (V) | direct H (V) | error (mV) | error / bound |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        (w0, h0), (w1, h1) = row["left"], row["right"]
        lines.append(f"| {row['step'] * 100:g}% | {w0 * 1e12:.2f} | {h0:.3f} | {w1 * 1e12:.2f} "
                     f"| {h1:.3f} | {row['centre'] * 1e12:.2f} | {row['interpolated']:.3f} "
                     f"| {row['direct']:.3f} | {abs(row['error']) * 1e3:.1f} "
                     f"| {row['ratio']:.2f} |")
    return lines


def report(result: dict, run: str, command: str) -> str:
    widths, heights, rail = result["widths"], result["heights"], result["rail"]
    edge, index, vdd = result["edge"], result["foot"], result["vdd"]
    span_width, span_share = result["span"]
    first = past_wall(widths, heights, rail)
    points = sum(item["points"] for item in result["log"])
    transients = sum(item["transients"] for item in result["log"])
    states = result["states"]
    held = (f"in its one sensitising state ({states[0]})" if len(states) == 1
            else f"as the least H over the states {', '.join(states)}")
    lines = [
        f"# Rail wall of {result['cell']} pin {result['pin']}", "",
        f"Generated file, written by `irna.studies.wall` as `{command}` in run {run}. "
        f"Edit the generator, not this page.", "",
        f"Below the rail edge W* no glitch up to the supply ({vdd:g} V) makes the output cross "
        f"its threshold, and past it the least failing height H falls steeply with W. This page "
        f"measures that fall on {result['cell']} pin {result['pin']}, {result['kind']} kind, "
        f"at C = {result['load'] * 1e15:.2f} fF and corner {result['corner']}, {held}. Every H "
        f"is found by the characteriser's own deck and session code, bisected with the "
        f"geometric mean to {immunity.RESOLUTION * 1e3:g} mV, and a point where a glitch of "
        f"full height passes is written as rail ({vdd:g} V).", "",
        "## 1. Rail edge", "",
        f"W* was bisected on W at full height with the geometric mean to "
        f"{EDGE_RESOLUTION * 1e12:g} ps, in {result['rounds']} rounds from the base widths "
        f"{result['bracket'][0] * 1e12:.2f} ps (rail) and {result['bracket'][1] * 1e12:.2f} ps "
        f"(fails).", "",
        "| figure | value |", "|---|---|",
        f"| last rail width W* | {edge * 1e12:.2f} ps |",
        f"| first failing width | {result['failing'] * 1e12:.2f} ps |", "",
        "## 2. H across the wall", "",
        f"H is given at W* x (1 + k x {SWEEP_STEP * 100:g}%) from {widths[0] / edge:.2f} W* to "
        f"{widths[-1] / edge:.2f} W*. The points were bisected in one session, as the "
        f"characteriser fills a grid.", "",
        "| W (ps) | W / W* | H (V) |", "|---|---|---|"]
    for width, height, flag in zip(widths, heights, rail):
        lines.append(f"| {width * 1e12:.2f} | {width / edge:.3f} | {height_text(height, flag)} |")

    lines += ["", "## 3. Span of the wall", "",
              f"The foot is the first point past W* from which every later "
              f"{SWEEP_STEP * 100:g}% step of the sweep changes H by less than "
              f"{FOOT_STEP * 1e3:g} mV, and the span runs from W* to the foot. Note that each H "
              f"is resolved to {immunity.RESOLUTION * 1e3:g} mV, so a step near "
              f"{FOOT_STEP * 1e3:g} mV can fall on either side of the limit.", "",
              "| figure | value |", "|---|---|",
              f"| foot W | {widths[index] * 1e12:.2f} ps ({widths[index] / edge:.3f} W*) |",
              f"| H at the foot | {heights[index]:.3f} V |",
              f"| fall from the supply to the foot | {(vdd - heights[index]) * 1e3:.0f} mV |",
              f"| span | {span_width * 1e12:.2f} ps ({span_share * 100:.1f}% of W*) |", ""]

    lines += ["## 4. Interpolation across the wall", "",
              "Each cell is placed as the band places it, with W* at its left corner and the right "
              "corner one band step wider. irna's lookup, linear in W at one load, is read at the "
              "geometric centre of the two widths and compared with a direct bisection there, "
              "which starts from the interpolated H as refinement's probes do. The bound is the "
              "playback bound max(5% of H, 15 mV) of the direct H.", ""]
    lines += cell_table(result["cells"]["straddling"])
    lines += ["", f"The same cells with the left corner at the first point past W* "
              f"({widths[first] / edge:.3f} W*) are given below.", ""]
    lines += cell_table(result["cells"]["past"])
    lines += ["", f"The same cells with the left corner at the foot "
              f"({widths[index] / edge:.3f} W*) are given below.", ""]
    lines += cell_table(result["cells"]["foot"])

    lines += ["", "## 5. Run", "",
              f"The study took {points} points and {transients} transients in "
              f"{len(result['log'])} ngspice sessions and {result['seconds']:.0f} s. Every point "
              f"was simulated afresh, not served from irna's cache.", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------

def steps_of(text: str) -> tuple[float, ...]:
    try:
        values = tuple(float(item) / 100 for item in text.split(","))
    except ValueError:
        raise WallError(f"--steps takes percentages separated by commas, not {text!r}") from None
    if not values or any(not (math.isfinite(value) and value > 0) for value in values):
        raise WallError(f"--steps must be positive percentages, not {text!r}")
    return values


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.studies.wall")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--pin", default=PIN)
    parser.add_argument("--kind", default=KIND)
    parser.add_argument("--load", type=float, default=LOAD * 1e15, help="load in fF")
    parser.add_argument("--steps", default=",".join(f"{step * 100:g}" for step in BAND_STEPS),
                        help="band steps in %% of W, separated by commas")
    parser.add_argument("--last", type=float, default=SWEEP_LAST,
                        help="widest sweep point in units of W*")
    parser.add_argument("--report", default=str(REPORT))
    arguments = parser.parse_args(argv)
    command = "python -m irna.studies.wall " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        steps = steps_of(arguments.steps)
        config = load(arguments.config)
        result = measure(config, arguments.corner, arguments.cell, arguments.pin,
                         arguments.kind, arguments.load * 1e-15, steps, arguments.last)
        text = report(result, run_id(config), command.strip())
    except (WallError, ConfigError, immunity.ImmunityError, SpiceError) as error:
        print(f"wall: {error}", file=sys.stderr)
        return 2
    Path(arguments.report).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
