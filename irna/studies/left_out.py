# ------------------------------------------------------------------------------------------
# left_out.py - study of the cells that signoff/pending leaves out
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import csv
import json
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import pending
from ..config import ConfigError, load

STUDY = "irna-left-out"
FOLDER = Path("build/left-out")
REPORT = Path("reports/left-out.md")
INCLUDES = ("signoff/irna.limits.toml", "signoff/irna.common.toml")

# The checks that judge the timing tables; the lock check needs the shared lock folder beside
# the project's root, which a study folder under build/ has not got
CHECKS = "liberty,arcs,reference"

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ROW = re.compile(r"^(?P<name>[^:]+):liberty:(?P<cell>[^/]+)/(?P<corner>[^/]+)/present$")


class StudyError(Exception):
    pass


@dataclass
class Variant:
    """One study folder: the left-out cells of one kind of netlist."""
    netlist: str
    cells: dict = field(default_factory=dict)     # cell -> netlist keys
    corners: set = field(default_factory=set)

    @property
    def root(self) -> Path:
        return FOLDER / self.netlist


# ------------------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------------------

def left_out(root: Path) -> dict[tuple[str, str], tuple[str, dict]]:
    """(cell, corner) -> (reason, netlist keys) for each row that leaves a built cell out."""
    found = {}
    for row in pending.read(root / "signoff" / "pending"):
        match = ROW.match(row.key)
        if not match or not row.reason.startswith("left out"):
            continue
        config = load(f"signoff/{match['name']}.toml", root=root)
        cell, corner = match["cell"], match["corner"]
        if cell not in config.cells:
            raise StudyError(f"pending row {row.key} names a cell that {config.path.name} lacks")
        keys = config.entry(cell).keys()
        if (cell, corner) in found and found[(cell, corner)][1] != keys:
            raise StudyError(f"{cell}: configurations state different netlist keys")
        found.setdefault((cell, corner), (row.reason, keys))
    return found


def variants(cells: dict) -> list[Variant]:
    """Each cell on its configured netlist and, where that is an extraction, the kit's too."""
    by_netlist: dict[str, Variant] = {}
    for (cell, corner), (_, keys) in sorted(cells.items()):
        wanted = [("extracted", keys), ("plain", {})] if keys.get("parasitics") == "c" \
            else [("plain" if not keys else "file", keys)]
        for netlist, cell_keys in wanted:
            variant = by_netlist.setdefault(netlist, Variant(netlist))
            variant.cells[cell] = cell_keys
            variant.corners.add(corner)
    return list(by_netlist.values())


def configuration(variant: Variant) -> str:
    lines = [f"# {STUDY}.toml - left-out cells on the {variant.netlist} netlist, written by irna",
             f"include = {json.dumps(list(INCLUDES))}", "", "[library]",
             f"cells = {json.dumps(sorted(variant.cells))}"]
    for cell, keys in sorted(variant.cells.items()):
        if keys:
            lines += ["", "[[cell]]", f"name = {json.dumps(cell)}"]
            lines += [f"{key} = {json.dumps(value)}" for key, value in keys.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def prepare_folder(root: Path, variant: Variant) -> Path:
    folder = root / variant.root
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "signoff").mkdir(parents=True)
    for name in INCLUDES:
        shutil.copy2(root / name, folder / name)
    (folder / "signoff" / f"{STUDY}.toml").write_text(configuration(variant))
    return folder


def run(command: list[str], folder: Path, log: Path) -> int:
    print(f"left-out: {' '.join(command)} (in {folder})", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            print(f"  {line.rstrip()}", flush=True)
        return process.wait()


def characterise_and_judge(root: Path, variant: Variant, jobs: int) -> dict:
    folder = prepare_folder(root, variant)
    config = f"signoff/{STUDY}.toml"
    for corner in sorted(variant.corners):
        built = run([sys.executable, "-m", "irna.cli", "characterise", config, "--corner", corner,
                     "--jobs", str(jobs)], folder, folder / f"characterise.{corner}.txt")
        if built != 0:
            raise StudyError(f"irna characterise failed in {folder} (see characterise.{corner}.txt)")
    judged = run(["signoff", "run", config, "--only", CHECKS], folder, folder / "signoff.txt")
    if judged not in (0, 1):
        raise StudyError(f"signoff run failed to judge in {folder} (exit {judged})")
    return stored(root, variant)


def stored(root: Path, variant: Variant) -> dict:
    """What a study folder's runs left: signoff's report and irna's run."""
    folder = root / variant.root
    report_path = folder / "build" / "signoff" / STUDY / "report.json"
    summaries = {corner: folder / "build" / "results" / corner / "summary.json"
                 for corner in sorted(variant.corners)}
    for path in (report_path, folder / "signoff.txt", *summaries.values()):
        if not path.is_file():
            raise StudyError(f"{path} is missing; run the study first")
    runs = {corner: json.loads(path.read_text()).get("run", {}).get("id")
            for corner, path in summaries.items()}
    if not all(runs.values()):
        raise StudyError(f"{folder}: a corner's results name no run")
    return {"folder": folder.relative_to(root), "report": json.loads(report_path.read_text()),
            "verdict": last_line(folder / "signoff.txt"), "irna_runs": runs,
            "reference": reference_rows(folder / "build" / "signoff" / STUDY / "models")}


def last_line(path: Path) -> str:
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise StudyError(f"{path} is empty")
    return lines[-1].strip()


def reference_rows(models: Path) -> dict:
    """corner -> rows of signoff's comparison with the kit's tables."""
    found = {}
    for path in sorted(models.glob("reference.*.csv")):
        corner = path.name.split(".")[1]
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        for row in rows:
            for key in ("own_ps", "kit_ps"):
                try:
                    row[key] = float(row[key])
                except (KeyError, ValueError):
                    raise StudyError(f"{path}: row {row} has no number in {key}") from None
            if row["kit_ps"] <= 0:
                raise StudyError(f"{path}: row {row} has a kit value that is not positive")
        found[corner] = rows
    if not found:
        raise StudyError(f"no reference.CORNER.csv in {models}")
    return found


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------

def errors(rows: list[dict]) -> list[float]:
    return [row["own_ps"] / row["kit_ps"] - 1 for row in rows]


def medians(rows: list[dict], cell: str) -> dict:
    """Median error against the kit, absolute and signed, in all and per table, in %."""
    own = [row for row in rows if row["cell"] == cell]
    if not own:
        raise StudyError(f"signoff compared no table of {cell} with the kit")
    result = {"all": 100 * statistics.median(abs(value) for value in errors(own)),
              "count": len(own)}
    for table in TABLES:
        values = errors([row for row in own if row["table"] == table])
        if not values:
            raise StudyError(f"{cell}: no {table} rows in signoff's reference comparison")
        result[table] = (100 * statistics.median(abs(value) for value in values),
                         100 * statistics.median(values))
    return result


def by_load(rows: list[dict], cell: str, table: str) -> tuple[float, float, float]:
    """Signed median of irna / kit - 1 at the first, middle and last load of the kit's index, in %."""
    columns: dict[int, list[float]] = {}
    for row in rows:
        if row["cell"] != cell or row["table"] != table:
            continue
        parts = str(row["index"]).split()
        if len(parts) != 2 or not parts[1].isdigit():
            raise StudyError(f"{cell} {table}: index {row['index']!r} is not 'SLEW LOAD'")
        columns.setdefault(int(parts[1]), []).extend(errors([row]))
    if not columns:
        raise StudyError(f"signoff compared no {table} of {cell} with the kit")
    loads = sorted(columns)
    return tuple(100 * statistics.median(columns[load])
                 for load in (loads[0], loads[len(loads) // 2], loads[-1]))


def pairs(first: list[dict], second: list[dict], cell: str) -> dict:
    """Median of first over second - 1 at the kit's common points, per table, in %."""
    key = lambda row: (row["arc"], row["table"], row["index"])
    seconds = {key(row): row["own_ps"] for row in second if row["cell"] == cell}
    result = {}
    for table in TABLES:
        ratios = [row["own_ps"] / seconds[key(row)] - 1 for row in first
                  if row["cell"] == cell and row["table"] == table and key(row) in seconds]
        if not ratios:
            raise StudyError(f"{cell}: no common {table} points between the two netlists")
        result[table] = 100 * statistics.median(ratios)
    return result


def arc_table(name: str) -> str | None:
    """Liberty table of an arcs item named CELL/CORNER/delay|slew/ARC/EDGE[/between]."""
    parts = name.split("/")
    if len(parts) < 5 or parts[2] not in ("delay", "slew") or parts[4] not in ("rise", "fall"):
        return None
    if parts[2] == "delay":
        return f"cell_{parts[4]}"
    return f"{parts[4]}_transition"


def arcs_of(report: dict, cell: str, limits: dict) -> dict:
    """signoff's direct runs against irna's tables: items, worst share of the bound, medians."""
    check = report.get("checks", {}).get("arcs")
    if not check:
        raise StudyError("signoff's report has no arcs check")
    items = [item for item in check.get("items", []) if item.get("name", "").startswith(cell + "/")]
    timed = [item for item in items if arc_table(item["name"])]
    if not timed:
        raise StudyError(f"signoff's arcs check has no delay or slew item of {cell}")
    worst, by_table = (0.0, ""), {table: [] for table in TABLES}
    for item in timed:
        table_ps, runs = item.get("table_ps"), item.get("ngspice_ps")
        if not isinstance(table_ps, (int, float)) or not runs:
            raise StudyError(f"arcs item {item['name']} has no table_ps or ngspice_ps")
        for direct in runs:
            allowed = max(limits["arc_error_pct"] / 100 * abs(direct), limits["arc_error_ps"])
            ratio = abs(table_ps - direct) / allowed
            if ratio > worst[0]:
                worst = (ratio, item["name"])
        by_table[arc_table(item["name"])].append(table_ps / runs[0] - 1)
    return {"count": len(items), "passed": sum(item.get("status") == "pass" for item in items),
            "worst": worst,
            "tables": {table: 100 * statistics.median(values) if values else None
                       for table, values in by_table.items()}}


def median_figure(report: dict, corner: str, netlist: str) -> float:
    name = f"kit_median_error_{corner}_{'extracted' if netlist == 'extracted' else 'plain'}_pct"
    figures = report.get("figures", {})
    if name not in figures:
        raise StudyError(f"signoff's report has no figure {name}")
    return float(figures[name])


def limits_of(root: Path) -> dict:
    limits = tomllib.loads((root / INCLUDES[0]).read_text()).get("limits", {})
    missing = [key for key in ("arc_error_pct", "arc_error_ps", "reference_plain_pct",
                               "reference_extracted_pct") if key not in limits]
    if missing:
        raise StudyError(f"{INCLUDES[0]} lacks {', '.join(missing)}")
    return limits


# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------

INTRO = """# Left-out cells

A cell whose model misses an accuracy check is left out of the written library and stands in
`signoff/pending` with its measured error. `make left-out` measures that error again: it
characterises the cells that the pending rows leave out in folders of their own under
`{folder}` (an extracted cell on its extraction and on the kit's netlist), and has
`signoff run signoff/{study}.toml --only {checks}` judge each folder. The lock check is not
run, because a folder under build/ has no shared lock folder beside it. Generated by
`{command}`; the runs are listed in section 5.
"""


def cell_text(value: tuple) -> str:
    absolute, signed = value
    return f"{absolute:.1f} ({signed:+.1f})"


def signed_text(value) -> str:
    return "none" if value is None else f"{value:+.2f}"


def report_text(root: Path, cells: dict, runs: dict, command: str) -> str:
    limits = limits_of(root)
    lines = [INTRO.format(folder=FOLDER, study=STUDY, checks=CHECKS, command=command)]

    lines += ["## 1. Against the kit's tables", "",
              "signoff's reference check compares each timing table with the kit's own at the "
              "kit's index points. The median error is the median of |irna / kit - 1| over the "
              "cell's entries, as signoff takes its figure (section 5 gives signoff's own); the "
              "columns per table give the same median and, in parentheses, the signed median, "
              "both in %.", "",
              "| cell | corner | netlist | median error % | bound % | " + " | ".join(TABLES) + " |",
              "|---|---|---|---|---|" + "---|" * len(TABLES)]
    for (cell, corner), (reason, _) in sorted(cells.items()):
        for netlist, result in runs.items():
            if cell not in result["cells"] or corner not in result["reference"]:
                continue
            medians_ = medians(result["reference"][corner], cell)
            bound = limits["reference_extracted_pct" if netlist == "extracted" else "reference_plain_pct"]
            lines.append(f"| {cell} | {corner} | {netlist} | {medians_['all']:.2f} | {bound:g} | "
                         + " | ".join(cell_text(medians_[table]) for table in TABLES) + " |")
    lines.append("")

    lines += ["The table below splits the same comparison by load: the signed median of "
              "irna / kit - 1 in % at the lightest, the middle and the heaviest load of the "
              "kit's index.", "",
              "| cell | corner | netlist | table | lightest load | middle load | heaviest load |",
              "|---|---|---|---|---|---|---|"]
    for (cell, corner), _ in sorted(cells.items()):
        for netlist, result in runs.items():
            if cell not in result["cells"] or corner not in result["reference"]:
                continue
            for table in TABLES:
                values = by_load(result["reference"][corner], cell, table)
                lines.append(f"| {cell} | {corner} | {netlist} | {table} | "
                             + " | ".join(f"{value:+.1f}" for value in values) + " |")
    lines.append("")

    lines += ["## 2. Against signoff's direct runs", "",
              "signoff's arcs check simulates each arc of the written tables at one grid point and "
              "one point between, on the netlist of the folder. The columns per table give the "
              "median of irna / ngspice - 1 in %.", "",
              "| cell | corner | netlist | items passed | worst error over allowed | "
              + " | ".join(TABLES) + " |", "|---|---|---|---|---|" + "---|" * len(TABLES)]
    for (cell, corner), _ in sorted(cells.items()):
        for netlist, result in runs.items():
            if cell not in result["cells"]:
                continue
            arcs = arcs_of(result["report"], cell, limits)
            ratio, where = arcs["worst"]
            lines.append(f"| {cell} | {corner} | {netlist} | {arcs['passed']} of {arcs['count']} | "
                         f"{ratio:.2f} ({where.split('/', 2)[-1]}) | "
                         + " | ".join(signed_text(arcs["tables"][table]) for table in TABLES) + " |")
    lines.append("")

    lines += ["## 3. Extracted against plain", "",
              "Where a cell has both netlists, the table gives the median of extracted / plain - 1 "
              "of irna's tables at the kit's index points, in %.", "",
              "| cell | corner | " + " | ".join(TABLES) + " |", "|---|---|" + "---|" * len(TABLES)]
    for (cell, corner), _ in sorted(cells.items()):
        if "extracted" in runs and "plain" in runs and cell in runs["extracted"]["cells"] \
                and cell in runs["plain"]["cells"]:
            ratios = pairs(runs["extracted"]["reference"][corner], runs["plain"]["reference"][corner], cell)
            lines.append(f"| {cell} | {corner} | "
                         + " | ".join(f"{ratios[table]:+.2f}" for table in TABLES) + " |")
    lines.append("")

    lines += ["## 4. Reading", ""]
    for (cell, corner), _ in sorted(cells.items()):
        for netlist, result in runs.items():
            if cell not in result["cells"] or corner not in result["reference"]:
                continue
            arcs = arcs_of(result["report"], cell, limits)
            medians_ = medians(result["reference"][corner], cell)
            table = max(TABLES, key=lambda name: medians_[name][0])
            lines.append(reading(cell, corner, netlist, arcs["worst"][0], medians_, table))
            lines.append("")

    lines += ["## 5. Runs", "",
              "Each folder was characterised by irna in the run named here and then judged by "
              "signoff, whose median figure and last line are given.", "",
              "| netlist | folder | irna run | signoff median % | signoff's last line |",
              "|---|---|---|---|---|"]
    for netlist, result in runs.items():
        figures = [f"{median_figure(result['report'], corner, netlist):.2f} ({corner})"
                   for corner in sorted(result["reference"])]
        irna_runs = ", ".join(f"{run_id} ({corner})" for corner, run_id in result["irna_runs"].items())
        lines.append(f"| {netlist} | `{result['folder']}` | {irna_runs} | "
                     f"{', '.join(figures)} | {result['verdict']} |")
    return "\n".join(lines) + "\n"


def reading(cell: str, corner: str, netlist: str, worst: float, medians_: dict,
            table: str) -> str:
    absolute, signed = medians_[table]
    head = (f"{cell} at {corner}, {netlist} netlist: the median distance from the kit's tables "
            f"is {medians_['all']:.1f}%, largest in {table} ({signed:+.1f}% signed).")
    if worst <= 1:
        return (f"{head} The same tables lie within {worst:.2f} of the allowed error of "
                f"signoff's direct runs of this netlist at every arc point, so the distance lies "
                f"between the netlist that signoff simulates and the kit's tables, not in irna's "
                f"characterisation.")
    return (f"{head} The tables miss signoff's direct runs by {worst:.2f} of the allowed error, "
            f"so irna's characterisation of this netlist is in question.")


def main(argv: list[str] | None = None) -> int:
    import argparse

    parser = argparse.ArgumentParser(prog="python -m irna.studies.left_out")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--report-only", action="store_true",
                        help="write the report again from the folders of the last study")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    command = "python -m irna.studies.left_out " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        cells = left_out(root)
        if not cells:
            print("left-out: signoff/pending leaves no built cell out")
            return 0
        runs = {}
        for variant in variants(cells):
            result = stored(root, variant) if arguments.report_only \
                else characterise_and_judge(root, variant, arguments.jobs)
            runs[variant.netlist] = dict(result, cells=variant.cells)
        text = report_text(root, cells, runs, command.strip())
    except (StudyError, ConfigError, pending.PendingError, OSError, ValueError) as error:
        print(f"left-out: {error}", file=sys.stderr)
        return 2
    (root / arguments.report).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
