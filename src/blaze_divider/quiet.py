"""Quiet-output bench of the divide-by-2 family"""

import argparse
import csv
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench_settings
from .characterise.spice import Cell, Corner, Transients, Waves, ramp
from .ngspice import SimulationError, fan_out, workers

CELLS = ("bd33_div2_1", "bd33_div2h10_1", "bd33_div2h15_1", "bd33_div2h20_1", "bd33_div2t_1")
SLEWS = (20e-12, 2e-9)
LOADS = (2e-15, 80e-15)
COLUMNS = ("corner", "cell", "slew_ps", "load_ff", "q", "excursion_v", "excursion_pct", "at_ns", "settle_mv")

# Edge k's mid-point lies LEAD + k * HALF into the run. HALF leaves Q time to settle
# with 80 fF and 2 ns edges at slow, and each run checks that it did.
LEAD = 5e-9
HALF = 25e-9
GUARD = 5e-12
MAX_STEP = 20e-12

# Share of VDD within which Q counts as settled at its rail
SETTLED = 0.01

# Share of the slew, plus a picosecond, by which CLK's measured 20% to 80% time may differ
SLEW_TOLERANCE = 0.02


class QuietError(SimulationError):
    """A run whose Q or CLK is not what the bench set up"""


@dataclass(frozen=True)
class Case:
    """Q's largest move over one falling CLK edge"""

    cell: str
    slew: float
    load: float
    level: int
    volts: float
    vdd: float
    at: float = 0.0
    settle: float = 0.0

    @property
    def percent(self) -> float:
        return percent(self.volts, self.vdd)


def tag(cell: str) -> str:
    """Figure name of a cell, such as div2h15_1"""
    return cell.removeprefix("bd33_")


def percent(volts: float, vdd: float) -> float:
    return 100 * volts / vdd


def edges(slew: float) -> list:
    """Rise, fall, rise, fall: (mid-point, slew) of each CLK edge"""
    return [(LEAD + k * HALF, slew) for k in range(4)]


def windows(slew: float) -> list:
    """(begin, end, level of Q) of the two falling edges; the run stops at the last end"""
    half = ramp(slew) / 2
    starts = [middle - half for middle, _ in edges(slew)] + [LEAD + 4 * HALF - half]
    return [(starts[1], starts[2] - GUARD, 1), (starts[3], starts[4] - GUARD, 0)]


def stop(slew: float) -> float:
    return windows(slew)[-1][1]


def excursion(waves: Waves, begin: float, end: float, level: int, vdd: float) -> tuple:
    """Largest move of Q from its rail in a window, when it comes, and how far Q sat off the rail at the ends"""
    rail = level * vdd

    # Check Q at its rail on both ends of the window
    ends = []
    for moment, where in ((begin, "as CLK starts to fall"), (end, "at the end of the window")):
        off = abs(waves.at("v(Q)", moment) - rail)
        if off > SETTLED * vdd:
            raise QuietError(f"Q is {off:.3f} V from {rail:g} V {where} ({moment * 1e9:.4g} ns), "
                             f"more than {SETTLED:.0%} of VDD")
        ends.append(off)

    # Take the largest move, with both ends of the window included
    inside = (waves.time > begin) & (waves.time < end)
    times = np.concatenate([[begin], waves.time[inside], [end]])
    values = np.interp(times, waves.time, waves["v(Q)"])
    moves = np.abs(values - rail)
    k = int(np.argmax(moves))
    return float(moves[k]), float(times[k]), max(ends)


def check_clock(waves: Waves, slew: float, vdd: float):
    """CLK must cross mid-supply at each edge's mid-point with the slew asked for"""
    half = ramp(slew) / 2
    for k, (middle, _) in enumerate(edges(slew)):
        rising = k % 2 == 0
        begin, end = middle - half - GUARD, middle + half + GUARD
        centre = waves.crossing("v(CLK)", vdd / 2, rising, begin, end)
        low = waves.crossing("v(CLK)", 0.2 * vdd, rising, begin, end)
        high = waves.crossing("v(CLK)", 0.8 * vdd, rising, begin, end)
        measured = abs(high - low)
        if abs(centre - middle) > 1e-12 or abs(measured - slew) > SLEW_TOLERANCE * slew + 1e-12:
            raise QuietError(f"CLK edge {k} crosses mid-supply at {centre * 1e9:.4f} ns with a slew of "
                             f"{measured * 1e12:.1f} ps; the bench set {middle * 1e9:.4f} ns and {slew * 1e12:.1f} ps")


def worst(cases: list) -> Case:
    """The case with the largest move"""
    if not cases:
        raise QuietError("no case to pick from")
    return max(cases, key=lambda case: case.volts)


def measure(sim: Transients, slew: float, load: float) -> list:
    """Both falling edges of one run"""
    cell, vdd = sim.cell, sim.corner.vdd
    waves = sim.transient(edges(slew), load, stop(slew))
    check_clock(waves, slew, vdd)

    cases = []
    for begin, end, level in windows(slew):
        try:
            volts, at, settle = excursion(waves, begin, end, level, vdd)
        except QuietError as error:
            raise QuietError(f"{cell.name}, slew {slew * 1e12:g} ps, load {load * 1e15:g} fF, "
                             f"Q = {level}: {error}; see {sim.folder}") from None
        cases.append(Case(cell.name, slew, load, level, volts, vdd, at, settle))
    return cases


def run_cell(job: tuple) -> tuple:
    """Every slew and load of one cell in one ngspice process"""
    name, netlist, corner, folder, program = job
    cell = Cell.extracted(name, Path(netlist))
    cases = []
    with Transients(cell, corner, Path(folder), program, max_step=MAX_STEP) as sim:
        for slew in SLEWS:
            for load in LOADS:
                cases += measure(sim, slew, load)
    return name, cases, sim.runs


def run_all(jobs: list, size: int, report=None) -> dict:
    """cell -> (cases, runs); any failed run stops the lot"""
    results = {}
    for name, cases, count in fan_out(run_cell, jobs, size):
        results[name] = (cases, count)
        if report:
            report(name, cases, count)
    return results


def write_csv(path: Path, corner: str, cases: list):
    """Every case, one row each"""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for case in cases:
            writer.writerow([corner, case.cell, f"{case.slew * 1e12:g}", f"{case.load * 1e15:g}", case.level,
                             f"{case.volts:.4f}", f"{case.percent:.3f}", f"{case.at * 1e9:.4f}",
                             f"{case.settle * 1e3:.3f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.quiet",
        description="Measure how far Q of each divide-by-2 moves from its rail over a falling CLK edge, "
                    "and print the largest move of each cell in percent of VDD.")
    bench_settings.add_arguments(parser)
    parser.add_argument("--cells", default=",".join(CELLS), help="dividers to run (default all four)")
    parser.add_argument("--program", default="ngspice", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    status = bench_settings.resolve(args, "quiet")
    if status:
        return status
    cells = bench_settings.names(args.cells, CELLS, "cell", "quiet")
    if cells is None:
        return 2

    folder = Path(args.dir)
    try:
        header = Path(args.header).read_text()
    except OSError as error:
        print(f"quiet: cannot read the header: {error}", file=sys.stderr)
        return 1
    size = min(len(cells), workers(args.corners))
    print(f"quiet: {args.corner}, {len(cells)} cells, {size} workers", file=sys.stderr)

    def progress(name, cases, count):
        for case in cases:
            print(f"quiet: {args.corner} {case.cell} slew {case.slew * 1e12:g} ps, load {case.load * 1e15:g} fF, "
                  f"Q = {case.level}: {case.volts:.3f} V ({case.percent:.2f}%)", file=sys.stderr)

    # Run every cell, one ngspice process each
    started = time.monotonic()
    corner = Corner(args.corner, header, args.vdd)
    jobs = [(name, str(Path(args.netlist).resolve()), corner, str(folder / "runs" / name), args.program)
            for name in cells]
    try:
        results = run_all(jobs, size, progress)
    except (SimulationError, ValueError, OSError) as error:
        print(f"quiet: the bench failed: {error}", file=sys.stderr)
        return 1

    cases = [case for name in cells for case in results[name][0]]
    expected = len(SLEWS) * len(LOADS) * 2
    short = [name for name in cells if len(results[name][0]) != expected]
    if short:
        print(f"quiet: the bench failed: {', '.join(short)} has not {expected} cases", file=sys.stderr)
        return 1
    write_csv(folder / "quiet.csv", args.corner, cases)
    runs = sum(count for _, count in results.values())
    print(f"quiet: {args.corner}: {runs} runs in {time.monotonic() - started:.1f} s", file=sys.stderr)

    # Print each cell's largest move
    for name in cells:
        largest = worst(results[name][0])
        print(f"quiet: {args.corner} {name} worst at slew {largest.slew * 1e12:g} ps, load "
              f"{largest.load * 1e15:g} fF, Q = {largest.level}", file=sys.stderr)
        print(f"{tag(name)} = {largest.percent:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
