"""Critical-charge report from signoff's figures"""

import argparse
import csv
import datetime
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .cells.tspc import NAME as TSPC, STORING_NETS
from .characterise import reader
from .characterise.grid import SLEWS, LOADS, VERILOG_POINT
from .qcrit import search, strike
from .qcrit import tspc as tspc_bench
from .rst import commit, table
from .qcrit.bench import HARDENED, PLAIN, PULSE_NAMES, tag
from .qcrit.divider import compared, states_of
from .slip import clock, window
from .slip.bench import COLUMNS as SLIP_COLUMNS, EDGE_GUARD
from .slip.pair import CLOCK_NETS

RUN = Path("build/signoff/bd33")
LIBS = {"typ": Path("lib/bd33_typ_3p30V_25C.lib"), "slow": Path("lib/bd33_slow_3p00V_125C.lib")}
# Each hardened cell has its own bench, which strikes plain too; every bench writes one CSV
BENCHES = {cell: f"qcrit_{tag(cell)}" for cell in HARDENED}
CSV = "qcrit_div2"
CORNERS = ("typ", "slow")
PULSES = PULSE_NAMES
CONFIG = Path("signoff/bd33.toml")
# The TSPC's bench strikes its storing nodes alone, with no pass mark
TSPC_BENCH = "qcrit_tspc"

# The phase-slip bench runs in signoff with the study's pulse, as a bench for each hardened
# cell and net group that strikes plain too, and in make qcrit-all with both pulses
SLIP_CSV = "phase_slip.csv"
SLIP_PULSES = ("study",)
SLIP_NETS = (*CLOCK_NETS, "qm", "m_x", "m_y", "m_f", "s_x", "s_y", "s_f")
SLIP_GROUPS = {"clock": CLOCK_NETS, "latch": SLIP_NETS[len(CLOCK_NETS):]}
SHARED_NETS = (*CLOCK_NETS, "qm", "m_x", "m_y", "s_x", "s_y")
# A clock net is struck once mid-way through each stretched CLK level and across each phase
# of the regular clock, and a latch net across the window before each closing instant
CLOCK_CASES = ("high", "low")
PHASES = {"high_q1": "CLK high, Q = 1", "low_q1": "CLK low, Q = 1",
          "high_q0": "CLK high, Q = 0", "low_q0": "CLK low, Q = 0"}
WINDOWS = ("rise0", "rise1", "fall0", "fall1")
# The CSV and the printed figure each round to 1e-4 fC, so a margin read back from the CSV
# differs from signoff's figure by a few 1e-4 fC at most
AGREE = 1e-3  # fC


class ReportError(Exception):
    """A figure or a bracket that the report needs is missing or unreadable"""


def slip_bench(cell: str, net: str) -> str:
    """The signoff bench that strikes a hardened cell's net"""
    group = next((name for name, nets in SLIP_GROUPS.items() if net in nets), None)
    if group is None:
        raise ReportError(f"no phase-slip bench strikes {net}")
    return f"slip_{group}_{tag(cell)}"


SLIP_BENCHES = tuple(slip_bench(cell, nets[0]) for nets in SLIP_GROUPS.values() for cell in HARDENED)


def read_brackets(path: Path) -> dict:
    """(corner, cell, node, (q, clk), pulse) -> Bracket from one bench CSV"""
    found = {}
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not rows:
        raise ReportError(f"{path} holds no bracket")
    for number, row in enumerate(rows, 2):
        try:
            high = search.ABOVE if row["high_fc"] == "above" else float(row["high_fc"])
            bracket = search.Bracket(float(row["low_fc"]), high, int(row["runs"]))
            key = (row["corner"], row["cell"], row["node"], (int(row["q"]), int(row["clk"])), row["pulse"])
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{path} line {number} is garbled: {error}") from None
        found[key] = bracket
    return found


def read_run(run: Path) -> tuple:
    """signoff's figures, and every bracket of the benches at every corner"""
    try:
        figures = json.loads((run / "report.json").read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise ReportError(f"cannot read the figures of {run}/report.json: {error}") from None
    brackets = {}
    for bench in BENCHES.values():
        for corner in CORNERS:
            brackets |= read_brackets(run / "spec" / bench / corner / f"{CSV}.csv")
    return figures, brackets


def run_name(path: Path, run: str = "the signoff run") -> str:
    """When a run wrote the file, and the commit that the tree was at"""
    written = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"{run} of {written:%Y-%m-%d %H:%M} UTC, with the tree at commit {commit()}"




def _bracket(bracket):
    return f"above {bracket.low:.0f}" if bracket.censored else f"{bracket.low:.1f}-{bracket.high:.1f}"


def corner_margins(brackets: dict) -> dict:
    """(corner, cell, node) -> least margin over states and pulses"""
    found = {}
    for corner, cell, node, state, pulse in brackets:
        if cell == PLAIN:
            continue
        plain = brackets.get((corner, PLAIN, compared(node), state, pulse))
        if plain is None:
            raise ReportError(f"no plain bracket for {compared(node)} at {corner} to hold {cell} {node} against")
        value = search.margin(brackets[(corner, cell, node, state, pulse)], plain)
        key = (corner, cell, node)
        found[key] = found.get(key, []) + [value]
    return {key: search.least(values) for key, values in found.items()}


def weakest(brackets: dict) -> dict:
    """(corner, cell) -> (lower bracket, node, state, pulse) of the least critical charge"""
    found = {}
    for (corner, cell, node, state, pulse), bracket in brackets.items():
        entry = (bracket.low, node, state, pulse)
        if (corner, cell) not in found or entry[0] < found[(corner, cell)][0]:
            found[(corner, cell)] = entry
    return found


def read_models(libs: dict = LIBS) -> dict:
    """Delay, energy and leakage of each divider at each corner, from its Liberty file"""
    try:
        return {corner: reader.summary(path) for corner, path in libs.items()}
    except reader.ReadError as error:
        raise ReportError(str(error)) from None


def text(figures: dict, brackets: dict, name: str = "signoff's last run", models: dict = None) -> str:
    cells = [PLAIN, *HARDENED]
    margins = corner_margins(brackets)
    runs = {corner: sum(b.runs for (c, *_), b in brackets.items() if c == corner) for corner in CORNERS}
    lines = [
        ".. Generated by python -m blaze_divider.report (make report) from a signoff run; do not edit.",
        "",
        "Critical charge",
        "===============",
        "",
        "The critical charge (Qcrit) of a storage node is the least charge of a strike that leaves",
        "the divider in the other state. It is measured on the extracted netlists, at each corner,",
        "with the study's pulse (study) and the double exponential (dexp), in each state in which",
        "the node's latch is opaque. A bracket gives the charge that the node held and the charge",
        "that flipped it, in fC. A hardened node passes when its lower bracket exceeds the plain",
        "node's upper bracket, and the margin is the difference. The split feedback's m_f and s_f",
        "are held against plain m_x and s_x.",
        "",
        f"The figures come from the benches {', '.join(list(BENCHES.values())[:-1])} and {list(BENCHES.values())[-1]} in {name}.",
        f"Each bench strikes plain and one hardened cell. Counting plain's searches once, they took",
        f"{runs['typ']} ngspice runs at typ and {runs['slow']} at slow.",
        "",
        "Cells",
        "-----",
        "",
    ]
    rows = []
    for cell in cells:
        area = figures.get(f"{cell}.area_um2")
        if area is None:
            raise ReportError(f"signoff's figures have no area for {cell}")
        weak = [weakest(brackets)[(corner, cell)] for corner in CORNERS]
        rows.append([cell, f"{area:.2f}", *(f"{low:.1f} ({node}, Q={state[0]} CLK={state[1]}, {pulse})"
                                             for low, node, state, pulse in weak)])
    lines += ["Area in um2, and the weakest storage node at each corner (its lower bracket in fC).", "",
              table(["Cell", "Area", "Weakest at typ", "Weakest at slow"], rows), ""]

    # Cost of hardening, read from the Liberty files
    if models is None:
        raise ReportError("the report needs the Liberty files' figures")
    slew, load = SLEWS[VERILOG_POINT[0]] * 1e12, LOADS[VERILOG_POINT[1]] * 1e15
    rows = []
    for cell in cells:
        row = [cell]
        for corner in CORNERS:
            found = models.get(corner, {}).get(cell)
            if found is None:
                raise ReportError(f"the Liberty file of {corner} has no {cell}")
            row += [f"{found['rise']:.3f} / {found['fall']:.3f}", f"{found['energy']:.3f}", f"{found['leakage']:.3g}"]
        rows.append(row)
    lines += ["The cost of hardening comes from the Liberty files. Delay is CLK to Q rise / fall in ns, at",
              f"{slew:g} ps input slew and {load:g} fF load. Energy is the internal energy in pJ of one CLK period",
              "(a Q toggle and a CLK fall) at the same point, without the load's own. Leakage is the mean over",
              "the four states, in pW.", "",
              table(["Cell", "Delay typ", "Energy typ", "Leakage typ", "Delay slow", "Energy slow", "Leakage slow"], rows),
              ""]

    lines += ["Margins", "-------", "",
              "Least margin in fC over states and pulses, as signoff's spec rows judge it.", ""]
    rows = []
    for cell in HARDENED:
        nodes = sorted({node for (corner, c, node) in margins if c == cell})
        for node in nodes:
            values = [margins[(corner, cell, node)] for corner in CORNERS]
            shown = ["not compared" if value is None else f"{value:+.1f}" for value in values]
            figure = figures.get(f"spec.qcrit_{tag(cell)}_{node}")
            verdict = "pass" if None not in values and min(values) > 0 else "miss"
            rows.append([cell, node, compared(node), *shown,
                         "none" if figure is None else f"{figure:+.1f}", verdict])
    lines += [table(["Cell", "Node", "Against", "typ", "slow", "signoff", "Verdict"], rows), ""]

    lines += ["Brackets", "--------", "", "Every bracket in fC, plain beside hardened.", ""]
    rows = []
    for corner in CORNERS:
        for node in ("m_x", "m_y", "m_f", "s_x", "s_y", "s_f"):
            for state in states_of(node):
                for pulse in PULSES:
                    plain = brackets.get((corner, PLAIN, compared(node), state, pulse))
                    hard = [brackets.get((corner, cell, node, state, pulse)) for cell in HARDENED]
                    if plain is None or None in hard:
                        raise ReportError(f"a bracket of {node} at {corner} Q={state[0]} CLK={state[1]} {pulse} is missing")
                    rows.append([corner, node, f"Q={state[0]} CLK={state[1]}", pulse, _bracket(plain),
                                 *(_bracket(b) for b in hard)])
    lines += [table(["Corner", "Node", "State", "Pulse", "plain", "h10", "h15", "h20"], rows), ""]
    return "\n".join(lines)


def read_tspc(run: Path) -> dict:
    """Every bracket of the TSPC's bench at every corner, which must cover each node's states and pulses"""
    brackets = {}
    for corner in CORNERS:
        path = run / "spec" / TSPC_BENCH / corner / f"{tspc_bench.CSV}.csv"
        found = read_brackets(path)
        for row_corner, cell, node, state, pulse in found:
            if (row_corner != corner or cell != TSPC or node not in STORING_NETS
                    or state not in tspc_bench.states_of(node) or pulse not in PULSES):
                raise ReportError(f"{path} holds {cell} {node} Q={state[0]} CLK={state[1]} {pulse} at {row_corner}, "
                                  f"which the TSPC's bench at {corner} does not strike")
        brackets |= found
    for corner in CORNERS:
        for node in STORING_NETS:
            for state in tspc_bench.states_of(node):
                for pulse in PULSES:
                    if (corner, TSPC, node, state, pulse) not in brackets:
                        raise ReportError(f"the TSPC's bench has no bracket of {node} at {corner} "
                                          f"Q={state[0]} CLK={state[1]} {pulse}")
    return brackets


def _weak(entry) -> str:
    low, node, state, pulse = entry
    return f"{low:.1f} ({node}, Q={state[0]} CLK={state[1]}, {pulse})"


def tspc_text(tspc: dict, brackets: dict, name: str = f"the bench {TSPC_BENCH} in signoff's last run") -> str:
    """The TSPC section of doc/qcrit.rst, beside the plain divider's weakest node"""
    runs = {corner: sum(b.runs for (c, *_), b in tspc.items() if c == corner) for corner in CORNERS}
    first = tspc_bench.EDGE * 1e9
    lines = [
        "TSPC divider",
        "------------",
        "",
        f"The TSPC divider ``{TSPC}`` keeps its state on floating nodes. ``a`` and ``b`` float while CLK is",
        "high and ``qb`` while CLK is low, so the bench qcrit_tspc strikes each of them in the two states",
        "of that CLK level, with the same pulses, search and run limits as the divide-by-2 bench.",
        "With CLK held, a node that a strike partly discharges stays between the rails, because nothing",
        "restores it. The bench therefore lets CLK run after the strike. The first CLK edge comes",
        f"{first:g} ns after the strike, and CLK then runs with {tspc_bench.PHASE * 1e9:g} ns levels. Q and ``qb``, which the",
        f"CLK-high phase drives, are read {tspc_bench.SAMPLE * 1e9:g} ns after each rising edge. A run holds when Q has",
        "toggled once on every rising edge. Where Q or ``qb`` stands more than",
        f"{strike.SETTLED:.0%} of VDD from both rails, the run is read again one CLK period later, up to",
        f"{tspc_bench.READS} reads, and a run that no read decides fails the bench. ``a`` is driven from ``qb``",
        "while Q is 0, so in that state it holds up to the search's ceiling.",
        "",
        "These figures have no pass mark, because the library has no hardened TSPC divider. They are",
        f"given beside the weakest node of the static plain divider ``{PLAIN}`` from the benches above.",
        f"The TSPC's figures come from {name}. The TSPC's bench took {runs['typ']} ngspice runs at typ",
        f"and {runs['slow']} at slow.",
        "",
        "Every bracket of the TSPC divider in fC.",
        "",
    ]
    rows = []
    for node in STORING_NETS:
        for state in tspc_bench.states_of(node):
            rows.append([node, f"Q={state[0]} CLK={state[1]}",
                         *(_bracket(tspc[(corner, TSPC, node, state, pulse)]) for corner in CORNERS for pulse in PULSES)])
    lines += [table(["Node", "State", *(f"{corner} {pulse}" for corner in CORNERS for pulse in PULSES)], rows), ""]

    # Set the TSPC's least beside plain's weakest node
    rows = []
    for corner in CORNERS:
        ours = {key: bracket for key, bracket in tspc.items() if key[0] == corner}
        plain = {key: bracket for key, bracket in brackets.items() if key[0] == corner and key[1] == PLAIN}
        if not plain:
            raise ReportError(f"no bracket of {PLAIN} at {corner} to set beside the TSPC divider")
        rows.append([corner, _weak(weakest(ours)[(corner, TSPC)]), _weak(weakest(plain)[(corner, PLAIN)])])
    lines += ["The least lower bracket of each divider at each corner in fC, with its node, state and pulse.", "",
              table(["Corner", TSPC, PLAIN], rows), ""]
    return "\n".join(lines)


def open_text(brackets: dict, name: str) -> str:
    """doc/qcrit_open.rst: the open latch's nodes, with no pass mark"""
    lines = [
        ".. Generated by python -m blaze_divider.report --open (make qcrit-all); do not edit.",
        "",
        "Critical charge of the open latch",
        "=================================",
        "",
        "These nodes belong to the latch that is open in each state, so its input gate drives",
        "them and they have no pass mark. A bracket gives the charge that left every latch in",
        "its state and the charge that flipped one, in fC, on the extracted netlists.",
        "",
        f"The figures come from {name}.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        keys = sorted({(node, state, pulse) for c, _, node, state, pulse in brackets if c == corner})
        for node, state, pulse in keys:
            found = [brackets.get((corner, cell, node, state, pulse)) for cell in (PLAIN, *HARDENED)]
            rows.append([corner, node, f"Q={state[0]} CLK={state[1]}", pulse,
                         *("none" if b is None else _bracket(b) for b in found)])
    if not rows:
        raise ReportError("no open-latch bracket to report")
    lines += [table(["Corner", "Node", "State", "Pulse", "plain", "h10", "h15", "h20"], rows), ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Strike:
    """One strike time of a net, with its bracket or the charge of its one run"""

    case: str  # a latch window in WINDOWS, a clock phase in PHASES, or high, low (a stretched CLK level)
    level: int  # the struck net's level
    offset: float  # ps from the end of the window or phase, or from the middle of the stretched level
    bracket: search.Bracket = None
    charge: float = None  # fC
    least: bool = False


def _finite(text: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value


def _flag(text: str, name: str) -> int:
    if text not in ("0", "1"):
        raise ValueError(f"{name} is {text!r}, not 0 or 1")
    return int(text)


def _strike(line: list, corner: str) -> tuple:
    """The key and the strike of one CSV line"""
    if len(line) != len(SLIP_COLUMNS):
        raise ValueError(f"{len(line)} fields, not {len(SLIP_COLUMNS)}")
    row = dict(zip(SLIP_COLUMNS, line))
    cell, net, case = row["cell"], row["net"], row["case"]

    # Check the names
    if row["corner"] != corner:
        raise ValueError(f"corner {row['corner']} in the run of {corner}")
    if cell not in (PLAIN, *HARDENED):
        raise ValueError(f"unknown cell {cell}")
    if net not in SLIP_NETS or (cell == PLAIN and net != compared(net)):
        raise ValueError(f"{cell} has no struck net {net}")
    if row["compared"] != compared(net):
        raise ValueError(f"{net} is held against {row['compared']}, not {compared(net)}")
    if row["pulse"] not in PULSES:
        raise ValueError(f"unknown pulse {row['pulse']}")
    if case not in (*WINDOWS, *PHASES, *CLOCK_CASES) or (case in WINDOWS) == (net in CLOCK_NETS):
        raise ValueError(f"{net} is not struck in case {case}")

    # Check the time and the outcome
    level, flipped, least = (_flag(row[name], name) for name in ("level", "flipped", "least"))
    _flag(row["clk"], "clk")
    _finite(row["strike_ns"])
    offset = _finite(row["offset_ps"])
    if offset > 0 or (case in CLOCK_CASES and offset != 0):
        raise ValueError(f"{case} is struck {offset} ps from its anchor")
    charge = None if row["charge_fc"] == "" else _finite(row["charge_fc"])
    bracket = None
    if row["low_fc"] != "" or row["high_fc"] != "":
        high = search.ABOVE if row["high_fc"] == "above" else _finite(row["high_fc"])
        bracket = search.Bracket(_finite(row["low_fc"]), high)
        if not 0 <= bracket.low < bracket.high:
            raise ValueError(f"{row['low_fc']} to {row['high_fc']} fC is no bracket")
    if (bracket is None) == (charge is None) or flipped != (bracket is not None and not bracket.censored):
        raise ValueError("a strike time needs either a bracket, flipped unless it is above the ceiling, "
                         "or one run that held")
    if least and bracket is None:
        raise ValueError("the least is marked on a run that held")
    return (corner, cell, net, row["pulse"]), Strike(case, level, offset, bracket, charge, bool(least))


def read_slip(path: Path, corner: str) -> dict:
    """(corner, cell, net, pulse) -> every strike time of that net, from one phase-slip CSV"""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if not lines or tuple(lines[0]) != SLIP_COLUMNS:
        raise ReportError(f"{path} does not begin with the phase-slip bench's columns")
    if len(lines) < 2:
        raise ReportError(f"{path} holds no strike")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        try:
            key, strike = _strike(line, corner)
        except ValueError as error:
            raise ReportError(f"{path} line {number} is garbled: {error}") from None
        found.setdefault(key, []).append(strike)
    return found


def least_strike(strikes: list, what: str) -> Strike:
    """The strike time that set a net's least, which must be the row marked least"""
    marked = [strike for strike in strikes if strike.least]
    if len(marked) != 1:
        raise ReportError(f"{what} has {len(marked)} rows marked least, not one")
    lowest = min((strike for strike in strikes if strike.bracket),
                 key=lambda strike: (strike.bracket.low, strike.bracket.high))
    if lowest.bracket != marked[0].bracket:
        raise ReportError(f"{what}: the row marked least holds {marked[0].bracket}, "
                          f"but another strike time holds {lowest.bracket}")
    return marked[0]


def slip_leasts(strikes: dict, cells, pulses) -> dict:
    """(corner, cell, net, pulse) -> the strike that set the least, for every net that each cell must have"""
    found = {}
    for key, group in sorted(strikes.items()):
        corner, cell, net, pulse = key
        if cell not in cells or pulse not in pulses:
            raise ReportError(f"the phase-slip CSV of {corner} holds {cell} with {pulse}, which this page leaves out")
        found[key] = least_strike(group, f"{cell} {net} at {corner} with {pulse}")

    # Check that every cell has the same nets at every corner, each with every pulse
    for corner in sorted({key[0] for key in found}):
        for cell in cells:
            nets = {net for _, name, net, _ in found if name == cell}
            for net in sorted(nets | set(SHARED_NETS), key=SLIP_NETS.index):
                for pulse in pulses:
                    if (corner, cell, net, pulse) not in found:
                        raise ReportError(f"the phase-slip CSV of {corner} has no least for {cell} {net} with {pulse}")
                    if (corner, PLAIN, compared(net), pulse) not in found:
                        raise ReportError(f"the phase-slip CSV of {corner} has no least for plain "
                                          f"{compared(net)} to hold {cell} {net} against")
    return found


def same_plain(key: tuple, first: list, again: list, sources: tuple):
    """Check that two folders' strikes of one plain net found the same least bracket"""
    corner, _, net, pulse = key
    what = f"plain {net} at {corner} with {pulse}"
    brackets = [least_strike(strikes, f"{what} in {folder}").bracket
                for strikes, folder in zip((first, again), sources)]
    if (brackets[0].low, brackets[0].high) != (brackets[1].low, brackets[1].high):
        raise ReportError(f"{what}: {sources[0]} finds its least at {brackets[0]}, "
                          f"but {sources[1]} finds it at {brackets[1]}")


def read_slip_runs(folders: dict, cells, pulses) -> dict:
    """The least of every net at every corner, from the CSV in each of a corner's folders.

    Every signoff bench strikes plain beside its own hardened cell, so plain's
    nets come from several folders. Their runs are deterministic, so the
    strikes of the first folder stand for all, once the others agree with them.
    """
    strikes, sources = {}, {}
    for corner, places in folders.items():
        for folder in places:
            found = read_slip(Path(folder) / SLIP_CSV, corner)

            # Refuse a hardened net that an earlier folder struck
            twice = sorted(key for key in found.keys() & strikes.keys() if key[1] != PLAIN)
            if twice:
                raise ReportError(f"{folder} strikes {twice[0][1]} {twice[0][2]} again at {corner}")

            # Compare plain with the folder that struck it first
            for key in sorted(found.keys() & strikes.keys()):
                same_plain(key, strikes[key], found[key], (sources[key], folder))

            # Keep the first folder's strikes
            for key, group in found.items():
                if key not in strikes:
                    strikes[key], sources[key] = group, folder
    return slip_leasts(strikes, cells, pulses)


def slip_nets(leasts: dict, corner: str, cell: str) -> list:
    return sorted({net for c, name, net, _ in leasts if c == corner and name == cell}, key=SLIP_NETS.index)


def cell_least(leasts: dict, corner: str, cell: str, pulses) -> tuple:
    """(net, pulse, strike) of a cell's least over all its nets and pulses"""
    found = [(net, pulse, leasts[(corner, cell, net, pulse)]) for net in slip_nets(leasts, corner, cell)
             for pulse in pulses]
    if not found:
        raise ReportError(f"no phase-slip least of {cell} at {corner}")
    return min(found, key=lambda entry: (entry[2].bracket.low, entry[2].bracket.high))


def slip_margin(leasts: dict, corner: str, cell: str, net: str, pulse: str):
    """A hardened net's lower bracket minus plain's upper bracket, or None where both are censored"""
    return search.margin(leasts[(corner, cell, net, pulse)].bracket,
                         leasts[(corner, PLAIN, compared(net), pulse)].bracket)


def _case(strike: Strike) -> tuple:
    """The case's label, and the strike time in ps before the end of its window or phase"""
    if strike.case in CLOCK_CASES:
        return f"CLK {strike.case}", "mid-level"
    if strike.case in PHASES:
        return PHASES[strike.case], f"{abs(strike.offset):.1f}"
    return f"window {strike.case}", f"{abs(strike.offset):.1f}"


def slip_corner(leasts: dict, corner: str, cells, pulses) -> list:
    """Lines of one corner: a table per net, then each cell's least"""
    title = f"At {corner}"
    lines = [title, "~" * len(title), ""]
    shown = ["Pulse"] * (len(pulses) > 1)

    # Tabulate each net
    nets = sorted({net for cell in cells for net in slip_nets(leasts, corner, cell)}, key=SLIP_NETS.index)
    for net in nets:
        against = f", held against plain ``{compared(net)}``" if compared(net) != net else ""
        rows = []
        for cell in cells:
            if net not in slip_nets(leasts, corner, cell):
                continue
            for pulse in pulses:
                strike = leasts[(corner, cell, net, pulse)]
                if cell == PLAIN:
                    margin = "reference"
                else:
                    value = slip_margin(leasts, corner, cell, net, pulse)
                    margin = "not compared" if value is None else f"{value:+.1f}"
                case, before = _case(strike)
                rows.append([cell, *[pulse] * bool(shown), _bracket(strike.bracket), margin, case,
                             strike.level, before])
        lines += [f"Net ``{net}``{against}.", "",
                  table(["Cell", *shown, "Least (fC)", "Margin (fC)", "Case", "Level", "Before its end (ps)"], rows),
                  ""]

    # Give each cell's least over its nets
    rows = []
    for cell in cells:
        net, pulse, strike = cell_least(leasts, corner, cell, pulses)
        case, before = _case(strike)
        rows.append([cell, _bracket(strike.bracket), net, *[pulse] * bool(shown), case, before])
    lines += [f"Each cell's least over all its nets at {corner}.", "",
              table(["Cell", "Least (fC)", "Net", *shown, "Case", "Before its end (ps)"], rows), ""]
    return lines


HALVED = {1: "once", 2: "twice"}.get(window.REFINEMENTS, f"{window.REFINEMENTS} times")
def slip_about(phases: bool) -> list:
    """Lines that explain a phase-slip page, with the clock nets' phase windows where the run struck them"""
    lines = [
        "The phase-slip bench keeps CLK running, drives a second divider from Q, and strikes one net of",
        "the first divider at a time. A strike counts as a slip when the phase of either divider, read at",
        "a quiet instant after the next CLK edge, differs from that of the unstruck run.",
        "",
        f"The local clock nets ``clkb`` and ``clkp`` are struck once mid-way through the first CLK high and "
        f"CLK low, each stretched to {clock.STRETCH * 1e9:g} ns so that every strike ends before the next edge.",
    ]
    if phases:
        lines += [
            f"They are also struck across each phase of the regular {clock.PERIOD * 1e9:g} ns clock, CLK high "
            "and CLK low, once where Q is 1 and once where Q is 0. Each phase runs from "
            f"{EDGE_GUARD * 1e12:g} ps after the net's own mid-supply crossing into its level to "
            f"{EDGE_GUARD * 1e12:g} ps before its next crossing, and is stepped at {window.PHASE_STEP * 1e12:g} "
            "ps or less.",
        ]
    lines += [
        "",
        "Every latch net and ``qm`` is struck while its latch is transparent, in a window that begins one",
        "CLK to Q delay before the cell's own closing instant, the ``clkp`` crossing that shuts the latch's",
        "input gate in the unstruck run. The windows rise0 and rise1 come before the first and second",
        "rising CLK edges, where the master closes, and fall0 and fall1 before the falling edges, where",
        f"the slave closes. Each window is stepped at {window.STEP * 1e12:g} ps or less, and the step is then "
        f"halved {HALVED} around the least",
        "strike time. If you change the clock buffer, the windows move with the closing instants.",
        "",
        "A net's least is its lowest bracket over all strike times, in fC. Beside it you find the case",
        "that set it, the struck net's level, and the strike time in ps before the end of its window"
        + (" or phase." if phases else "."),
        "A strike mid-way through a stretched level shows mid-level there instead. A hardened net's",
        "margin is its lower bracket minus plain's upper bracket, and the split feedback's ``m_f`` and",
        f"``s_f`` are held against plain ``m_x`` and ``s_x``. Where both cells are above {search.CEILING:g} fC, the",
        "search's ceiling, the net is not compared.",
        "",
    ]
    return lines


def spec_rows(config: Path) -> list:
    """Every [[spec]] row of a signoff configuration and of the files that it includes"""
    rows, paths = [], [Path(config)]
    while paths:
        path = paths.pop(0)
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ReportError(f"cannot read {path}: {error}") from None
        rows += data.get("spec", [])
        included = data.get("include", [])
        paths += [Path(name) for name in ([included] if isinstance(included, str) else included)]
    return rows


def slip_figures(figures: dict, rows: list, leasts: dict, cells) -> list:
    """[cell, net, against, figure, value] of every hardened net, each checked against the CSVs"""
    found = []
    for cell in cells:
        if cell == PLAIN:
            continue
        for net in slip_nets(leasts, CORNERS[0], cell):
            name = f"{slip_bench(cell, net)}.{net}"
            margin = search.least(slip_margin(leasts, corner, cell, net, pulse)
                                  for corner in CORNERS for pulse in SLIP_PULSES)
            names = [row.get("name") for row in rows if row.get("figure") == name]
            if not names:
                raise ReportError(f"no [[spec]] row of signoff's configuration reads {name}")
            value = figures.get(f"spec.{names[0]}")
            if value is None and margin is None:
                found.append([cell, net, compared(net), name, "not compared"])
                continue
            if value is None:
                raise ReportError(f"signoff's figures have no spec.{names[0]} ({name})")
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ReportError(f"signoff's figure spec.{names[0]} is {value!r}, not a number")
            if margin is None:
                raise ReportError(f"signoff's figure {name} is {value}, but both cells are above the ceiling in the CSVs")
            if abs(value - margin) > AGREE:
                raise ReportError(f"signoff's figure {name} is {value:.4f}, but the CSVs give {margin:.4f}")
            found.append([cell, net, compared(net), name, f"{value:+.1f}"])
    return found


def _series(names: list) -> str:
    return ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]


def slip_text(figures: dict, rows: list, leasts: dict, name: str = "signoff's last run",
              cells=(PLAIN, *HARDENED)) -> str:
    """The phase-slip section of doc/qcrit.rst"""
    benches = {group: _series([slip_bench(cell, nets[0]) for cell in HARDENED])
               for group, nets in SLIP_GROUPS.items()}
    lines = ["Phase slip", "----------", "", *slip_about(phases=False),
             "In signoff, each bench strikes plain and one hardened cell with the study's pulse at each",
             f"corner. The benches {benches['clock']}",
             f"strike the clock nets, and {benches['latch']} strike qm",
             "and the latch nets. Every bench of a group strikes plain in the same way, so the report takes",
             "plain's strikes once, after it has checked that every bench found the same least bracket for",
             f"each of plain's nets. The figures come from {name}.", ""]
    for corner in CORNERS:
        lines += slip_corner(leasts, corner, cells, SLIP_PULSES)
    lines += ["Figures", "~~~~~~~", "",
              "Each hardened net is judged in signoff by its figure, the least margin over both corners.",
              "The report checks that every figure agrees with the margins in the tables above.", "",
              table(["Cell", "Net", "Against", "Figure", "Value (fC)"], slip_figures(figures, rows, leasts, cells)), ""]
    return "\n".join(lines)


def slip_page(leasts: dict, name: str, cells=(PLAIN, *HARDENED), pulses=PULSES) -> str:
    """The phase-slip page of make qcrit-all, with both pulses and no figures"""
    lines = [
        ".. Generated by python -m blaze_divider.report --slip (make qcrit-all); do not edit.",
        "",
        "Phase slip with both pulses",
        "===========================",
        "",
        *slip_about(phases=True),
        "The bench struck with the study's pulse (study) and with the double exponential (dexp), and the",
        f"figures come from {name}. In signoff the same bench runs with the study's pulse alone, and",
        "``doc/qcrit.rst`` gives its figures.",
        "",
    ]
    for corner in CORNERS:
        lines += slip_corner(leasts, corner, cells, pulses)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blaze_divider.report",
                                     description="Write doc/qcrit.rst from signoff's last run.")
    parser.add_argument("--run", default=str(RUN), help="signoff's run folder (default build/signoff/bd33)")
    parser.add_argument("--config", default=str(CONFIG), help="signoff's configuration, whose [[spec]] rows "
                        "name the phase-slip figures (default signoff/bd33.toml)")
    parser.add_argument("--out", help="the page (default doc/qcrit.rst, doc/qcrit_open.rst or doc/phase_slip.rst)")
    parser.add_argument("--open", help="folder of make qcrit-all; writes the open latch's page instead")
    parser.add_argument("--slip", help="folder of make qcrit-all's phase-slip runs; writes the phase-slip page instead")
    args = parser.parse_args(argv)
    try:
        if args.open:
            out = Path(args.out or "doc/qcrit_open.rst")
            folder = Path(args.open)
            brackets = {}
            for corner in CORNERS:
                brackets |= read_brackets(folder / corner / f"{CSV}_open.csv")
            name = run_name(folder / CORNERS[-1] / f"{CSV}_open.csv", "the run of make qcrit-all")
            out.write_text(open_text(brackets, name))
            print(f"report: wrote {out}")
            return 0
        if args.slip:
            out = Path(args.out or "doc/phase_slip.rst")
            folder = Path(args.slip)
            leasts = read_slip_runs({corner: [folder / corner] for corner in CORNERS}, (PLAIN, *HARDENED), PULSES)
            name = run_name(folder / CORNERS[-1] / SLIP_CSV, "the run of make qcrit-all")
            out.write_text(slip_page(leasts, name))
            print(f"report: wrote {out}")
            return 0
        out = Path(args.out or "doc/qcrit.rst")
        run = Path(args.run)
        figures, brackets = read_run(run)
        tspc = read_tspc(run)
        models = read_models()
        leasts = read_slip_runs({corner: [run / "spec" / bench / corner for bench in SLIP_BENCHES]
                                 for corner in CORNERS}, (PLAIN, *HARDENED), SLIP_PULSES)
        name = run_name(run / "report.json")
        page = "\n".join([text(figures, brackets, name, models), tspc_text(tspc, brackets, f"the bench {TSPC_BENCH} in {name}"),
                          slip_text(figures, spec_rows(Path(args.config)), leasts, name)])
        out.write_text(page)
    except (ReportError, search.SearchError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"report: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
