"""One node struck in one state, run after run in one ngspice process"""

from dataclasses import dataclass, field
from pathlib import Path

from ..ngspice import Session, SimulationError, label, number, prepare
from .pulses import PULSES

STRIKE = 1e-9  # s after the start of the run, with the state set by .ic
READ = 2e-9  # s after the strike, the first read-out
BEFORE = 10e-12  # s before the strike, where the set-up is checked

# A run not decided at the first read-out is run again to the last of
# LATER_READS more reads, READ_GAP apart, and read at each. Nearly every run
# settles by the first read, so only those that do not pay for the longer run.
LATER_READS = 3
READ_GAP = 1e-9  # s
READS = tuple(READ + k * READ_GAP for k in range(LATER_READS + 1))  # s after the strike
SETTLED = 0.1  # of vdd, the farthest a decided net may stand from the nearer rail
MAX_STEP = "20p"

# Strikes of 1,600 fC and more on a driven node stopped one integration rule or
# the other with a time step too small, so a run that stops so is tried again
# with the next rule and step; the last failure fails the run
ATTEMPTS = (("gear", MAX_STEP), ("trap", MAX_STEP), ("gear", "2p"))


class SetupError(SimulationError):
    """The state read before the strike is not the one asked for"""


class Undecided(SimulationError):
    """At the last read-out a net still stands between the rails, or a latch's two nodes agree"""


@dataclass
class Target:
    """A node to strike, the state around it, and the nets that show that state"""

    name: str
    circuit: str  # deck lines: includes, sources and instances
    struck: str  # node path, such as xdut.m_y
    expected: dict  # node path -> 0 or 1
    vdd: float
    supply: str = "VDD"
    ground: str = "VSS"
    pairs: list = field(default_factory=list)  # (x, y) paths that must differ
    # A dynamic cell is clocked on after the strike, so it is read at its own times and
    # judged at each read on other nets or levels than those set before the strike
    reads: tuple = READS  # s after the strike
    after: tuple = None  # {node path: 0 or 1} at each read, the same nets at every read; None reads expected

    def __post_init__(self):
        if self.after is not None and (len(self.after) != len(self.reads)
                                       or any(set(levels) != set(self.after[0]) for levels in self.after)):
            raise ValueError(f"{self.name}: the levels after the strike must name the same nets at each of "
                             f"the {len(self.reads)} reads")

    @property
    def level(self) -> int:
        return self.expected[self.struck]

    def judged(self, index: int) -> dict:
        """The nets read at one read-out and the level that each must have there to hold"""
        return self.expected if self.after is None else self.after[index]


def transient(session, setup: list, stop: float, measures: list, first_step: str = MAX_STEP) -> tuple:
    """(values, retries) of one transient to stop s after the setup commands.

    A run that stops with a time step too small is tried again with the next
    integration rule and step of ATTEMPTS; the last failure fails the run.
    """
    retries = 0
    for attempt, (method, step) in enumerate(ATTEMPTS, 1):
        step = first_step if attempt == 1 else step
        try:
            return session.ask([*setup, f"option method={method}", f"tran {step} {stop * 1e9:.6g}n",
                                *measures]), retries
        except SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(ATTEMPTS):
                raise
            retries += 1


def unsettled(volts: dict, vdd: float, pairs) -> list:
    """Why one read leaves the state open, or nothing where it is decided.

    Every net must stand within SETTLED of VDD of a rail, and the x and y of
    each latch in pairs at opposite rails.
    """
    half = vdd / 2
    reasons = [f"{node} reads {value:.3f} V" for node, value in volts.items()
               if min(abs(value), abs(value - vdd)) > SETTLED * vdd]
    for x, y in pairs:
        if (volts[x] > half) == (volts[y] > half):
            reasons.append(f"{x} and {y} both read {volts[x]:.3f} and {volts[y]:.3f} V")
    return reasons


def deck(target: Target, pulse: str) -> str:
    """The deck: circuit, unit pulse, strike source and initial conditions"""
    shape = PULSES[pulse].pwl(STRIKE)

    # A node at 1 is struck as an NMOS drain, a node at 0 as a PMOS drain
    if target.level:
        ends = f"{target.struck} {target.ground}"
    else:
        ends = f"{target.supply} {target.struck}"
    held = " ".join(f"v({node})={target.vdd * level:g}" for node, level in target.expected.items())
    return "\n".join([
        f"* strike {target.name} {pulse}",
        target.circuit,
        "vcharge charge 0 0",
        f"vshape shape 0 pwl({shape})",
        f"bstrike {ends} i=1e-6*v(charge)*v(shape)",
        f".ic {held}",
        ".end",
        "",
    ])


class Striker:
    """Strike one target with one pulse at any charge, in one ngspice process"""

    def __init__(self, target: Target, pulse: str, folder: Path, program: str = "ngspice"):
        self.target, self.pulse = target, pulse
        prepare(folder)
        path = Path(folder) / "strike.sp"
        path.write_text(deck(target, pulse))
        self.session = Session(path, program)
        self.runs = 0
        self.retries = 0

    def levels(self, charge: float, reads: int = 1) -> dict:
        """Volts on every expected net before the strike and on every judged net at the first reads read-outs.

        Each net maps to (volts before, volts at each read); a net that is not
        expected has None before, and one that is not judged has no reads.
        """
        self.runs += 1
        target = self.target
        judged = target.judged(0)
        before, end = STRIKE - BEFORE, STRIKE + target.reads[reads - 1]
        measures = []
        for node in target.expected:
            measures.append(f"meas tran b_{label(node)} find v({node}) at={before * 1e9:g}n")
        for node in judged:
            for index, read in enumerate(target.reads[:reads]):
                measures.append(f"meas tran r{index}_{label(node)} find v({node}) "
                                f"at={(STRIKE + read) * 1e9:g}n")
        values, retries = transient(self.session, [f"alter vcharge dc={charge:.6g}"], end, measures)
        self.retries += retries
        read = {}
        for node in {**target.expected, **judged}:
            first = number(values, f"b_{label(node)}") if node in target.expected else None
            after = tuple(number(values, f"r{index}_{label(node)}") for index in range(reads)) \
                if node in judged else ()
            read[node] = (first, after)
        return read

    def unsettled(self, volts: dict) -> list:
        """Why one read-out leaves the state open, or nothing where it is decided"""
        return unsettled(volts, self.target.vdd, self.target.pairs)

    def flips(self, charge: float) -> bool:
        """Whether this charge leaves any judged net at the other level than it should have"""
        read = self.levels(charge)
        half = self.target.vdd / 2
        for node, level in self.target.expected.items():
            if (read[node][0] > half) != bool(level):
                raise SetupError(
                    f"{self.target.name}: {node} reads {read[node][0]:.3f} V before the strike, "
                    f"but the state needs {level}")

        # Decide at the first read with every net near a rail, running longer only where needed
        for index, time in enumerate(self.target.reads):
            if index == 1:
                read = self.levels(charge, len(self.target.reads))
            judged = self.target.judged(index)
            volts = {node: read[node][1][index] for node in judged}
            reasons = self.unsettled(volts)
            if not reasons:
                return any((volts[node] > half) != bool(level) for node, level in judged.items())
        raise Undecided(
            f"{self.target.name}: at {charge:.3f} fC, {time * 1e9:g} ns after the strike, "
            f"{', '.join(reasons)}, with {SETTLED:.0%} of VDD from a rail needed")

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
