# ------------------------------------------------------------------------------------------
# bench.py - coupled stage runs of a cell, with replay, prediction and sweeps
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from irna import pending as pendingmod
from irna.cell import state_name
from irna.kit import KitError, load_kit
from irna.liberty.function import sensitising_states
from irna.liberty.header import LibertyError
from irna.liberty.receivers import read_models
from irna.netlist import NetlistError, subckt
from irna.prove.bench import (BenchError, bench_environment, bench_runner, cell_on_netlist,
                              library_cell, render)
from irna.prove.bench import session as bench_session
from irna.receiver.prediction import predict
from irna.receiver.topology import ReceiverError
from irna.spice import Runner

from .cases import (DRIVES, KINDS, RELTOL, Case, Stage, StageError, lumped_cases, read_case_file,
                    sweep_cases)
from .outcome import Outcome, band, directions, outcome_of, set_figures
from .replay import replay, replays_over, worst_replay
from .sweeps import Finding, factor_value, sweep_findings
from .waveform import Waveform, output_peak, read_waveform

# A joined switch resistor is 1 mohm, an open one 1 Tohm
CLOSED = 1e-3
OPEN = 1e12
FAR = 1.0
PROBE_CURRENT = 1e-6

# signoff starts a bench in the project's root, and a fault's copy brings its own build/
BUILD = Path("build")


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

def driver_name(drive: int) -> str:
    return f"irna_stage_inv_{drive}"


def driver_text(kit_spice: Path, library: str) -> str:
    """The kit's inverters, renamed so that a receiver of the same name keeps its own netlist."""
    if not kit_spice.is_file():
        raise StageError(f"kit netlist not found: {kit_spice}")
    text = kit_spice.read_text()
    blocks = []
    for drive in DRIVES:
        cell = f"{library}__inv_{drive}"
        try:
            block = subckt(text, cell, str(kit_spice))
        except NetlistError as error:
            raise StageError(str(error)) from None
        ports = block.splitlines()[0].split()[2:]
        if ports != ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]:
            raise StageError(f"{cell}: ports {ports} are not A VGND VNB VPB VPWR Y")
        blocks.append(block.replace(cell, driver_name(drive), 1))
    return "* Kit inverters for the stage's drivers\n" + "\n".join(blocks) + "\n"


def driver_nodes(input_node: str, output_node: str) -> str:
    return f"{input_node} vgnd vgnd vpwr vpwr {output_node}"


def ramp(case: Case, stage: Stage, vdd: float) -> list[float]:
    """Aggressor input: a straight ramp whose 20% to 80% time is the case's slew. The
    aggressor inverts, so its input falls for a rising aggressor net."""
    begin, end = (vdd, 0.0) if case.kind == "low" else (0.0, vdd)
    return [0.0, begin, stage.start, begin, stage.start + case.slew / 0.6, end, FAR, end]


def stop_time(case: Case, stage: Stage) -> float:
    return stage.start + case.slew / 0.6 + stage.tail


def case_task(case: Case, stage: Stage, inputs: list[str], vdd: float) -> dict:
    levels = {name.lower(): vdd * case.state.get(name, 0) for name in inputs}
    levels[case.pin.lower()] = 0.0
    return {"name": case.name, "node": case.pin.lower(), "drive": case.drive, "cc": case.cc,
            "ground": case.ground, "load": case.load, "levels": levels,
            "ramp": ramp(case, stage, vdd), "step": stage.step, "stop": stop_time(case, stage),
            "waveform": f"{case.name}.txt"}


def victim_input(kind: str, vdd: float) -> float:
    """Input of the inverting victim driver, so that the net rests at the kind's level."""
    return vdd if kind == "low" else 0.0


@dataclass
class Bench:
    folder: Path
    header: Path
    netlist: Path
    drivers: Path
    vdd: float
    stage: Stage
    cell: str
    nodes: list[str]
    inputs: list[str]
    output: str
    transients: int = 0
    build: Path | None = None
    runner: Runner = field(init=False)

    def __post_init__(self):
        self.runner = bench_runner(self.folder, self.build)

    def session(self, stem: str, template: str, **values) -> tuple[list, str]:
        """Renders a stage template, runs it in one ngspice session in the bench's folder
        and gives its records and the result file's name for messages."""
        try:
            deck = render(template, results=f"{stem}.txt", **values)
            records = bench_session(self.runner, stem, deck)
        except BenchError as error:
            raise StageError(str(error)) from None
        return records, str(self.folder / f"{stem}.txt")

    def run(self, kind: str, cases: list[Case]) -> dict[str, Path]:
        """One session for a kind's cases; each case's waveform file by name."""
        tasks = [case_task(case, self.stage, self.inputs, self.vdd) for case in cases]
        records, origin = self.session(
            f"stage_{kind}", "stage.sp.j2",
            header=self.header, drivers=self.drivers, netlist=self.netlist, cell=self.cell,
            kind=kind, nodes=self.nodes, vdd=self.vdd, victim_in=victim_input(kind, self.vdd),
            drives=DRIVES, driver_cells={drive: driver_name(drive) for drive in DRIVES},
            driver_nodes=driver_nodes, aggressor_drive=self.stage.aggressor_drive,
            aggressor_from=ramp(cases[0], self.stage, self.vdd)[1], far=FAR,
            segments=self.stage.segments, victim_r=self.stage.victim_r,
            aggressor_r=self.stage.aggressor_r, aggressor_ground=self.stage.aggressor_ground,
            inputs=[pin.lower() for pin in self.inputs], output=self.output.lower(),
            open=OPEN, closed=CLOSED, reltol=RELTOL, cases=tasks)
        asked = {case.name for case in cases}
        found = {}
        for tag, fields in records:
            if tag != "case":
                raise StageError(f"{origin}: unexpected result line '{tag}'")
            name = fields.get("name")
            try:
                end, stop = float(fields["tend_ps"]), float(fields["tstop_ps"])
            except (KeyError, ValueError):
                raise StageError(f"{origin}: case {name}: unparsed end or stop time") from None
            if not (math.isfinite(end) and math.isfinite(stop)):
                raise StageError(f"{origin}: case {name}: end or stop time is not finite")
            # Both are echoed with six digits, so one part in 1e5 is allowed
            if end < stop * (1 - 1e-5):
                raise StageError(f"{origin}: case {name} stopped at {end} ps of {stop} ps")
            if name in found or name not in asked:
                raise StageError(f"{origin}: result for case {name}, which was "
                                 f"{'given already' if name in found else 'not run'}")
            found[name] = self.folder / f"{name}.txt"
            self.transients += 1
        missing = [case.name for case in cases if case.name not in found]
        if missing:
            raise StageError(f"{origin}: no result for cases {missing}")
        return found


# ------------------------------------------------------------------------------------------
# Prediction from the receiver model
# ------------------------------------------------------------------------------------------

# |ROP_predicted - ROP_direct| bound of the specification
PREDICTION_BOUND = 25e-3


def model_key(cell: str, case: Case) -> str:
    return f"{cell}/{case.pin}/{state_name(case.state)}"


def predicted_rop(model, outcome: Outcome, waveform: Waveform, function) -> float:
    """Peak of the model's output over the saved RIP, from its own rest, in the direction
    the case's kind drives Y."""
    case = outcome.case
    guess = {node: float(waveform.output[0]) if node == model.output else 0.5 * model.vdd
             for node in model.nodes}
    try:
        trajectory = predict(model, waveform.time, waveform.pin, case.load, guess)
    except ReceiverError as error:
        raise StageError(f"case {case.name}: prediction failed: {error}") from None
    return output_peak(trajectory.node(model.output), directions(function, case)[1])


def prediction_figures(outcomes: list[Outcome], required: set[str], written: set[str],
                       listed: set[str]) -> dict:
    """Worst error over the predicted cases, their count, the count over the bound, the
    cases whose prediction failed (an input outside the model's axes, or a solver that
    stopped), and the models the cases need that are neither written nor listed."""
    predicted = [outcome for outcome in outcomes if outcome.predicted is not None]
    worst = max((abs(outcome.prediction_error) for outcome in predicted), default=None)
    return {"predict_cases": len(predicted),
            "predict_failed": sum(outcome.failure is not None for outcome in outcomes),
            "predict_worst_mv": worst * 1e3 if worst is not None else None,
            "predict_over": sum(abs(outcome.prediction_error) > PREDICTION_BOUND
                                for outcome in predicted),
            "models_unlisted": len(required - written - listed),
            "models_listed_written": len(listed & written)}


def listed_models(pending: Path | None, name: str, cell: str) -> set[str]:
    """Models of the cell, CELL/PIN/STATE, that signoff/pending lists as left out."""
    if pending is None:
        return set()
    try:
        items = pendingmod.left_out(pendingmod.read(pending), "receiver", name)
    except pendingmod.PendingError as error:
        raise StageError(str(error)) from None
    return {item for item in items if item.startswith(f"{cell}/")}


# ------------------------------------------------------------------------------------------
# Lumped second calculation of RIP
# ------------------------------------------------------------------------------------------

def holding_resistance(bench: Bench, kind: str) -> dict[int, float]:
    """Small-signal output resistance (ohm) of each victim driver at its rest level, the
    probe current pushing the net the way the kind's glitch does."""
    current = PROBE_CURRENT if kind == "low" else -PROBE_CURRENT
    records, origin = bench.session(
        f"hold_{kind}", "stage_hold.sp.j2",
        header=bench.header, drivers=bench.drivers, kind=kind, vdd=bench.vdd,
        victim_in=victim_input(kind, bench.vdd), drives=DRIVES,
        driver_cells={drive: driver_name(drive) for drive in DRIVES}, driver_nodes=driver_nodes,
        current=current)
    found = {}
    for tag, fields in records:
        try:
            drive, value = int(fields["drive"]), float(fields["r_ohm"])
        except (KeyError, ValueError):
            raise StageError(f"{origin}: unparsed hold line") from None
        if tag != "hold" or not value > 0 or not math.isfinite(value):
            raise StageError(f"{origin}: drive {drive}: holding resistance {value} ohm")
        if drive in found:
            raise StageError(f"{origin}: drive {drive} has two hold lines")
        found[drive] = value
    if sorted(found) != sorted(DRIVES):
        raise StageError(f"{origin}: holding resistance for drives {sorted(found)}, "
                         f"expected {DRIVES}")
    return found


def lumped_rip(resistance: float, cc: float, ground: float, pin: float, edge: float,
               vdd: float) -> float:
    """Peak of a node held by `resistance` to its rest level, coupled through `cc` to a
    straight ramp of `vdd` over `edge`, with `ground` and `pin` to ground: the peak comes at
    the ramp's end, R Cc (vdd / edge) (1 - exp(-edge / tau)), tau = R (Cc + Cg + Cpin)."""
    for value, what in ((resistance, "resistance"), (cc, "Cc"), (edge, "edge")):
        if not value > 0:
            raise StageError(f"lumped RIP: {what} {value:g} is not positive")
    if ground < 0 or pin < 0:
        raise StageError("lumped RIP: a ground or pin capacitance is negative")
    tau = resistance * (cc + ground + pin)
    return resistance * cc * vdd / edge * (1 - math.exp(-edge / tau))


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------

# The lumped closed form must meet the direct RIP within this factor, and miss it when the
# stage's Cc is doubled or halved
LUMPED_FACTOR = 1.2


def greatest_load(lib_path: Path, cell: str) -> float:
    try:
        view = library_cell(lib_path, cell)
    except BenchError as error:
        raise StageError(str(error)) from None
    loads = [float(timing.tables[group].index_2[-1]) for timing in view.timing.values()
             for group in ("cell_rise", "cell_fall") if group in timing.tables]
    if not loads:
        raise StageError(f"{cell}: no delay table in {lib_path} to take the greatest load from")
    return max(loads)


@dataclass
class Result:
    outcomes: list[Outcome]
    sweeps: list[Outcome]
    lumped: dict
    holds: dict
    figures: dict
    findings: list[Finding] = field(default_factory=list)
    sessions: int = 0
    cached: int = 0


def measure(lib_path: Path, cell: str, cases_path: Path, kit_name: str, folder: Path,
            header: Path, netlist: Path, vdd: float, models_path: Path | None = None,
            pending: Path | None = None, name: str = "", build: Path | None = None) -> Result:
    try:
        facts, nodes = cell_on_netlist(lib_path, cell, header, netlist)
    except BenchError as error:
        raise StageError(str(error)) from None
    case_file = read_case_file(cases_path, cell, facts.inputs)
    for pin in facts.inputs:
        view = facts.pins[pin]
        if view.vil is None or view.vih is None:
            raise StageError(f"{cell}: pin {pin} has no input_voltage in {lib_path}")
        capacitance = view.rise_capacitance, view.fall_capacitance
        if None in capacitance:
            raise StageError(f"{cell}: pin {pin} has no rise or fall capacitance")
    for case in case_file.cases:
        if not any(case.state == state
                   for state in sensitising_states(facts.function, case.pin, facts.inputs)):
            raise StageError(f"{cell} case {case.name}: state {state_name(case.state)} does "
                             f"not sensitise pin {case.pin}")

    try:
        kit = load_kit(kit_name)
    except KitError as error:
        raise StageError(str(error)) from None
    folder.mkdir(parents=True, exist_ok=True)
    drivers = folder / "drivers.spice"
    drivers.write_text(driver_text(kit.cell_spice, kit.library))
    bench = Bench(folder, header.resolve(), netlist.resolve(), drivers.resolve(), vdd,
                  case_file.stage, cell, nodes, facts.inputs, facts.output, build=build)

    models = {}
    if models_path is not None:
        try:
            models = {key: model for key, model in read_models(models_path).items()
                      if key.startswith(f"{cell}/")}
        except LibertyError as error:
            raise StageError(str(error)) from None
    listed = listed_models(pending, name, cell)

    lumped_case = next(case for case in case_file.cases if case.name == case_file.lumped)
    extra = {kind: [] for kind in KINDS}
    for sweep in case_file.sweeps:
        extra[sweep.kind] += sweep_cases(sweep)
    extra[lumped_case.kind] += lumped_cases(lumped_case)

    outcomes, others = [], []
    for kind in KINDS:
        own = [case for case in case_file.cases if case.kind == kind]
        if not own:
            raise StageError(f"{cell}: no {kind} case in {cases_path}")
        files = bench.run(kind, own + extra[kind])
        for case in own + extra[kind]:
            waveform = read_waveform(files[case.name])
            view = facts.pins[case.pin]
            try:
                outcome = outcome_of(case, waveform, facts.function, view.vil, view.vih, vdd)
            except StageError as error:
                raise StageError(f"{cell}: {error}") from None
            if case.role == "reference":
                replay(bench, outcome, waveform, facts.function)
                model = models.get(model_key(cell, case))
                if model is not None:
                    try:
                        outcome.predicted = predicted_rop(model, outcome, waveform,
                                                          facts.function)
                    except StageError as error:
                        outcome.failure = str(error)
                outcomes.append(outcome)
            else:
                others.append(outcome)

    holds = holding_resistance(bench, lumped_case.kind)
    lumped = lumped_figures(lumped_case, outcomes, others, holds, facts, case_file.stage, vdd)
    findings, steps = sweep_findings(others)
    sweeps = [outcome for outcome in others if outcome.case.role.startswith("sweep_")]
    figures = set_figures(outcomes, greatest_load(lib_path, cell))
    figures.update(replay_worst_mv=worst_replay(outcomes).replay_gap * 1e3,
                   replay_over=replays_over(outcomes),
                   sweep_findings=len(findings), sweep_steps=steps,
                   **(prediction_figures(outcomes, {model_key(cell, outcome.case)
                                                    for outcome in outcomes},
                                         set(models), listed) if models_path else {}),
                   transients=bench.transients, **{key: value for key, value in lumped.items()
                                                   if key.startswith("lumped_ratio")})
    return Result(outcomes, sweeps, lumped, holds, figures, findings, bench.runner.runs,
                  bench.runner.hits)


def lumped_figures(case: Case, outcomes: list[Outcome], others: list[Outcome], holds: dict,
                   facts, stage: Stage, vdd: float) -> dict:
    """The closed form from the case's own parameters against its direct RIP, and against
    the RIP of the same stage with Cc doubled and halved."""
    direct = next(outcome for outcome in outcomes if outcome.case.name == case.name)
    view = facts.pins[case.pin]
    pin = view.rise_capacitance if case.kind == "low" else view.fall_capacitance
    resistance = holds[case.drive] + stage.victim_r / 2
    edge = direct.aggressor_slew / 0.6
    value = lumped_rip(resistance, case.cc, case.ground, pin, edge, vdd)
    by_role = {outcome.case.role: outcome for outcome in others
               if outcome.case.name.startswith(f"{case.name}_cc_")}
    sharing = vdd * case.cc / (case.cc + case.ground + pin)
    return {"case": case.name, "resistance": resistance, "edge": edge, "pin": pin,
            "sharing_ratio": sharing / direct.rip,
            "rip_lumped": value, "rip_direct": direct.rip,
            "rip_doubled": by_role["lumped_doubled"].rip,
            "rip_halved": by_role["lumped_halved"].rip,
            "lumped_ratio": value / direct.rip,
            "lumped_ratio_cc_doubled": value / by_role["lumped_doubled"].rip,
            "lumped_ratio_cc_halved": value / by_role["lumped_halved"].rip}


# ------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------

CASE_COLUMNS = ["name", "kind", "pin", "state", "drive", "cc_ff", "slew_ps", "ground_ff",
                "load_ff", "pair", "rip_mv", "width_ps", "rise_share", "threshold_mv",
                "band", "rop_mv", "flip_mv", "flip_ratio", "verdict", "replay_mv", "gap_mv",
                "aggressor_slew_ps", "predicted_mv", "error_mv"]


def case_row(outcome: Outcome) -> list:
    case = outcome.case
    return [case.name, case.kind, case.pin, state_name(case.state), case.drive,
            f"{case.cc * 1e15:.6g}", f"{case.slew * 1e12:.6g}", f"{case.ground * 1e15:.6g}",
            f"{case.load * 1e15:.6g}", case.pair, f"{outcome.rip * 1e3:.3f}",
            f"{outcome.width * 1e12:.2f}", f"{outcome.rise_share:.3f}",
            f"{outcome.threshold * 1e3:.1f}", band(outcome), f"{outcome.rop * 1e3:.3f}",
            f"{outcome.flip * 1e3:.1f}", f"{outcome.flip_ratio:.3f}",
            "fail" if outcome.fails else "pass",
            "" if outcome.replay is None else f"{outcome.replay * 1e3:.3f}",
            "" if outcome.replay is None else f"{outcome.replay_gap * 1e3:.4f}",
            f"{outcome.aggressor_slew * 1e12:.2f}",
            "failed" if outcome.failure else
            "" if outcome.predicted is None else f"{outcome.predicted * 1e3:.3f}",
            "" if outcome.predicted is None else f"{outcome.prediction_error * 1e3:+.3f}"]


def write_tables(folder: Path, result: Result) -> None:
    with (folder / "stage.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CASE_COLUMNS)
        for outcome in result.outcomes:
            writer.writerow(case_row(outcome))
    with (folder / "sweeps.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["factor", "value"] + CASE_COLUMNS)
        for outcome in result.sweeps:
            factor = outcome.case.role.removeprefix("sweep_")
            writer.writerow([factor, f"{factor_value(outcome.case, factor):g}"]
                            + case_row(outcome))
    with (folder / "findings.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "factor", "quantity", "from", "to", "step_mv"])
        for finding in result.findings:
            writer.writerow([finding.kind, finding.factor, finding.quantity,
                             f"{finding.low:g}", f"{finding.high:g}",
                             f"{finding.step * 1e3:.3f}"])
    with (folder / "lumped.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "value"])
        for key, value in result.lumped.items():
            writer.writerow([key, value if isinstance(value, str) else f"{value:.6g}"])
        for drive, value in sorted(result.holds.items()):
            writer.writerow([f"hold_drive_{drive}_ohm", f"{value:.6g}"])


# ------------------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.stage.bench",
                                     description="Run a cell's coupled stage cases, replay "
                                                 "their RIP and sweep the four factors.")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cases", required=True, type=Path)
    parser.add_argument("--kit", required=True, help="kit whose inverters drive the stage")
    parser.add_argument("--models", type=Path, help="companion file of receiver models; "
                        "ROP is predicted for each case whose model it holds")
    parser.add_argument("--pending", type=Path, help="signoff/pending, for the models it lists")
    parser.add_argument("--name", default="", help="configuration name of the pending rows")
    arguments = parser.parse_args(argv)

    try:
        try:
            folder, header, netlist, vdd = bench_environment()
        except BenchError as error:
            raise StageError(str(error)) from None
        result = measure(arguments.lib, arguments.cell, arguments.cases, arguments.kit,
                         folder, header, netlist, vdd, arguments.models, arguments.pending,
                         arguments.name, BUILD)
        write_tables(folder, result)
    except StageError as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1

    print(f"# ngspice: {result.sessions} sessions run, {result.cached} from the cache",
          file=sys.stderr)
    worst = worst_replay(result.outcomes)
    print(f"# worst replay gap: case {worst.case.name}, {worst.replay_gap * 1e3:.4f} mV",
          file=sys.stderr)
    print(f"# lumped case {result.lumped['case']}: {result.lumped['rip_lumped'] * 1e3:.1f} mV "
          f"against {result.lumped['rip_direct'] * 1e3:.1f} mV direct", file=sys.stderr)
    for finding in result.findings:
        print(f"# finding: {finding.line()}", file=sys.stderr)
    for outcome in result.outcomes:
        if outcome.failure is not None:
            print(f"# {outcome.failure}", file=sys.stderr)
        if outcome.predicted is not None and abs(outcome.prediction_error) > PREDICTION_BOUND:
            print(f"# prediction miss: case {outcome.case.name} pin {outcome.case.pin} "
                  f"{state_name(outcome.case.state)}, {outcome.prediction_error * 1e3:+.2f} mV",
                  file=sys.stderr)
    keys = ["cases", "near_flip", "bands_missing", "loads_short", "pairs", "replay_worst_mv",
            "replay_over", "lumped_ratio", "lumped_ratio_cc_doubled", "lumped_ratio_cc_halved",
            "sweep_findings", "sweep_steps", "transients"]
    if arguments.models:
        keys += ["predict_cases", "predict_failed", "predict_worst_mv", "predict_over",
                 "models_unlisted", "models_listed_written"]
    for key in keys:
        value = result.figures[key]
        if value is None:
            print(f"stage: no case was predicted, so {key} has no value", file=sys.stderr)
            return 1
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
