"""The CLK pulse width and period checks that OpenSTA applies to one divider

Each case times one divider, alone on a port, with one clock waveform, input slew and
load on Q, and reads back OpenSTA's minimum pulse width and minimum period checks on
its CLK pin. Every case of one cell runs in one OpenSTA process.
"""

import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

STA = "sta"
TIMEOUT = 120          # seconds for one OpenSTA process
DIGITS = 4
NUMBER = r"(-?\d+(?:\.\d+)?)"
MARK = "case:"


class StaError(RuntimeError):
    """OpenSTA did not run, or printed what cannot be read"""


@dataclass(frozen=True)
class Case:
    """One clock on CLK: period and high time in ns, slew in ns, load on Q in pF"""

    name: str
    period: float
    high: float
    slew: float
    load: float

    def __post_init__(self):
        if not re.fullmatch(r"[A-Za-z0-9_]+", self.name):
            raise ValueError(f"case name {self.name!r} must be letters, digits and underscores")
        if not 0 < self.high < self.period:
            raise ValueError(f"{self.name}: the high time {self.high} must lie inside the period {self.period}")
        if self.slew <= 0 or self.load < 0:
            raise ValueError(f"{self.name}: slew {self.slew} and load {self.load} cannot be used")


@dataclass(frozen=True)
class Check:
    """One check as OpenSTA printed it, in ns"""

    level: str           # high, low or period
    required: float
    actual: float
    slack: float
    met: bool


def script(lib: Path, cell: str, cases: list) -> tuple:
    """The Verilog netlist and the Tcl script of one cell's cases"""
    verilog = f"""module top (clk, q);
  input clk;
  output q;
  {cell} u0 (.CLK(clk), .Q(q));
endmodule
"""
    lines = [f"read_liberty {{{Path(lib).resolve()}}}", "read_verilog top.v", "link_design top"]
    for case in cases:
        lines += [
            f'puts "{MARK} {case.name}"',
            f"create_clock -name clk -period {case.period:.6g} -waveform {{0 {case.high:.6g}}} [get_ports clk]",
            f"set_input_transition {case.slew:.6g} [get_ports clk]",
            f"set_load {case.load:.6g} [get_ports q]",
            f"report_check_types -min_pulse_width -verbose -digits {DIGITS}",
            f"report_check_types -min_period -verbose -digits {DIGITS}",
        ]
    return verilog, "\n".join(lines) + "\n"


def pulse_check(text: str, where: str) -> Check:
    """The pulse width check of the one CLK pin in a case's output"""
    if len(re.findall(r"^Check: sequential_clock_pulse_width\s*$", text, re.M)) != 1:
        raise StaError(f"{where}: not one pulse width check of u0/CLK")
    required = re.findall(rf"^\s*{NUMBER}\s+required pulse width \((high|low)\)\s*$", text, re.M)
    actual = re.findall(rf"^\s*{NUMBER}\s+actual pulse width\s*$", text, re.M)
    slack = re.findall(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", text, re.M)
    if len(required) != 1 or len(actual) != 1 or not slack:
        raise StaError(f"{where}: the pulse width check lacks its required width, actual width or slack")
    return Check(required[0][1], float(required[0][0]), float(actual[0]), float(slack[0][0]), slack[0][1] == "MET")


def period_check(text: str, where: str) -> Check:
    """The minimum period check of the one CLK pin in a case's output; OpenSTA prints the
    minimum period with a minus sign, as the term that it takes from the period"""
    found = re.findall(rf"^Pin: u0/CLK\s*\n\s*{NUMBER}\s+period\s*\n\s*{NUMBER}\s+min period\s*\n-+\s*\n"
                       rf"\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", text, re.M)
    if len(found) != 1:
        raise StaError(f"{where}: not one minimum period check of u0/CLK")
    period, least, slack, verdict = found[0]
    return Check("period", abs(float(least)), float(period), float(slack), verdict == "MET")


def parse(text: str, cases: list) -> dict:
    """Each case's pulse width and period checks: {name: (pulse, period)}"""
    if re.search(r"^(Error|Warning)\b", text, re.M):
        raise StaError("OpenSTA printed: " + "; ".join(re.findall(r"^(?:Error|Warning).*$", text, re.M)[:3]))
    parts = re.split(rf"^{MARK} (\S+)\s*$", text, flags=re.M)
    names = parts[1::2]
    if names != [case.name for case in cases]:
        raise StaError(f"OpenSTA printed the cases {names}, not {[case.name for case in cases]}")
    found = {}
    for name, body in zip(names, parts[2::2]):
        found[name] = (pulse_check(body, f"case {name}"), period_check(body, f"case {name}"))
    return found


def run(lib: Path, cell: str, cases: list, sta: str = None) -> dict:
    """Run one cell's cases in one OpenSTA process"""
    if not cases:
        raise StaError("no case to run")
    if not Path(lib).is_file():
        raise StaError(f"no Liberty file {lib}")
    verilog, tcl = script(lib, cell, cases)
    with tempfile.TemporaryDirectory(prefix="bd33-sta-") as folder:
        (Path(folder) / "top.v").write_text(verilog)
        (Path(folder) / "run.tcl").write_text(tcl)
        try:
            done = subprocess.run([sta or STA, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder,
                                  capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise StaError(f"OpenSTA ({sta or STA}) is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise StaError(f"OpenSTA took over {TIMEOUT} s") from None
    if done.returncode != 0:
        raise StaError(f"OpenSTA ended with {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}")
    return parse(done.stdout + done.stderr, cases)


# A clock this much above a limit must meet it, and this much below must violate it
MARGIN = 0.10
# OpenSTA's required figure may differ from the table's entry by this much, in ns
AGREE = 5e-4


def cases_at(limits: dict, slew: float, load: float, tag: str) -> list:
    """Cases just above and just below each of one cell's limits at one slew and load:
    a list of (Case, level that OpenSTA must report, whether it must be met)"""
    period, high, low = limits["period"], limits["high"], limits["low"]
    if min(period, high, low) <= 0:
        raise ValueError(f"limits {limits} must all be above 0")
    # The other checks of a pulse case stand far from their limits
    long = 10 * (period + high + low)
    found = []
    for side, scale in (("above", 1 + MARGIN), ("below", 1 - MARGIN)):
        met = side == "above"
        found += [
            (Case(f"{tag}_period_{side}", period * scale, period * scale / 2, slew, load), "period", met),
            (Case(f"{tag}_high_{side}", long, high * scale, slew, load), "high", met),
            (Case(f"{tag}_low_{side}", long, long - low * scale, slew, load), "low", met),
        ]
    return found


def misses(planned: list, found: dict, limits: dict) -> list:
    """Each planned case whose check OpenSTA did not report at the cell's limit with the verdict due"""
    problems = []
    for case, level, met in planned:
        if case.name not in found:
            problems.append(f"{case.name}: no result")
            continue
        pulse, period = found[case.name]
        check = period if level == "period" else pulse
        if check.level != level:
            problems.append(f"{case.name}: OpenSTA reported the {check.level} check, not the {level}")
        elif abs(check.required - limits[level]) > AGREE:
            problems.append(f"{case.name}: OpenSTA required {check.required:.4f} ns, the Liberty file "
                            f"{limits[level]:.4f} ns")
        elif check.met != met:
            problems.append(f"{case.name}: {'MET' if check.met else 'VIOLATED'}, "
                            f"where {'MET' if met else 'VIOLATED'} is due")
    return problems
