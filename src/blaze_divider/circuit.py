"""Transistor netlists"""

import math
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float


@dataclass
class Circuit:
    """A flat transistor netlist with its ports in order; width_bounds gives each kind's range"""

    name: str
    ports: list
    length: float
    width_bounds: dict
    devices: list = field(default_factory=list)

    def _add(self, name, kind, drain, gate, source, width):
        if any(d.name == name for d in self.devices):
            raise ValueError(f"device {name} added twice to {self.name}")
        least, greatest = self.width_bounds[kind]
        if not (math.isfinite(width) and least - 1e-9 <= width <= greatest + 1e-9):
            article = "an" if kind == "nmos" else "a"
            raise ValueError(
                f"device {name} of {self.name} is {width} um wide; "
                f"{article} {kind.upper()} takes {least} to {greatest} um"
            )
        self.devices.append(Device(name, kind, drain, gate, source, round(width, 3), self.length))

    def nmos(self, name, drain, gate, source, width):
        self._add(name, "nmos", drain, gate, source, width)

    def pmos(self, name, drain, gate, source, width):
        self._add(name, "pmos", drain, gate, source, width)

    @property
    def nets(self) -> set:
        nets = set(self.ports)
        for d in self.devices:
            nets.update((d.drain, d.gate, d.source))
        return nets
