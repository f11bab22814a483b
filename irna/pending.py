# ------------------------------------------------------------------------------------------
# pending.py - the list of unmet figures and unbuilt items
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path


class PendingError(Exception):
    pass


# Accuracy gates never stand on the list
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_ROWS = re.compile(r"^(playback|paths|stage_\w+_predict)")

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[A-Za-z0-9_]+(:\S+)?)?$")


@dataclass(frozen=True)
class Row:
    key: str
    reason: str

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
        rows.append(Row(parts[0], parts[1].strip()))
    return rows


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
