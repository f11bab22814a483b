# ------------------------------------------------------------------------------------------
# pending.py - the list of unmet figures and unbuilt items
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path


class PendingError(Exception):
    pass


# Accuracy gates never stand on the list
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_ROWS = re.compile(r"^(playback|paths|stage_\w+_predict)")

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_]+(:\S+)?)?$")

# The project's own rows for what a build leaves out: left_out:CHECK:NAME/CELL/PIN/WHAT, NAME
# being a configuration's name or a pattern of them and WHAT a noise kind or a receiver
# state. signoff leaves rows whose key does not start with a configuration's name to the
# project.
LEFT_OUT = "left_out"
LEFT_OUT_CHECKS = ("noise", "receiver")
LEFT_OUT_PARTS = 4


@dataclass(frozen=True)
class Row:
    key: str
    reason: str

    @property
    def name(self) -> str:
        return self.key.split(":")[0]

    @property
    def check(self) -> str:
        parts = self.key.split(":")
        return parts[1] if len(parts) > 1 else ""

    @property
    def item(self) -> str:
        parts = self.key.split(":", 2)
        return parts[2] if len(parts) > 2 else ""

    def is_accuracy(self) -> bool:
        if self.check in ACCURACY_CHECKS:
            return True
        return self.check == "spec" and bool(ACCURACY_ROWS.match(self.item))


def read(path: str | Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list not found: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row '{parts[0]}' has no reason")
        if not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: '{parts[0]}' is not a NAME:CHECK:ITEM key")
        row = Row(parts[0], parts[1].strip())
        if row.name == LEFT_OUT:
            items = row.item.split("/")
            if row.check not in LEFT_OUT_CHECKS or len(items) != LEFT_OUT_PARTS or not all(items):
                raise PendingError(f"{path}:{number}: row {row.key} is not {LEFT_OUT}:CHECK:"
                                   f"NAME/CELL/PIN/WHAT with CHECK one of "
                                   f"{', '.join(LEFT_OUT_CHECKS)}")
        rows.append(row)
    return rows


def left_out(rows: list[Row], check: str, name: str) -> dict[str, str]:
    """CELL/PIN/WHAT -> reason of the rows left_out:CHECK:NAME/CELL/PIN/WHAT whose NAME
    matches the configuration `name`."""
    found: dict[str, str] = {}
    for row in rows:
        if row.name != LEFT_OUT or row.check != check:
            continue
        owner, _, item = row.item.partition("/")
        if not fnmatch.fnmatchcase(name, owner):
            continue
        if item in found:
            raise PendingError(f"row {row.key} is listed twice")
        found[item] = row.reason
    return found


def not_present(rows: list[Row], name: str, corner: str) -> dict[str, str]:
    """CELL -> reason of the rows NAME:liberty:CELL/CORNER/present that match `name`."""
    found = {}
    for row in rows:
        parts = row.item.split("/")
        if (row.check == "liberty" and len(parts) == 3 and parts[1:] == [corner, "present"]
                and fnmatch.fnmatchcase(name, row.name)):
            found[parts[0]] = row.reason
    return found


def report(path: str | Path) -> int:
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}")
        return 1
    print(f"Open items ({len(rows)} rows in {path}):")
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"  {row.key:{width}s}  {row.reason}")
    accuracy = [row for row in rows if row.is_accuracy()]
    for row in accuracy:
        print(f"pending: accuracy check {row.key} may not stand on the list")
    return 1 if accuracy else 0
