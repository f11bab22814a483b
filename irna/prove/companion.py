# ------------------------------------------------------------------------------------------
# companion.py - OpenSTA, OpenROAD and Yosys read the receiver models
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "receivers.tcl"

TIMEOUT = 300
MARKER  = re.compile(r"^irna-read (\d+) libraries$", re.M)

# A line a tool prints on a warning or an error
COMPLAINT = re.compile(r"\b(warning|error)\b", re.I)


class CompanionError(Exception):
    pass


@dataclass
class Reading:
    tool: str
    complaints: list[str]


def tcl_text(liberty: Path, receivers: Path) -> str:
    return (f"source {SCRIPT}\n"
            f"irna_read_receivers {liberty} {receivers}\n")


def run(command: list[str], folder: Path, tool: str) -> str:
    if shutil.which(command[0]) is None:
        raise CompanionError(f"{tool}: {command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CompanionError(f"{tool}: no end within {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (folder / f"{tool}.log").write_text(output)
    if result.returncode != 0:
        raise CompanionError(f"{tool} exited {result.returncode}: {output.strip()[-400:]}")
    return output


def judged(tool: str, output: str, libraries: int | None) -> Reading:
    """A tool's complaints; a Tcl tool must also print how many libraries it holds."""
    if libraries is not None:
        found = MARKER.search(output)
        if not found:
            raise CompanionError(f"{tool}: the read script did not reach its end")
        if int(found.group(1)) != libraries:
            raise CompanionError(f"{tool}: holds {found.group(1)} libraries, expected "
                                 f"{libraries}")
    return Reading(tool, [line.strip() for line in output.splitlines()
                          if COMPLAINT.search(line)])


def read_all(liberty: Path, receivers: Path, folder: Path) -> list[Reading]:
    for path, what in ((liberty, "Liberty"), (receivers, "receiver model file")):
        if not path.is_file():
            raise CompanionError(f"{what} not found: {path}")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "read.tcl"
    script.write_text(tcl_text(liberty.resolve(), receivers.resolve()))
    readings = []
    for tool, command in (("sta", ["sta", "-no_splash", "-no_init", "-exit", str(script)]),
                          ("openroad", ["openroad", "-no_splash", "-exit", str(script)])):
        readings.append(judged(tool, run(command, folder, tool), 2))
    yosys = (f"read_liberty -lib {liberty.resolve()}; "
             f"read_liberty -lib {receivers.resolve()}")
    readings.append(judged("yosys", run(["yosys", "-q", "-p", yosys], folder, "yosys"), None))
    return readings


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m irna.prove.companion",
                                     description="Read a Liberty and its receiver model file "
                                                 "together in OpenSTA, OpenROAD and Yosys.")
    parser.add_argument("--lib", required=True, type=Path)
    parser.add_argument("--receivers", required=True, type=Path)
    parser.add_argument("--folder", type=Path, default=Path("build/companion"),
                        help="run folder when signoff gives none")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder)
        readings = read_all(arguments.lib, arguments.receivers, folder)
    except CompanionError as error:
        print(f"companion: {error}", file=sys.stderr)
        return 1
    for reading in readings:
        for line in reading.complaints:
            print(f"# {reading.tool}: {line}", file=sys.stderr)
    print(f"tools_read = {len(readings)}")
    print(f"complaints = {sum(len(reading.complaints) for reading in readings)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
