# ------------------------------------------------------------------------------------------
# replay.py - the receiver alone, driven by a saved RIP
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import math

from .cases import RELTOL, Case, StageError
from .outcome import Outcome, directions
from .waveform import Waveform

# Replay against the stage's own output peak
REPLAY_BOUND = 1e-3


def pwl_rows(waveform: Waveform, per_row: int = 4) -> list[str]:
    """Time and pin voltage of the saved waveform, 13 significant digits each."""
    pairs = [f"{time:.12e} {value:.12e}" for time, value in zip(waveform.time, waveform.pin)]
    return [" ".join(pairs[index:index + per_row]) for index in range(0, len(pairs), per_row)]


def replay_nodes(case: Case, nodes: list[str], inputs: list[str], output: str) -> list[str]:
    """The receiver's stage nodes (port_nodes) renamed for the replay deck: the pin to the
    replay source, Y to its own load, the other inputs tied to their state's rail."""
    names = {case.pin.lower(): "replay", output.lower(): "out"}
    names.update({pin.lower(): "vpwr" if case.state[pin] else "vgnd"
                  for pin in inputs if pin != case.pin})
    return [names.get(node, node) for node in nodes]


def replay(bench, outcome: Outcome, waveform: Waveform, function) -> None:
    """Drives the receiver alone with the saved RIP and stores its output peak."""
    case = outcome.case
    task = {"name": case.name, "rows": pwl_rows(waveform),
            "nodes": replay_nodes(case, bench.nodes, bench.inputs, bench.output),
            "load": case.load, "sign": directions(function, case)[1]}
    stop = float(waveform.time[-1])
    records, origin = bench.session(
        f"replay_{case.name}", "stage_replay.sp.j2",
        header=bench.header, netlist=bench.netlist, cell=bench.cell, vdd=bench.vdd, case=task,
        step=bench.stage.step, stop=stop, reltol=RELTOL)
    if len(records) != 1 or records[0][0] != "replay" or records[0][1].get("name") != case.name:
        raise StageError(f"{origin}: expected one replay line for case {case.name}")
    fields = records[0][1]
    try:
        end, stop_ps = float(fields["tend_ps"]), float(fields["tstop_ps"])
        peak = float(fields["peak_mv"]) / 1e3
    except (KeyError, ValueError):
        raise StageError(f"{origin}: case {case.name}: unparsed replay line") from None
    if not (math.isfinite(end) and math.isfinite(stop_ps)):
        raise StageError(f"{origin}: case {case.name}: replay end or stop time is not finite")
    if end < stop_ps * (1 - 1e-5):
        raise StageError(f"{origin}: replay stopped at {end} ps of {stop_ps} ps")
    if not math.isfinite(peak):
        raise StageError(f"{origin}: case {case.name}: replay peak is {fields['peak_mv']}")
    outcome.replay = max(0.0, peak)
    bench.transients += 1


def replays_over(outcomes: list[Outcome]) -> int:
    return sum(outcome.replay_gap > REPLAY_BOUND for outcome in outcomes)


def worst_replay(outcomes: list[Outcome]) -> Outcome:
    if not outcomes:
        raise StageError("no case was replayed")
    return max(outcomes, key=lambda outcome: outcome.replay_gap)
