# ------------------------------------------------------------------------------------------
# topology.py - channel-connected group of a receiver pin and its segments
# ------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field


class ReceiverError(Exception):
    pass


class OutsideAxes(ReceiverError):
    pass


class TwoStage(ReceiverError):
    pass


RAILS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


# ------------------------------------------------------------------------------------------
# Topology
# ------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    rest: str

    def line(self, names: dict[str, str], suffix: str) -> str:
        nodes = [names[node] for node in (self.drain, self.gate, self.source, self.bulk)]
        return f"{self.name}{suffix} {' '.join(nodes)} {self.rest}"


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float


def devices_of(subckt_text: str, cell: str) -> list[Device]:
    return elements_of(subckt_text, cell)[0]


def elements_of(subckt_text: str, cell: str) -> tuple[list[Device], list[Capacitor]]:
    """MOSFET instances and extracted capacitors of a cell's subckt; any other element is
    an error."""
    lines, found, capacitors = [], [], []
    for raw in subckt_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][0].upper() == "C" and len(words) == 4:
            try:
                capacitors.append(Capacitor(words[0], words[1], words[2], float(words[3])))
            except ValueError:
                raise ReceiverError(f"{cell}: capacitor '{line.strip()}' has no plain value in "
                                    f"farads") from None
            continue
        if words[0][0].upper() != "X" or len(words) < 6 or "fet" not in words[5]:
            raise ReceiverError(f"{cell}: element '{line.strip()}' is not a MOSFET; the "
                                f"receiver model reads MOSFETs only")
        found.append(Device(words[0], words[1], words[2], words[3], words[4],
                            " ".join(words[5:])))
    if not found:
        raise ReceiverError(f"{cell}: no MOSFET in its subckt")
    return found, capacitors


@dataclass
class Segment:
    """Devices between the same two nodes whose gates are the pin, or all fixed."""
    name: str
    terminals: tuple[str, str]
    gated: bool
    devices: list[Device]
    free: list[str]

    @property
    def variables(self) -> list[str]:
        return (["vin"] if self.gated else []) + list(self.free)


@dataclass
class Topology:
    cell: str
    pin: str
    state: dict[str, int]
    output: str
    nodes: list[str]
    segments: list[Segment]
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)

    @property
    def form(self) -> str:
        if len(self.nodes) == 1:
            return "one_node"
        if any(segment.gated and len(segment.free) == 2 for segment in self.segments):
            return "stack_3d"
        return "stack"


def topology(devices: list[Device], cell: str, pin: str, state: dict[str, int],
             output: str, capacitors: list[Capacitor] = ()) -> Topology:
    """Nodes channel-connected to the output, and the devices among them in segments.

    A device inside that group whose gate is neither the pin nor a fixed input makes the
    arc two-stage, which this form does not model."""
    inputs = set(state) | {pin}
    rails = set(RAILS)
    nodes, queue = [output], [output]
    while queue:
        node = queue.pop(0)
        for device in devices:
            ends = (device.drain, device.source)
            if node not in ends:
                continue
            other = ends[1] if ends[0] == node else ends[0]
            if other in inputs:
                raise ReceiverError(f"{cell}: input {other} is a source or drain; pass "
                                    f"devices are not modelled")
            if other not in rails and other not in nodes:
                nodes.append(other)
                queue.append(other)

    members = [device for device in devices if device.drain in nodes or device.source in nodes]
    groups: dict[tuple, list[Device]] = {}
    for device in members:
        if device.gate not in inputs and device.gate not in rails:
            raise TwoStage(f"{cell} pin {pin}: {device.name} is gated by internal node "
                           f"{device.gate}; the arc is two-stage")
        ends = tuple(sorted((device.drain, device.source),
                            key=lambda node: (node not in nodes, node)))
        groups.setdefault((ends, device.gate == pin), []).append(device)
    if not any(gated for _, gated in groups):
        raise ReceiverError(f"{cell}: pin {pin} gates no device channel-connected to {output}")

    segments = []
    for index, ((ends, gated), group) in enumerate(sorted(groups.items(), key=lambda item: (
            [nodes.index(node) if node in nodes else len(nodes) for node in item[0][0]],
            not item[0][1]))):
        free = [node for node in ends if node in nodes]
        segments.append(Segment(f"s{index}", ends, gated, group, free))
    ordered = [output] + sorted(node for node in nodes if node != output)

    # Extracted capacitors on a node of the group; an end held by a rail or input is fixed
    def end(node: str) -> str:
        return "vin" if node == pin else node if node in nodes else "fixed"
    linear = [(end(item.first), end(item.second), item.value) for item in capacitors
              if item.first in nodes or item.second in nodes]
    return Topology(cell, pin, dict(state), output, ordered, segments, linear)
