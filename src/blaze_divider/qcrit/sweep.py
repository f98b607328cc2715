"""Sizing sweep of the hardening steps on the schematics"""

import argparse
import csv
import datetime
import itertools
import sys
from pathlib import Path

from ..canvas import CANVASES
from ..cells.divider import divider_circuit
from ..rst import commit, table
from ..latch import PARALLEL_PMOS_WIDTH, STACKED_SIZES, LatchSpec
from ..views import spice
from .. import states
from .. import corners as limits
from ..corners import own_header
from ..ngspice import workers
from . import divider, search
from .bench import PULSE_NAMES
from .run import Job, run_all

# Each step alone, and all four together at the three ratios
STEPS = {
    "plain": {},
    "ratio15": {"lower_pmos_ratio": 1.5},
    "ratio20": {"lower_pmos_ratio": 2.0},
    "split": {"split_feedback": True},
    "parallel": {"parallel_pmos": True},
    "stacked": {"stacked_nmos": True},
    "all10": {"lower_pmos_ratio": 1.0, "split_feedback": True, "parallel_pmos": True, "stacked_nmos": True},
    "all15": {"lower_pmos_ratio": 1.5, "split_feedback": True, "parallel_pmos": True, "stacked_nmos": True},
    "all20": {"lower_pmos_ratio": 2.0, "split_feedback": True, "parallel_pmos": True, "stacked_nmos": True},
}
HARDENED = ("all10", "all15", "all20")
# Widths of the hardened latch's own devices that the sweep tries, in um
CANDIDATES = {
    "parallel_pmos_width": (0.76, 0.81),
    "stack_n": (0.76, 0.81),
    "stack_fingers": (1, 2),
    "clocked_n": (0.76, 0.81),
}
TARGET = 0.05
COLUMNS = ("sizing", "variant", "corner", "node", "compared", "q", "clk", "level", "pulse",
           "low_fc", "high_fc", "runs")


def sizings() -> list:
    """Every combination of the candidate widths, the library's own first"""
    own = {"parallel_pmos_width": PARALLEL_PMOS_WIDTH, **STACKED_SIZES}
    names = list(CANDIDATES)
    found = [own] + [dict(zip(names, values)) for values in itertools.product(*CANDIDATES.values())]
    unique = []
    for sizing in found:
        if sizing not in unique:
            unique.append(sizing)
    return unique


def schematic(variant: str, steps: dict, sizing: dict, index: int, folder: Path) -> tuple:
    """Write one study schematic; return its cell name and text"""
    canvas = CANVASES["bd33"]
    spec = LatchSpec(**steps, parallel_pmos_width=sizing["parallel_pmos_width"])
    name = f"bd33_sw{index}_{variant}"
    sizes = {key: value for key, value in sizing.items() if key != "parallel_pmos_width"}
    circuit = divider_circuit(name, spec, canvas, sizes=sizes)
    path = folder / "spice" / f"{name}.spice"
    spice.write(path, circuit, canvas)
    return name, path.read_text()


def gain(hardened: search.Bracket, plain: search.Bracket):
    """Hardened lower end over plain upper end, less 1; None where not compared"""
    if hardened.censored and plain.censored:
        return None
    if plain.censored:
        return hardened.low / plain.low - 1
    return hardened.low / plain.high - 1


def least_gain(results, sizing, variant, cells, pulses, corners):
    values = []
    plain_cell, cell = cells[(sizing, "plain")], cells[(sizing, variant)]
    for corner in corners:
        for node in results_nodes(results, cell, corner):
            for state in divider.states_of(node):
                for pulse in pulses:
                    plain = results[(plain_cell, divider.compared(node), state, pulse, corner)]
                    values.append(gain(results[(cell, node, state, pulse, corner)], plain))
    return search.least(values)


def pick(gains: dict, count: int):
    """(least gain, sizing) of the sizing whose released combinations do best, or None.

    The least gain decides, then the next least and so on. Brackets end on a
    coarse grid, so equal gains are common, and then the earlier sizing wins,
    which keeps the library's own.
    """
    scored = []
    for index in range(count):
        values = [gains[(index, variant)] for variant in HARDENED]
        if None not in values:
            scored.append((sorted(values), -index))
    if not scored:
        return None
    values, index = max(scored)
    return values[0], -index


def results_nodes(results, cell, corner):
    return sorted({key[1] for key in results if key[0] == cell and key[4] == corner})


def run_name() -> str:
    """The commit and the date that a sweep starts at"""
    return f"commit {commit()}, {datetime.date.today().isoformat()}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.qcrit.sweep",
        description="Bracket every storage node of each hardening step alone and of all four "
                    "together, on the schematics, at both corners with both pulses.")
    parser.add_argument("--out", default="build/study", help="run folder (default build/study)")
    parser.add_argument("--report", default="doc/sizing.rst")
    parser.add_argument("--jobs", type=int, default=workers(), help="ngspice runs at once")
    args = parser.parse_args(argv)

    out = Path(args.out)
    started = run_name()
    corners = list(limits.corners())
    pulses = list(PULSE_NAMES)

    # Write the schematics: every step at the library's sizing, and each candidate sizing
    # of the released combinations
    cells, texts, chosen = {}, [], sizings()
    for index, sizing in enumerate(chosen):
        variants = STEPS if index == 0 else {name: STEPS[name] for name in ("plain", *HARDENED)}
        for variant, steps in variants.items():
            name, text = schematic(variant, steps, sizing, index, out)
            cells[(index, variant)] = name
            texts.append(text)
    netlist = out / "sweep_cells.spice"
    text = "".join(texts)
    netlist.write_text(text)

    jobs = []
    for corner in corners:
        header, vdd = own_header(corner)
        for (index, variant), cell in cells.items():
            for clk in (1, 0):
                for node in divider.storage_nodes(text, cell, clk):
                    for state in divider.states_of(node):
                        for pulse in pulses:
                            jobs.append(Job(str(netlist), header, vdd, cell, node, state, pulse,
                                            str(out / "runs" / corner / f"{cell}_{node}_q{state[0]}c{state[1]}_{pulse}"),
                                            corner=corner))
    print(f"sweep: {len(cells)} schematics, {len(jobs)} searches, {args.jobs} at once", file=sys.stderr)

    def progress(job, bracket):
        print(f"sweep: {job.corner} {job.cell} {job.node} Q={job.state[0]} CLK={job.state[1]} {job.pulse}: {bracket}",
              file=sys.stderr)

    results = run_all(jobs, args.jobs, progress)
    runs = sum(bracket.runs for bracket in results.values())

    # Keep every bracket
    with open(out / "sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for (index, variant), cell in cells.items():
            for (name, node, state, pulse, corner), bracket in results.items():
                if name != cell:
                    continue
                q, clk = state
                writer.writerow([index, variant, corner, node, divider.compared(node), q, clk,
                                 states.levels(q, clk)[node], pulse, f"{bracket.low:.4f}",
                                 "above" if bracket.censored else f"{bracket.high:.4f}", bracket.runs])

    # Pick the sizing whose released combinations have the greatest least gain
    gains = {}
    for (index, variant) in cells:
        if variant != "plain":
            gains[(index, variant)] = least_gain(results, index, variant, cells, pulses, corners)
    best = pick(gains, len(chosen))
    Path(args.report).write_text(report(results, cells, gains, chosen, best, corners, pulses, runs, len(jobs), started))
    print(f"sweep: {len(jobs)} searches, {runs} runs; wrote {args.report}", file=sys.stderr)
    return 0


def _fc(bracket):
    return f">{bracket.low:.0f}" if bracket.censored else f"{(bracket.low + bracket.high) / 2:.1f}"


def _pct(value):
    return "not compared" if value is None else f"{value * 100:+.1f}%"




def report(results, cells, gains, chosen, best, corners, pulses, runs, searches, name) -> str:
    """doc/sizing.rst"""
    own = chosen[0]
    lines = [
        ".. Generated by python -m blaze_divider.qcrit.sweep (make sizing); do not edit.",
        "",
        "Sizing sweep",
        "============",
        "",
        "The sweep sets the widths of the hardened latch's own devices. It brackets the critical",
        "charge of every storage node of each hardening step alone and of all four steps together,",
        "on the schematics, at both corners and with both pulses, in each state in which the node",
        "stores. A gain is the hardened node's lower bracket over the plain node's upper bracket,",
        "less one, and each figure below is the least gain over nodes, states, pulses and corners.",
        f"The design target is a gain of at least {TARGET * 100:.0f}% for every released combination.",
        "",
        f"This page was written by the run that started at {name}: {searches} searches and {runs} ngspice runs.",
        "",
        "Steps alone",
        "-----------",
        "",
        f"Every variant here has the library's widths (parallel PMOS {own['parallel_pmos_width']:.2f} um,",
        f"stacked NMOS {own['stack_n']:.2f} um in {own['stack_fingers']} fingers, its clocked NMOS",
        f"{own['clocked_n']:.2f} um).",
        "",
    ]
    rows = [[variant, _pct(gains[(0, variant)])] for variant in STEPS if variant != "plain"]
    lines += [table(["Variant", "Least gain"], rows), ""]

    lines += ["Candidate widths", "----------------", "",
              "Widths in um of the released combinations' own devices, and the stack's fingers.",
              "Sizing 0 is the library's.", ""]
    rows = []
    for index, sizing in enumerate(chosen):
        rows.append([index, f"{sizing['parallel_pmos_width']:.2f}", f"{sizing['stack_n']:.2f}",
                     sizing["stack_fingers"], f"{sizing['clocked_n']:.2f}",
                     *(_pct(gains[(index, variant)]) for variant in HARDENED)])
    lines += [table(["Sizing", "Parallel PMOS", "Stack NMOS", "Fingers", "Clocked NMOS", "h10", "h15", "h20"],
                     rows), ""]
    if best is None:
        lines += ["No sizing has a defined least gain.", ""]
    else:
        verdict = "meets" if best[0] >= TARGET else "misses"
        lines += [f"Sizing {best[1]} has the greatest least gain, {_pct(best[0])}, and {verdict} the target.", ""]

    lines += ["Brackets at the library's widths", "--------------------------------", "",
              "Mid-points of each bracket in fC.", ""]
    rows = []
    for corner in corners:
        for variant in STEPS:
            cell = cells[(0, variant)]
            for node in results_nodes(results, cell, corner):
                for state in divider.states_of(node):
                    q, clk = state
                    rows.append([corner, variant, node, f"Q={q} CLK={clk}", states.levels(q, clk)[node],
                                 *(_fc(results[(cell, node, state, pulse, corner)]) for pulse in pulses)])
    lines += [table(["Corner", "Variant", "Node", "State", "Level", *pulses], rows), ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
