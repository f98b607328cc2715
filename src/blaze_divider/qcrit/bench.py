"""Critical-charge bench of the divide-by-2 family"""

import argparse
import csv
import sys
from pathlib import Path

from .. import bench_settings, states
from ..ngspice import SimulationError, workers
from . import divider, search
from .pulses import PULSES
from .run import Job, run_all

PLAIN = "bd33_div2_1"
HARDENED = ("bd33_div2h10_1", "bd33_div2h15_1", "bd33_div2h20_1")
PULSE_NAMES = tuple(PULSES)
COLUMNS = ("corner", "cell", "node", "compared", "q", "clk", "level", "pulse",
           "low_fc", "high_fc", "runs", "start_fc")


def tag(cell: str) -> str:
    """Short name of a hardened cell in figure names, such as h15"""
    return cell.removeprefix("bd33_div2").removesuffix("_1")


def plain_jobs(netlist, header, vdd, folder, pulses, nodes_for, share=None):
    jobs = []
    for clk in (1, 0):
        for node in nodes_for(PLAIN, clk):
            for state in divider.states_of(node):
                for pulse in pulses:
                    jobs.append(Job(netlist, header, vdd, PLAIN, node, state, pulse,
                                    str(folder / f"{PLAIN}_{node}_q{state[0]}c{state[1]}_{pulse}"), share=share))
    return jobs


def hardened_jobs(netlist, header, vdd, folder, pulses, nodes_for, plain, cells=HARDENED):
    jobs = []
    for cell in cells:
        for clk in (1, 0):
            for node in nodes_for(cell, clk):
                for state in divider.states_of(node):
                    for pulse in pulses:
                        reference = plain[(PLAIN, divider.compared(node), state, pulse)]
                        jobs.append(Job(netlist, header, vdd, cell, node, state, pulse,
                                        str(folder / f"{cell}_{node}_q{state[0]}c{state[1]}_{pulse}"),
                                        start=search.start_above(reference)))
    return jobs


def open_jobs(netlist, header, vdd, folder, pulses, nodes_for):
    """The open latch's nodes in every state, for the report only"""
    jobs = []
    for cell in (PLAIN, *HARDENED):
        for q, clk in states.STATES:
            for node in nodes_for(cell, 1 - clk):
                for pulse in pulses:
                    jobs.append(Job(netlist, header, vdd, cell, node, (q, clk), pulse,
                                    str(folder / f"open_{cell}_{node}_q{q}c{clk}_{pulse}")))
    return jobs


def margins(results: dict, pulses, cells=HARDENED) -> dict:
    """(cell, node) -> least margin over states and pulses, None where not compared"""
    found = {}
    for cell in cells:
        keys = sorted({(c, node) for c, node, _, _ in results if c == cell})
        for _, node in keys:
            values = []
            for state in divider.states_of(node):
                for pulse in pulses:
                    plain = results[(PLAIN, divider.compared(node), state, pulse)]
                    values.append(search.margin(results[(cell, node, state, pulse)], plain))
            found[(cell, node)] = search.least(values)
    return found


def write_csv(path: Path, corner: str, results: dict, starts: dict):
    """Every bracket, one row each"""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for (cell, node, state, pulse), bracket in results.items():
            q, clk = state
            writer.writerow([
                corner, cell, node, divider.compared(node) if cell != PLAIN else node, q, clk,
                states.levels(q, clk)[node], pulse, f"{bracket.low:.4f}",
                "above" if bracket.censored else f"{bracket.high:.4f}", bracket.runs,
                "" if starts.get((cell, node, state, pulse)) is None else f"{starts[(cell, node, state, pulse)]:.4f}",
            ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.qcrit.bench",
        description="Strike every storage node of the divide-by-2 cells in the states in which "
                    "it stores, and print each hardened node's least margin over plain.")
    bench_settings.add_arguments(parser)
    parser.add_argument("--pulses", default=",".join(PULSE_NAMES))
    parser.add_argument("--cell", choices=HARDENED,
                        help="strike plain and this hardened cell only, and print its figures by node "
                             "(default: every hardened cell, with figures named CELL_NODE)")
    parser.add_argument("--all", action="store_true",
                        help="also strike the open latch's nodes, which have no pass mark")
    parser.add_argument("--share", help="folder where the benches of one run keep plain's brackets, so that each of "
                                        "plain's nodes is searched once per corner; in signoff give "
                                        "$SIGNOFF_DIR/../../qcrit_plain, which each run empties first")
    args = parser.parse_args(argv)

    status = bench_settings.resolve(args, "qcrit")
    if status:
        return status
    pulses = bench_settings.names(args.pulses, PULSE_NAMES, "pulse", "qcrit")
    if pulses is None:
        return 2

    netlist, folder = Path(args.netlist), Path(args.dir)
    header = Path(args.header).read_text()
    text = netlist.read_text()

    def nodes_for(cell, clk):
        return divider.storage_nodes(text, cell, clk)

    size = workers(args.corners)
    print(f"qcrit: {args.corner}, {size} workers", file=sys.stderr)

    def progress(job, bracket):
        print(f"qcrit: {args.corner} {job.cell} {job.node} Q={job.state[0]} CLK={job.state[1]} "
              f"{job.pulse}: {bracket} in {bracket.runs} runs", file=sys.stderr)

    try:
        taken = set()
        first = plain_jobs(netlist, header, args.vdd, folder / "runs", pulses, nodes_for, args.share)
        results = run_all(first, size, progress, taken)
        cells = (args.cell,) if args.cell else HARDENED
        second = hardened_jobs(netlist, header, args.vdd, folder / "runs", pulses, nodes_for, results, cells)
        results |= run_all(second, size, progress)
        opened = run_all(open_jobs(netlist, header, args.vdd, folder / "runs", pulses, nodes_for),
                         size, progress) if args.all else {}
    except (SimulationError, search.SearchError, ValueError) as error:
        print(f"qcrit: the bench failed: {error}", file=sys.stderr)
        return 1

    starts = {job.key: job.start for job in second}
    write_csv(folder / "qcrit_div2.csv", args.corner, results, starts)
    if args.all:
        write_csv(folder / "qcrit_div2_open.csv", args.corner, opened, {})
    runs = sum(bracket.runs for key, bracket in (*results.items(), *opened.items()) if key not in taken)
    shared = sum(results[key].runs for key in taken)
    print(f"qcrit: {args.corner}: plain and {', '.join(cells)}: {len(results)} searches, {runs} runs made here "
          f"and {shared} taken from the share", file=sys.stderr)
    print(f"runs = {runs}")
    for (cell, node), value in margins(results, pulses, cells).items():
        if value is None:
            print(f"qcrit: {tag(cell)} {node} is above {search.CEILING:g} fC in both cells: not compared", file=sys.stderr)
            continue
        print(f"{node if args.cell else f'{tag(cell)}_{node}'} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
