"""Critical-charge bench of the TSPC divider"""

import argparse
import csv
import sys
from pathlib import Path

from .. import bench_settings
from ..cells.tspc import NAME, STORING_NETS
from ..ngspice import SimulationError, fan_out, workers
from ..states import STATES, nets_of, tspc_levels
from . import search, strike
from .bench import COLUMNS, PULSE_NAMES
from .run import Job

CSV = "qcrit_tspc"

# A floating node that a strike half discharges stays between the rails with CLK held, so
# the cell is clocked on after the strike and judged on Q and qb, which the CLK-high phase
# drives. Each read comes late in a CLK-high phase, one period after the one before, and Q
# must have toggled once per rising edge. After the first edge the clock runs at 100 MHz.

# Hold CLK 20 ns after the strike before its first edge. A partly raised a leaks b down for
# as long as CLK stays high, and a 2 ns hold gave a bracket 0.4 fC above those of 20 ns and
# 200 ns.
EDGE = 20e-9
PHASE = 5e-9  # s of each CLK level, edges included
TRANSITION = 20e-12  # s, 0 to 100% of each CLK edge
SAMPLE = 4e-9  # s from the start of a rising edge to its read, 1 ns before CLK falls
READS = len(strike.READS)


def states_of(node: str) -> list:
    """The two (Q, CLK) states in which a storing node floats"""
    if node not in STORING_NETS:
        raise ValueError(f"{node} is no storing node of {NAME}; they are {', '.join(STORING_NETS)}")
    clk = 1 if STORING_NETS[node] == "high" else 0
    return [(q, c) for q, c in STATES if c == clk]


def rises(clk: int) -> list:
    """Start in s of each rising CLK edge after the strike, one for each read"""
    first = strike.STRIKE + EDGE + (PHASE if clk else 0.0)
    return [first + 2 * PHASE * k for k in range(READS)]


def clock(clk: int, vdd: float) -> str:
    """CLK's PWL corners from the state's level through a falling edge where CLK is high, then every rise"""
    corners = [(0.0, vdd * clk)]
    if clk:
        fall = strike.STRIKE + EDGE
        corners += [(fall, vdd), (fall + TRANSITION, 0.0)]
    for rise in rises(clk):
        corners += [(rise, 0.0), (rise + TRANSITION, vdd), (rise + PHASE, vdd), (rise + PHASE + TRANSITION, 0.0)]
    return " ".join(f"{t * 1e9:.6g}n {v:g}" for t, v in corners)


def reads(clk: int) -> tuple:
    """Each read in s after the strike"""
    return tuple(rise + SAMPLE - strike.STRIKE for rise in rises(clk))


def steps(q: int) -> tuple:
    """Q and qb at each read, where Q has toggled once on every rising edge since the state"""
    found = []
    for k in range(READS):
        level = 1 - q if k % 2 == 0 else q
        found.append({"Q": level, "xdut.qb": 1 - level})
    return tuple(found)


def target(netlist_path: Path, header: str, cell: str, node: str, state: tuple, vdd: float) -> strike.Target:
    """Strike one storing node of the TSPC in one state, and clock it on through one CLK period per read"""
    text = Path(netlist_path).read_text()
    nets = nets_of(text, cell)
    q, clk = state
    if state not in states_of(node):
        raise ValueError(f"{node} of {cell} does not float in Q={q} CLK={clk}")

    # Hold every stage net and Q through the operating point
    stage = tspc_levels(q, clk)
    missing = sorted(set(stage) - nets)
    if missing:
        raise ValueError(f"{cell} has no net {', '.join(missing)}")
    expected = {f"xdut.{net}": level for net, level in stage.items()}
    expected["Q"] = q

    circuit = "\n".join([
        header.rstrip(),
        f'.include "{Path(netlist_path).resolve()}"',
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"vclk CLK 0 pwl({clock(clk, vdd)})",
        f"xdut CLK Q VDD VSS {cell}",
    ])
    return strike.Target(
        name=f"{cell} {node} Q={q} CLK={clk}", circuit=circuit, struck=f"xdut.{node}",
        expected=expected, vdd=vdd, pairs=[("Q", "xdut.qb")],
        reads=reads(clk), after=steps(q),
    )


def run_one(job: Job):
    """Bracket one storing node; the control run with no strike must take the divider's step"""
    made = target(Path(job.netlist), job.header, job.cell, job.node, job.state, job.vdd)
    with strike.Striker(made, job.pulse, Path(job.folder)) as striker:
        try:
            bracket = search.search(striker.flips)
        except search.NoHold:
            raise search.NoHold(f"{made.name} {job.pulse}: with no strike, Q did not toggle once on "
                                "every rising CLK edge") from None
    return job, bracket


def jobs_for(netlist, header, vdd, folder: Path, pulses, cell: str = NAME) -> list:
    """Every storing node in each state in which it floats, with each pulse"""
    jobs = []
    for node in STORING_NETS:
        for state in states_of(node):
            for pulse in pulses:
                jobs.append(Job(str(netlist), header, vdd, cell, node, state, pulse,
                                str(folder / f"{cell}_{node}_q{state[0]}c{state[1]}_{pulse}")))
    return jobs


def least(results: dict) -> dict:
    """node -> the least lower bracket over its states and pulses, in fC"""
    found = {}
    for (_, node, _, _), bracket in results.items():
        if node not in found or bracket.low < found[node]:
            found[node] = bracket.low
    return found


def write_csv(path: Path, corner: str, results: dict):
    """Every bracket, one row each, in the divide-by-2 bench's columns"""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for (cell, node, state, pulse), bracket in results.items():
            q, clk = state
            writer.writerow([
                corner, cell, node, node, q, clk, tspc_levels(q, clk)[node], pulse, f"{bracket.low:.4f}",
                "above" if bracket.censored else f"{bracket.high:.4f}", bracket.runs, "",
            ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.qcrit.tspc",
        description="Strike every storing node of the TSPC divider in the states in which it floats, "
                    "clock it on to its next CLK-high phase, and print each node's least bracket.")
    bench_settings.add_arguments(parser)
    parser.add_argument("--pulses", default=",".join(PULSE_NAMES))
    args = parser.parse_args(argv)

    status = bench_settings.resolve(args, "qcrit_tspc")
    if status:
        return status
    pulses = bench_settings.names(args.pulses, PULSE_NAMES, "pulse", "qcrit_tspc")
    if pulses is None:
        return 2

    folder = Path(args.dir)
    size = workers(args.corners)
    print(f"qcrit_tspc: {args.corner}, {size} workers", file=sys.stderr)

    # Search every node, stopping at the first failure
    results = {}
    try:
        header = Path(args.header).read_text()
        jobs = jobs_for(Path(args.netlist), header, args.vdd, folder / "runs", pulses)
        for job in jobs:
            target(Path(job.netlist), header, job.cell, job.node, job.state, job.vdd)
        for job, bracket in fan_out(run_one, jobs, size):
            results[job.key] = bracket
            print(f"qcrit_tspc: {args.corner} {job.cell} {job.node} Q={job.state[0]} CLK={job.state[1]} "
                  f"{job.pulse}: {bracket} in {bracket.runs} runs", file=sys.stderr)
    except (OSError, SimulationError, search.SearchError, ValueError) as error:
        print(f"qcrit_tspc: the bench failed: {error}", file=sys.stderr)
        return 1

    # Write the brackets and the figures
    folder.mkdir(parents=True, exist_ok=True)
    write_csv(folder / f"{CSV}.csv", args.corner, results)
    runs = sum(bracket.runs for bracket in results.values())
    print(f"qcrit_tspc: {args.corner}: {len(results)} searches, {runs} runs", file=sys.stderr)
    print(f"runs = {runs}")
    for node, value in least(results).items():
        print(f"{node} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
