# ------------------------------------------------------------------------------------------
# immunity.py - noise immunity grids, bisection runs, tables and refinement
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from .context import Context
from .probe import geometric_axis, td_at
from .spice import Runner, Schema, render
from .table import Table2D

KINDS = ("low", "high", "below_low", "above_high")

EDGE = 20e-12
START = 50e-12
RESOLUTION = 1e-3
MAX_TRANSIENTS = 24
MAX_WIDEN = 6
WARM_SPAN = 0.02
MIN_SPAN = 4e-3
RAIL_GAP = 0.1
STOP_MARGIN = 1e-6
FLOOR = 1e-3
SETTLE_TIME_CONSTANTS = 5
STEPS_PER_RUN = 200
BLOCK_POINTS = 100

# Playback bound, max(5% of H, 15 mV); refinement aims at half of it
BOUND_SHARE = 0.05
BOUND_FLOOR = 15e-3
MAX_ROUNDS = 2
MAX_ADDED = 8

# A probe misses where interpolation lies off its H by more than this share of the bound
PROBE_SHARE = 0.5

# State screening: states within this many playback bounds of the worst state at some
# point of the 3 x 3 screen are characterised on the full grid
SCREEN_BOUNDS = 2.0

# Rail edge: bisection rounds on W per column, and the ratio of the band aligned to it
EDGE_ROUNDS = 7
BAND_RATIO = 1.1
TAIL_FACTORS = (1.1, 1.25, 1.5, 2.0, 3.0)

# A check point runs one transient at a given height: 5 passes there, 6 fails there. A
# probe with a window that holds its height is 7
STATUS = {1: "converged", 2: "rail", 3: "error", 4: "nonconverged", 5: "passes", 6: "fails",
          7: "within"}
WITHIN = "within"

# A state that passes a check just below the lead state's height holds only a lower bound
ABOVE = "above"

SCHEMA = Schema({"irna-point": {"pin": str, "state": str, "kind": str, "block": float, "index": float,
                                "w_ps": float, "c_ff": float, "h_mv": float,
                                "mid_mv": float, "code": float,
                                "ntran": float, "tend_ps": float, "tstop_ps": float}})


class ImmunityError(Exception):
    pass


def bound(height: float) -> float:
    return max(BOUND_SHARE * height, BOUND_FLOOR)


class Window(NamedTuple):
    """Heights between which a probe's H was shown to lie, low end excluded."""
    low: float
    high: float


def window(guess: float, share: float) -> Window:
    """The heights H whose distance from guess is at most share of bound(H).

    H - share * bound(H) and H + share * bound(H) both rise with H, so each end solves one
    of them for guess, on the floor's side of the bound or on its 5% side.
    """
    knee = BOUND_FLOOR / BOUND_SHARE
    high = guess + share * BOUND_FLOOR
    if high > knee:
        high = guess / (1 - share * BOUND_SHARE)
    low = guess - share * BOUND_FLOOR
    if low > knee:
        low = guess / (1 + share * BOUND_SHARE)
    return Window(low, high)


# Floating-point slack of the window test, far below the resolution
WINDOW_SLACK = 1e-9


def surely_within(value: float, found: Window, share: float) -> bool:
    """Whether value lies within share of bound(H) of every H in the window."""
    return (found.high - share * bound(found.high) - WINDOW_SLACK <= value
            <= found.low + share * bound(found.low) + WINDOW_SLACK)


# ------------------------------------------------------------------------------------------
# Tasks
# ------------------------------------------------------------------------------------------

@dataclass
class Task:
    pin: str
    state: str
    kind: str
    levels: dict
    base: float
    sign: int
    fail_below: float
    fail_above: float
    first_lo: float


def make_task(ctx: Context, probe: dict, pin: str, state: str, kind: str) -> Task:
    entry = probe["pins"][pin]
    vdd = ctx.vdd
    held_high = kind in ("high", "above_high")
    levels = {other: vdd * value for other, value in entry["state_values"][state].items()}
    levels[pin] = vdd if held_high else 0.0

    # Output level with the pin at its held value
    output_low = entry["output_low_at_0"][state]
    if held_high:
        output_low = not output_low
    fail_below, fail_above = (-1e3, entry["vil"]) if output_low else (entry["vih"], 1e3)

    # The search may widen down to 1 mV in every kind. H_dc - 5 mV, the floor of the low and
    # high kinds before, was passed at wide glitches: clkinv_8 at 0.5 fF fails at 0.828 V
    # for W from 1.2 to 5.5 ns, 5.5 mV below its H_dc of 0.8335 V, and those points were errors.
    first_lo = FLOOR
    sign = 1 if kind in ("low", "above_high") else -1
    return Task(pin, state, kind, levels, vdd if held_high else 0.0, sign, fail_below,
                fail_above, first_lo)


def stop_levels(fail_below: float, fail_above: float) -> dict:
    """Output levels at which a failing transient stops, just beyond the thresholds."""
    return {"stop_below": fail_below - STOP_MARGIN, "stop_above": fail_above + STOP_MARGIN}


def stop_time(width: float, td: float) -> float:
    end = START + (width + EDGE if width > EDGE else 2 * width)
    return end + SETTLE_TIME_CONSTANTS * td / math.log(2)


def max_step(stop: float) -> float:
    """Step limit as a share of the run.

    The glitch corners are breakpoints, so the edges are resolved without a limit tied to W.
    Against W/10 on the edges and a run share of 1/400, H moved by at most 0.64 mV on the
    extracted nand4_1, pin A, low and high (48 points, 4.5 ps to 2.7 ns, 0.5 to 110 fF), and a
    transient took 27 ms in place of 50 ms.

    The limit is the run over 200.5, not 200: with a whole number of steps in the run, a
    settled transient of a221oi_1 (C1, high, W 84.8 ps, C 3.21 fF, H 1.78326 V) reached its
    stop time with a last step of 1e-23 s, and ngspice aborted it with "Timestep too small"
    at time = tstop; over 200.5 it ran through.
    """
    return stop / (STEPS_PER_RUN + 0.5)


# ------------------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------------------

@dataclass
class Point:
    height: float
    status: str
    transients: int
    low: float = 0.0


@dataclass
class Session:
    """Points of one pin's tasks, run in one ngspice session."""
    points: dict = field(default_factory=dict)   # (state, kind) -> tuples made by add

    def add(self, state: str, kind: str, width: float, load: float, guess: float = 0.0,
            check: float = 0.0, window: Window = Window(0.0, 0.0), narrow: bool = True):
        self.points.setdefault((state, kind), []).append(
            (width, load, guess, check, *window, int(narrow)))

    def __len__(self):
        return sum(len(points) for points in self.points.values())


def order_points(points: list) -> tuple[list, dict]:
    """Widest W first at each load, and each point's neighbours by position plus one (0 for
    none): its wider neighbour at the same load, the one wider still, and the points at the
    same three widths in the load column before, from which the deck takes a warm guess."""
    ordered = sorted(set(points), key=lambda item: (item[1], -item[0]))
    position = {(width, load): index for index, (width, load, *_) in enumerate(ordered)}
    loads = sorted({load for _, load, *_ in ordered})
    before = dict(zip(loads[1:], loads))
    found = {"warm": [], "older": [], "side": [], "diagonal": [], "far": []}
    for index, (width, load, *_) in enumerate(ordered):
        warm = index - 1 if index and ordered[index - 1][1] == load else -1
        older = warm - 1 if warm > 0 and ordered[warm - 1][1] == load else -1
        side = diagonal = far = -1
        if load in before and warm >= 0:
            side = position.get((width, before[load]), -1)
            diagonal = position.get((ordered[warm][0], before[load]), -1)
            if older >= 0:
                far = position.get((ordered[older][0], before[load]), -1)
        for name, value in (("warm", warm), ("older", older), ("side", side),
                            ("diagonal", diagonal), ("far", far)):
            found[name].append(value + 1)
    return ordered, found


def run_session(ctx: Context, probe: dict, pin: str, session: Session, runner: Runner,
                label: str, max_transients: int = MAX_TRANSIENTS, quiet: bool = False,
                resolution: float = RESOLUTION) -> dict:
    c_min, c_max = probe["c_min"], probe["c_max"]
    tasks, layouts = [], []
    for (state, kind), points in sorted(session.points.items()):
        task = make_task(ctx, probe, pin, state, kind)
        ordered_all, neighbours = order_points(points)

        # ngspice reads a control line of limited length, so long lists go in blocks, and
        # the neighbours of a point index the task's points over all its blocks
        for start in range(0, len(ordered_all), BLOCK_POINTS):
            ordered = ordered_all[start:start + BLOCK_POINTS]
            near = {name: column[start:start + BLOCK_POINTS] for name, column in neighbours.items()}
            stops = [stop_time(w, td_at(probe["pins"][pin], c_min, c_max, c)) for w, c, *_ in ordered]
            values = dict(vars(task), block=len(tasks), widths=[p[0] for p in ordered],
                          **stop_levels(task.fail_below, task.fail_above),
                          loads=[p[1] for p in ordered], stops=stops,
                          steps=[max_step(stop) for stop in stops], **near,
                          offset=start, total=len(ordered_all),
                          guess=[p[2] for p in ordered], check=[p[3] for p in ordered],
                          window_low=[p[4] for p in ordered], window_high=[p[5] for p in ordered],
                          narrow=[p[6] for p in ordered])
            tasks.append(values)
            layouts.append(ordered)

    deck = render("immunity.sp.j2", **ctx.deck_values(
        tasks=tasks, edge=EDGE, start=START, resolution=resolution, max_transients=max_transients,
        max_widen=MAX_WIDEN, warm_span=WARM_SPAN, min_span=MIN_SPAN, rail_gap=RAIL_GAP))
    records = runner.run(deck, ctx.includes(), SCHEMA, f"{ctx.cell} pin {pin} {label}",
                         {"irna-point": sum(len(layout) for layout in layouts)},
                         None if quiet else runner.part(label))

    results: dict = {}
    for record in records:
        block = int(record["block"])
        if not 0 <= block < len(tasks) or record["pin"] != pin \
                or (record["state"], record["kind"]) != (tasks[block]["state"], tasks[block]["kind"]):
            raise ImmunityError(f"{ctx.cell}: result for an unknown task {record.fields}")
        width, load, _, _, low, high, _ = layouts[block][int(record["index"])]
        if not (math.isclose(record["w_ps"], width * 1e12, rel_tol=1e-5)
                and math.isclose(record["c_ff"], load * 1e15, rel_tol=1e-5)):
            raise ImmunityError(f"{ctx.cell}: result {record.fields} does not match its point "
                                f"W {width:g}, C {load:g}")
        code = int(record["code"])
        if code not in STATUS:
            raise ImmunityError(f"{ctx.cell}: unknown status code {code}")
        # ngspice prints six digits, so a window keeps the ends it was given
        within = STATUS[code] == WITHIN
        results[(record["state"], record["kind"], width, load)] = Point(
            high if within else record["h_mv"] / 1000, STATUS[code], int(record["ntran"]),
            low if within else 0.0)

    expected = sum(len(layout) for layout in layouts)
    if len(results) != expected:
        raise ImmunityError(f"{ctx.cell} pin {pin} {label}: {len(results)} of {expected} points")
    return results


# ------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------

@dataclass
class Grid:
    widths: list
    loads: list
    added_widths: int = 0
    added_loads: int = 0


def worst_over_states(points: dict, states: list, kind: str, width: float, load: float):
    """Least H over states; the state that gave it.

    A state whose point is only a lower bound (it passed a check just below another state's
    height) cannot give the least H and is passed over.
    """
    found = [(points[(state, kind, width, load)], state) for state in states
             if (state, kind, width, load) in points]
    if len(found) != len(states):
        raise ImmunityError(f"{kind} W {width:g} C {load:g}: {len(found)} of {len(states)} states")
    measured = [item for item in found if item[0].status != ABOVE]
    if not measured:
        raise ImmunityError(f"{kind} W {width:g} C {load:g}: no state has a measured height")
    return min(measured, key=lambda item: item[0].height)


def table_of(points: dict, states: list, kind: str, grid: Grid) -> tuple[Table2D, list]:
    values, chosen = [], []
    for width in grid.widths:
        row, row_states = [], []
        for load in grid.loads:
            point, state = worst_over_states(points, states, kind, width, load)
            row.append(point.height)
            row_states.append(state)
        values.append(row)
        chosen.append(row_states)
    return Table2D(grid.widths, grid.loads, values), chosen


def centres(grid: Grid, table: Table2D | None = None, share: float = 0.0) -> list[tuple[float, float]]:
    """Cell centres in log W and log C.

    With a table, cells whose corners lie within share of the bound are passed over: H falls
    with W and rises with C, so inside such a cell neither H nor the interpolation can leave
    the corners' range.
    """
    found = []
    for i, (w0, w1) in enumerate(zip(grid.widths, grid.widths[1:])):
        for k, (c0, c1) in enumerate(zip(grid.loads, grid.loads[1:])):
            if table is not None:
                corners = table.values[i:i + 2, k:k + 2]
                if corners.max() - corners.min() <= share * bound(corners.min()):
                    continue
            found.append((math.sqrt(w0 * w1), math.sqrt(c0 * c1)))
    return found


def misses(table: Table2D, probes: dict, share: float) -> list[tuple[float, float, float]]:
    """Probes where interpolation misses the simulation by more than share of the bound.

    A probe known only by its window is no miss where the window lies within share of the
    table's value; any other window is undecided, and an error.
    """
    found = []
    for (width, load), height in probes.items():
        value = table(width, load)
        if isinstance(height, Window):
            if not surely_within(value, height, share):
                raise ImmunityError(f"probe W {width:g} C {load:g}: window {height.low:g} to "
                                    f"{height.high:g} V is undecided against {value:g} V")
            continue
        error = abs(value - height)
        if error > share * bound(height):
            found.append((width, load, error / bound(height)))
    return found


def final_probes(table: Table2D, grid: Grid, probes: dict) -> tuple[dict, list]:
    """The probes off the final grid, and those of them known only by a window that the final
    table does not decide at the whole bound, each with its guess, to be bisected."""
    off = {key: value for key, value in probes.items()
           if key[0] not in grid.widths or key[1] not in grid.loads}
    return off, [(width, load, table(width, load)) for width, load in undecided(table, off, 1.0)]


def undecided(table: Table2D, probes: dict, share: float) -> list[tuple[float, float]]:
    """Probes known only by a window that does not lie within share of the table's value."""
    return [(width, load) for (width, load), height in probes.items()
            if isinstance(height, Window) and not surely_within(table(width, load), height, share)]


def cell_around(grid: Grid, width: float, load: float) -> tuple:
    below = lambda axis, x: max(value for value in axis if value < x)
    above = lambda axis, x: min(value for value in axis if value > x)
    return (below(grid.widths, width), above(grid.widths, width),
            below(grid.loads, load), above(grid.loads, load))


def inside(centre: tuple, regions: list | None) -> bool:
    if regions is None:
        return True
    width, load = centre
    return any(w0 < width < w1 and c0 < load < c1 for w0, w1, c0, c1 in regions)


def grow(grid: Grid, missed: list) -> tuple[list, list]:
    """The worst misses' W and C join the axes, up to the count limit of each axis."""
    new_widths, new_loads = [], []
    for width, load, _ in sorted(missed, key=lambda item: -item[2]):
        if width not in grid.widths and width not in new_widths \
                and grid.added_widths + len(new_widths) < MAX_ADDED:
            new_widths.append(width)
        if load not in grid.loads and load not in new_loads \
                and grid.added_loads + len(new_loads) < MAX_ADDED:
            new_loads.append(load)
    grid.widths = sorted(grid.widths + new_widths)
    grid.loads = sorted(grid.loads + new_loads)
    grid.added_widths += len(new_widths)
    grid.added_loads += len(new_loads)
    return new_widths, new_loads


# ------------------------------------------------------------------------------------------
# Rail edge
# ------------------------------------------------------------------------------------------

def rail_tests(ctx: Context, probe: dict, pin: str, wanted: list, runner: Runner,
               label: str, log: list, states: list, quiet: bool = False) -> dict:
    """(kind, W, C) -> True where a glitch of full height passes in every state."""
    session = Session()
    for kind, width, load in wanted:
        for state in states:
            session.add(state, kind, width, load)
    found = run_session(ctx, probe, pin, session, runner, label, max_transients=1, quiet=quiet)
    log.append({"label": label, "points": len(found), "transients": len(found)})
    return {(kind, width, load): all(found[(state, kind, width, load)].status == "rail"
                                     for state in states)
            for kind, width, load in wanted}


def find_edges(ctx: Context, probe: dict, pin: str, grids: dict, runner: Runner,
               log: list, states: list) -> dict:
    """W*(C) per kind: the width below which no glitch up to vdd fails, per base column."""
    wanted = [(kind, w, c) for kind, grid in grids.items() for w in grid.widths for c in grid.loads]
    rail = rail_tests(ctx, probe, pin, wanted, runner, "rail tests", log, states)

    brackets = {}
    for kind, grid in grids.items():
        for load in grid.loads:
            flags = [rail[(kind, w, load)] for w in grid.widths]
            if all(flags) or not any(flags) or not flags[0]:
                continue
            first_fail = flags.index(False)
            brackets[(kind, load)] = [grid.widths[first_fail - 1], grid.widths[first_fail]]

    for round_ in range(EDGE_ROUNDS if brackets else 0):
        middles = {key: math.sqrt(low * high) for key, (low, high) in brackets.items()}
        rail = rail_tests(ctx, probe, pin, [(kind, w, c) for (kind, c), w in middles.items()],
                          runner, f"rail edge {round_ + 1}", log, states,
                          quiet=round_ + 1 < EDGE_ROUNDS)
        for (kind, load), middle in middles.items():
            brackets[(kind, load)][0 if rail[(kind, middle, load)] else 1] = middle

    edges: dict = {kind: [] for kind in grids}
    for (kind, load), (low, high) in sorted(brackets.items()):
        edges[kind].append((load, math.sqrt(low * high)))
    return edges


def band_grid(grid: Grid, edge: list) -> Grid:
    """Axes with a geometric band of W along the rail edge and the loads that put it on corners.

    Each band cell then has the edge through two opposite corners, where bilinear
    interpolation of a near-vertical rise in H stays within the playback bound. The band
    reaches two steps past the edge on each side, so an edge that does not move with load
    (the same W* on several columns) is still resolved in W.
    """
    if not edge:
        return grid
    loads = np.array([c for c, _ in sorted(edge)])
    widths = np.maximum.accumulate([w for _, w in sorted(edge)])
    steps = math.ceil(math.log(widths[-1] / widths[0]) / math.log(BAND_RATIO) - 1e-9)
    band_w = widths[0] * BAND_RATIO ** np.arange(-2, steps + 3)

    # Loads at which the edge meets each band width, where the edge rises with load
    rising = np.concatenate(([True], np.diff(widths) > 0))
    band_c = np.array([])
    if rising.sum() >= 2:
        inside = (band_w >= widths[0]) & (band_w <= widths[-1])
        band_c = np.exp(np.interp(np.log(band_w[inside]), np.log(widths[rising]),
                                  np.log(loads[rising])))

    # Past the widest edge H still falls steeply, so a short tail of widths follows
    tail_w = widths[-1] * np.array(TAIL_FACTORS)
    low_w, high_w = band_w[0], max(band_w[-1], tail_w[-1])
    widths_out = merge([w for w in grid.widths if not low_w < w < high_w]
                       + band_w.tolist() + tail_w.tolist())
    if len(band_c):
        low_c, high_c = band_c.min(), band_c.max()
        kept = [c for c in grid.loads if c in (grid.loads[0], grid.loads[-1])
                or not low_c / BAND_RATIO < c < high_c * BAND_RATIO]
    else:
        kept = list(grid.loads)
    loads_out = merge(kept + band_c.tolist(), keep=(grid.loads[0], grid.loads[-1]))
    return Grid(widths_out, loads_out)


def merge(values: list, keep: tuple = (), share: float = 0.01) -> list[float]:
    """Sorted values, one of each group closer than share, preferring those in keep."""
    merged: list[float] = []
    for value in sorted(set(values), key=lambda item: (item, item not in keep)):
        if merged and value <= merged[-1] * (1 + share):
            if value in keep:
                merged[-1] = value
            continue
        merged.append(float(value))
    return merged


# ------------------------------------------------------------------------------------------
# State screening
# ------------------------------------------------------------------------------------------

def screen_points(grid: Grid) -> list[tuple[float, float]]:
    """The 3 x 3 screen: each axis's ends and its middle point, all points of the base grid."""
    pick = lambda axis: sorted({axis[0], axis[len(axis) // 2], axis[-1]})
    return [(width, load) for width in pick(grid.widths) for load in pick(grid.loads)]


def kept_states(heights: dict[str, list[float]], share: float = SCREEN_BOUNDS) -> list[str]:
    """States within share of the playback bound of the worst state at some screen point.

    heights maps each state to its H at the screen points, in one order for all states.
    """
    if not heights:
        raise ImmunityError("state screening needs at least one state")
    counts = {len(values) for values in heights.values()}
    if len(counts) != 1 or not counts.pop():
        raise ImmunityError(f"state screening needs H at the same points for every state, "
                            f"got {[len(values) for values in heights.values()]}")
    kept = set()
    for index in range(len(next(iter(heights.values())))):
        column = {state: values[index] for state, values in heights.items()}
        for state, value in column.items():
            if not math.isfinite(value):
                raise ImmunityError(f"state screening: H of state {state} is {value}")
        worst = min(column.values())
        kept |= {state for state, value in column.items() if value - worst <= share * bound(worst)}
    return [state for state in heights if state in kept]


def screen_states(ctx: Context, probe: dict, pin: str, kind: str, grid: Grid, runner: Runner,
                  points: dict, log: list) -> dict:
    """Every sensitising state on the 3 x 3 screen; the states kept for the full grid.

    A pin with one state has nothing to screen and runs no screen points.
    """
    states = probe["pins"][pin]["states"]
    if len(states) == 1:
        return {"states": list(states), "kept": list(states), "points": 0, "transients": 0}
    session = Session()
    where = screen_points(grid)
    for state in states:
        for width, load in where:
            session.add(state, kind, width, load)
    found = run_session(ctx, probe, pin, session, runner, "screen")
    bad = [f"state {state} W {w:g} C {c:g}: {point.status}"
           for (state, _, w, c), point in found.items() if point.status not in ("converged", "rail")]
    if bad:
        raise ImmunityError(f"{ctx.cell} pin {pin} {kind} screen: points without a result: {bad[:5]}")
    points.update(found)
    transients = sum(point.transients for point in found.values())
    log.append({"label": "screen", "points": len(found), "transients": transients})
    heights = {state: [found[(state, kind, w, c)].height for w, c in where] for state in states}
    return {"states": list(states), "kept": kept_states(heights), "points": len(found),
            "transients": transients}


# ------------------------------------------------------------------------------------------
# One pin
# ------------------------------------------------------------------------------------------

def check_height(lead: Point, vdd: float, resolution: float = RESOLUTION) -> float:
    """Height at which another state is checked against the lead state's result: vdd where
    the lead is rail, one resolution below its height where it converged, the window's low
    end where the lead lies within a probe's window, and none (0) where the lead has no
    result or that height is not above 0, so that the state is bisected."""
    if lead.status == "rail":
        return vdd
    if lead.status == WITHIN:
        return lead.low
    if lead.status == "converged" and lead.height - resolution > 0:
        return lead.height - resolution
    return 0.0


def nearest_least(points: dict, states: list, kind: str):
    """A function of (W, C): the least state at the nearest point, in log W and log C, at
    which every state has a result (the screen's points at first, later the grid's)."""
    found: dict = {}
    for (state, kind_, width, load), point in points.items():
        if kind_ == kind and state in states:
            found.setdefault((width, load), {})[state] = point
    known = []
    for (width, load), by_state in found.items():
        measured = {state: point for state, point in by_state.items() if point.status != ABOVE}
        if len(by_state) == len(states) and measured:
            least = min(states, key=lambda state: measured[state].height if state in measured
                        else math.inf)
            known.append((math.log(width), math.log(load), least))
    if not known:
        raise ImmunityError(f"{kind}: no point has a result in every state")

    def lead(width: float, load: float) -> str:
        x, y = math.log(width), math.log(load)
        return min(known, key=lambda item: (item[0] - x) ** 2 + (item[1] - y) ** 2)[2]
    return lead


def measure_states(session_run, wanted: dict, leads: dict, states: list, points: dict,
                   vdd: float, label: str, share: float | None = None) -> None:
    """Each wanted point (kind -> [(W, C, guess)]) in every state, into points.

    With share, the lead state of a point is first run at the ends of the window of heights
    within share of the bound of its guess, and a height that lies inside is settled there
    (status within); the other states are then checked at the window's low end.

    leads maps each kind to a function of (W, C) that names the point's lead state. The lead
    state is bisected at each point. Every other state is checked by one transient
    just below the lead's height (at vdd where the lead is rail) and bisected only where it
    fails there. Where all pass, the least H over states lies within the resolution below
    the lead's, as a bisection of each state would find it: every state passed at the check
    height and the lead failed at its own. session_run(session, label) runs a session and
    returns its points.
    """
    session = Session()
    lead = {(kind, width, load): leads[kind](width, load)
            for kind, items in wanted.items() for width, load, _ in items}
    for kind, items in wanted.items():
        for width, load, guess in items:
            if (lead[(kind, width, load)], kind, width, load) not in points:
                limits = window(guess, share) if share and guess > 0 else Window(0.0, 0.0)
                session.add(lead[(kind, width, load)], kind, width, load, guess=guess,
                            window=limits)
    points.update(session_run(session, label))

    checks, full = Session(), Session()
    for kind, items in wanted.items():
        for width, load, guess in items:
            height = check_height(points[(lead[(kind, width, load)], kind, width, load)], vdd)
            for state in states:
                if state == lead[(kind, width, load)] or (state, kind, width, load) in points:
                    continue
                if height:
                    checks.add(state, kind, width, load, check=height)
                else:
                    full.add(state, kind, width, load, guess=guess)
    for (state, kind, width, load), point in session_run(checks, f"{label} checks").items():
        if point.status == "passes":
            status = "rail" if point.height >= vdd else ABOVE
            points[(state, kind, width, load)] = Point(point.height, status, point.transients)
        elif point.status == "fails":
            # A state that fails its check lay 123 mV below it at the median on xnor2_1 pin
            # B. Where a wider point of its column failed too, the deck guesses from there;
            # elsewhere it searches from a 20 mV span below the check, with no narrow bracket
            full.add(state, kind, width, load, guess=max(point.height - WARM_SPAN, FLOOR),
                     narrow=False)
        else:
            raise ImmunityError(f"check of state {state} {kind} W {width:g} C {load:g} "
                                f"gave status {point.status}")
    points.update(session_run(full, f"{label} bisections"))


def base_grid(probe: dict, pin: str) -> Grid:
    entry = probe["pins"][pin]
    widths = geometric_axis(0.1 * entry["td"]["c_min"], 5 * entry["td"]["c_max"])
    loads = geometric_axis(probe["c_min"], probe["c_max"])
    return Grid(widths, loads)


def characterise_pin(ctx: Context, probe: dict, pin: str, runner: Runner,
                     kinds: tuple = KINDS) -> dict:
    """A pin's noise tables of the given kinds, over the states that pass the screen.

    A job holds one kind; with several kinds, the states kept are those of any kind.
    """
    grids = {kind: base_grid(probe, pin) for kind in kinds}
    points: dict = {}
    log = []

    screens = {kind: screen_states(ctx, probe, pin, kind, grids[kind], runner, points, log)
               for kind in kinds}
    states = [state for state in probe["pins"][pin]["states"]
              if any(state in screen["kept"] for screen in screens.values())]


    def session_run(session: Session, label: str) -> dict:
        if not len(session):
            return {}
        found = run_session(ctx, probe, pin, session, runner, label)
        log.append({"label": label, "points": len(found),
                    "transients": sum(point.transients for point in found.values())})
        return found

    def run(wanted: dict, label: str, target: dict | None = None, share: float | None = None):
        # Each point's lead is the least state at the nearest point resolved so far; a pin
        # with one state has its screen's single lead and no resolved point yet
        leads = {kind: (nearest_least(points, states, kind) if len(states) > 1
                        else (lambda width, load, only=states[0]: only))
                 for kind in wanted}
        measure_states(session_run, wanted, leads, states, points if target is None else target,
                       ctx.vdd, label, share)

    def probe_run(wanted: dict, label: str, share: float | None):
        # A probe settled by its window is known only to lie in it, so none of its states
        # joins the points that a grid or a later probe may take over
        found: dict = {}
        run(wanted, label, found, share)
        windowed = set()
        for kind, items in wanted.items():
            for width, load, _ in items:
                point, _ = worst_over_states(found, states, kind, width, load)
                probe_results[kind][(width, load)] = (Window(point.low, point.height)
                                                      if point.status == WITHIN else point.height)
                entries = {key: value for key, value in found.items()
                           if key[1:] == (kind, width, load)}
                if all(value.status != WITHIN for value in entries.values()):
                    points.update(entries)
                else:
                    windowed.update(entries)
        probed.update(windowed - set(points))

    def fill(label: str, guesses: dict):
        wanted = {kind: [(width, load, guesses[kind](width, load) if kind in guesses else 0.0)
                         for width in grid.widths for load in grid.loads
                         if any((state, kind, width, load) not in points for state in states)]
                  for kind, grid in grids.items()}
        run(wanted, label)

    # Axes aligned to the rail edge, then every point of them
    edges = find_edges(ctx, probe, pin, grids, runner, log, states)
    grids = {kind: band_grid(grid, edges[kind]) for kind, grid in grids.items()}
    fill("grid", {})

    # Refinement: probe each cell whose corners spread wider than the bound at its centre
    # in log W and log C; after the first round only cells inside one whose probe missed
    probe_results: dict = {kind: {} for kind in kinds}
    probed: set = set()
    regions: dict = {kind: None for kind in kinds}
    for round_ in range(1, MAX_ROUNDS + 2):
        wanted, guessed = {}, {}
        for kind, grid in grids.items():
            table, _ = table_of(points, states, kind, grid)
            wanted[kind] = [centre for centre in centres(grid, table, 1.0)
                            if centre not in probe_results[kind] and inside(centre, regions[kind])]
            guessed[kind] = [(width, load, table(width, load)) for width, load in wanted[kind]]
        probe_run(guessed, f"probes {round_}", PROBE_SHARE)

        if round_ > MAX_ROUNDS:
            break
        grew, previous = False, {}
        for kind, grid in grids.items():
            previous[kind], _ = table_of(points, states, kind, grid)
            missed = misses(previous[kind], {key: probe_results[kind][key] for key in wanted[kind]},
                            PROBE_SHARE)
            regions[kind] = [cell_around(grid, width, load) for width, load, _ in missed]
            new_widths, new_loads = grow(grid, missed)
            grew |= bool(new_widths or new_loads)
        if not grew:
            break
        fill(f"refinement {round_}", previous)

    # Probes off the final grid whose window the final table no longer decides are bisected
    off_grid, settle = {}, {}
    for kind, grid in grids.items():
        table, _ = table_of(points, states, kind, grid)
        off_grid[kind], settle[kind] = final_probes(table, grid, probe_results[kind])
    if any(settle.values()):
        probe_run(settle, "probes settled", None)
        for kind in kinds:
            off_grid[kind].update({(width, load): probe_results[kind][(width, load)]
                                   for width, load, _ in settle[kind]})

    # Tables and what is still out of bound
    tables, remaining = {}, {}
    for kind, grid in grids.items():
        table, chosen = table_of(points, states, kind, grid)
        bad = [f"{kind} W {w:g} C {c:g}: {status}"
               for (state, kind_, w, c), point in points.items()
               if kind_ == kind and w in grid.widths and c in grid.loads
               for status in [point.status] if status not in ("converged", "rail", ABOVE)]
        if bad:
            raise ImmunityError(f"{ctx.cell} pin {pin}: points without a result: {bad[:5]}")
        off = misses(table, off_grid[kind], 1.0)
        tables[kind] = {**table.as_dict(), "states": chosen,
                        "added": [grid.added_widths, grid.added_loads],
                        "screen": screens[kind]}
        if off:
            remaining[kind] = sorted(off, key=lambda item: -item[2])
    return {"tables": tables, "log": log, "out_of_bound": remaining,
            "points": len(points) + len(probed - set(points)),
            "transients": sum(entry["transients"] for entry in log)}
