# ------------------------------------------------------------------------------------------
# netlist.py - the transistor netlist a cell is characterised on
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .config import Config


class NetlistError(Exception):
    pass


SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    ports: tuple[str, ...]
    source: str

    @property
    def inputs(self) -> list[str]:
        return [port for port in self.ports if port not in SUPPLY_PINS and port not in ("X", "Y")]

    @property
    def output(self) -> str:
        outputs = [port for port in self.ports if port in ("X", "Y")]
        if len(outputs) != 1:
            raise NetlistError(f"{self.cell}: expected one output X or Y, found {outputs}")
        return outputs[0]


def subckt(text: str, cell: str, origin: str) -> str:
    pattern = rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$"
    match = re.search(pattern, text, re.M | re.S | re.I)
    if not match:
        raise NetlistError(f"{origin} has no subckt {cell}")
    return match.group(0)


def ports_of(text: str, cell: str) -> tuple[str, ...]:
    header = []
    for line in text.splitlines():
        if header and not line.startswith("+"):
            break
        if header or re.match(rf"^\.subckt\s+{re.escape(cell)}\s", line, re.I):
            header.append(line.lstrip("+"))
    words = " ".join(header).split()[2:]
    return tuple(word for word in words if "=" not in word)


# ------------------------------------------------------------------------------------------
# Preparation
# ------------------------------------------------------------------------------------------

def extracted(config: Config, cell: str) -> Path:
    target = config.root / "build" / "extracted" / f"{cell}.spice"
    if not target.is_file():
        result = subprocess.run(["signoff", "extract", str(config.path), cell], cwd=config.root,
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            raise NetlistError(f"signoff extract {cell} failed:\n{result.stdout}{result.stderr}")
    return target


def source_text(config: Config, cell: str) -> tuple[str, str]:
    entry = config.entry(cell)
    if entry.source == "extracted":
        path = extracted(config, cell)
    elif entry.source == "file":
        path = config.root / entry.netlist.replace("{cell}", cell)
    else:
        path = config.kit().cell_spice
    if not path.is_file():
        raise NetlistError(f"{cell}: netlist file not found: {path}")
    return subckt(path.read_text(), cell, str(path)), entry.source


def prepare(config: Config, cell: str, build: Path) -> Netlist:
    text, source = source_text(config, cell)
    ports = ports_of(text, cell)
    missing = [pin for pin in SUPPLY_PINS if pin not in ports]
    if missing:
        raise NetlistError(f"{cell}: subckt lacks supply ports {missing}")

    target = Path(build).resolve() / "netlists" / f"{cell}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    body = f"* {cell}, {source} netlist prepared by irna\n{text}\n"
    if not target.is_file() or target.read_text() != body:
        target.write_text(body)
    return Netlist(cell, target, ports, source)
