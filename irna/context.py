# ------------------------------------------------------------------------------------------
# context.py - what every deck of one cell and corner shares
# ------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod
from .config import Config
from .netlist import Netlist
from .spice import DONE


@dataclass
class Context:
    config: Config
    corner: kitmod.Corner
    netlist: Netlist
    models: list[str]

    @property
    def cell(self) -> str:
        return self.netlist.cell

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    @property
    def inputs(self) -> list[str]:
        return self.netlist.inputs

    @property
    def output(self) -> str:
        return self.netlist.output

    def includes(self) -> list[Path]:
        return kitmod.model_files(self.models) + [self.netlist.path]

    def nodes(self) -> dict[str, str]:
        nodes = {port: port.lower() for port in self.netlist.ports}
        nodes.update({"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"})
        return nodes

    def deck_values(self, **extra) -> dict:
        values = dict(cell=self.cell, models=self.models, temp=self.corner.temp,
                      netlist=str(self.netlist.path), ports=list(self.netlist.ports),
                      nodes=self.nodes(), vdd=self.vdd, inputs=self.inputs, output=self.output,
                      options=self.config.spice_options, done=DONE)
        values.update(extra)
        return values


def make_context(config: Config, corner_name: str, netlist: Netlist) -> Context:
    corner = kitmod.corner(corner_name)
    return Context(config, corner, netlist, config.kit().model_lines(corner))
