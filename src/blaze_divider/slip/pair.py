"""Two dividers in a chain, struck one run after another in one ngspice process"""

from dataclasses import dataclass
from pathlib import Path

from .. import states
from ..characterise.spice import clock as clock_pwl
from ..ngspice import Session, SimulationError, label, number, prepare
from ..qcrit.pulses import PULSES
from ..qcrit.strike import SetupError, Undecided, transient, unsettled
from . import clock

NEXT_LOAD = 2e-15  # F on the second divider's Q
BEFORE = 10e-12  # s before the strike, where the struck net's level is checked
CLOCK_NETS = ("clkb", "clkp")

# The pulse and the CLK edges are PWL corners, which the step always lands on,
# so a longer step than the static bench's 20 ps only thins the steady stretches
MAX_STEP = "50p"


class DivideError(SimulationError):
    """The unstruck pair does not divide"""


@dataclass(frozen=True)
class Reference:
    """What the unstruck run shows: closing instants, CLK to Q, and both outputs at each read"""

    closes: dict  # "rise0" ... -> s, the clkp crossing that shuts a latch's input gate
    clk_to_q: float  # s, the greater of Q's rise and fall delays
    outputs: dict  # quiet index -> (Q, Q2) levels


def expected_nets(netlist: str, cell: str) -> list:
    """Nets of both dividers that must sit near a rail at a read, and Q and Q2"""
    nets = states.nets_of(netlist, cell)
    inner = [net for net in states.levels(0, 0) if net in nets]
    return [f"x{name}.{net}" for name in ("dut", "next") for net in inner] + ["Q", "Q2"]


def circuit(netlist_path: Path, header: str, cell: str, net: str, vdd: float, end: float,
            schedule: clock.Clock = clock.REGULAR) -> str:
    """The deck: both dividers, a running CLK, a strike source of each polarity on the struck net"""
    text = Path(netlist_path).read_text()
    nets = states.nets_of(text, cell)
    if net not in nets:
        raise ValueError(f"{cell} has no net {net}")
    start = states.levels(0, 0)
    held = " ".join(f"v(x{name}.{node})={vdd * level:g}"
                    for name in ("dut", "next") for node, level in start.items() if node in nets)
    return "\n".join([
        f"* phase slip {cell} {net}",
        header.rstrip(),
        f'.include "{Path(netlist_path).resolve()}"',
        f"vdd VDD 0 {vdd:g}",
        "vss VSS 0 0",
        f"vclk CLK 0 pwl({clock_pwl(schedule.edges(end), vdd)})",
        f"xdut CLK Q VDD VSS {cell}",
        f"xnext Q Q2 VDD VSS {cell}",
        f"cnext Q2 0 {NEXT_LOAD:g}",
        "vcharge_n charge_n 0 0",
        "vcharge_p charge_p 0 0",
        "vshape shape 0 pwl(0 0 1e-9 0)",
        f"bstrike_n xdut.{net} VSS i=1e-6*v(charge_n)*v(shape)",
        f"bstrike_p VDD xdut.{net} i=1e-6*v(charge_p)*v(shape)",
        f".ic {held} v(Q)=0 v(Q2)=0",
        ".end",
        "",
    ])


class Pair:
    """Strike one net of the first divider at any time and charge, and read both phases"""

    def __init__(self, netlist_path: Path, header: str, cell: str, net: str, pulse: str, vdd: float,
                 folder: Path, end: float, program: str = "ngspice", max_step: str = MAX_STEP,
                 schedule: clock.Clock = clock.REGULAR):
        self.cell, self.net, self.pulse, self.vdd, self.end = cell, net, pulse, vdd, end
        self.clock = schedule
        self.max_step = max_step
        self.nets = expected_nets(Path(netlist_path).read_text(), cell)
        self.pairs = [(f"x{name}.{latch}_x", f"x{name}.{latch}_y") for name in ("dut", "next") for latch in ("m", "s")]
        prepare(Path(folder))
        path = Path(folder) / "slip.sp"
        path.write_text(circuit(netlist_path, header, cell, net, vdd, end, schedule))
        self.session = Session(path, program)
        self.session.ask(["option klu"])
        self.runs = 0
        self.retries = 0
        self.reference = None

    def _run(self, strike: list, commands: list, stop: float) -> dict:
        """One transient to stop, tried again with the next rule where its step grew too small"""
        self.runs += 1
        if stop > self.end:
            raise SimulationError(f"{self.cell} {self.net}: a run to {stop * 1e9:g} ns is past the clock's end")
        values, retries = transient(self.session, strike, stop, commands, self.max_step)
        self.retries += retries
        return values

    def _reads(self, indices: list) -> list:
        return [f"meas tran r{k}_{label(node)} find v({node}) at={self.clock.quiet(k) * 1e9:.6g}n"
                for k in indices for node in self.nets]

    def _volts(self, values: dict, k: int) -> dict:
        return {node: number(values, f"r{k}_{label(node)}") for node in self.nets}

    def unsettled(self, volts: dict) -> list:
        """Why one read leaves the phase open, or nothing where it is decided"""
        return unsettled(volts, self.vdd, self.pairs)

    def measure_reference(self, last: int) -> Reference:
        """Run with no strike; find the closing instants and CLK to Q, and check that both divide"""
        commands = self._reads(range(last + 1))
        for k in (0, 1):
            commands += [
                f"meas tran rise{k} when v(xdut.clkp)={self.vdd / 2:g} rise={k + 1}",
                f"meas tran fall{k} when v(xdut.clkp)={self.vdd / 2:g} fall={k + 1}",
                f"meas tran dq{k} trig v(CLK) val={self.vdd / 2:g} rise={k + 1} "
                f"targ v(Q) val={self.vdd / 2:g} cross={k + 1}",
            ]
        values = self._run(self._strike(0.0, 1, 0.0), commands, self.clock.quiet(last) + 1e-12)
        outputs = {}
        for k in range(last + 1):
            volts = self._volts(values, k)
            reasons = self.unsettled(volts)
            if reasons:
                raise DivideError(f"{self.cell}: with no strike, at {self.clock.quiet(k) * 1e9:g} ns {', '.join(reasons)}")
            seen = tuple(int(volts[node] > self.vdd / 2) for node in ("Q", "Q2"))
            if seen != clock.phases(k):
                raise DivideError(f"{self.cell}: with no strike, Q and Q2 read {seen} at {self.clock.quiet(k) * 1e9:g} ns, "
                                  f"not {clock.phases(k)}; the pair does not divide")
            outputs[k] = seen
        closes = {f"{kind}{k}": number(values, f"{kind}{k}") for kind in ("rise", "fall") for k in (0, 1)}
        delays = [number(values, f"dq{k}") for k in (0, 1)]
        if min(delays) <= 0:
            raise DivideError(f"{self.cell}: CLK to Q reads {delays}")
        self.reference = Reference(closes, max(delays), outputs)
        return self.reference

    def _strike(self, charge: float, level: int, time: float) -> list:
        """Commands that point the strike at a time, with a polarity for the struck net's level"""
        return [
            f"alter vcharge_n dc={charge if level else 0:.6g}",
            f"alter vcharge_p dc={0 if level else charge:.6g}",
            f"alter @vshape[pwl] = [ {self._shape(time)} ]",
        ]

    def _shape(self, time: float) -> str:
        if time <= 0:
            return "0 0 1e-9 0"
        corners = [(0.0, 0.0), (time, 0.0)]
        corners += [(time + t, i * 1e-9) for t, i in PULSES[self.pulse].samples()[1:]]
        return " ".join(f"{t:.9e} {i:.9g}" for t, i in corners)

    def flips(self, level: int, time: float, charge: float) -> bool:
        """Whether a strike at this time and charge changes either divider's phase"""
        if self.reference is None:
            raise SimulationError("the reference run has not been made")
        first = self.clock.read_index(time)
        strike = self._strike(charge, level, time)
        check = f"meas tran b_struck find v(xdut.{self.net}) at={(time - BEFORE) * 1e9:.6g}n"
        values = self._run(strike, [check, *self._reads([first])], self.clock.quiet(first) + 1e-12)
        before = number(values, "b_struck")
        if (before > self.vdd / 2) != bool(level):
            raise SetupError(f"{self.cell} {self.net}: reads {before:.3f} V before the strike at "
                             f"{time * 1e9:.4g} ns, but the case needs {level}")

        # Decide at the first read, running longer only where needed
        reads = [first]
        for k in range(first, first + clock.LATER_READS + 1):
            if k not in reads:
                reads = list(range(first, first + clock.LATER_READS + 1))
                values = self._run(strike, self._reads(reads), self.clock.quiet(reads[-1]) + 1e-12)
            volts = self._volts(values, k)
            reasons = self.unsettled(volts)
            if not reasons:
                seen = tuple(int(volts[name] > self.vdd / 2) for name in ("Q", "Q2"))
                return seen != self.reference.outputs[k]
        raise Undecided(f"{self.cell} {self.net}: at {charge:.3f} fC struck at {time * 1e9:.4g} ns, "
                        f"{', '.join(reasons)} at the last read")

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
