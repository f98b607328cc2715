"""Two dividers in a chain, struck one run after another in one ngspice process"""

import re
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

# A restarted run begins this long before the first strike of its window, and
# never within EDGE_GAP of a CLK edge, so that CLK stands still at the restart
LEAD = 100e-12  # s
EDGE_GAP = 20e-12  # s
CROSSINGS = 3  # of each sense of a struck clock net, read from its unstruck run


class DivideError(SimulationError):
    """The unstruck pair does not divide"""


@dataclass(frozen=True)
class Reference:
    """What the unstruck run shows: closing instants, CLK to Q, and both outputs at each read"""

    closes: dict  # "rise0" ... -> s, the clkp crossing that shuts a latch's input gate
    clk_to_q: float  # s, the greater of Q's rise and fall delays
    outputs: dict  # quiet index -> (Q, Q2) levels
    schedule: clock.Clock = clock.REGULAR
    crossings: dict = None  # "up0", "down0" ... -> s, the struck clock net's own mid-supply crossings


@dataclass(frozen=True)
class Restart:
    """A deck that starts from the unstruck run's state at one instant"""

    deck: str  # file name in the run folder
    start: float  # s, the instant of the unstruck run that the deck's time 0 stands for


def expected_nets(netlist: str, cell: str) -> list:
    """Nets of both dividers that must sit near a rail at a read, and Q and Q2"""
    nets = states.nets_of(netlist, cell)
    inner = [net for net in states.levels(0, 0) if net in nets]
    return [f"x{name}.{net}" for name in ("dut", "next") for net in inner] + ["Q", "Q2"]


def inner_nets(netlist: str, cell: str) -> list:
    """Every net of the cell's subcircuit that is not a port, in the order first met"""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", netlist)
    if not match:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    text = re.sub(r"\n\+", " ", match[1])
    lines = text.splitlines()
    ports = lines[0].split()
    found = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue

        # Nodes come before the model or value, which is the last word without '='
        plain = [word for word in words[1:] if "=" not in word]
        for node in plain[:-1]:
            if node not in ports and node not in found and node != "0":
                found.append(node)
    if not found:
        raise ValueError(f"{cell} has no inner net")
    return found


def state_nodes(netlist: str, cell: str) -> list:
    """Every node of the pair that a restart sets: both dividers' inner nets, Q and Q2"""
    inner = inner_nets(netlist, cell)
    return [f"x{name}.{net}" for name in ("dut", "next") for net in inner] + ["Q", "Q2"]


def circuit(netlist_path: Path, header: str, cell: str, net: str, vdd: float, clk: str, held: str,
            start: float = 0.0) -> str:
    """The deck: both dividers, CLK as a PWL, a strike source of each polarity on the struck net"""
    text = Path(netlist_path).read_text()
    if net not in states.nets_of(text, cell):
        raise ValueError(f"{cell} has no net {net}")
    title = f"* phase slip {cell} {net}"
    if start:
        title += f", restarted from the unstruck run at {start * 1e9:.6g} ns"
    return "\n".join([
        title,
        header.rstrip(),
        f'.include "{Path(netlist_path).resolve()}"',
        ".option klu",
        f"vdd VDD 0 {vdd:g}",
        "vss VSS 0 0",
        f"vclk CLK 0 pwl({clk})",
        f"xdut CLK Q VDD VSS {cell}",
        f"xnext Q Q2 VDD VSS {cell}",
        f"cnext Q2 0 {NEXT_LOAD:g}",
        "vcharge_n charge_n 0 0",
        "vcharge_p charge_p 0 0",
        "vshape shape 0 pwl(0 0 1e-9 0)",
        f"bstrike_n xdut.{net} VSS i=1e-6*v(charge_n)*v(shape)",
        f"bstrike_p VDD xdut.{net} i=1e-6*v(charge_p)*v(shape)",
        held,
        ".end",
        "",
    ])


def power_up(netlist: str, cell: str, vdd: float) -> str:
    """.ic lines for both dividers at Q = 0 with CLK low, and both outputs low"""
    nets = states.nets_of(netlist, cell)
    start = states.levels(0, 0)
    held = " ".join(f"v(x{name}.{node})={vdd * level:g}"
                    for name in ("dut", "next") for node, level in start.items() if node in nets)
    return f".ic {held} v(Q)=0 v(Q2)=0"


def restarted(state: dict) -> str:
    """.ic lines that hold every node at its voltage in the unstruck run, one line per divider"""
    lines = []
    for prefix in ("xdut.", "xnext."):
        held = [f"v({node})={volts:.6g}" for node, volts in state.items() if node.startswith(prefix)]
        lines.append(".ic " + " ".join(held))
    lines.append(".ic " + " ".join(f"v({node})={volts:.6g}" for node, volts in state.items() if "." not in node))
    return "\n".join(lines)


def restart_time(case, schedule: clock.Clock) -> float:
    """Where the runs of a case restart: LEAD before its first strike, clear of every CLK edge"""
    return schedule.clear_of_edges(case.anchor - case.span - LEAD, EDGE_GAP)


class Pair:
    """Strike one net of the first divider at any time and charge, and read both phases.

    Each schedule's unstruck run starts from power-up. A struck run starts
    from the unstruck run's state shortly before its case's window, with CLK
    shifted to match, and is read at the first quiet instant after the first
    CLK edge that follows the strike, or later where that read is not
    decided. With from_power_up, every struck run starts from power-up and is
    read near two periods after the strike instead, as the first version of
    the bench did.
    """

    def __init__(self, netlist_path: Path, header: str, cell: str, net: str, pulse: str, vdd: float,
                 folder: Path, end: float, program: str = "ngspice", max_step: str = MAX_STEP,
                 from_power_up: bool = False):
        self.netlist_path, self.header = Path(netlist_path), header
        self.cell, self.net, self.pulse, self.vdd, self.end = cell, net, pulse, vdd, end
        self.folder, self.max_step, self.from_power_up = Path(folder), max_step, from_power_up
        text = self.netlist_path.read_text()
        self.nets = expected_nets(text, cell)
        self.nodes = state_nodes(text, cell)
        self.held = power_up(text, cell, vdd)
        self.pairs = [(f"x{name}.{latch}_x", f"x{name}.{latch}_y") for name in ("dut", "next") for latch in ("m", "s")]
        self.references = {}
        self.decks = {}
        self.restarts = {}
        self.plotted = None  # the schedule whose unstruck run ngspice holds
        prepare(self.folder)
        first = self._power_up_deck(clock.REGULAR)
        self.session = Session(self.folder / first, program)
        self.loaded = first
        self.runs = 0
        self.retries = 0

    @property
    def reference(self):
        """The regular schedule's unstruck run, or None before it is made"""
        return self.references.get(clock.REGULAR)

    def _write(self, name: str, clk: str, held: str, start: float = 0.0) -> str:
        (self.folder / name).write_text(circuit(self.netlist_path, self.header, self.cell, self.net, self.vdd, clk,
                                                held, start))
        return name

    def _power_up_deck(self, schedule: clock.Clock) -> str:
        if schedule not in self.decks:
            name = "slip.sp" if schedule == clock.REGULAR else f"slip_stretch{schedule.stretch * 1e12:.0f}ps.sp"
            self.decks[schedule] = self._write(name, clock_pwl(schedule.edges(self.end), self.vdd), self.held)
        return self.decks[schedule]

    def _load(self, name: str):
        """Make a deck of the run folder ngspice's circuit"""
        if self.loaded != name:
            self.session.ask(["remcirc", f"source {name}"])
            self.loaded = name
            self.plotted = None

    def _run(self, strike: list, commands: list, stop: float, start: float = 0.0) -> dict:
        """One transient to stop, tried again with the next rule where its step grew too small"""
        self.runs += 1
        if stop > self.end:
            raise SimulationError(f"{self.cell} {self.net}: a run to {stop * 1e9:g} ns is past the clock's end")
        values, retries = transient(self.session, strike, stop - start, commands, self.max_step)
        self.retries += retries
        return values

    def _reads(self, schedule: clock.Clock, indices, start: float = 0.0) -> list:
        return [f"meas tran r{k}_{label(node)} find v({node}) at={(schedule.quiet(k) - start) * 1e9:.6g}n"
                for k in indices for node in self.nets]

    def _volts(self, values: dict, k: int) -> dict:
        return {node: number(values, f"r{k}_{label(node)}") for node in self.nets}

    def unsettled(self, volts: dict) -> list:
        """Why one read leaves the phase open, or nothing where it is decided"""
        return unsettled(volts, self.vdd, self.pairs)

    def measure_reference(self, last: int, schedule: clock.Clock = clock.REGULAR) -> Reference:
        """Run with no strike; find the closing instants and CLK to Q, and check that both divide"""
        self._load(self._power_up_deck(schedule))
        commands = self._reads(schedule, range(last + 1))
        for k in (0, 1):
            commands += [
                f"meas tran rise{k} when v(xdut.clkp)={self.vdd / 2:g} rise={k + 1}",
                f"meas tran fall{k} when v(xdut.clkp)={self.vdd / 2:g} fall={k + 1}",
                f"meas tran dq{k} trig v(CLK) val={self.vdd / 2:g} rise={k + 1} "
                f"targ v(Q) val={self.vdd / 2:g} cross={k + 1}",
            ]
        if self.net in CLOCK_NETS:
            commands += [f"meas tran {name}{k} when v(xdut.{self.net})={self.vdd / 2:g} {kind}={k + 1}"
                         for k in range(CROSSINGS) for name, kind in (("up", "rise"), ("down", "fall"))]
        values = self._run(self._strike(0.0, 1, 0.0), commands, schedule.quiet(last) + 1e-12)
        outputs = {}
        for k in range(last + 1):
            volts = self._volts(values, k)
            reasons = self.unsettled(volts)
            if reasons:
                raise DivideError(f"{self.cell}: with no strike, at {schedule.quiet(k) * 1e9:g} ns {', '.join(reasons)}")
            seen = tuple(int(volts[node] > self.vdd / 2) for node in ("Q", "Q2"))
            if seen != clock.phases(k):
                raise DivideError(f"{self.cell}: with no strike, Q and Q2 read {seen} at {schedule.quiet(k) * 1e9:g} ns, "
                                  f"not {clock.phases(k)}; the pair does not divide")
            outputs[k] = seen
        closes = {f"{kind}{k}": number(values, f"{kind}{k}") for kind in ("rise", "fall") for k in (0, 1)}
        delays = [number(values, f"dq{k}") for k in (0, 1)]
        if min(delays) <= 0:
            raise DivideError(f"{self.cell}: CLK to Q reads {delays}")
        crossings = None
        if self.net in CLOCK_NETS:
            crossings = {f"{name}{k}": number(values, f"{name}{k}") for k in range(CROSSINGS) for name in ("up", "down")}
        reference = Reference(closes, max(delays), outputs, schedule, crossings)
        self.references[schedule] = reference
        self.plotted = schedule
        return reference

    def hold_states(self, cases: list):
        """Write each case's restart deck from the unstruck run that ngspice holds.

        It must follow the reference run of the cases' schedule, before any
        strike, because it reads that run's node voltages.
        """
        if self.from_power_up:
            return
        for case in cases:
            if case.schedule != self.plotted:
                raise SimulationError(f"{self.cell} {self.net}: the restart of {case.name} needs the unstruck run "
                                      f"of its own clock, which ngspice no longer holds")
            start = restart_time(case, case.schedule)
            if start <= 0:
                raise SimulationError(f"{self.cell} {self.net}: {case.name} would restart at {start * 1e9:g} ns")
            values = self.session.ask([f"meas tran s{j} find v({node}) at={start * 1e9:.6g}n"
                                       for j, node in enumerate(self.nodes)])
            state = {node: number(values, f"s{j}") for j, node in enumerate(self.nodes)}
            edges = [(middle - start, slew) for middle, slew in case.schedule.edges(self.end) if middle > start]
            clk = clock_pwl(edges, self.vdd, case.schedule.level(start))
            name = self._write(f"slip_{case.name}.sp", clk, restarted(state), start)
            self.restarts[case.name] = Restart(name, start)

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

    def flips(self, case, time: float, charge: float) -> bool:
        """Whether a strike at this time and charge changes either divider's phase"""
        schedule = case.schedule
        reference = self.references.get(schedule)
        if reference is None:
            raise SimulationError("the reference run has not been made")
        if self.from_power_up:
            self._load(self._power_up_deck(schedule))
            start, first = 0.0, schedule.read_index(time)
        else:
            if case.name not in self.restarts:
                raise SimulationError(f"{self.cell} {self.net}: {case.name} has no restart")
            restart = self.restarts[case.name]
            self._load(restart.deck)
            start, first = restart.start, schedule.first_read(time)
        if time - BEFORE <= start:
            raise SimulationError(f"{self.cell} {self.net}: a strike at {time * 1e9:.4g} ns comes before its run starts")
        last = schedule.last_read(time)
        strike = self._strike(charge, case.level, time - start)
        check = f"meas tran b_struck find v(xdut.{self.net}) at={(time - BEFORE - start) * 1e9:.6g}n"
        values = self._run(strike, [check, *self._reads(schedule, [first], start)], schedule.quiet(first) + 1e-12, start)
        self.plotted = None
        before = number(values, "b_struck")
        if (before > self.vdd / 2) != bool(case.level):
            raise SetupError(f"{self.cell} {self.net}: reads {before:.3f} V before the strike at "
                             f"{time * 1e9:.4g} ns, but the case needs {case.level}")

        # Decide at the first read, running longer only where needed
        reads = [first]
        for k in range(first, last + 1):
            if k not in reads:
                reads = list(range(first, last + 1))
                values = self._run(strike, self._reads(schedule, reads, start), schedule.quiet(last) + 1e-12, start)
            volts = self._volts(values, k)
            reasons = self.unsettled(volts)
            if not reasons:
                seen = tuple(int(volts[name] > self.vdd / 2) for name in ("Q", "Q2"))
                return seen != reference.outputs[k]
        raise Undecided(f"{self.cell} {self.net}: at {charge:.3f} fC struck at {time * 1e9:.4g} ns, "
                        f"{', '.join(reasons)} at the last read")

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
