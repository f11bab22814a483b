# ------------------------------------------------------------------------------------------
# report.py - short run report from results, job log and signoff's report.json
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import json
import statistics
import sys
from pathlib import Path

from . import flow
from .config import load


class ReportError(Exception):
    pass


def read_json(path: Path, what: str) -> dict:
    if not path.is_file():
        raise ReportError(f"{what} not found: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path} is not valid JSON: {error}") from None


def figure(figures: dict, name: str) -> str:
    if name not in figures:
        raise ReportError(f"signoff report has no figure {name}")
    return f"{figures[name]:.3g}"


def worst_arc(report: dict, cell: str, limits: dict) -> str:
    """Largest |table - ngspice| over the specification's allowed error, among delay and slew.

    signoff gives ngspice's range over the side states. A delay table holds the slowest
    state, so it is compared with the top of the range; a slew table holds the slew of the
    state whose delay is slowest, which need not be the largest slew, so it is compared with
    the nearest end of the range, and lies 0 off inside it.
    """
    items = report.get("checks", {}).get("arcs", {}).get("items")
    if items is None:
        raise ReportError("signoff report has no arcs items")
    try:
        share, floor = limits["arc_error_pct"] / 100, limits["arc_error_ps"]
    except KeyError as error:
        raise ReportError(f"configuration limits lack {error.args[0]}") from None
    worst = None
    for item in items:
        if not item["name"].startswith(f"{cell}/") or "table_ps" not in item:
            continue
        low, high = min(item["ngspice_ps"]), max(item["ngspice_ps"])
        table = item["table_ps"]
        if "/slew/" in item["name"]:
            value = min(max(table, low), high)
        else:
            value = high
        ratio = abs(table - value) / max(share * abs(value), floor)
        error = abs(table - value)
        if worst is None or ratio > worst[0]:
            worst = (ratio, item["name"], error)
    if worst is None:
        raise ReportError(f"signoff report has no arcs items for {cell}")
    return f"{worst[0]:.2f} ({worst[1].split('/', 1)[1]}, {worst[2]:.2f} ps)"


def read_csv(path: Path, what: str, columns: tuple) -> list[dict]:
    if not path.is_file():
        raise ReportError(f"{what} not found: {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in columns):
        raise ReportError(f"{what} {path} lacks the columns {', '.join(columns)}")
    return rows


def cell_median(rows: list[dict], cell: str) -> float:
    """Median of |own - kit| / |kit| in percent over the cell's delay and slew entries of
    signoff's reference table, the figure signoff takes over all cells of a kind."""
    errors = []
    for row in rows:
        if row["cell"] != cell or not (row["table"].startswith("cell_")
                                       or row["table"].endswith("_transition")):
            continue
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError:
            raise ReportError(f"reference row of {cell} holds a non-number: {row}") from None
        errors.append(abs(own - kit) / max(abs(kit), 1e-3))
    if not errors:
        raise ReportError(f"signoff's reference table has no entry of {cell}")
    return 100 * statistics.median(errors)


def worst_path(rows: list[dict], cell: str) -> str:
    """Largest |error| of a path delay among the paths that run through the cell."""
    found = []
    for row in rows:
        if cell in {stage.rsplit(".", 1)[0] for stage in row["stages"].split()}:
            try:
                found.append((abs(float(row["error_pct"])), row["path"]))
            except ValueError:
                raise ReportError(f"path row holds a non-number: {row}") from None
    if not found:
        return "in no path"
    error, path = max(found)
    return f"{error:.2f} ({path})"


def screening(result: dict) -> list[str]:
    """States kept by the screen, per pin and noise kind, where a pin has several."""
    lines = []
    for pin, entry in result["pins"].items():
        for kind, table in entry.get("noise", {}).items():
            screen = table.get("screen")
            if screen is None:
                raise ReportError(f"{result['cell']} pin {pin} {kind}: results hold no screen")
            if len(screen["states"]) > 1:
                out = [state for state in screen["states"] if state not in screen["kept"]]
                lines.append(f"| {result['cell']} | {pin} | {kind} | {len(screen['kept'])} of "
                             f"{len(screen['states'])} | {' '.join(out) or 'none'} |")
    return lines


def build(config_path: str, corner: str) -> str:
    config = load(config_path)
    root = config.root
    results = root / "build" / "results" / corner
    jobs = read_json(results / "jobs.json", "job log")
    summary = read_json(results / "summary.json", "library summary")
    report = read_json(root / "build" / "signoff" / config.name / "report.json", "signoff report")
    figures = report.get("figures", {})
    reference = read_csv(root / "build" / "signoff" / config.name / "models" / f"reference.{corner}.csv",
                         "signoff reference table", ("cell", "table", "own_ps", "kit_ps"))
    path_rows = read_csv(root / "build" / "paths" / "paths.csv", "path table",
                         ("path", "error_pct", "stages"))

    lines = [f"# Run report: {config.path.name} at {corner}", "",
             f"Library `{summary['library']}`, run `{summary['run']['id']}`, written by "
             f"`{summary['run']['command']}` with {jobs['workers']} workers in "
             f"{jobs['seconds']:.0f} s. signoff verdict: {report['verdict']}. "
             f"Generated by `python -m irna.report {config_path}`.", "",
             "## 1. Cells", "",
             "The table gives, per cell, the signoff figures and irna's own counts. The cell's "
             "kit median is taken from signoff's reference table "
             f"(build/signoff/{config.name}/models/reference.{corner}.csv) over that cell's delay "
             "and slew entries; signoff judges the median over all cells of a kind. The worst "
             "path error is over the timed paths through the cell (build/paths/paths.csv).", "",
             "| cell | netlist | kit median error % (cell; all cells of its kind) | "
             "worst arc error over allowed | playback worst ratio | worst path error % | "
             "points | transients |",
             "|---|---|---|---|---|---|---|---|"]
    states = []
    skipped = flow.not_built(config, corner)
    for cell in config.cells:
        path = results / f"{cell}.json"
        if cell in skipped or cell in summary["left_out"] or not path.is_file():
            lines.append(f"| {cell} | left out, see signoff/pending | | | | | | |")
            continue
        result = read_json(path, "cell results")
        short = cell.split("__")[-1]
        points = sum(job["points"] or 0 for job in jobs["jobs"] if job["job"].startswith(cell + "/"))
        transients = sum(job["transients"] or 0 for job in jobs["jobs"]
                         if job["job"].startswith(cell + "/"))
        kind = "extracted" if result["netlist"]["source"] == "extracted" else "plain"
        median = figure(figures, f"kit_median_error_{corner}_{kind}_pct")
        lines.append(f"| {cell} | {result['netlist']['source']} | "
                     f"{cell_median(reference, cell):.3g}; {median} | "
                     f"{worst_arc(report, cell, config.raw.get('limits', {}))} | "
                     f"{figure(figures, f'spec.playback_{short}_ratio')} | "
                     f"{worst_path(path_rows, cell)} | {points} | {transients} |")
        states += screening(result)

    lines += ["", "## 2. State screening", "",
              "Pins with several sensitising states, per noise kind: the states characterised on "
              "the full grid after the 3 x 3 screen, and those screened out.", ""]
    if states:
        lines += ["| cell | pin | kind | states kept | screened out |", "|---|---|---|---|---|"] + states
    else:
        lines.append("No written cell has a pin with more than one sensitising state.")

    lines += ["", "## 3. Jobs", "",
              "Each job is one pin and step, and a noise job one kind, run on one core.", "",
              "| job | seconds | points | transients |", "|---|---|---|---|"]
    for job in sorted(jobs["jobs"], key=lambda item: -item["seconds"]):
        lines.append(f"| {job['job']} | {job['seconds']:.0f} | {job['points']} | {job['transients']} |")
    lines += ["", "## 4. Other figures", "", "| figure | value |", "|---|---|"]
    for name, value in sorted(figures.items()):
        lines.append(f"| {name} | {value:.4g} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.report")
    parser.add_argument("config")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.config, arguments.corner)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    if arguments.output:
        Path(arguments.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
