# ------------------------------------------------------------------------------------------
# kit.py - process kit paths, model includes and corners
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    shipped_lib: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
}

# Signoff kit name and where its files lie below PDK_ROOT
KITS = {
    "sky130hd": {
        "pdk": "sky130A",
        "library": "sky130_fd_sc_hd",
        "models": "libs.tech/combined/sky130.lib.spice",
    },
}


# ------------------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    library: str
    model_lib: Path

    @property
    def library_dir(self) -> Path:
        return self.root / "libs.ref" / self.library

    @property
    def cell_spice(self) -> Path:
        return self.library_dir / "spice" / f"{self.library}.spice"

    def shipped_lib(self, corner: Corner) -> Path:
        return require(self.library_dir / "lib" / corner.shipped_lib, "shipped Liberty")

    @property
    def lef(self) -> Path:
        return require(self.library_dir / "lef" / f"{self.library}.lef", "library LEF")

    def model_lines(self, corner: Corner) -> list[str]:
        return model_section(self.model_lib, corner.process)


def load_kit(name: str, pdk_root: str | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this machine has {', '.join(sorted(KITS))}")
    entry = KITS[name]
    root_text = pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk"
    root = Path(root_text) / entry["pdk"]
    if not root.is_dir():
        raise KitError(f"kit '{name}': {root} is not a directory (PDK_ROOT={root_text})")
    model_lib = require(root / entry["models"], "model library")
    return Kit(name, root, entry["library"], model_lib)


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}': known are {', '.join(sorted(CORNERS))}")
    return CORNERS[name]


def require(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"missing {what}: {path}")
    return path


# ------------------------------------------------------------------------------------------
# Model section
# ------------------------------------------------------------------------------------------

def model_section(model_lib: Path, section: str) -> list[str]:
    """Lines of one .lib section, its .include paths made absolute.

    The section's files are included directly because `.lib FILE SECTION` costs about
    5.75 s a session here, against 0.25 s for the same files included one by one.
    """
    text = require(Path(model_lib), "model library").read_text()
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$",
                      text, re.M | re.S)
    if not match:
        raise KitError(f"{model_lib} has no section '.lib {section}'")

    lines = []
    for raw in match.group(1).splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            path = require(Path(model_lib).parent / target, "model file")
            lines.append(f".include {path}")
        elif line.lower().startswith(".param"):
            lines.append(line)
        else:
            raise KitError(f"{model_lib} section {section}: unexpected line '{line}'")
    return lines


def model_files(lines: list[str]) -> list[Path]:
    return [Path(line.split(None, 1)[1]) for line in lines if line.startswith(".include")]
