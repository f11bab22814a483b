# ------------------------------------------------------------------------------------------
# config.py - reads a signoff configuration for irna
# ------------------------------------------------------------------------------------------

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod


class ConfigError(Exception):
    pass


NETLIST_KEYS = ("parasitics", "netlist", "schematic")


@dataclass
class CellEntry:
    name: str
    parasitics: str | None = None
    netlist: str | None = None
    schematic: str | None = None

    @property
    def source(self) -> str:
        if self.netlist:
            return "file"
        if self.parasitics == "c":
            return "extracted"
        return "kit"

    def keys(self) -> dict:
        return {key: getattr(self, key) for key in NETLIST_KEYS if getattr(self, key) is not None}


@dataclass
class Config:
    path: Path
    root: Path
    name: str
    kind: str
    kit_name: str
    corners: list[dict]
    cells: list[str]
    entries: dict[str, CellEntry]
    spice_options: str
    spice_init: list[str] = field(default_factory=list)
    spice_include: list[str] = field(default_factory=list)
    raw: dict = field(default_factory=dict)
    noise_pins: dict[str, list[str]] = field(default_factory=dict)
    receiver_states: dict[str, list[str]] = field(default_factory=dict)

    def kit(self) -> kitmod.Kit:
        return kitmod.load_kit(self.kit_name)

    def entry(self, cell: str) -> CellEntry:
        return self.entries.get(cell) or CellEntry(cell)

    def corner_names(self) -> list[str]:
        return [corner["name"] for corner in self.corners]


# ------------------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------------------

def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise ConfigError(f"configuration file not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from error


def merged(path: Path, root: Path, seen: tuple = ()) -> dict:
    if path.resolve() in seen:
        raise ConfigError(f"{path}: include loop")
    data = read_toml(path)
    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]

    result: dict = {}
    for name in includes:
        add(result, merged(root / name, root, seen + (path.resolve(),)), name)
    add(result, data, str(path))
    return result


def add(target: dict, source: dict, origin: str) -> None:
    for key, value in source.items():
        if key not in target:
            target[key] = value
        elif isinstance(value, list) and isinstance(target[key], list):
            target[key] = target[key] + value
        elif isinstance(value, dict) and isinstance(target[key], dict):
            add(target[key], value, origin)
        elif target[key] != value:
            raise ConfigError(f"{origin}: '{key}' is set twice with different values")


def load(path: str | Path, root: str | Path | None = None) -> Config:
    path = Path(path)
    root = Path(root) if root else Path.cwd()
    if not path.is_absolute():
        path = root / path
    data = merged(path, root)

    kind = data.get("kind")
    if kind != "models":
        raise ConfigError(f"{path}: kind must be 'models', not {kind!r}")
    kit_name = data.get("kit")
    if not kit_name:
        raise ConfigError(f"{path}: no kit")
    if kit_name not in kitmod.KITS:
        raise ConfigError(f"{path}: unknown kit '{kit_name}'")

    corners = data.get("corner", [])
    if not corners:
        raise ConfigError(f"{path}: no [[corner]]")
    for entry in corners:
        if entry.get("name") not in kitmod.CORNERS:
            raise ConfigError(f"{path}: corner {entry.get('name')!r} is not one irna knows")

    cells = list(data.get("library", {}).get("cells", []))
    if not cells:
        raise ConfigError(f"{path}: [library] cells is empty")

    entries = {}
    for item in data.get("cell", []):
        name = item.get("name")
        if name not in cells:
            raise ConfigError(f"{path}: [[cell]] {name!r} is not in [library] cells")
        entries[name] = CellEntry(name, **{key: item[key] for key in NETLIST_KEYS if key in item})

    spice = data.get("spice", {})
    options = spice.get("options")
    if not options:
        raise ConfigError(f"{path}: [spice] options is missing")

    return Config(path=path, root=root, name=data.get("name", path.stem), kind=kind,
                  kit_name=kit_name, corners=corners, cells=cells, entries=entries,
                  spice_options=options, spice_init=list(spice.get("init", [])),
                  spice_include=list(spice.get("include", [])), raw=data,
                  noise_pins=noise_pins(data.get("vars", {}).get("noise_pins"), cells, path),
                  receiver_states=receiver_states(data.get("vars", {}).get("receiver_states"),
                                                  cells, path))


def receiver_states(text, cells: list[str], path: Path) -> dict[str, list[str]]:
    """[vars] receiver_states, "CELL:PIN/STATE,PIN/STATE ...": the pins and sensitising
    states whose receiver models are built. A cell not named gets none."""
    if text is None:
        return {}
    if not isinstance(text, str) or not text.split():
        raise ConfigError(f"{path}: [vars] receiver_states is {text!r}, not "
                          f"\"CELL:PIN/STATE,PIN/STATE ...\"")
    found = {}
    for entry in text.split():
        cell, sep, items = entry.partition(":")
        names = items.split(",")
        if not sep or not all(name.count("/") == 1 and all(name.split("/")) for name in names):
            raise ConfigError(f"{path}: [vars] receiver_states entry {entry!r} is not "
                              f"CELL:PIN/STATE,PIN/STATE")
        if cell not in cells:
            raise ConfigError(f"{path}: [vars] receiver_states names {cell}, which is not in "
                              f"[library] cells")
        if cell in found:
            raise ConfigError(f"{path}: [vars] receiver_states names {cell} twice")
        found[cell] = names
    return found


def noise_pins(text, cells: list[str], path: Path) -> dict[str, list[str]]:
    """[vars] noise_pins, "CELL:PIN,PIN CELL:PIN": cells whose noise tables are limited to
    some pins. A cell not named has every pin characterised."""
    if text is None:
        return {}
    if not isinstance(text, str) or not text.split():
        raise ConfigError(f"{path}: [vars] noise_pins is {text!r}, not \"CELL:PIN,PIN ...\"")
    found = {}
    for entry in text.split():
        cell, sep, pins = entry.partition(":")
        names = [pin for pin in pins.split(",") if pin]
        if not sep or not names or len(names) != len(pins.split(",")):
            raise ConfigError(f"{path}: [vars] noise_pins entry {entry!r} is not CELL:PIN,PIN")
        if cell not in cells:
            raise ConfigError(f"{path}: [vars] noise_pins names {cell}, which is not in [library] cells")
        if cell in found:
            raise ConfigError(f"{path}: [vars] noise_pins names {cell} twice")
        found[cell] = names
    return found
