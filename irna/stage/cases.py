# ------------------------------------------------------------------------------------------
# cases.py - stage case file: the stage, cases and sweeps
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from irna.cell import StateError, parse_state

KINDS = ("low", "high")
DRIVES = (1, 2, 4, 6, 8)
FACTORS = ("cc", "slew", "ground", "drive")
LEAST_SWEEP_VALUES = 5

# The stage and its replay run at this relative tolerance, tighter than irna's 1e-3: at 1e-3
# the gap between them stayed at 0.2 to 0.7 mV from 1 ps down to 0.25 ps steps, which is
# the solver's tolerance, and at 1e-4 it fell to about 0.05 mV
RELTOL = 1e-4


class StageError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    segments: int
    victim_r: float
    aggressor_r: float
    aggressor_ground: float
    aggressor_drive: int
    start: float
    tail: float
    step: float


@dataclass
class Case:
    name: str
    kind: str
    pin: str
    state: dict
    drive: int
    cc: float
    slew: float
    ground: float
    load: float
    pair: str = ""
    role: str = "reference"

    def varied(self, name: str, factor: str, value: float, role: str) -> "Case":
        values = {"cc": self.cc, "slew": self.slew, "ground": self.ground, "drive": self.drive}
        values[factor] = int(value) if factor == "drive" else value
        return Case(name, self.kind, self.pin, dict(self.state), values["drive"], values["cc"],
                    values["slew"], values["ground"], self.load, role=role)


@dataclass
class Sweep:
    kind: str
    base: Case
    values: dict


@dataclass
class CaseFile:
    stage: Stage
    cases: list[Case]
    sweeps: list[Sweep]
    lumped: str


STAGE_KEYS = {"segments": int, "victim_r_ohm": float, "aggressor_r_ohm": float,
              "aggressor_ground_ff": float, "aggressor_drive": int, "start_ps": float,
              "tail_ps": float, "step_ps": float}
CASE_KEYS = {"name", "kind", "pin", "state", "drive", "cc_ff", "slew_ps", "ground_ff", "load_ff",
             "pair"}
SWEEP_KEYS = {"kind", "pin", "state", "drive", "cc_ff", "slew_ps", "ground_ff", "load_ff"}


def positive(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StageError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise StageError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def drive_of(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value not in DRIVES:
        raise StageError(f"{what}: drive {value!r} is not one of {DRIVES}")
    return value


def read_stage(table, origin: str) -> Stage:
    if not isinstance(table, dict):
        raise StageError(f"{origin}: no [stage] table")
    unknown = sorted(set(table) - set(STAGE_KEYS))
    missing = sorted(set(STAGE_KEYS) - set(table))
    if unknown or missing:
        raise StageError(f"{origin}: [stage] unknown keys {unknown}, missing keys {missing}")
    values = {key: positive(table[key], f"{origin}: [stage] {key}") for key in STAGE_KEYS}
    if not float(table["segments"]).is_integer() or table["segments"] < 1:
        raise StageError(f"{origin}: [stage] segments must be a whole number")
    return Stage(int(values["segments"]), values["victim_r_ohm"], values["aggressor_r_ohm"],
                 values["aggressor_ground_ff"] * 1e-15,
                 drive_of(table["aggressor_drive"], f"{origin}: [stage]"),
                 values["start_ps"] * 1e-12, values["tail_ps"] * 1e-12,
                 values["step_ps"] * 1e-12)


def case_state(text, pin: str, inputs: list[str], where: str) -> dict:
    try:
        return parse_state(text, pin, inputs)
    except StateError as error:
        raise StageError(f"{where}: {error}") from None


def read_case(entry, inputs: list[str], keys: set, where: str) -> dict:
    if not isinstance(entry, dict):
        raise StageError(f"{where}: not a table")
    unknown = sorted(set(entry) - keys)
    required = keys - {"pair"}
    missing = sorted(required - set(entry))
    if unknown or missing:
        raise StageError(f"{where}: unknown keys {unknown}, missing keys {missing}")
    kind = entry["kind"]
    if kind not in KINDS:
        raise StageError(f"{where}: kind '{kind}' is not one of {KINDS}")
    pin = entry["pin"]
    if pin not in inputs:
        raise StageError(f"{where}: pin '{pin}' is not an input of the cell ({inputs})")
    return {"kind": kind, "pin": pin,
            "state": case_state(entry["state"], pin, inputs, where),
            "drive": drive_of(entry["drive"], where),
            "cc": positive(entry["cc_ff"], f"{where}: cc_ff") * 1e-15,
            "slew": positive(entry["slew_ps"], f"{where}: slew_ps") * 1e-12,
            "ground": positive(entry["ground_ff"], f"{where}: ground_ff") * 1e-15,
            "load": positive(entry["load_ff"], f"{where}: load_ff") * 1e-15}


def read_case_file(path: Path, cell: str, inputs: list[str]) -> CaseFile:
    if not path.is_file():
        raise StageError(f"case file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StageError(f"{path} is not valid TOML: {error}") from None
    stage = read_stage(data.get("stage"), str(path))
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise StageError(f"{path}: {len(entries)} [[cell]] tables for {cell}, expected 1")
    entry = entries[0]
    unknown = sorted(set(entry) - {"name", "cases", "sweeps", "lumped"})
    if unknown:
        raise StageError(f"{path}: {cell} has unknown keys {unknown}")

    cases = []
    for number, item in enumerate(entry.get("cases", []), 1):
        where = f"{path}: {cell} case {number}"
        values = read_case(item, inputs, CASE_KEYS, where)
        name = item["name"]
        if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name):
            raise StageError(f"{where}: name {name!r} must be lower-case letters, digits or _")
        cases.append(Case(name=name, pair=str(item.get("pair", "")), **values))
    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StageError(f"{path}: {cell} repeats case names {repeated}")
    if not cases:
        raise StageError(f"{path}: {cell} has no cases")

    sweeps = []
    for number, item in enumerate(entry.get("sweeps", []), 1):
        where = f"{path}: {cell} sweep {number}"
        if not isinstance(item, dict) or "values" not in item:
            raise StageError(f"{where}: needs a values table")
        base = read_case({key: value for key, value in item.items() if key != "values"},
                         inputs, SWEEP_KEYS, where)
        values = read_sweep_values(item["values"], where)
        sweeps.append(Sweep(base["kind"], Case(name=f"sweep_{base['kind']}", **base), values))

    lumped = entry.get("lumped")
    if lumped not in names:
        raise StageError(f"{path}: {cell} lumped case {lumped!r} is not one of its cases")
    return CaseFile(stage, cases, sweeps, lumped)


def read_sweep_values(table, where: str) -> dict:
    if not isinstance(table, dict) or sorted(table) != sorted(FACTORS):
        raise StageError(f"{where}: values must give exactly {FACTORS}")
    found = {}
    for factor in FACTORS:
        values = table[factor]
        if not isinstance(values, list) or len(values) < LEAST_SWEEP_VALUES:
            raise StageError(f"{where}: {factor} needs at least {LEAST_SWEEP_VALUES} values")
        if factor == "drive":
            found[factor] = [drive_of(value, f"{where}: {factor}") for value in values]
        else:
            scale = 1e-12 if factor == "slew" else 1e-15
            found[factor] = [positive(value, f"{where}: {factor}") * scale for value in values]
        if len(set(found[factor])) != len(found[factor]):
            raise StageError(f"{where}: {factor} repeats a value")
    return found


def sweep_cases(sweep: Sweep) -> list[Case]:
    cases = []
    for factor in FACTORS:
        for number, value in enumerate(sweep.values[factor]):
            cases.append(sweep.base.varied(f"sweep_{sweep.kind}_{factor}_{number}", factor,
                                           value, f"sweep_{factor}"))
    return cases


def lumped_cases(case: Case) -> list[Case]:
    return [case.varied(f"{case.name}_cc_doubled", "cc", case.cc * 2, "lumped_doubled"),
            case.varied(f"{case.name}_cc_halved", "cc", case.cc / 2, "lumped_halved")]
