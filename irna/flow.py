# ------------------------------------------------------------------------------------------
# flow.py - jobs, process pool and library assembly
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import datetime
import hashlib
import json
import re
import shutil
import subprocess
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import immunity, nldm, probe
from . import pending as pendingmod
from .receiver import tables as receiver_tables
from . import kit as kitmod
from .config import Config
from .context import make_context
from .liberty import header as headermod
from .liberty import receivers, writer
from .netlist import prepare
from .spice import Runner

STEPS = ("immunity", "nldm", "receiver")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Places
# ------------------------------------------------------------------------------------------

def build_dir(config: Config) -> Path:
    return config.root / "build"


def results_dir(config: Config, corner: str) -> Path:
    return build_dir(config) / "results" / corner


def library_path(config: Config, corner: str) -> Path:
    return build_dir(config) / "lib" / corner / f"{writer.library_name(corner)}.lib"


def run_id(config: Config) -> str:
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=config.root,
                            capture_output=True, text=True)
    commit = result.stdout.strip() if result.returncode == 0 else "nogit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=config.root, capture_output=True, text=True).stdout.strip()
    return f"{stamp}-{commit}{'-dirty' if dirty else ''}"


def pending_rows(config: Config) -> list[pendingmod.Row]:
    try:
        return pendingmod.read(config.root / "signoff" / "pending")
    except pendingmod.PendingError as error:
        raise FlowError(str(error)) from None


def not_built(config: Config, corner: str) -> dict[str, str]:
    """Cells that signoff/pending lists as not present in this configuration's library."""
    return pendingmod.not_present(pending_rows(config), config.name, corner)


def lef_area(lef: Path, cell: str) -> float:
    pattern = rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;"
    match = re.search(pattern, lef.read_text(), re.M | re.S)
    if not match:
        raise FlowError(f"{lef}: no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# ------------------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    cell: str
    pin: str
    step: str
    kind: str = ""

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.pin}/{self.step}" + (f"/{self.kind}" if self.kind else "")


def jobs_of(cell: str, pin: str, step: str, kinds: tuple = immunity.KINDS) -> list[Job]:
    """A noise step runs as one job for each kind, so that two workers share a pin evenly."""
    if step == "immunity":
        return [Job(cell, pin, step, kind) for kind in kinds]
    return [Job(cell, pin, step)]


def parse_job(name: str) -> Job:
    parts = name.split("/")
    if len(parts) not in (3, 4) or parts[2] not in STEPS \
            or (len(parts) == 4) != (parts[2] == "immunity") \
            or (len(parts) == 4 and parts[3] not in immunity.KINDS):
        raise FlowError(f"job {name!r} is not CELL/PIN/immunity/KIND, CELL/PIN/nldm or "
                        f"CELL/PIN/receiver")
    return Job(*parts)


def runs_step(config: Config, cell: str, pin: str, step: str) -> bool:
    """A configuration may limit a cell's noise tables to some pins, and names the pins and
    states of its receiver models; NLDM runs on every pin."""
    if step == "receiver":
        return bool(receiver_states(config, cell, pin))
    return step != "immunity" or pin in config.noise_pins.get(cell, [pin])


def receiver_states(config: Config, cell: str, pin: str) -> list[str]:
    return [item.split("/")[1] for item in config.receiver_states.get(cell, [])
            if item.split("/")[0] == pin]


def worker_runner(config: Config) -> Runner:
    return Runner(build_dir(config))


# The grid of a noise job holds most of its points, so it reports each tenth
TENTHS = ("grid",)


class Progress:
    """A line for each finished part of one job, in the form of the job lines."""

    def __init__(self, job: str):
        self.job = job
        self.started = time.time()

    def part(self, label: str):
        steps = 10 if label in TENTHS else 1
        printed = [0]

        def report(done: int, total: int):
            step = done * steps // total
            if step > printed[0]:
                printed[0] = step
                print(f"irna: {self.job} {label} {done}/{total} points, "
                      f"{time.time() - self.started:.1f} s", flush=True)
        return report


def context_of(config: Config, corner: str, cell: str):
    return make_context(config, corner, prepare(config, cell, build_dir(config)))


def run_probe(config: Config, corner: str, cell: str) -> dict:
    runner = worker_runner(config)
    started = time.time()
    result = probe.probe(context_of(config, corner, cell), runner)
    result["seconds"] = time.time() - started
    return result


def run_job(config: Config, corner: str, job: Job, probe_result: dict) -> dict:
    runner = worker_runner(config)
    runner.reporter = Progress(job.name).part
    ctx = context_of(config, corner, job.cell)
    started = time.time()
    if job.step == "immunity":
        result = immunity.characterise_pin(ctx, probe_result, job.pin, runner, (job.kind,))
    elif job.step == "receiver":
        states = receiver_states(config, job.cell, job.pin)
        known = probe_result["pins"][job.pin]["states"]
        if set(states) - set(known):
            raise FlowError(f"{job.cell} pin {job.pin}: receiver states "
                            f"{sorted(set(states) - set(known))} are not sensitising states "
                            f"{known}")
        result = receiver_tables.characterise_pin(ctx, states, job.pin, runner,
                                                  ctx.netlist.path.read_text())
        result["transients"] = 0
    else:
        result = nldm.characterise_pin(ctx, probe_result, job.pin, runner)
    result["seconds"] = time.time() - started
    result["sessions"] = runner.runs
    result["cached"] = runner.hits
    return result


def guarded(function, *args):
    try:
        return True, function(*args)
    except Exception as error:
        return False, f"{type(error).__name__}: {error}\n{traceback.format_exc(limit=3)}"


def base_points(job: Job, probe_result: dict) -> int:
    """Points of a job's base grid over its states and tables, before the band and probes."""
    states = len(probe_result["pins"][job.pin]["states"])
    grid = immunity.base_grid(probe_result, job.pin)
    if job.step == "immunity":
        return len(grid.widths) * len(grid.loads) * states
    if job.step == "receiver":
        return RECEIVER_POINTS * states
    return nldm.SLEW_POINTS * len(grid.loads) * states * len(nldm.TABLES)


# Rough transients a base point costs, for running the longest jobs first and for the
# estimate that `irna jobs` prints: a low or high point bisects, a beyond-rail point is rail
# after one run, and an NLDM job's base grid is about half of its runs. Screening is not
# counted, so a pin with several states is estimated as if every state were kept.
COST = {"low": 12.0, "high": 12.0, "below_low": 1.5, "above_high": 1.5, "": 2.0}

# A receiver model of one state costs about as much as this many base points of an NLDM
# job; it is a DC and ac sweep, not transients (17 to 73 s of one core a state in CI run
# 20261221T011711Z-56f6a4e)
RECEIVER_POINTS = 400


# A transient's time grows with the cell's transistors: about 12 ms with 4 (nand2_1), 25 ms
# with 12 (nor3_2) and 37 ms with 20 (clkinv_8) in run 20261220T090853Z-64a6427, so the order
# weighs each job by its transistors plus 4
DEVICE_OFFSET = 4


def estimate(job: Job, probe_result: dict) -> float:
    """Rough transients of a job's base grid, which `irna jobs` prints; the pool's order
    weighs it by the cell's transistors (weight)."""
    return base_points(job, probe_result) * COST[job.kind]


def weight(job: Job, probe_result: dict) -> float:
    """Rough cost of a job in transient time, which sets the longest-first order."""
    return estimate(job, probe_result) * (probe_result["devices"] + DEVICE_OFFSET)


# ------------------------------------------------------------------------------------------
# Characterise
# ------------------------------------------------------------------------------------------

def characterise(config: Config, corner: str, jobs: int, only: list[str] | None = None,
                 pins: list[str] | None = None, steps: list[str] | None = None,
                 command: str = "", kinds: tuple | None = None) -> int:
    steps = steps or list(STEPS)
    kinds = tuple(kinds or immunity.KINDS)
    if set(kinds) - set(immunity.KINDS):
        raise FlowError(f"unknown noise kinds {sorted(set(kinds) - set(immunity.KINDS))}")
    unknown = [step for step in steps if step not in STEPS]
    if unknown:
        raise FlowError(f"unknown steps {unknown}; known are {list(STEPS)}")
    skipped = not_built(config, corner)
    cells = [cell for cell in config.cells if cell not in skipped]
    for cell, reason in skipped.items():
        print(f"irna: {cell} left out, signoff/pending says: {reason}")
    targets = [cell for cell in cells if not only or cell in only]
    if only and set(only) - set(config.cells):
        raise FlowError(f"--only names cells not in {config.path.name}: {sorted(set(only) - set(config.cells))}")

    out = results_dir(config, corner)
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()
    this_run = run_id(config)
    failures: dict[str, str] = {}

    with ProcessPoolExecutor(max_workers=jobs) as pool:

        # Probe every target cell
        probes = {}
        futures = {pool.submit(guarded, run_probe, config, corner, cell): cell for cell in targets}
        for future in as_completed(futures):
            cell = futures[future]
            ok, value = future.result()
            if ok:
                probes[cell] = value
                print(f"irna: probe {cell} done ({value['seconds']:.1f} s)", flush=True)
            else:
                failures[cell] = f"probe: {value}"
                print(f"irna: probe {cell} FAILED: {value}", flush=True)

        for cell, wanted in config.noise_pins.items():
            if cell in probes and set(wanted) - set(probes[cell]["pins"]):
                raise FlowError(f"{config.path.name}: noise pins {sorted(set(wanted) - set(probes[cell]['pins']))} "
                                f"are not input pins of {cell}")

        # Pin jobs, longest first
        job_list = [job for cell in probes for pin in probes[cell]["pins"]
                    if not pins or pin in pins for step in steps
                    if runs_step(config, cell, pin, step)
                    for job in jobs_of(cell, pin, step, kinds)]
        job_list.sort(key=lambda job: -weight(job, probes[job.cell]))
        done: dict[Job, dict] = {}
        futures = {pool.submit(guarded, run_job, config, corner, job, probes[job.cell]): job
                   for job in job_list}
        for count, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            ok, value = future.result()
            if ok:
                done[job] = value
                extra = f", {value['points']} points, {value['transients']} transients"
                screens = [table["screen"] for table in value.get("tables", {}).values()
                           if "screen" in table and len(table["screen"]["states"]) > 1]
                for screen in screens:
                    extra += (f", states kept {len(screen['kept'])} of {len(screen['states'])}"
                              f" ({' '.join(screen['kept'])})")
                print(f"irna: [{count}/{len(job_list)}] {job.name} {value['seconds']:.1f} s"
                      f"{extra}", flush=True)
            else:
                failures[job.cell] = f"{job.name}: {value}"
                print(f"irna: [{count}/{len(job_list)}] {job.name} FAILED: {value}", flush=True)

    # Results, merged into what earlier runs left for the steps not run now
    for cell in probes:
        if cell in failures:
            (out / f"{cell}.json").unlink(missing_ok=True)
            continue
        path = out / f"{cell}.json"
        previous = json.loads(path.read_text()) if path.is_file() else None
        result = assemble(config, corner, cell, probes[cell], done, steps, pins, previous, kinds)
        result.setdefault("runs", {}).update({step: this_run for step in ["probe", *steps]})
        path.write_text(json.dumps(result, indent=1))

    jobs_log = [{"job": job.name, "seconds": round(value["seconds"], 1),
                 "points": value.get("points"), "transients": value.get("transients")}
                for job, value in done.items()]
    (out / "jobs.json").write_text(json.dumps({"workers": jobs, "seconds": time.time() - started,
                                               "jobs": jobs_log}, indent=1))
    summary = write_library_from_results(config, corner, command, failures)
    print(f"irna: {len(targets)} cells in {time.time() - started:.0f} s; "
          f"{summary['written']} written, {len(summary['left_out'])} left out", flush=True)

    # A crash is a failure; a measured miss leaves the cell out and is listed in pending
    return 1 if failures or summary.get("receivers_unlisted") else 0


def assemble(config: Config, corner: str, cell: str, probe_result: dict, done: dict,
             steps: list, pins: list | None, previous: dict | None,
             kinds: tuple = immunity.KINDS) -> dict:
    ctx = context_of(config, corner, cell)
    netlist_text = ctx.netlist.path.read_bytes()
    result = previous or {"pins": {}}
    result.update({
        "cell": cell, "corner": corner, "vdd": ctx.vdd, "temp": ctx.corner.temp,
        "netlist": {"source": ctx.netlist.source,
                    "path": str(ctx.netlist.path.relative_to(config.root)),
                    "sha256": hashlib.sha256(netlist_text).hexdigest()},
        "area": lef_area(config.kit().lef, cell),
        "inputs": ctx.inputs, "output": ctx.output,
        "function": probe_result["function"], "edge": immunity.EDGE,
        "probe": {key: probe_result[key] for key in ("c_min", "c_max", "slew_at_c_max", "truth")},
    })
    for pin, entry in probe_result["pins"].items():
        pin_result = result["pins"].setdefault(pin, {})
        pin_result.update({"sense": entry["sense"], "states": entry["states"], "vil": entry["vil"],
                           "vih": entry["vih"], "dc_states": entry["dc_states"], "td": entry["td"]})
        if pins and pin not in pins:
            continue
        if "immunity" in steps and runs_step(config, cell, pin, "immunity"):
            parts = {kind: done[Job(cell, pin, "immunity", kind)] for kind in kinds}
            record = pin_result.setdefault("immunity", {"out_of_bound": {}, "log": []})
            record["out_of_bound"] = {kind: value for kind, value in record["out_of_bound"].items()
                                      if kind not in kinds}
            record["log"] = []
            for kind, job in parts.items():
                pin_result.setdefault("noise", {}).update(job["tables"])
                record["out_of_bound"].update(job["out_of_bound"])
                record["log"] += [dict(entry, kind=kind) for entry in job["log"]]
            record.update({key: sum(job[key] for job in parts.values())
                           for key in ("points", "transients", "seconds")})
        if "receiver" in steps and runs_step(config, cell, pin, "receiver"):
            job = done[Job(cell, pin, "receiver")]
            pin_result["receiver"] = {key: job[key] for key in ("models", "unserved", "seconds",
                                                                "points")}
        if "nldm" in steps:
            job = done[Job(cell, pin, "nldm")]
            pin_result["nldm"] = job["tables"]
            pin_result["capacitance"] = job["capacitance"]
            pin_result["nldm_check"] = {key: job[key] for key in
                                        ("middle_worst_ratio", "added", "seconds")}
    return result


# ------------------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------------------

NOISE_KINDS = immunity.KINDS
NOT_CHARACTERISED = "not characterised in this configuration"


def cell_misses(result: dict, noise_pins: list[str] | None = None) -> list[str]:
    """Why a cell may not be written at all: a pin without NLDM tables, or without the
    noise results that its configuration asks for."""
    found = []
    for pin, entry in result["pins"].items():
        if "nldm" not in entry:
            found.append(f"pin {pin} has no NLDM tables")
        if (noise_pins is None or pin in noise_pins) and "noise" not in entry:
            found.append(f"pin {pin} has no noise tables")
    return found


def table_misses(result: dict) -> list[dict]:
    """Noise tables that refinement left beyond the playback bound, with their worst probe."""
    found = []
    for pin, entry in result["pins"].items():
        out_of_bound = entry.get("immunity", {}).get("out_of_bound", {})
        for kind in NOISE_KINDS:
            if kind not in out_of_bound:
                continue
            points = out_of_bound[kind]
            if not points or len(points[0]) != 3:
                raise FlowError(f"{result['cell']} pin {pin} {kind}: out-of-bound entry "
                                f"{points!r} is not a list of (W, C, ratio)")
            width, load, ratio = points[0]
            found.append({"cell": result["cell"], "pin": pin, "kind": kind, "width": width,
                          "load": load, "ratio": ratio,
                          "run": result.get("runs", {}).get("immunity", "unknown run")})
    return found


def miss_text(miss: dict) -> str:
    return (f"refinement leaves a probe of the {miss['kind']} table at {miss['ratio']:.2f} of "
            f"the playback bound (W {miss['width'] * 1e12:.1f} ps, C {miss['load'] * 1e15:.2f} fF; "
            f"run {miss['run']})")


def pending_key(config: Config, miss: dict) -> str:
    return f"left_out:noise:{config.name}/{miss['cell']}/{miss['pin']}/{miss['kind']}"


def for_library(result: dict, noise_pins: list[str] | None = None) -> tuple[dict, list[dict]]:
    """A copy of a cell's results that holds only the noise tables to be written, each left
    out table named with its reason, and the tables that missed."""
    written = json.loads(json.dumps(result))
    missed = [miss for miss in table_misses(result) if noise_pins is None or miss["pin"] in noise_pins]
    for pin, entry in written["pins"].items():
        left_out = {}
        if noise_pins is not None and pin not in noise_pins:
            entry.pop("noise", None)
            left_out = {kind: NOT_CHARACTERISED for kind in NOISE_KINDS}
        for miss in missed:
            if miss["pin"] == pin and kind_written(entry, miss["kind"]):
                del entry["noise"][miss["kind"]]
                left_out[miss["kind"]] = miss_text(miss)
        entry["noise_left_out"] = left_out
    return written, missed


def kind_written(entry: dict, kind: str) -> bool:
    return kind in entry.get("noise", {})


def shipped_header(config: Config, corner: str):
    return headermod.read_header(config.kit().shipped_lib(kitmod.corner(corner)))


def runs_of(results: list[dict]) -> str:
    """The characterisation runs that made the stored results."""
    runs = set()
    for result in results:
        if not result.get("runs"):
            raise FlowError(f"{result['cell']}: stored results name no run")
        runs |= set(result["runs"].values())
    return ", ".join(sorted(runs))


def require_results(config: Config, corner: str) -> None:
    """Jobs run alone by `irna job` leave their sessions in build/cache and no cell results,
    so `irna write` after them names the command that writes the results."""
    folder = results_dir(config, corner)
    skipped = not_built(config, corner)
    if any((folder / f"{cell}.json").is_file() for cell in config.cells if cell not in skipped):
        return
    again = "" if corner == "tt" else f" --corner {corner}"
    raise FlowError(f"{shown(config, folder)} holds no cell results of "
                    f"{shown(config, config.path)}; run `irna characterise "
                    f"{shown(config, config.path)}{again}` first, which writes them and takes the "
                    f"sessions of jobs already run by `irna job` from "
                    f"{shown(config, build_dir(config) / 'cache')}")


def shown(config: Config, path: Path) -> Path:
    return path.relative_to(config.root) if path.is_relative_to(config.root) else path


def write_library_from_results(config: Config, corner: str, command: str,
                               failures: dict | None = None) -> dict:
    failures = dict(failures or {})
    skipped = not_built(config, corner)
    results, tables_left_out = [], []
    for cell in config.cells:
        if cell in skipped or cell in failures:
            continue
        path = results_dir(config, corner) / f"{cell}.json"
        if not path.is_file():
            failures[cell] = f"no results in {path.relative_to(config.root)}"
            continue
        result = json.loads(path.read_text())
        noise_pins = config.noise_pins.get(cell)
        missed = cell_misses(result, noise_pins)
        if missed:
            failures[cell] = "; ".join(missed)
            continue
        written, tables = for_library(result, noise_pins)
        results.append(written)
        tables_left_out += tables

    # The folder holds exactly this configuration's library
    folder = library_path(config, corner).parent
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    summary = {"written": len(results), "left_out": failures, "library": None,
               "tables_left_out": [dict(miss, row=pending_key(config, miss))
                                   for miss in tables_left_out]}
    if results:
        header = shipped_header(config, corner)
        run = {"id": runs_of(results), "command": command or " ".join(sys.argv)}
        writer.write_library(results, header, corner, library_path(config, corner), run)
        summary["library"] = str(library_path(config, corner).relative_to(config.root))
        summary["run"] = run
        summary.update(write_receivers(config, corner, results, run))
    for cell, reason in failures.items():
        print(f"irna: {cell} LEFT OUT of the library: {reason.splitlines()[0]}", flush=True)

    # A left-out table must stand in signoff/pending under this row, which playback checks
    for miss in tables_left_out:
        print(f"irna: {miss['cell']} pin {miss['pin']} {miss['kind']} table LEFT OUT; its row: "
              f"{pending_key(config, miss)}  {miss_text(miss)}", flush=True)
    (results_dir(config, corner) / "summary.json").write_text(json.dumps(summary, indent=1))
    return summary


def receiver_rows(config: Config) -> dict[str, str]:
    """Receiver models that signoff/pending lists as left out, by CELL/PIN/STATE."""
    return pendingmod.left_out(pending_rows(config), "receiver", config.name)


def write_receivers(config: Config, corner: str, results: list[dict], run: dict) -> dict:
    """The companion file of receiver models. A model that is unserved, or listed in
    signoff/pending as missing the stage bound, is left out; one left out but not listed,
    or listed but served and unlisted, is an error of the build."""
    listed = receiver_rows(config)
    models, left_out, unlisted = [], [], []
    for result in results:
        for pin, entry in result["pins"].items():
            if "receiver" not in entry:
                continue
            found = entry["receiver"]
            for state, reason in found["unserved"].items():
                key = f"{result['cell']}/{pin}/{state}"
                left_out.append(f"{key}: {reason}")
                if key not in listed:
                    unlisted.append(key)
            for state, data in found["models"].items():
                key = f"{result['cell']}/{pin}/{state}"
                if key in listed:
                    left_out.append(f"{key}: {listed[key]}")
                else:
                    models.append(receiver_tables.model_from_dict(data))
    for key in unlisted:
        print(f"irna: receiver model {key} LEFT OUT and not listed; its row: "
              f"left_out:receiver:{config.name}/{key}", flush=True)
    path = receivers.path_beside(library_path(config, corner))
    if not models:
        return {"receivers": None, "receivers_left_out": left_out, "receivers_unlisted": unlisted}
    vdd = models[0].vdd
    temperature = kitmod.corner(corner).temp
    receivers.write_models(models, corner, vdd, temperature, path, run, left_out)
    return {"receivers": str(path.relative_to(config.root)), "receivers_left_out": left_out,
            "receivers_unlisted": unlisted}


def write_sample(config: Config, corner: str, cells: list[str], output: Path, command: str) -> Path:
    """A committed sample: stored results of some cells, written by the same writer."""
    results = []
    for cell in cells:
        path = results_dir(config, corner) / f"{cell}.json"
        if not path.is_file():
            raise FlowError(f"no results for {cell} in {path.parent}")
        result = json.loads(path.read_text())
        noise_pins = config.noise_pins.get(cell)
        missed = cell_misses(result, noise_pins)
        if missed:
            raise FlowError(f"{cell} is left out of the library: {missed[0]}")
        results.append(for_library(result, noise_pins)[0])
    header = shipped_header(config, corner)
    run = {"id": runs_of(results), "command": command}
    path = writer.write_library(results, header, corner, output, run)

    # The sample's receiver models, beside it, less those that signoff/pending leaves out
    listed = receiver_rows(config)
    models = [model for model in (receiver_tables.model_from_dict(data) for result in results
                                  for entry in result["pins"].values()
                                  for data in entry.get("receiver", {}).get("models", {}).values())
              if model.key not in listed]
    if models:
        receivers.write_models(models, corner, models[0].vdd, kitmod.corner(corner).temp,
                               output.with_name(f"{output.stem}_receivers{output.suffix}"),
                               run, [])
    return path


# ------------------------------------------------------------------------------------------
# Job listing
# ------------------------------------------------------------------------------------------

def list_jobs(config: Config, corner: str) -> list[tuple[Job, int, float]]:
    skipped = not_built(config, corner)
    listing = []
    for cell in config.cells:
        if cell in skipped:
            continue
        probe_result = run_probe(config, corner, cell)
        for pin in probe_result["pins"]:
            for step in STEPS:
                if not runs_step(config, cell, pin, step):
                    continue
                for job in jobs_of(cell, pin, step):
                    listing.append((job, base_points(job, probe_result),
                                    estimate(job, probe_result), weight(job, probe_result)))
    return [item[:3] for item in sorted(listing, key=lambda item: -item[3])]


def last_run(config: Config, corner: str) -> dict[str, dict]:
    """Figures of each job of the last characterisation run, from its jobs.json."""
    path = results_dir(config, corner) / "jobs.json"
    if not path.is_file():
        return {}
    try:
        return {entry["job"]: entry for entry in json.loads(path.read_text())["jobs"]}
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path.relative_to(config.root)} does not hold a job list: {error}") from None


def jobs_table(config: Config, corner: str) -> list[str]:
    """Each job, longest first: its base points and the transients estimated for its base
    grid, before a run, and the points and transients that the last run of it spent. The
    band and refinement are not in the estimate: in run 20261220T102103Z-a14b349 the jobs
    spent 294,624 transients against an estimate of 57,522."""
    last = last_run(config, corner)
    lines = [f"{'job':50s} {'base points':>11s} {'base grid':>10s}   {'last run':>8s} "
             f"{'points':>7s} {'transients':>10s} {'seconds':>8s}",
             f"{'':50s} {'':>11s} {'estimate':>10s}"]
    total = [0, 0.0, 0, 0]
    for job, points, transients in list_jobs(config, corner):
        done = last.get(job.name)
        tail = (f"{'':>8s} {done['points']:7d} {done['transients']:10d} {done['seconds']:8.1f}"
                if done else f"{'':>8s} {'-':>7s} {'-':>10s} {'-':>8s}")
        lines.append(f"{job.name:50s} {points:11d} {transients:10.0f}   {tail}")
        total[0] += points
        total[1] += transients
        if done:
            total[2] += done["points"]
            total[3] += done["transients"]
    lines.append(f"{'total':50s} {total[0]:11d} {total[1]:10.0f}   {'':>8s} {total[2]:7d} {total[3]:10d}")
    if not last:
        lines.append("no earlier run in this build folder; estimates only")
    return lines


def run_one(config: Config, corner: str, name: str) -> dict:
    job = parse_job(name)
    if job.cell not in config.cells:
        raise FlowError(f"{job.cell} is not a cell of {config.path.name}")
    probe_result = run_probe(config, corner, job.cell)
    if job.pin not in probe_result["pins"]:
        raise FlowError(f"{job.cell} has no input pin {job.pin}")
    return run_job(config, corner, job, probe_result)
