# ------------------------------------------------------------------------------------------
# cli.py - irna command line
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import os
import shlex
import sys
import time
from pathlib import Path

from . import flow, pending
from .config import ConfigError, load
from .kit import KitError


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="irna", description="input-receiver noise analyser")
    commands = top.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="characterise a configuration's cells")
    run.add_argument("config")
    run.add_argument("--corner", default="tt")
    run.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    run.add_argument("--only", action="append", help="a cell to characterise (repeatable)")
    run.add_argument("--pins", help="comma-separated pins, with --only")
    run.add_argument("--steps", help=f"comma-separated steps of {', '.join(flow.STEPS)}")
    run.add_argument("--kinds", help="comma-separated noise kinds, with --only")

    write = commands.add_parser("write", help="write the Liberty from stored results")
    write.add_argument("config")
    write.add_argument("--corner", default="tt")
    write.add_argument("--cells", help="comma-separated cells of a sample, with --output")
    write.add_argument("--output", help="path of a sample library")

    jobs = commands.add_parser("jobs", help="list jobs, longest first, with points and transients")
    jobs.add_argument("config")
    jobs.add_argument("--corner", default="tt")
    jobs.add_argument("--ids", action="store_true", help="print the job names alone, one a line")

    job = commands.add_parser("job", help="run one job, CELL/PIN/STEP")
    job.add_argument("config")
    job.add_argument("name")
    job.add_argument("--corner", default="tt")

    listed = commands.add_parser("pending", help="print the open items; fail on an accuracy row")
    listed.add_argument("path")
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    command = "irna " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    try:
        if arguments.command == "pending":
            return pending.report(arguments.path)
        config = load(arguments.config)
        if arguments.command == "characterise":
            pins = arguments.pins.split(",") if arguments.pins else None
            steps = arguments.steps.split(",") if arguments.steps else None
            kinds = arguments.kinds.split(",") if arguments.kinds else None
            if (pins or kinds) and not arguments.only:
                raise ConfigError("--pins and --kinds need --only")
            return flow.characterise(config, arguments.corner, arguments.jobs, arguments.only,
                                     pins, steps, command, kinds)
        if arguments.command == "write":
            started = time.time()
            flow.require_results(config, arguments.corner)
            if arguments.cells or arguments.output:
                if not (arguments.cells and arguments.output):
                    raise ConfigError("--cells and --output go together")
                flow.write_sample(config, arguments.corner, arguments.cells.split(","),
                                  Path(arguments.output), command)
                return 0
            summary = flow.write_library_from_results(config, arguments.corner, command)
            print(f"irna: library written in {time.time() - started:.1f} s", flush=True)
            return 0 if summary["library"] else 1
        if arguments.command == "jobs":
            if arguments.ids:
                print("\n".join(job.name for job, _, _ in flow.list_jobs(config, arguments.corner)))
                return 0
            print("\n".join(flow.jobs_table(config, arguments.corner)))
            return 0
        if arguments.command == "job":
            result = flow.run_one(config, arguments.corner, arguments.name)
            print(json.dumps({key: value for key, value in result.items() if key != "tables"},
                             indent=1, default=str))
            return 0
    except (ConfigError, KitError, flow.FlowError) as error:
        print(f"irna: {error}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
