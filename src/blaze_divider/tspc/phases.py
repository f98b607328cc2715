"""Longest clock phase and toggling frequency"""

import argparse
import csv
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import bench_settings, states
from ..characterise.spice import OPTIONS, MeasureError, Waves, ramp
from ..ngspice import Session, SimulationError, fan_out, number, prepare, workers

PORTS = ("CLK", "Q", "VDD", "VSS")
SLEWS = (20e-12, 2e-9)  # s, 20% to 80%, as in the characteriser's tables
LEVELS = (1, 0)  # the CLK level that is held
LOAD = 2e-15  # F on Q

# Regular clock of the phase runs. A half period of 10 ns leaves a 2 ns edge
# (3.3 ns from rail to rail) and the cell's settling room on either side.
PERIOD = 20e-9
LEAD = 5e-9  # s of CLK low before the middle of the first rising edge
BEFORE = 3  # regular periods ahead of the held phase
AFTER = 4  # regular periods after it

# Each phase is held once after BEFORE periods and once after one more, so that
# Q holds each level through it. A TSPC leaves a different node floating in each
# state, and a stand-in with a leak on one of them held CLK low for 20 us in one
# state and not in the other.
AHEAD = (BEFORE, BEFORE + 1)
GUARD = 10e-12  # s between a read and the start of the next rising edge

# Held phase: doubled from FIRST until a run fails, then halved down to SHARE of the
# lower end. The ceiling lies a hundred times above the 1 us that a TSPC must hold.
# A floating node of 3 fF with 0.2 nA of thick-oxide leakage moves 1 V in 15 us, so
# a TSPC should fail below the ceiling and show its margin, while a 100 us run with
# a held clock still takes seconds.
FIRST = 10e-9
CEILING = 100e-6
SHARE = 0.05
PHASE_RUNS = 30

# Time steps: a floor for the clocked parts, and a share of a held phase
STEP = 0.5e-9
HELD_STEPS = 10000

# Toggling frequency: doubled from the regular clock's until a run fails, then
# the period halved down to TOGGLE_SHARE. The fastest clock keeps each 20 ps edge
# within a third of its phase.
TOGGLE_SLEW = 20e-12
FIRST_FREQUENCY = 1 / PERIOD
FASTEST = 5e9
TOGGLE_SHARE = 0.02
TOGGLE_RUNS = 30
TOGGLE_CYCLES = 10
TOGGLE_STEPS = 40  # per period

# Share of VDD within which Q counts as at a rail at a read
SETTLED = 0.1

# CLK's mid-supply crossing may lie this far from the edge asked for
CLOCK_TOLERANCE = 1e-12

COLUMNS = ("corner", "cell", "search", "slew_ps", "run", "stretch_ns", "q_held", "period_ns", "passed", "seconds", "reason")


class SetupError(SimulationError):
    """A run whose clock or start is not what the bench set up"""


class Undecided(SimulationError):
    """Q stands between the rails at a read that must decide the run"""


class SearchError(SimulationError):
    """A search that cannot give a bracket within its runs"""


@dataclass(frozen=True)
class Schedule:
    """CLK of one run: regular periods, with one phase held for stretch where stretch is set"""

    slew: float
    period: float = PERIOD
    level: int = 1
    stretch: float = 0.0
    before: int = BEFORE
    after: int = AFTER

    def phases(self) -> list:
        """(level, length) of each CLK phase after the lead, which starts low"""
        half = self.period / 2
        regular = [(1, half), (0, half)]
        if not self.stretch:
            return regular * (self.before + self.after)
        held = [(1, self.stretch), (0, half)] if self.level else [(1, half), (0, self.stretch)]
        return regular * self.before + held + regular * self.after

    def edges(self) -> tuple:
        """(middle, slew) of every edge, and the middle of the rising edge that would follow"""
        found, moment = [], LEAD
        for _, length in self.phases():
            found.append((moment, self.slew))
            moment += length
        return found, moment

    def check(self):
        """Refuse a phase too short for its edges and a read"""
        shortest = min(length for _, length in self.phases())
        if shortest < ramp(self.slew) + 2 * GUARD or LEAD < ramp(self.slew) / 2 + 2 * GUARD:
            raise SetupError(f"a phase of {shortest * 1e9:.4g} ns is too short for a {self.slew * 1e12:g} ps edge")

    def reads(self) -> list:
        """Read instants: just before each rising edge starts, and at the stop"""
        edges, following = self.edges()
        rises = [middle for middle, _ in edges[0::2]] + [following]
        return [middle - ramp(self.slew) / 2 - GUARD for middle in rises]

    @property
    def stop(self) -> float:
        return self.reads()[-1]

    @property
    def settled_reads(self) -> int:
        """How many reads come before the held phase; only the first where nothing is held"""
        return self.before + 1 if self.stretch else 1

    def max_step(self) -> float:
        if self.stretch:
            return max(STEP, self.stretch / HELD_STEPS)
        return min(STEP, self.period / TOGGLE_STEPS)


def running(slew: float, period: float) -> Schedule:
    """TOGGLE_CYCLES regular periods and nothing held"""
    return Schedule(slew, period, before=TOGGLE_CYCLES, after=0)


@dataclass(frozen=True)
class Verdict:
    """Whether Q divided correctly, the first thing that was wrong, and Q's level through the held phase"""

    passed: bool
    reason: str = ""
    held: int = None


def check_clock(waves: Waves, schedule: Schedule, vdd: float):
    """CLK must cross mid-supply at each edge asked for, and nowhere else"""
    edges, _ = schedule.edges()
    half = ramp(schedule.slew) / 2
    for k, (middle, _) in enumerate(edges):
        try:
            centre = waves.crossing("v(CLK)", vdd / 2, k % 2 == 0, middle - half - GUARD, middle + half + GUARD)
        except MeasureError as error:
            raise SetupError(f"CLK edge {k}: {error}") from None
        if abs(centre - middle) > CLOCK_TOLERANCE:
            raise SetupError(f"CLK edge {k} crosses mid-supply at {centre * 1e9:.4f} ns; "
                             f"the bench set {middle * 1e9:.4f} ns")
    count = waves.crossings("v(CLK)", vdd / 2, 0.0, schedule.stop)
    if count != len(edges):
        raise SetupError(f"CLK crosses mid-supply {count} times; the bench set {len(edges)} edges")


def clock(edges: list, vdd: float) -> str:
    """PWL points of CLK, which starts low; each edge is (time at 50%, slew) and turns CLK over.

    Times are written to 13 digits, because at 100 us six digits leave 100 ps
    steps, which bend a 20 ps edge.
    """
    level, points = 0, [(0.0, 0.0)]
    for middle, slew in edges:
        half = ramp(slew) / 2
        points.append((middle - half, vdd * level))
        level = 1 - level
        points.append((middle + half, vdd * level))
    return " ".join(f"{moment:.12e} {volts:.6g}" for moment, volts in points)


def rail(volts: float, vdd: float):
    """0 or 1 for a level within SETTLED of a rail, else None"""
    for level in (0, 1):
        if abs(volts - level * vdd) <= SETTLED * vdd:
            return level
    return None


def stage(schedule: Schedule, k: int) -> str:
    """Words for where read k lies against the held phase"""
    if not schedule.stretch:
        return "with the clock running"
    return "before the held phase" if k < schedule.settled_reads else "after the held phase"


def judge(waves: Waves, schedule: Schedule, vdd: float, strict: bool = True) -> Verdict:
    """Decide whether Q toggled exactly once per CLK period, in the phase that the rising edges count.

    The phase is counted from Q's level before the first edge, because the
    .ic of a TSPC's floating nodes need not hold through the operating point.
    Where strict, Q between the rails at the last read leaves the run
    undecided, because the regular periods before it should have settled any
    divider; a toggling run ends on the period under test, so there it fails.
    """
    check_clock(waves, schedule, vdd)
    reads = schedule.reads()
    levels = [waves.at("v(Q)", moment) for moment in reads]

    # Take the start from the first read
    start = rail(levels[0], vdd)
    if start is None:
        raise Undecided(f"Q is {levels[0]:.3f} V before the first CLK edge, between the rails")
    if strict and rail(levels[-1], vdd) is None:
        raise Undecided(f"Q is {levels[-1]:.3f} V at the last read ({reads[-1] * 1e9:.4g} ns), between the rails")

    # Check each period's toggle and each read's level
    held = (start + schedule.before + 1) % 2 if schedule.stretch else None
    for k in range(1, len(reads)):
        where = stage(schedule, k)
        count = waves.crossings("v(Q)", vdd / 2, reads[k - 1], reads[k])
        if count != 1:
            return Verdict(False, f"Q crossed mid-supply {count} times in period {k} {where}", held)
        expected = (start + k) % 2
        if rail(levels[k], vdd) != expected:
            return Verdict(False, f"Q is {levels[k]:.3f} V at read {k} ({reads[k] * 1e9:.4g} ns) {where}, "
                                  f"not at {expected * vdd:g} V", held)
    return Verdict(True, "", held)


@dataclass(frozen=True)
class Bracket:
    """low passed and high failed; high is infinite when the ceiling passed, and low 0 when the first run failed"""

    low: float
    high: float
    runs: int = 0

    @property
    def censored(self) -> bool:
        return math.isinf(self.high)


def climb(passes, first: float, ceiling: float, share: float, limit: int, middle=None) -> Bracket:
    """Bracket the largest value that passes: double from first up to ceiling until a run fails,
    then split the bracket at middle(low, high) until it is narrower than share of its low end"""
    if not 0 < first <= ceiling:
        raise SearchError(f"a search from {first:g} up to {ceiling:g} does not rise")
    middle = middle or (lambda low, high: (low + high) / 2)
    count = 0

    def run(value):
        nonlocal count
        if count >= limit:
            raise SearchError(f"the search took more than {limit} runs")
        count += 1
        return passes(value)

    # Double until a run fails or the ceiling passes
    low, high = 0.0, first
    while run(high):
        low = high
        if high >= ceiling:
            return Bracket(low, math.inf, count)
        high = min(2 * high, ceiling)
    if low == 0:
        return Bracket(low, high, count)

    # Split down to the share
    while high - low >= share * low:
        value = middle(low, high)
        if run(value):
            low = value
        else:
            high = value
    return Bracket(low, high, count)


def period_middle(low: float, high: float) -> float:
    """The frequency whose period lies half-way between those of low and high"""
    return 2 * low * high / (low + high)


def least(brackets: list) -> Bracket:
    """The bracket with the lowest passing end, and of those the lowest failing end"""
    if not brackets:
        raise SearchError("no bracket to pick from")
    return min(brackets, key=lambda bracket: (bracket.low, bracket.high))


def toggle_ratio(cell: Bracket, reference: Bracket) -> float:
    """The least ratio of the two toggling frequencies that their brackets allow: the cell's
    highest passing frequency over the reference's lowest failing one"""
    if reference.censored:
        raise SearchError("the reference still toggles at the fastest clock, so the ratio has no bound")
    return cell.low / reference.high


def subcircuit_ports(text: str, cell: str) -> tuple:
    """The ports of a subcircuit, in order"""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text)
    if not match:
        raise SetupError(f"the netlist holds no subcircuit {cell}")
    return tuple(word for word in match[1].split() if "=" not in word)


def deck(cell: str, netlist: str, header: str, vdd: float) -> str:
    """One cell with CLK set per run, which starts with Q and any static latch nets at state 0"""
    text = Path(netlist).read_text()
    ports = subcircuit_ports(text, cell)
    if tuple(port.upper() for port in ports) != PORTS:
        raise SetupError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    nets = states.nets_of(text, cell)
    known = states.levels(0, 0)
    initial = [f"v(xdut.{net})={vdd * known[net]:g}" for net in sorted(known) if net in nets] + ["v(Q)=0"]
    return "\n".join([
        f"* {cell}, longest clock phase and toggling frequency",
        header.rstrip(),
        f'.include "{Path(netlist).resolve()}"',
        f"vdd VDD 0 {vdd:g}",
        "vss VSS 0 0",
        "vclk CLK 0 pwl(0 0 1e-9 0)",
        f"cload Q 0 {LOAD:g}",
        f"xdut CLK Q VDD VSS {cell}",
        f".ic {' '.join(initial)}",
        OPTIONS,
        ".end",
        "",
    ])


class Runs:
    """One ngspice process that runs every schedule of one search"""

    def __init__(self, cell: str, netlist: str, header: str, vdd: float, folder: Path, program: str = "ngspice"):
        self.cell, self.vdd, self.folder = cell, vdd, Path(folder)
        self.count = 0
        prepare(self.folder)
        path = self.folder / "deck.sp"
        path.write_text(deck(cell, netlist, header, vdd))
        self.session = Session(path, program)
        self.session.ask(["set wr_singlescale", "set wr_vecnames"])

    def waves(self, schedule: Schedule) -> Waves:
        """One transient of the schedule"""
        schedule.check()
        self.count += 1
        name = f"waves{self.count:03d}.txt"
        (self.folder / name).unlink(missing_ok=True)
        edges, _ = schedule.edges()
        step = schedule.max_step()
        values = self.session.ask([
            f"alter @vclk[pwl] = [ {clock(edges, self.vdd)} ]",
            f"tran {step / 2:.6e} {schedule.stop:.6e} 0 {step:.6e}",
            "let load_read = @cload[capacitance]",
            "print load_read",
            f"wrdata {name} v(CLK) v(Q)",
            "destroy all",
        ])
        held = number(values, "load_read")
        if abs(held - LOAD) > 1e-3 * LOAD:
            raise SetupError(f"{self.cell}: the load on Q is {held:.4g} F, not {LOAD:.4g} F")
        return Waves(self.folder / name, schedule.stop)

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


@dataclass(frozen=True)
class Job:
    """One search of one cell: a held level at one slew after some periods, or the toggling frequency
    where level is None"""

    cell: str
    netlist: str
    header: str
    vdd: float
    corner: str
    folder: str
    slew: float = TOGGLE_SLEW
    level: int = None
    before: int = None
    program: str = "ngspice"

    @property
    def search(self) -> str:
        return "toggle" if self.level is None else ("high" if self.level else "low")

    @property
    def key(self) -> tuple:
        return self.cell, self.search, self.slew, self.before


def row(job: Job, count: int, schedule: Schedule, verdict: Verdict, seconds: float) -> list:
    return [job.corner, job.cell, job.search, f"{job.slew * 1e12:g}", count,
            f"{schedule.stretch * 1e9:.4f}" if schedule.stretch else "",
            "" if verdict.held is None else verdict.held, f"{schedule.period * 1e9:.5f}",
            "yes" if verdict.passed else "no", f"{seconds:.1f}", verdict.reason]


def run_job(job: Job) -> tuple:
    """(key, bracket, Q's level through the held phase) of one search, each run's outcome written to
    the search's own CSV as it comes"""
    folder = Path(job.folder)
    with Runs(job.cell, job.netlist, job.header, job.vdd, folder, job.program) as runs, \
            open(folder / "runs.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        held = set()

        def passes(schedule, strict):
            started = time.monotonic()
            try:
                verdict = judge(runs.waves(schedule), schedule, job.vdd, strict)
            except SimulationError as error:
                writer.writerow(row(job, runs.count, schedule, Verdict(False, f"error: {error}"),
                                    time.monotonic() - started))
                stream.flush()
                raise type(error)(f"{job.cell} {job.search} at {job.slew * 1e12:g} ps: {error}; "
                                  f"see {folder}") from None
            writer.writerow(row(job, runs.count, schedule, verdict, time.monotonic() - started))
            stream.flush()
            held.add(verdict.held)
            return verdict.passed

        try:
            if job.level is None:
                bracket = climb(lambda frequency: passes(running(job.slew, 1 / frequency), False),
                                FIRST_FREQUENCY, FASTEST, TOGGLE_SHARE, TOGGLE_RUNS, period_middle)
            else:
                bracket = climb(lambda stretch: passes(Schedule(job.slew, level=job.level, stretch=stretch,
                                                                before=job.before), True),
                                FIRST, CEILING, SHARE, PHASE_RUNS)
        except SearchError as error:
            raise SearchError(f"{job.cell} {job.search} at {job.slew * 1e12:g} ps: {error}") from None
    return job.key, bracket, held.pop() if len(held) == 1 else None


def jobs_for(cell: str, reference: str, netlist: str, header: str, vdd: float, corner: str,
             folder: Path, program: str) -> list:
    """Both held levels at both slews and both levels of Q for the cell, and the toggling frequency of each cell"""
    common = dict(netlist=netlist, header=header, vdd=vdd, corner=corner, program=program)
    jobs = []
    for slew in SLEWS:
        for level in LEVELS:
            for before in AHEAD:
                name = f"{cell}_{'high' if level else 'low'}_{slew * 1e12:g}ps_after{before}"
                jobs.append(Job(cell, slew=slew, level=level, before=before, folder=str(folder / name), **common))
    for name in dict.fromkeys([cell, reference] if reference else [cell]):
        jobs.append(Job(name, folder=str(folder / f"{name}_toggle"), **common))
    return jobs


def collect(jobs: list, path: Path):
    """Join every search's CSV into one, for the searches that wrote one"""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for job in jobs:
            part = Path(job.folder) / "runs.csv"
            if part.is_file():
                with open(part, newline="") as source:
                    writer.writerows(list(csv.reader(source))[1:])


def figure_name(level: int, slew: float) -> str:
    return f"{'high' if level else 'low'}_{'20ps' if slew < 1e-9 else '2ns'}_ns"


def describe(bracket: Bracket, scale: float, unit: str) -> str:
    if bracket.censored:
        return f"at least {bracket.low * scale:.6g} {unit}, the ceiling"
    return f"{bracket.low * scale:.6g} to {bracket.high * scale:.6g} {unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.tspc.phases",
        description="Find the longest time CLK may stay high and stay low with Q of a divide-by-2 still dividing "
                    "correctly afterwards, at 20 ps and 2 ns edges, and the highest CLK frequency at which Q "
                    "divides, of the cell and of a reference cell.")
    bench_settings.add_arguments(parser)
    parser.add_argument("--cell", default="bd33_div2t_1", help="divider whose phases are held (default bd33_div2t_1)")
    parser.add_argument("--reference", default="bd33_div2_1",
                        help="divider whose toggling frequency the cell's is held against (default bd33_div2_1); "
                             "give an empty value to leave out the ratio")
    parser.add_argument("--program", default="ngspice", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    status = bench_settings.resolve(args, "phases")
    if status:
        return status
    folder = Path(args.dir)
    try:
        header = Path(args.header).read_text()
        text = Path(args.netlist).read_text()
    except OSError as error:
        print(f"phases: cannot read the header or the netlist: {error}", file=sys.stderr)
        return 1

    # Refuse a missing cell before any run
    for name in filter(None, (args.cell, args.reference)):
        try:
            states.nets_of(text, name)
        except ValueError as error:
            print(f"phases: {error}", file=sys.stderr)
            return 1

    jobs = jobs_for(args.cell, args.reference, str(Path(args.netlist).resolve()), header, args.vdd, args.corner,
                    folder / "runs", args.program)
    size = min(len(jobs), workers(args.corners))
    print(f"phases: {args.corner}, {len(jobs)} searches of {args.cell}"
          f"{f' and {args.reference}' if args.reference else ''}, {size} workers", file=sys.stderr)

    # Run every search, one ngspice process each
    started = time.monotonic()
    results, levels = {}, {}
    try:
        for key, bracket, held in fan_out(run_job, jobs, size):
            results[key], levels[key] = bracket, held
            cell, search, slew, _ = key
            scale, unit = (1e-6, "MHz") if search == "toggle" else (1e9, "ns")
            state = "" if search == "toggle" else f", Q held at {held}"
            print(f"phases: {args.corner} {cell} {search} at {slew * 1e12:g} ps{state}: "
                  f"{describe(bracket, scale, unit)} in {bracket.runs} runs", file=sys.stderr)
    except (SimulationError, ValueError, OSError) as error:
        print(f"phases: the bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        collect(jobs, folder / "phases.csv")
    runs = sum(bracket.runs for bracket in results.values())
    print(f"phases: {args.corner}: {runs} runs in {time.monotonic() - started:.1f} s", file=sys.stderr)

    # Check that each phase was held at both levels of Q
    for slew in SLEWS:
        for level in LEVELS:
            found = sorted(str(levels[(args.cell, "high" if level else "low", slew, before)]) for before in AHEAD)
            if found != ["0", "1"]:
                print(f"phases: the bench failed: {args.cell} held CLK {'high' if level else 'low'} at "
                      f"{slew * 1e12:g} ps with Q at {', '.join(found)}, not once at each level", file=sys.stderr)
                return 1

    # Bound the ratio before any figure is printed
    toggling = results[(args.cell, "toggle", TOGGLE_SLEW, None)]
    reference = results[(args.reference, "toggle", TOGGLE_SLEW, None)] if args.reference else None
    try:
        ratio = toggle_ratio(toggling, reference) if reference else None
    except SearchError as error:
        print(f"phases: the bench failed: {error}", file=sys.stderr)
        return 1

    # Print the shorter longest phase of the two levels of Q, the toggling frequencies and their ratio
    for slew in SLEWS:
        for level in LEVELS:
            held = least([results[(args.cell, "high" if level else "low", slew, before)] for before in AHEAD])
            print(f"{figure_name(level, slew)} = {held.low * 1e9:.4f}")
    print(f"fmax_mhz = {toggling.low * 1e-6:.3f}")
    if reference:
        print(f"reference_fmax_mhz = {reference.low * 1e-6:.3f}")
        print(f"toggle_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
