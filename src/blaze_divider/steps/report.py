"""Step-study page"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

from ..qcrit import search
from ..report import ReportError, read_brackets, run_name
from ..rst import table
from ..cells.steps import COMBOS
from . import nodes
from .bench import ALONE, PLAIN, RIVAL, ROW_NAMES, STUDY, SWITCH_NODES, SWITCHES, WITHOUT

CORNERS = ("typ", "slow", "fast")
PULSES = ("study", "dexp")
RUNS = Path("build/steps/run")
COMBOS_RUN = Path("build/signoff/bd33_steps/report.json")
EXTRACTED = Path("build/extracted")
STORING = ("m_x", "m_y", "m_f", "s_x", "s_y", "s_f")
LEFS = (Path("build/steps/views/lef/bd33_study.lef"), Path("lef/bd33.lef"))
SITE_WIDTH = 0.48  # um
SHORT_COLUMNS = ("corner", "cell", "clk_q_rise_ps", "clk_q_fall_ps", "energy_fj", "period_ns", "slew_ps", "load_ff")

# Cells in the page's order, with the steps that each one holds
CELLS = {
    PLAIN: "plain",
    ALONE["split_feedback"]: "split feedback alone",
    ALONE["parallel_pmos"]: "parallel PMOS alone",
    ALONE["stacked_nmos"]: "stacked NMOS alone",
    ALONE["lower_pmos_ratio"]: "lower PMOS ratio 1.5 alone",
    STUDY: "h15: all three switches, ratio 1.5",
    WITHOUT["split_feedback"]: "h15 without split feedback",
    WITHOUT["parallel_pmos"]: "h15 without the parallel PMOS",
    WITHOUT["stacked_nmos"]: "h15 without the stacked NMOS",
    RIVAL: "plain with every width scaled up",
}
SHORT = {cell: cell.removeprefix("bd33_step_").removeprefix("bd33_") for cell in CELLS}

# Table 2 of the reference study (Section 5.1.3): critical charge in fC of its nodes 1 to 4,
# and Table 3 (Section 5.3): power, delay and area against the flip-flop without the steps
REFERENCE_QCRIT = [
    ("without the steps", "1.00", "11", "28", "11", "19"),
    ("all steps", "1.00", "13", "38", "12", "26"),
    ("all steps", "1.50", "15", "37", "14", "26"),
    ("all steps", "2.00", "18", "37", "16", "26"),
]
REFERENCE_COST = [
    ("without the steps", "1.00", "1.00", "1.00", "1.00"),
    ("all steps", "1.00", "1.06", "1.01", "1.14"),
    ("all steps", "1.50", "1.09", "1.04", "1.14"),
    ("all steps", "2.00", "1.12", "1.07", "1.14"),
]
TITLE = "Improving Soft Error Tolerance of Flip-Flops in a 130 nm Process"


def read_areas(paths=LEFS) -> dict:
    """cell -> (width, height) in um from the MACRO SIZE lines of LEF files"""
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise ReportError(f"cannot read {path}: {error}") from None
        for name, body in re.findall(r"(?ms)^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text):
            size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
            if not size:
                raise ReportError(f"{path}: {name} has no SIZE")
            found[name] = (float(size[1]), float(size[2]))
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise ReportError(f"no LEF size for {', '.join(missing)}")
    return found


def read_short(path: Path) -> dict:
    """(corner, cell) -> (CLK to Q rise in ps, fall in ps, energy per cycle in fJ, period ns, slew ps, load fF)"""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not rows:
        raise ReportError(f"{path} holds no short run")
    found = {}
    for number, row in enumerate(rows, 2):
        try:
            found[(row["corner"], row["cell"])] = tuple(float(row[name]) for name in SHORT_COLUMNS[2:])
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{path} line {number} is garbled: {error}") from None
    return found


def read_combos(path: Path = COMBOS_RUN) -> dict:
    """check -> seconds of make steps-draw's drc and lvs, which must have passed on every combination"""
    try:
        checks = json.loads(Path(path).read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"cannot read the checks of {path}: {error}") from None
    found = {}
    for name in ("drc", "lvs"):
        check = checks.get(name)
        if not isinstance(check, dict):
            raise ReportError(f"{path} has no {name} check")
        cells = {item.get("name") for item in check.get("items", []) if item.get("status") == "pass"}
        missing = sorted(set(COMBOS) - cells)
        if check.get("status") != "pass" or missing:
            raise ReportError(f"{name} did not pass on every combination in {path}: {', '.join(missing) or check.get('status')}")
        found[name] = float(check.get("seconds", 0))
    return found


def node_capacitance(path: Path) -> dict:
    """net -> wiring capacitance in fF, adding every capacitor of the extracted netlist on each net"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        if not line[:1].upper() == "C":
            continue
        parts = line.split()
        try:
            value = float(parts[3]) * 1e15
        except (IndexError, ValueError):
            raise ReportError(f"{path}: unread capacitor {line!r}") from None
        for net in parts[1:3]:
            found[net] = found.get(net, 0.0) + value
    if not found:
        raise ReportError(f"{path} holds no capacitor")
    return found


def need(brackets: dict, key: tuple) -> search.Bracket:
    if key not in brackets:
        raise ReportError(f"no bracket for {' '.join(map(str, key))}")
    return brackets[key]


def low(bracket: search.Bracket) -> str:
    return f">{bracket.low:.0f}" if bracket.censored else f"{bracket.low:.1f}"


def state_name(state: tuple) -> str:
    return f"Q={state[0]} CLK={state[1]}"


def storing(brackets: dict, corner: str, cell: str) -> list:
    """(node, state) of a cell's brackets at a corner, master first"""
    keys = {(node, state) for c, name, node, state, _ in brackets if c == corner and name == cell}
    return sorted(keys, key=lambda key: (key[0][0] != "m", key[0], key[1]))


def switch_rows(brackets: dict, corner: str, pulse: str) -> list:
    rows = []
    for switch in SWITCHES:
        node, state = SWITCH_NODES[switch]
        study = need(brackets, (corner, STUDY, node, state, pulse))
        without = need(brackets, (corner, WITHOUT[switch], node, state, pulse))
        margin = search.margin(study, without)
        rows.append((ROW_NAMES[switch], f"{node} {state_name(state)}", low(study),
                     "above" if without.censored else f"{without.high:.1f}",
                     "not compared" if margin is None else f"{margin:+.1f}"))
    return rows


def weakest(brackets: dict, corner: str, cell: str, pulse: str) -> tuple:
    """(lower bracket, upper bracket, node, state) of the least critical charge of a cell"""
    found = None
    for (c, name, node, state, p), bracket in brackets.items():
        if (c, name, p) != (corner, cell, pulse):
            continue
        if found is None or bracket.low < found[0]:
            found = (bracket.low, bracket.high, node, state)
    if found is None:
        raise ReportError(f"no bracket of {cell} at {corner} with the {pulse} pulse")
    return found


def rival_rows(brackets: dict, corner: str, pulse: str) -> list:
    rows = []
    for node, state in storing(brackets, corner, RIVAL):
        study = need(brackets, (corner, STUDY, node, state, pulse))
        rival = need(brackets, (corner, RIVAL, node, state, pulse))
        margin = search.margin(study, rival)
        rows.append((node, state_name(state), low(study), low(rival),
                     "not compared" if margin is None else f"{margin:+.1f}"))
    return rows


def page(brackets: dict, areas: dict, short: dict, name: str, sizing: dict, combos: dict, capacitance: dict) -> str:
    lines = [
        ".. Generated by python -m blaze_divider.steps.report (make steps); do not edit.",
        "",
        "Hardening-step study",
        "====================",
        "",
        "Each hardening step is measured on extracted layouts against the same cell without it.",
        "The study cells are drawn as row cells by the same generator as the library, so each one",
        "passes the kit's DRC and LVS, but none of them is in the library's LEF, Liberty or Verilog.",
        "Every critical charge below is the lower end of a bracket in fC from the static search on",
        "the extracted netlist, and a node that holds at the search's ceiling is shown as above it.",
        "",
        f"This page was written from {name}.",
        "",
        "Cells",
        "-----",
        "",
        "The rival is the plain circuit with every width scaled by one factor, the smallest whose",
        "layout is at least as large as h15's. Its wiring capacitance on each storing node is the",
        "sum of the extracted netlist's capacitors on that net, in fF.",
        "",
    ]
    rows = []
    for cell, steps in CELLS.items():
        width, height = areas[cell]
        wiring = capacitance.get(cell)
        if wiring is None:
            raise ReportError(f"no extracted netlist of {cell}")
        rows.append((SHORT[cell], steps, f"{width * height:.2f}", f"{round(width / SITE_WIDTH)}",
                     *(f"{wiring[net]:.1f}" if net in wiring else "" for net in STORING)))
    lines += [table(("Cell", "Steps", "Area um2", "Sites", *STORING), rows), ""]
    lines += [
        f"In the same run, make steps-draw drew all {len(COMBOS)} combinations of the three switches and",
        f"the three ratios, and signoff's drc ({combos['drc']:.0f} s) and lvs ({combos['lvs']:.0f} s) passed on every one.",
        "",
    ]

    # Delay and energy
    settings = {(one[3], one[4], one[5]) for one in short.values()}
    if len(settings) != 1:
        raise ReportError(f"the short runs differ in period, slew or load: {sorted(settings)}")
    period, slew, load = settings.pop()
    lines += [
        "CLK to Q and the energy per CLK cycle come from a short transient of each extracted cell",
        f"of its own, with a {period:g} ns CLK period, {slew:g} ps CLK slew and {load:g} fF on Q,",
        "which is a point of the Liberty files' grid.",
        "",
    ]
    rows = []
    for cell in CELLS:
        row = [SHORT[cell]]
        for corner in CORNERS:
            figures = short.get((corner, cell))
            if figures is None:
                raise ReportError(f"no short run of {cell} at {corner}")
            row += [f"{figures[0]:.0f} / {figures[1]:.0f}", f"{figures[2]:.0f}"]
        rows.append(row)
    header = ["Cell"]
    for corner in CORNERS:
        header += [f"{corner} rise / fall ps", f"{corner} fJ"]
    lines += [table(header, rows), ""]

    # Each switch's node
    lines += [
        "Each switch's node",
        "------------------",
        "",
        "Each switch is held to the node and state that the switch alone raises most in the",
        "sizing sweep on the schematics (see the page Sizing sweep, section Brackets at the",
        "library's widths), by the least gain over both corners and both pulses. Only nodes that",
        "plain has are taken, because the row compares the node in h15 with the same node in h15",
        "without the switch.",
        "",
        table(("Switch", "Node", "State", "Least gain in the sweep"),
              [(ROW_NAMES[s], sizing[s][0], state_name(sizing[s][1]), f"{sizing[s][2]:+.1%}") for s in SWITCHES]),
        "",
        "Step rows",
        "---------",
        "",
        "A switch row holds when h15's lower bracket on its node exceeds the upper bracket of h15",
        "without the switch. signoff runs these rows with the study's pulse at every corner.",
        "",
    ]
    for corner in CORNERS:
        for pulse in PULSES:
            lines += [f"{corner}, {pulse} pulse:", "",
                      table(("Switch", "Node", "h15 lower", "Without upper", "Margin"),
                            switch_rows(brackets, corner, pulse)), ""]

    # Rival
    lines += [
        "Hardening against upsizing",
        "--------------------------",
        "",
        f"h15 is {areas[STUDY][0] * areas[STUDY][1]:.2f} um2 and the rival "
        f"{areas[RIVAL][0] * areas[RIVAL][1]:.2f} um2. The margin is h15's lower bracket less the",
        "rival's upper bracket on the same node, and the last line of each table compares the",
        "weakest node of each cell.",
        "",
    ]
    for corner in CORNERS:
        for pulse in PULSES:
            rows = rival_rows(brackets, corner, pulse)
            study, rival = weakest(brackets, corner, STUDY, pulse), weakest(brackets, corner, RIVAL, pulse)
            margin = search.margin(search.Bracket(study[0], study[1]), search.Bracket(rival[0], rival[1]))
            rows.append(("weakest", f"{study[2]} / {rival[2]}", f"{study[0]:.1f}", f"{rival[0]:.1f}",
                         "not compared" if margin is None else f"{margin:+.1f}"))
            lines += [f"{corner}, {pulse} pulse:", "",
                      table(("Node", "State", "h15", "Rival", "Margin"), rows), ""]

    # Every storing node
    lines += [
        "Every storing node",
        "------------------",
        "",
        "The lower bracket of every storing node in each state in which it stores. A node that a",
        "cell does not have (the split feedback's f nodes) is left blank.",
        "",
    ]
    order = list(CELLS)
    for corner in CORNERS:
        keys = sorted({(node, state) for c, _, node, state, _ in brackets if c == corner},
                      key=lambda key: (key[0][0] != "m", key[0], key[1]))
        if not keys:
            raise ReportError(f"no bracket at {corner}")
        for pulse in PULSES:
            rows = []
            for node, state in keys:
                cells = [brackets.get((corner, cell, node, state, pulse)) for cell in order]
                rows.append((node, state_name(state), *("" if b is None else low(b) for b in cells)))
            lines += [f"{corner}, {pulse} pulse:", "",
                      table(("Node", "State", *(SHORT[cell] for cell in order)), rows), ""]

    # Reference
    lines += [
        "The reference study's steps",
        "---------------------------",
        "",
        f"{TITLE} applies the same steps to a scan flip-flop in a 130 nm process. Its Table 2",
        "(Section 5.1.3) gives the critical charge of its four nodes with all steps at three",
        "lower-latch PMOS widths, and its Table 3 (Section 5.3) their power, delay and area",
        "against the flip-flop without them. Its steps were not measured one by one there, and",
        "its process, supply and cell differ from bd33's, so the figures are context only.",
        "",
        table(("Circuit", "Lower PMOS width", "Node 1", "Node 2", "Node 3", "Node 4"), REFERENCE_QCRIT),
        "",
        table(("Circuit", "Lower PMOS width", "Power", "Delay", "Area"), REFERENCE_COST),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blaze_divider.steps.report",
                                     description="Write doc/steps.rst from the runs of make steps.")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the bench's corners (default build/steps/run)")
    parser.add_argument("--short", default="build/steps/short", help="folder of the short runs' corners")
    parser.add_argument("--out", default="doc/steps.rst")
    args = parser.parse_args(argv)
    try:
        runs = Path(args.runs)
        brackets = {}
        for corner in CORNERS:
            brackets |= read_brackets(runs / corner / "steps_all.csv")
        for corner in CORNERS:
            for pulse in PULSES:
                for cell in CELLS:
                    weakest(brackets, corner, cell, pulse)
        areas = read_areas()
        combos = read_combos()
        capacitance = {cell: node_capacitance(EXTRACTED / f"{cell}.spice") for cell in CELLS}
        short = {}
        for corner in CORNERS:
            short |= read_short(Path(args.short) / corner / "short_run.csv")
        sizing = nodes.switch_nodes()
        name = run_name(runs / CORNERS[-1] / "steps_all.csv", "the run of make steps")
        text = page(brackets, areas, short, name, sizing, combos, capacitance)
    except (ReportError, nodes.SizingError, search.SearchError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"steps: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
