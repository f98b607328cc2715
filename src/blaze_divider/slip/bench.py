"""Phase-slip bench of the divide-by-2 family"""

import argparse
import csv
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import bench_settings, share, states
from ..ngspice import SimulationError, fan_out, workers
from ..qcrit import search
from ..qcrit.bench import HARDENED, PLAIN, tag
from ..qcrit.divider import compared
from ..qcrit.pulses import PULSES
from . import clock, window
from .pair import CLOCK_NETS, Pair

PULSE_NAMES = tuple(PULSES)
# Q before each of the master's closing edges, and while CLK is high before each of the slave's
MASTER_CASES = (("rise0", 0), ("rise1", 1))
SLAVE_CASES = (("fall0", 1), ("fall1", 0))
# Each level of a clock net is scanned up from this charge in fC
SCAN_FROM = 5.0
# A clock net's phase window keeps this far from the net's own mid-supply crossings
EDGE_GUARD = 50e-12  # s
# The last read that any run of a latch net may need
LAST_READ = clock.read_index(clock.fall(1) + clock.PERIOD / 2) + clock.LATER_READS
COLUMNS = ("corner", "cell", "net", "compared", "pulse", "case", "clk", "level", "strike_ns",
           "offset_ps", "charge_fc", "flipped", "low_fc", "high_fc", "least")


LATCH_NETS = ("qm", "m_x", "m_y", "m_f", "s_x", "s_y", "s_f")
GROUPS = {"clock": CLOCK_NETS, "latch": LATCH_NETS, "all": CLOCK_NETS + LATCH_NETS}


def struck_nets(netlist: str, cell: str, group: str = "all") -> list:
    """The group's nets that the cell has: clkb, clkp, qm and the latch nets"""
    nets = states.nets_of(netlist, cell)
    found = [net for net in GROUPS[group] if net in nets]
    for net in GROUPS[group]:
        if net not in found and net not in ("m_f", "s_f"):
            raise ValueError(f"{cell} has no net {net}")
    return found


def schedules(net: str, phases: bool = False) -> tuple:
    """The clocks of a net's runs: a clock net's stretched first phases, and the regular clock where its phases
    are struck too"""
    if net in CLOCK_NETS:
        return (clock.STRETCHED, clock.REGULAR) if phases else (clock.STRETCHED,)
    return (clock.REGULAR,)


def last_read(net: str, times: clock.Clock = clock.REGULAR) -> int:
    """The last read that any run of a net on one clock may need"""
    if times == clock.STRETCHED:
        return times.read_index(cases(net, None)[-1].anchor) + clock.LATER_READS
    return LAST_READ


def phase_cases(net: str, reference) -> list:
    """A clock net's windows across each phase of the regular clock, between its own crossings.

    The net lags CLK by its buffer's delay, so each window runs from
    EDGE_GUARD after the net crosses mid-supply into its level to EDGE_GUARD
    before it crosses out, and CLK's own edges would put the early strikes
    on the net's old level.
    """
    crossings = reference.crossings
    level = 0 if net == "clkb" else 1
    into, out = ("down", "up") if net == "clkb" else ("up", "down")
    found = []
    for k, q in ((0, 1), (1, 0)):
        for name, start, end, own in ((f"high_q{q}", f"{into}{k}", f"{out}{k}", level),
                                      (f"low_q{q}", f"{out}{k}", f"{into}{k + 1}", 1 - level)):
            begin, anchor = crossings[start] + EDGE_GUARD, crossings[end] - EDGE_GUARD
            if anchor <= begin:
                raise ValueError(f"{net} stays {own} for only {(crossings[end] - crossings[start]) * 1e12:.0f} ps in {name}")
            found.append(window.Case(name, own, anchor, anchor - begin, clock.REGULAR, window.PHASE_STEP))
    return found


def cases(net: str, reference) -> list:
    """Where and at which level a net is struck, on the reference's clock"""
    if net in CLOCK_NETS:
        if reference is None or reference.schedule == clock.STRETCHED:
            times = clock.STRETCHED
            high = times.rise(0) + times.first_phase / 2
            low = times.fall(0) + times.first_phase / 2
            level = 0 if net == "clkb" else 1
            return [window.Case("high", level, high, schedule=times), window.Case("low", 1 - level, low, schedule=times)]
        return phase_cases(net, reference)
    if net == "qm" or net.startswith("m_"):
        return [window.Case(name, states.levels(q, 0)[net], reference.closes[name], reference.clk_to_q)
                for name, q in MASTER_CASES]
    if net.startswith("s_"):
        return [window.Case(name, states.levels(q, 1)[net], reference.closes[name], reference.clk_to_q)
                for name, q in SLAVE_CASES]
    raise ValueError(f"no strike cases for net {net}")


@dataclass(frozen=True)
class Job:
    """Every strike of one net of one cell with one pulse, in one ngspice process"""

    netlist: str
    header: str
    vdd: float
    cell: str
    net: str
    pulse: str
    folder: str
    start: float = None
    from_power_up: bool = False
    share: str = None  # folder where the benches of one run keep plain's outcomes
    phases: bool = False  # strike a clock net across each phase of the regular clock too
    hint: float = None  # s before a window's end where its first search goes

    @property
    def key(self) -> tuple:
        return (self.cell, self.net, self.pulse)


@dataclass
class Outcome:
    job: Job
    reference: object
    least: window.Least
    runs: int
    shared: bool = False  # taken from another bench of the same run


def run_shared(job: Job) -> Outcome:
    """A job's outcome from its share where another bench of the run has made it, or made here and left there"""
    subcircuit = share.subcircuit(job.netlist, job.cell)
    key = share.key(subcircuit, job.header, job.cell, job.net, job.pulse, job.vdd, job.start, job.from_power_up,
                    job.phases, job.hint)
    outcome, taken = share.take_or_make(job.share, f"{job.cell}_{job.net}_{job.pulse}_{key}",
                                        lambda: replace(run_one(replace(job, share=None)), job=job), Outcome)
    return replace(outcome, job=job, shared=taken)


def run_one(job: Job) -> Outcome:
    """Find one net's least phase-slip charge"""
    plan = schedules(job.net, job.phases)
    end = max(times.quiet(last_read(job.net, times)) for times in plan) + clock.PERIOD / 2
    with Pair(Path(job.netlist), job.header, job.cell, job.net, job.pulse, job.vdd, Path(job.folder), end,
              from_power_up=job.from_power_up) as pair:

        # Run each clock unstruck, then keep its cases' restarts while ngspice holds that run
        struck = []
        for times in plan:
            reference = pair.measure_reference(last_read(job.net, times), times)
            found = cases(job.net, reference)
            pair.hold_states(found)
            struck += found
        least = window.least(pair.flips, struck, start=job.start, hint=job.hint,
                             scan_from=SCAN_FROM if job.net in CLOCK_NETS else None)
        return Outcome(job, reference, least, pair.runs)


def run_job(job: Job) -> Outcome:
    return run_shared(job) if job.share else run_one(job)


def run_all(jobs: list, size: int, report=None) -> dict:
    """Run every job; any failure stops the lot"""
    results = {}
    for outcome in fan_out(run_job, jobs, size):
        results[outcome.job.key] = outcome
        if report:
            report(outcome)
    return results


def margins(results: dict, pulses, cells=HARDENED) -> dict:
    """(cell, net) -> least margin over pulses of the hardened net over plain's, None where not compared"""
    found = {}
    for cell in cells:
        for net in sorted({net for c, net, _ in results if c == cell}):
            values = [search.margin(results[(cell, net, pulse)].least.bracket,
                                    results[(PLAIN, compared(net), pulse)].least.bracket) for pulse in pulses]
            found[(cell, net)] = search.least(values)
    return found


def write_csv(path: Path, corner: str, results: dict):
    """Every strike time with its bracket or its one run"""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for (cell, net, pulse), outcome in results.items():
            found = outcome.least
            for sample in found.samples:
                bracket = sample.bracket
                writer.writerow([
                    corner, cell, net, compared(net) if cell != PLAIN else net, pulse, sample.case.name,
                    sample.case.schedule.level(sample.time), sample.case.level, f"{sample.time * 1e9:.4f}",
                    f"{(sample.time - sample.case.anchor) * 1e12:.1f}",
                    "" if sample.charge is None else f"{sample.charge:.4f}", int(sample.flipped),
                    "" if bracket is None else f"{bracket.low:.4f}",
                    "" if bracket is None else ("above" if bracket.censored else f"{bracket.high:.4f}"),
                    int(sample.case is found.case and sample.time == found.time),
                ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.slip.bench",
        description="Strike the divide-by-2 cells with CLK running and a second divider on Q, net by net, "
                    "and print each hardened net's least phase-slip margin over plain.")
    bench_settings.add_arguments(parser)
    parser.add_argument("--pulses", default="study", help="pulses to strike with (default study)")
    parser.add_argument("--nets", choices=tuple(GROUPS), default="all",
                        help="strike the clock nets, the latch nets and qm, or all (default all)")
    parser.add_argument("--cell", choices=HARDENED,
                        help="strike plain and this hardened cell only, and print its figures by net")
    parser.add_argument("--share", help="folder where the benches of one run keep plain's outcomes, so that each "
                                            "of plain's nets is struck once per corner; in signoff give "
                                            "$SIGNOFF_DIR/../../slip_plain, which each run empties first")
    parser.add_argument("--phases", action="store_true",
                        help="strike the clock nets across each phase of the regular clock too, stepped at "
                             f"{window.PHASE_STEP * 1e12:g} ps or less (make qcrit-all)")
    parser.add_argument("--from-power-up", action="store_true",
                        help="start every run from power-up and read it near two periods after the strike, "
                             "as the first version of the bench did, to compare its figures")
    args = parser.parse_args(argv)

    status = bench_settings.resolve(args, "phase_slip")
    if status:
        return status
    pulses = bench_settings.names(args.pulses, PULSE_NAMES, "pulse", "phase_slip")
    if pulses is None:
        return 2

    netlist, folder = Path(args.netlist), Path(args.dir)
    header = Path(args.header).read_text()
    text = netlist.read_text()
    cells = (args.cell,) if args.cell else HARDENED
    size = workers(args.corners)
    print(f"phase_slip: {args.corner}, {size} workers", file=sys.stderr)

    def progress(outcome):
        found, job = outcome.least, outcome.job
        made = "taken from the share" if outcome.shared else "made here"
        print(f"phase_slip: {args.corner} {job.cell} {job.net} {job.pulse}: {found.bracket} at "
              f"{found.case.name} {found.time * 1e9:.4f} ns, {outcome.runs} runs, {made}", file=sys.stderr)

    def job(cell, net, pulse, plain=None):
        kept = args.share if cell == PLAIN else None
        start = hint = None
        if plain is not None:
            start = search.start_above(plain.bracket)
            if plain.case.span:
                hint = plain.case.anchor - plain.time
        return Job(str(netlist), header, args.vdd, cell, net, pulse,
                   str(folder / "runs" / f"{cell}_{net}_{pulse}"), start, args.from_power_up, kept, args.phases, hint)

    try:
        first = [job(PLAIN, net, pulse) for net in struck_nets(text, PLAIN, args.nets) for pulse in pulses]
        results = run_all(first, size, progress)
        # Start each hardened net above plain's least, and enter its windows where plain's least lies
        second = [job(cell, net, pulse, results[(PLAIN, compared(net), pulse)].least)
                  for cell in cells for net in struck_nets(text, cell, args.nets) for pulse in pulses]
        results |= run_all(second, size, progress)
    except (SimulationError, search.SearchError, ValueError) as error:
        print(f"phase_slip: the bench failed: {error}", file=sys.stderr)
        return 1

    write_csv(folder / "phase_slip.csv", args.corner, results)
    runs = sum(outcome.runs for outcome in results.values() if not outcome.shared)
    taken = sum(outcome.runs for outcome in results.values() if outcome.shared)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"phase_slip: {args.corner}: {args.nets} nets of plain and {', '.join(cells)}: {len(results)} searches, "
          f"{runs} runs made here and {taken} taken from the share, "
          f"{(seconds.ru_utime + seconds.ru_stime) / 60:.1f} core-minutes", file=sys.stderr)
    print(f"runs = {runs}")
    for (cell, net), value in margins(results, pulses, cells).items():
        if value is None:
            print(f"phase_slip: {tag(cell)} {net} is above {search.CEILING:g} fC in both cells: not compared",
                  file=sys.stderr)
            continue
        print(f"{net if args.cell else f'{tag(cell)}_{net}'} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
