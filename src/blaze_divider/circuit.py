"""Transistor netlists"""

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
    """A flat transistor netlist with its ports in order"""

    name: str
    ports: list
    length: float
    devices: list = field(default_factory=list)

    def _add(self, name, kind, drain, gate, source, width):
        if any(d.name == name for d in self.devices):
            raise ValueError(f"device {name} added twice to {self.name}")
        if width <= 0:
            raise ValueError(f"device {name} has width {width}")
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
