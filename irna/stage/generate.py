# ------------------------------------------------------------------------------------------
# generate.py - chooses the stage reference cases and sweeps
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from irna import config as configmod
from irna import kit as kitmod
from irna import netlist as netlistmod
from irna.cell import state_name
from irna.liberty.function import sensitising_states
from irna.prove.bench import BenchError, port_nodes, read_cell, subckt_ports

from .bench import Bench, driver_text, greatest_load
from .cases import DRIVES, KINDS, Case, StageError, read_stage
from .outcome import LEAST_LOAD, Outcome, outcome_of
from .waveform import read_waveform

STAGE = {"segments": 10, "victim_r_ohm": 1000.0, "aggressor_r_ohm": 200.0,
         "aggressor_ground_ff": 20.0, "aggressor_drive": 4, "start_ps": 200.0,
         "tail_ps": 4000.0, "step_ps": 1.0}

# Cc ladder of the first search pass, fF
LADDER = np.geomspace(2.0, 300.0, 16)
REFINE = 8

# Shape pairs: a fast aggressor with a weak victim matched to a slow aggressor with a strong one
PAIR_ITERATIONS = 12
PAIR_HEIGHT = 1.5e-3
PAIR_WIDTH = 0.005


@dataclass(frozen=True)
class Recipe:
    name: str
    pin: int
    drives: tuple
    slew: float
    ground: float
    load: str | float
    target: str
    ratio: float
    cc: float = 0.0


# Spread of RIP over the threshold height, near-flip ROP, and loads from least to greatest
RECIPES = (
    Recipe("below_a", 0, (2, 1), 50, 20, "least", "rip", 0.5),
    Recipe("below_b", 1, (1,), 100, 40, "greatest", "rip", 0.8),
    Recipe("across_a", 2, (1,), 50, 20, 3.0, "rip", 0.95),
    Recipe("across_b", 0, (2, 1), 30, 10, 20.0, "rip", 1.05),
    Recipe("across_c", 1, (1,), 200, 20, "greatest", "rip", 1.0),
    Recipe("above_a", 2, (1,), 50, 10, "least", "rip", 1.2),
    Recipe("above_b", 0, (2, 1), 20, 5, 3.0, "rip", 1.3),
    Recipe("above_c", 1, (1,), 50, 10, "greatest", "rip", 1.4),
    Recipe("flip_a", 0, (1,), 50, 20, "least", "rop", 0.9),
    Recipe("flip_b", 1, (1,), 50, 20, 3.0, "rop", 1.1),
    Recipe("flip_c", 2, (2, 1), 30, 10, 20.0, "rop", 1.0),
    Recipe("flip_d", 0, (1,), 100, 20, 3.0, "rop", 0.95),
    Recipe("load_a", 1, (1,), 50, 20, 1.0, "rip", 1.1),
    Recipe("load_b", 2, (1,), 50, 20, 10.0, "rip", 1.1),
    Recipe("load_c", 0, (1,), 50, 20, 30.0, "rip", 1.1),
    Recipe("load_d", 1, (1,), 50, 20, 60.0, "rip", 1.1),
    Recipe("drive_a", 2, (4,), 50, 10, 3.0, "cc", 0.0, 60.0),
    Recipe("drive_b", 0, (8,), 20, 10, 0.5, "cc", 0.0, 100.0),
)

# The slow aggressor and strong victim of each pair; its partner is matched to it. The low
# kind's aggressor rises through its pfets, which slow it under a large Cc whatever its input
# slew, so its pairs lie lower, where a small Cc keeps the fast partner's edge fast
PAIRS = {
    "low": (Recipe("pair_a", 0, (8,), 600, 5, "least", "rip", 0.3),
            Recipe("pair_b", 1, (8,), 1000, 5, 3.0, "rip", 0.25),
            Recipe("pair_c", 2, (8,), 800, 5, 20.0, "rip", 0.28)),
    "high": (Recipe("pair_a", 0, (8, 4), 600, 5, "least", "rip", 0.5),
             Recipe("pair_b", 1, (8, 4), 400, 5, 3.0, "rip", 0.8)),
}

# The lumped second calculation's case: a weak victim, where the holding resistance is the
# driver's linear-region resistance over most of the glitch
LUMPED = Recipe("lumped", 0, (1,), 50, 40, "least", "rip", 0.6)

SWEEP_BASE = Recipe("sweep", 0, (1,), 50, 20, 3.0, "rop", 0.5)
SWEEP_CC = (0.5, 0.75, 1.0, 1.25, 1.5)
SWEEP_SLEW = (20.0, 50.0, 100.0, 200.0, 400.0)
SWEEP_GROUND = (10.0, 15.0, 20.0, 30.0, 40.0)


class ChoiceError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Trial runs
# ------------------------------------------------------------------------------------------

@dataclass
class Trial:
    bench: Bench
    facts: object
    inputs: list[str]
    greatest: float
    runs: int = 0

    def outcomes(self, kind: str, cases: list[Case]) -> list[Outcome | None]:
        """Each case's outcome, or None where its run did not settle."""
        files = self.bench.run(kind, cases)
        self.runs += len(cases)
        found = []
        for case in cases:
            view = self.facts.pins[case.pin]
            try:
                found.append(outcome_of(case, read_waveform(files[case.name]),
                                              self.facts.function, view.vil, view.vih,
                                              self.bench.vdd))
            except StageError:
                found.append(None)
        return found

    def case(self, recipe: Recipe, kind: str, drive: int, cc: float, name: str) -> Case:
        pin = self.inputs[recipe.pin % len(self.inputs)]
        state = sensitising_states(self.facts.function, pin, self.inputs)[0]
        if recipe.load == "least":
            load = LEAST_LOAD
        elif recipe.load == "greatest":
            load = self.greatest
        else:
            load = float(recipe.load) * 1e-15
        return Case(name, kind, pin, state, drive, cc * 1e-15, recipe.slew * 1e-12,
                          recipe.ground * 1e-15, load)


def quantity(outcome: Outcome, target: str) -> float:
    return outcome.rip / outcome.threshold if target == "rip" else outcome.flip_ratio


def search_cc(trial: Trial, recipe: Recipe, kind: str, drive: int) -> float | None:
    """Cc (fF) at which the recipe's quantity meets its ratio, or None out of reach."""
    def values(ladder):
        cases = [trial.case(recipe, kind, drive, cc, f"trial_{index}")
                 for index, cc in enumerate(ladder)]
        return [None if outcome is None else quantity(outcome, recipe.target)
                for outcome in trial.outcomes(kind, cases)]

    def bracket(ladder, found):
        for index in range(len(ladder) - 1):
            low, high = found[index], found[index + 1]
            if low is not None and high is not None and low < recipe.ratio <= high:
                return index
        return None

    ladder = list(LADDER)
    found = values(ladder)
    index = bracket(ladder, found)
    if index is None:
        return None
    ladder = list(np.linspace(ladder[index], ladder[index + 1], REFINE))
    found = values(ladder)
    index = bracket(ladder, found)
    if index is None:
        return None
    low, high = found[index], found[index + 1]
    share = (recipe.ratio - low) / (high - low)
    return float(f"{ladder[index] + share * (ladder[index + 1] - ladder[index]):.4g}")


def chosen(trial: Trial, recipe: Recipe, kind: str, name: str) -> Case:
    if recipe.target == "cc":
        return trial.case(recipe, kind, recipe.drives[0], recipe.cc, name)
    for drive in recipe.drives:
        cc = search_cc(trial, recipe, kind, drive)
        if cc is not None:
            return trial.case(recipe, kind, drive, cc, name)
    raise ChoiceError(f"{trial.bench.cell} {kind} {recipe.name}: {recipe.target} ratio "
                      f"{recipe.ratio} is out of reach with drives {recipe.drives}")


def matched_partner(trial: Trial, reverse: Case, kind: str, name: str) -> Case:
    """Fast aggressor (20 ps) and weak victim (drive 1) whose RIP has the height and 50%
    width of `reverse`, found by Newton steps on log Cc and log ground cap."""
    target = trial.outcomes(kind, [reverse])[0]
    if target is None:
        raise ChoiceError(f"{name}: the slow-aggressor case did not settle")
    goal = np.log([target.rip, target.width])
    point = np.log([max(reverse.cc * 1e15, 5.0), 20.0])
    for _ in range(PAIR_ITERATIONS):
        trials = [point, point + [0.05, 0], point + [0, 0.05]]
        cases = [Case(f"trial_{index}", kind, reverse.pin, dict(reverse.state), 1,
                            math.exp(cc) * 1e-15, 20e-12, math.exp(ground) * 1e-15,
                            reverse.load) for index, (cc, ground) in enumerate(trials)]
        found = trial.outcomes(kind, cases)
        if any(outcome is None for outcome in found):
            raise ChoiceError(f"{name}: a trial run did not settle")
        values = [np.log([outcome.rip, outcome.width]) for outcome in found]
        if abs(found[0].rip - target.rip) <= PAIR_HEIGHT and \
                abs(found[0].width / target.width - 1) <= PAIR_WIDTH:
            cc, ground = (float(f"{math.exp(value):.5g}") for value in point)
            return Case(name, kind, reverse.pin, dict(reverse.state), 1, cc * 1e-15,
                              20e-12, ground * 1e-15, reverse.load)
        jacobian = np.column_stack([(values[1] - values[0]) / 0.05,
                                    (values[2] - values[0]) / 0.05])
        step = np.linalg.solve(jacobian, goal - values[0])
        point = point + np.clip(step, -0.5, 0.5)
    raise ChoiceError(f"{name}: no match within {PAIR_ITERATIONS} steps")


# ------------------------------------------------------------------------------------------
# One cell and kind
# ------------------------------------------------------------------------------------------

def trial_for(lib: Path, cell: str, netlist: Path, header: Path, folder: Path,
              kit: kitmod.Kit, vdd: float) -> Trial:
    facts = read_cell(lib, cell)
    folder.mkdir(parents=True, exist_ok=True)
    drivers = folder / "drivers.spice"
    drivers.write_text(driver_text(kit.cell_spice, kit.library))
    settings = dict(STAGE)
    read = read_stage(settings, "stage_cases")
    bench = Bench(folder, header, netlist, drivers, vdd, read, cell,
                        port_nodes(subckt_ports(netlist, cell), facts), facts.inputs,
                        facts.output)
    return Trial(bench, facts, facts.inputs, greatest_load(lib, cell))


def choose(lib: Path, cell: str, kind: str, netlist: Path, header: Path, folder: Path,
           kit_name: str, vdd: float) -> tuple[list[Case], Case, int]:
    trial = trial_for(lib, cell, netlist, header, folder, kitmod.load_kit(kit_name), vdd)
    cases = []
    for recipe in RECIPES:
        cases.append(chosen(trial, recipe, kind, f"{kind}_{recipe.name}"))
    if kind == "low":
        cases.append(chosen(trial, LUMPED, kind, f"{kind}_{LUMPED.name}"))
    for recipe in PAIRS[kind]:
        reverse = chosen(trial, recipe, kind, f"{kind}_{recipe.name}_slow")
        reverse.pair = f"{kind}_{recipe.name}"
        partner = matched_partner(trial, reverse, kind, f"{kind}_{recipe.name}_fast")
        partner.pair = reverse.pair
        cases += [reverse, partner]
    base = chosen(trial, SWEEP_BASE, kind, f"sweep_{kind}")
    return cases, base, trial.runs


# ------------------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------------------

def number(value: float) -> str:
    return f"{value:.5g}"


def case_line(case: Case) -> str:
    fields = [f'name = "{case.name}"', f'kind = "{case.kind}"', f'pin = "{case.pin}"',
              f'state = "{state_name(case.state)}"',
              f"drive = {case.drive}", f"cc_ff = {number(case.cc * 1e15)}",
              f"slew_ps = {number(case.slew * 1e12)}",
              f"ground_ff = {number(case.ground * 1e15)}", f"load_ff = {case.load * 1e15:.7g}"]
    if case.pair:
        fields.append(f'pair = "{case.pair}"')
    return "    { " + ", ".join(fields) + " },"


def sweep_lines(base: Case) -> list[str]:
    cc = base.cc * 1e15
    return [
        "[[cell.sweeps]]",
        f'kind      = "{base.kind}"',
        f'pin       = "{base.pin}"',
        f'state     = "{state_name(base.state)}"',
        f"drive     = {base.drive}",
        f"cc_ff     = {number(cc)}",
        f"slew_ps   = {number(base.slew * 1e12)}",
        f"ground_ff = {number(base.ground * 1e15)}",
        f"load_ff   = {base.load * 1e15:.7g}",
        "values    = { cc = [" + ", ".join(number(cc * share) for share in SWEEP_CC) + "], "
        "slew = [" + ", ".join(number(value) for value in SWEEP_SLEW) + "], "
        "ground = [" + ", ".join(number(value) for value in SWEEP_GROUND) + "], "
        "drive = [" + ", ".join(str(drive) for drive in DRIVES) + "] }",
        "",
    ]


def file_text(chosen_cells: dict, command: str) -> str:
    lines = [
        "# " + "-" * 90,
        "# stages.toml - stage reference cases and sweeps of each single-stage cell",
        "# " + "-" * 90,
        "",
        "# Generated by irna/stage/generate.py, which searches each case's Cc for its target",
        "# on the stage below and matches each pair's fast-aggressor case to its slow-aggressor",
        "# case; rerun it rather than editing a case. Command:",
        f"#   {command}",
        "",
        "[stage]",
    ]
    width = max(len(key) for key in STAGE)
    lines += [f"{key.ljust(width)} = {value:g}" if isinstance(value, float)
              else f"{key.ljust(width)} = {value}" for key, value in STAGE.items()]
    lines.append("")
    for cell, (cases, bases) in chosen_cells.items():
        lumped = f"low_{LUMPED.name}"
        lines += ["[[cell]]", f'name   = "{cell}"', f'lumped = "{lumped}"', "cases  = ["]
        lines += [case_line(case) for case in cases]
        lines += ["]", ""]
        for base in bases:
            lines += sweep_lines(base)
    return "\n".join(lines).rstrip() + "\n"


def header_file(config: configmod.Config, corner: kitmod.Corner, path: Path) -> Path:
    lines = [f"* {corner.name}"] + config.kit().model_lines(corner)
    lines += [f".option {config.spice_options}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def job(arguments: tuple) -> tuple[str, str, list, Case, int]:
    lib, cell, kind, netlist, header, folder, kit_name, vdd = arguments
    cases, base, runs = choose(lib, cell, kind, netlist, header, folder, kit_name, vdd)
    return cell, kind, cases, base, runs


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.stage.generate",
                                     description="Choose the stage reference cases and "
                                                 "sweeps, and write the case file.")
    parser.add_argument("config", help="configuration whose netlists and kit are used")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--cells", required=True, help="comma-separated cells")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--work", type=Path, default=Path("build/stage_cases"))
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        config = configmod.load(arguments.config)
        corner = kitmod.corner(config.corner_names()[0])
        arguments.work.mkdir(parents=True, exist_ok=True)
        header = header_file(config, corner, arguments.work.resolve() / "header.spice")
        cells = arguments.cells.split(",")
        tasks = []
        for cell in cells:
            netlist = netlistmod.prepare(config, cell, config.root / "build").path
            for kind in KINDS:
                tasks.append((arguments.lib, cell, kind, netlist, header,
                              (arguments.work / f"{cell}_{kind}").resolve(),
                              config.kit().name, corner.vdd))
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            done = list(pool.map(job, tasks))
    except (ChoiceError, StageError, BenchError, configmod.ConfigError,
            kitmod.KitError, netlistmod.NetlistError) as error:
        print(f"stage_cases: {error}", file=sys.stderr)
        return 1

    chosen_cells: dict = {cell: ([], []) for cell in cells}
    for cell, kind, cases, base, runs in done:
        chosen_cells[cell][0].extend(cases)
        chosen_cells[cell][1].append(base)
        print(f"# {cell} {kind}: {len(cases)} cases, {runs} trial runs", file=sys.stderr)
    command = "python -m irna.stage.generate " + " ".join(argv or sys.argv[1:])
    arguments.output.write_text(file_text(chosen_cells, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
