# ------------------------------------------------------------------------------------------
# stage_report.py - stage reference report and sweep findings
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from irna import config as configmod
from irna.report import ReportError, read_json

FINDINGS_TITLE = "## Stage sweeps"


def read_rows(path: Path) -> list[dict]:
    if not path.is_file():
        raise ReportError(f"bench table not found: {path}")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def checkout(root: Path) -> str:
    """Short commit of the working tree, marked dirty where tracked files differ."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise ReportError(f"{root} is not a git checkout: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("-dirty" if dirty else "")


def stage_benches(config: configmod.Config) -> list[tuple[str, str]]:
    """(bench name, cell) of each stage bench in the configuration, in its order."""
    found = [(bench["name"], bench["cell"]) for bench in config.raw.get("bench", [])
             if bench.get("name", "").startswith("stage_")]
    if not found:
        raise ReportError(f"{config.path}: no stage bench")
    return found


def stage_settings(cases_path: Path) -> dict:
    try:
        return tomllib.loads(cases_path.read_text())["stage"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ReportError(f"cannot read [stage] of {cases_path}: {error}") from None


def case_table(rows: list[dict]) -> list[str]:
    lines = ["| case | pin | state | drive | Cc fF | slew ps | ground fF | load fF | "
             "RIP mV | width ps | rise share | ROP_direct mV | flip ROP mV | verdict | "
             "replay gap mV | ROP_predicted mV | error mV |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['name']} | {row['pin']} | {row['state']} | {row['drive']} | "
                     f"{row['cc_ff']} | {row['slew_ps']} | {row['ground_ff']} | "
                     f"{row['load_ff']} | {row['rip_mv']} | {row['width_ps']} | "
                     f"{row['rise_share']} | {row['rop_mv']} | {row['flip_mv']} | "
                     f"{row['verdict']} | {row['gap_mv']} | "
                     f"{row.get('predicted_mv') or 'not predicted'} | "
                     f"{row.get('error_mv') or '-'} |")
    return lines


def prediction_line(rows: list[dict], cell: str) -> str:
    """Worst |ROP_predicted - ROP_direct| of each kind, or that none was predicted."""
    cells = []
    for kind in ("low", "high"):
        own = [row for row in rows if row["kind"] == kind and row.get("error_mv")]
        if not own:
            cells.append("none predicted")
            continue
        worst = max(own, key=lambda row: abs(float(row["error_mv"])))
        cells.append(f"{worst['error_mv']} mV ({worst['name']}, {len(own)} cases)")
    return f"| {cell} | {cells[0]} | {cells[1]} |"


UNITS = {"cc": "Cc fF", "slew": "slew ps", "ground": "ground fF", "drive": "drive"}


def joined(own: list[dict], column: str, digits: int | None = None) -> str:
    if digits is None:
        return " / ".join(row[column] for row in own)
    return " / ".join(f"{float(row[column]):.{digits}f}" for row in own)


def sweep_table(rows: list[dict]) -> list[str]:
    lines = ["| kind | factor | values | RIP mV | ROP_direct mV |", "|---|---|---|---|---|"]
    groups: dict = {}
    for row in rows:
        groups.setdefault((row["kind"], row["factor"]), []).append(row)
    for (kind, factor), own in groups.items():
        own.sort(key=lambda row: float(row["value"]))
        lines.append(f"| {kind} | {UNITS.get(factor, factor)} | {joined(own, 'value')} | "
                     f"{joined(own, 'rip_mv', 1)} | {joined(own, 'rop_mv', 1)} |")
    return lines


def lumped_lines(values: dict, cell: str) -> list[str]:
    return [f"| {cell} | {values['case']} | {float(values['resistance']):.0f} | "
            f"{float(values['edge']) * 1e12:.1f} | {float(values['rip_lumped']) * 1e3:.1f} | "
            f"{float(values['rip_direct']) * 1e3:.1f} | {float(values['lumped_ratio']):.3f} | "
            f"{float(values['lumped_ratio_cc_doubled']):.3f} | "
            f"{float(values['lumped_ratio_cc_halved']):.3f} | "
            f"{float(values['sharing_ratio']):.2f} |"]


def build(config_path: str, cases_path: Path, corner: str) -> tuple[str, str]:
    config = configmod.load(config_path)
    root = config.root
    summary = read_json(root / "build" / "results" / corner / "summary.json", "library summary")
    report = read_json(root / "build" / "signoff" / config.name / "report.json",
                       "signoff report")
    run = summary["run"]["id"]
    commit = checkout(root)
    settings = stage_settings(cases_path)
    spec = root / "build" / "signoff" / config.name / "spec"
    command = f"python -m irna.stage.report {config_path}"

    lines = [
        "# Stage reference cases",
        "",
        "Each case below is one ngspice transient of a whole coupled stage: a victim driver "
        "holding its net at the level of the noise kind, an aggressor switching against it, "
        "the coupled wires and the characterised cell as receiver with its load. The cases are "
        "fixed in tests/cases/stages.toml. They were run by the stage benches of "
        f"`signoff run {config_path}` at commit {commit} on library run {run} (signoff "
        f"verdict {report['verdict']}), and this report was generated from the benches' "
        f"tables by `{command}`.",
        "",
        "## 1. Stage",
        "",
        "The stage is built from the parts below, with the values of tests/cases/stages.toml.",
        "",
        "| part | contents |",
        "|---|---|",
        "| victim driver | sky130_fd_sc_hd__inv_1, _2, _4, _6 or _8 (the case's drive) from the "
        "kit's netlist, input at a rail |",
        f"| aggressor driver | sky130_fd_sc_hd__inv_{settings['aggressor_drive']}, a straight "
        f"ramp at its input whose 20% to 80% time is the case's slew, starting at "
        f"{settings['start_ps']:g} ps |",
        f"| victim wire | {settings['segments']} segments, {settings['victim_r_ohm']:g} ohm in "
        "all, the case's ground cap split evenly |",
        f"| aggressor wire | {settings['segments']} segments, {settings['aggressor_r_ohm']:g} "
        f"ohm and {settings['aggressor_ground_ff']:g} fF in all |",
        "| coupling | the case's Cc split evenly between facing nodes |",
        "| receiver | the cell on the netlist signoff supplies, the case's pin at the victim's "
        "far end, the other pins tied to the case's state, the case's load on Y |",
        "",
        f"Each transient runs {settings['tail_ps']:g} ps past the aggressor's ramp with steps "
        f"of at most {settings['step_ps']:g} ps, and must end with the pin back within 10% of "
        "RIP and Y within half of ROP (or 5 mV) of rest. RIP is the peak excursion of the pin "
        "from rest and its width is taken at 50% of RIP. ROP_direct is the peak excursion of "
        "Y from rest in the direction that the noise kind drives it. The verdict compares "
        "ROP_direct with the flip ROP, the excursion at which Y reaches the pin's VIH (Y high "
        "at rest) or VIL (Y low), taken from the written Liberty. The rise share is the part "
        "of the 50% width that comes before the peak. Each case's receiver was also driven "
        "alone by an ideal source replaying its saved RIP waveform; the replay gap is "
        "|ROP_replay - ROP_direct|, held to 1 mV.",
        "",
    ]

    sweep_lines = []
    prediction_lines = []
    lumped = ["| cell | case | R_hold + R_wire / 2 ohm | edge ps | RIP closed form mV | "
              "RIP direct mV | ratio | ratio, Cc doubled | ratio, Cc halved | "
              "charge sharing ratio |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    figures = report.get("figures", {})
    section = 2
    for bench, cell in stage_benches(config):
        folder = spec / bench / corner
        rows = read_rows(folder / "stage.csv")
        values = {row["quantity"]: row["value"] for row in read_rows(folder / "lumped.csv")}
        findings = read_rows(folder / "findings.csv")
        sweeps = read_rows(folder / "sweeps.csv")
        worst = max(rows, key=lambda row: float(row["gap_mv"]))
        prediction_lines.append(prediction_line(rows, cell))
        lines += [f"## {section}. {cell}", "",
                  f"The {len(rows)} cases of {cell} are listed below. The worst replay gap is "
                  f"{float(worst['gap_mv']):.4f} mV (case {worst['name']}); signoff's figures "
                  f"for the bench are {bench_figures(figures, bench)}.", ""]
        for kind in ("low", "high"):
            own = [row for row in rows if row["kind"] == kind]
            lines += [f"The {kind} kind's cases are listed below.", ""]
            lines += case_table(own) + [""]
        lines += [f"The sweeps of {cell} are listed below, one row a factor and kind, the "
                  "values in sweep order.", ""]
        lines += sweep_table(sweeps) + [""]
        section += 1
        lumped += lumped_lines(values, cell)
        steps = len(sweeps)
        sweep_lines.append(f"| {cell} | {steps} | {len(findings)} |")
        for finding in findings:
            sweep_lines.append(f"| {cell} | {finding['kind']} {finding['factor']}: "
                               f"{finding['quantity']} {finding['from']} to {finding['to']} | "
                               f"{finding['step_mv']} mV |")

    lines += [f"## {section}. Prediction", "",
              "ROP_predicted integrates the cell's receiver model, read from the companion "
              "file of receiver models, over each case's saved RIP waveform. The worst error "
              "ROP_predicted - ROP_direct of each kind is listed below; the bound is 25 mV.",
              "", "| cell | low kind | high kind |", "|---|---|---|"]
    lines += prediction_lines + [""]
    section += 1
    lines += [f"## {section}. Second calculation of RIP", "",
              "The lumped case of each cell is compared with a closed form: the victim net "
              "held to rest through R = R_hold + R_wire / 2 (R_hold from a 1 uA `dc` step at "
              "the driver's output), coupled through Cc to a straight ramp of vdd over the "
              "aggressor's own 20% to 80% time / 0.6 from the direct run, with the case's "
              "ground cap and the pin's written capacitance to ground. Its peak is "
              "R Cc (vdd / T) (1 - exp(-T / tau)) with tau = R (Cc + Cg + C_pin). The ratio "
              "must lie within a factor of 1.2, and the same closed form must miss the direct "
              "RIP of the stage run with Cc doubled and with Cc halved by more than that "
              "factor. Plain charge sharing, vdd Cc / (Cc + Cg + C_pin), is listed for "
              "comparison.", ""]
    lines += lumped + [""]
    lines += [f"## {section + 1}. Sweeps", "",
              "Each cell's sweeps vary one factor at a time about a base case of each kind "
              "(tests/cases/stages.toml): Cc, aggressor slew, victim ground cap and victim "
              "drive 1, 2, 4, 6, 8, five values each. A step against the stated direction by "
              "more than 1 mV on RIP or ROP_direct is a finding. The sweep runs and findings "
              f"are listed in reports/findings.md section {FINDINGS_TITLE[3:]!r}.", ""]
    findings_text = sweep_section(config_path, f"at commit {commit} on library run {run}",
                                  command, sweep_lines)
    return "\n".join(lines) + "\n", findings_text


def bench_figures(figures: dict, bench: str) -> str:
    own = {name: value for name, value in figures.items()
           if name.startswith(f"spec.{bench}_") or name.startswith(f"{bench}.")}
    if not own:
        return "not in the signoff report"
    return ", ".join(f"{name.split('.', 1)[1]} {value:.4g}" for name, value in sorted(own.items()))


def sweep_section(config_path: str, where: str, command: str, rows: list[str]) -> str:
    lines = [FINDINGS_TITLE, "",
             f"The stage sweeps of `signoff run {config_path}` {where} were read from the "
             f"benches' tables by `{command}`. Each factor (Cc, aggressor slew, victim ground "
             "cap, victim drive) is swept over five values about a base case of each kind. A "
             "step against the direction that the article states (Glitch noise analysis and "
             "crosstalk analysis, What is glitch violation) by more than 1 mV, on RIP or on "
             "ROP_direct, is a finding.", "",
             "The sweep runs and findings of each cell are listed below; a finding's row "
             "gives the step.", "",
             "| cell | sweep runs or finding | findings or step |", "|---|---|---|"]
    return "\n".join(lines + rows) + "\n"


def replace_section(text: str, section: str) -> str:
    pattern = re.compile(rf"^{re.escape(FINDINGS_TITLE)}\n.*?(?=^## |\Z)", re.M | re.S)
    if pattern.search(text):
        return pattern.sub(lambda _: section + "\n", text)
    return text.rstrip("\n") + "\n\n" + section


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.stage.report")
    parser.add_argument("config")
    parser.add_argument("--cases", type=Path, default=Path("tests/cases/stages.toml"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--findings", type=Path, required=True,
                        help="findings report whose stage sweep section is rewritten, or "
                             "written anew")
    arguments = parser.parse_args(argv)
    try:
        text, section = build(arguments.config, arguments.cases, arguments.corner)
    except (ReportError, configmod.ConfigError) as error:
        print(f"stage_report: {error}", file=sys.stderr)
        return 2
    arguments.output.write_text(text)
    findings = arguments.findings.read_text() if arguments.findings.is_file() else "# Findings\n"
    arguments.findings.write_text(replace_section(findings, section))
    return 0


if __name__ == "__main__":
    sys.exit(main())
