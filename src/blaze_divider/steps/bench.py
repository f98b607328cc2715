"""Step-study bench"""

import argparse
import csv
import sys
from pathlib import Path

from .. import bench_settings, states
from ..ngspice import SimulationError, workers
from ..qcrit import divider, search
from ..qcrit.pulses import PULSES
from ..qcrit.run import Job, run_all

STUDY = "bd33_step_all15"
PLAIN = "bd33_div2_1"
RIVAL = "bd33_step_rival"
SWITCHES = ("split_feedback", "parallel_pmos", "stacked_nmos")
WITHOUT = {
    "split_feedback": "bd33_step_all15_nosplit",
    "parallel_pmos": "bd33_step_all15_noparallel",
    "stacked_nmos": "bd33_step_all15_nostacked",
}
ALONE = {
    "split_feedback": "bd33_step_split",
    "parallel_pmos": "bd33_step_parallel",
    "stacked_nmos": "bd33_step_stacked",
    "lower_pmos_ratio": "bd33_step_ratio15",
}
STUDY_CELLS = (STUDY, *WITHOUT.values(), *ALONE.values(), RIVAL)
ROW_NAMES = {"split_feedback": "split", "parallel_pmos": "parallel", "stacked_nmos": "stacked"}

# Each switch's node and state: the one that the switch alone raises most in
# the sizing sweep, by its least gain over corners and pulses. A test holds
# this table to the sizing page.
SWITCH_NODES = {
    "split_feedback": ("s_x", (1, 0)),
    "parallel_pmos": ("m_y", (1, 1)),
    "stacked_nmos": ("s_y", (0, 0)),
}
ROWS = ("switches", "rival", "all")
COLUMNS = ("corner", "cell", "node", "q", "clk", "level", "pulse", "low_fc", "high_fc", "runs")


def switch_jobs(netlist, header, vdd, folder, pulse, switches=SWITCHES):
    """Each switch's node in h15 without the switch"""
    jobs = []
    for switch in switches:
        node, state = SWITCH_NODES[switch]
        cell = WITHOUT[switch]
        jobs.append(Job(netlist, header, vdd, cell, node, state, pulse,
                        str(folder / f"{cell}_{node}_q{state[0]}c{state[1]}_{pulse}")))
    return jobs


def study_jobs(netlist, header, vdd, folder, pulse, without: dict, switches=SWITCHES):
    """The same nodes in h15, each started just above the cell without its switch"""
    jobs = []
    for switch in switches:
        node, state = SWITCH_NODES[switch]
        reference = without[(WITHOUT[switch], node, state, pulse)]
        jobs.append(Job(netlist, header, vdd, STUDY, node, state, pulse,
                        str(folder / f"{STUDY}_{node}_q{state[0]}c{state[1]}_{pulse}_{ROW_NAMES[switch]}"),
                        start=search.start_above(reference)))
    return jobs


def node_jobs(netlist, header, vdd, folder, cells, pulses, text):
    """Every storing node of each cell in every state in which it stores"""
    jobs = []
    for cell in cells:
        for clk in (1, 0):
            for node in divider.storage_nodes(text, cell, clk):
                for state in divider.states_of(node):
                    for pulse in pulses:
                        jobs.append(Job(netlist, header, vdd, cell, node, state, pulse,
                                        str(folder / f"{cell}_{node}_q{state[0]}c{state[1]}_{pulse}")))
    return jobs


def switch_margins(results: dict, pulse: str, switches=SWITCHES) -> dict:
    """switch -> h15's lower bracket less the upper bracket of h15 without the switch, on its node"""
    found = {}
    for switch in switches:
        node, state = SWITCH_NODES[switch]
        found[switch] = search.margin(results[(STUDY, node, state, pulse)], results[(WITHOUT[switch], node, state, pulse)])
    return found


def weakest(results: dict, cell: str) -> search.Bracket:
    """The least lower and least upper bracket over a cell's nodes, states and pulses"""
    brackets = [bracket for key, bracket in results.items() if key[0] == cell]
    if not brackets:
        raise search.SearchError(f"no bracket of {cell}")
    return search.Bracket(min(b.low for b in brackets), min(b.high for b in brackets),
                          sum(b.runs for b in brackets))


def write_csv(path: Path, corner: str, results: dict):
    """Every bracket, one row each"""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for (cell, node, state, pulse), bracket in results.items():
            q, clk = state
            writer.writerow([
                corner, cell, node, q, clk, states.levels(q, clk)[node], pulse, f"{bracket.low:.4f}",
                "above" if bracket.censored else f"{bracket.high:.4f}", bracket.runs,
            ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.steps.bench",
        description="Strike the step study's cells: each switch's node in h15 and in h15 without the switch, "
                    "or every storing node of h15 and the rival, or of every study cell and plain.")
    bench_settings.add_arguments(parser)
    parser.add_argument("--rows", choices=ROWS, required=True,
                        help="switches: the three switch rows; rival: h15's weakest node against the rival's; "
                             "all: every storing node of every study cell and plain, for doc/steps.rst")
    parser.add_argument("--pulses", default="study",
                        help="pulses of --rows all (default study); the rows take the study's pulse")
    parser.add_argument("--limits", default="signoff/bd33_steps.limits.toml",
                        help="corners for --own (default signoff/bd33_steps.limits.toml)")
    args = parser.parse_args(argv)

    status = bench_settings.resolve(args, "steps", Path(args.limits))
    if status:
        return status
    pulses = bench_settings.names(args.pulses, tuple(PULSES), "pulse", "steps")
    if pulses is None:
        return 2
    if args.rows != "all" and pulses != ["study"]:
        print("steps: the rows take the study's pulse only; give --pulses with --rows all", file=sys.stderr)
        return 2

    netlist, folder = Path(args.netlist), Path(args.dir)
    try:
        header = Path(args.header).read_text()
        text = netlist.read_text()
    except OSError as error:
        print(f"steps: cannot read the bench's input: {error}", file=sys.stderr)
        return 2
    runs_folder = folder / "runs"
    size = workers(args.corners)
    print(f"steps: {args.corner}, {args.rows}, {size} workers", file=sys.stderr)

    def progress(job, bracket):
        print(f"steps: {args.corner} {job.cell} {job.node} Q={job.state[0]} CLK={job.state[1]} "
              f"{job.pulse}: {bracket} in {bracket.runs} runs", file=sys.stderr)

    try:
        if args.rows == "switches":
            results = run_all(switch_jobs(netlist, header, args.vdd, runs_folder, "study"), size, progress)
            results |= run_all(study_jobs(netlist, header, args.vdd, runs_folder, "study", results), size, progress)
        else:
            cells = (STUDY, RIVAL) if args.rows == "rival" else (PLAIN, *STUDY_CELLS)
            results = run_all(node_jobs(netlist, header, args.vdd, runs_folder, cells, pulses, text),
                              size, progress)
    except (SimulationError, search.SearchError, ValueError) as error:
        print(f"steps: the bench failed: {error}", file=sys.stderr)
        return 1

    write_csv(folder / f"steps_{args.rows}.csv", args.corner, results)
    runs = sum(bracket.runs for bracket in results.values())
    print(f"steps: {args.corner}: {len(results)} searches in {runs} runs", file=sys.stderr)
    print(f"runs = {runs}")
    if args.rows == "switches":
        for switch, value in switch_margins(results, "study").items():
            if value is None:
                print(f"steps: {ROW_NAMES[switch]}: both cells are above {search.CEILING:g} fC", file=sys.stderr)
                return 1
            print(f"{ROW_NAMES[switch]} = {value:.4f}")
    elif args.rows == "rival":
        study, rival = weakest(results, STUDY), weakest(results, RIVAL)
        value = search.margin(study, rival)
        if value is None:
            print(f"steps: both cells are above {search.CEILING:g} fC", file=sys.stderr)
            return 1
        print(f"all15_weakest_low = {study.low:.4f}")
        print(f"rival_weakest_high = {rival.high:.4f}")
        print(f"rival = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
