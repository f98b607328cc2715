"""Average supply power of a divider"""

import math
import os
import subprocess
from pathlib import Path

from blaze_divider.qcrit import divider
from blaze_divider.qcrit.ngspice import FATAL, SimulationError, prepare

SETTLE = 2  # CLK periods before the measured window
WINDOW = 4  # CLK periods measured, so two Q periods
DECK = "deck.sp"
OUTPUT = "power.txt"
COLUMNS = ("time", "v(q)", "i(vdd)", "v(clk)", "i(vclk)")
LEAST_ROWS = 10 * (SETTLE + WINDOW)


def clock(vdd: float, frequency: float, slew: float, periods: int) -> str:
    """PWL points of a 50% square wave that starts low"""
    period = 1.0 / frequency
    ramp = slew / 0.6
    if not 0 < ramp < period / 2:
        raise ValueError(f"a slew of {slew:g} s does not fit half a period of {period:g} s")

    # Centre the rising edge a quarter period in, so every window edge falls in a low phase
    points = [(0.0, 0.0)]
    for k in range(periods):
        rise, fall = (k + 0.25) * period, (k + 0.75) * period
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd),
                   (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    return " ".join(f"{time:.12g} {level:g}" for time, level in points)


def deck(netlist: Path, cell: str, corner: str, frequency: float, load: float, slew: float) -> str:
    """The deck: one transient run from the power-up state, written out as a table"""
    header, vdd = divider.own_header(corner)
    text = Path(netlist).read_text()
    nets = divider.nets_of(text, cell)
    period = 1.0 / frequency
    stop = (SETTLE + WINDOW) * period

    # Set the latches to Q = 0 with CLK low
    held = [f"v(xdut.{net})={vdd * level:g}" for net, level in divider.levels(0, 0).items() if net in nets]
    lines = [
        f"* power of {cell} at {corner}, {frequency:g} Hz",
        header.rstrip(),
        f'.include "{Path(netlist).resolve()}"',
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"vclk CLK 0 pwl({clock(vdd, frequency, slew, SETTLE + WINDOW)})",
        f"xdut CLK Q VDD VSS {cell}",
    ]
    if load > 0:
        lines.append(f"cload Q 0 {load:g}")
    if held:
        lines.append(".ic " + " ".join(held))
    lines += [
        ".option klu method=gear reltol=1e-3 chgtol=1e-16",
        ".option noinit",
        f".tran {period / 1000:.12g} {stop:.12g} 0 {period / 200:.12g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {OUTPUT} " + " ".join(COLUMNS[1:]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(folder: Path) -> str:
    """Run ngspice once on the folder's deck and return its printout"""
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"cannot start ngspice: {error}") from None
    printout = done.stdout + done.stderr
    (folder / "deck.log").write_text(printout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {folder / 'deck.log'}")
    for line in printout.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"ngspice: {line.strip()}; see {folder / 'deck.log'}")
    return printout


def table(path: Path, stop: float) -> list:
    """Rows of the written table, each checked to be whole and finite"""
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines or [name.lower() for name in lines[0].split()] != list(COLUMNS):
        raise SimulationError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise SimulationError(f"{path} line {number} is not a row of numbers: {line!r}") from None
        if len(row) != len(COLUMNS):
            raise SimulationError(f"{path} line {number} holds {len(row)} values, not {len(COLUMNS)}")
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path} line {number} holds a value that is not finite: {line!r}")
        if rows and row[0] <= rows[-1][0]:
            raise SimulationError(f"{path} line {number} does not move forward in time")
        rows.append(row)

    # Refuse a table that stops before the run's end, give or take its printed digits
    if len(rows) < LEAST_ROWS or rows[-1][0] < stop * (1 - 1e-6):
        last = rows[-1][0] if rows else 0.0
        raise SimulationError(f"{path} holds {len(rows)} rows up to {last:g} s, short of {stop:g} s")
    return rows


def at(rows: list, column: int, time: float) -> float:
    """One column's value at a time, linear between rows"""
    for before, after in zip(rows, rows[1:]):
        if before[0] <= time <= after[0]:
            share = (time - before[0]) / (after[0] - before[0])
            return before[column] + share * (after[column] - before[column])
    raise SimulationError(f"the table does not reach {time:g} s")


def mean(rows: list, function, start: float, stop: float) -> float:
    """Time average of function(row) over [start, stop] by the trapezoid rule"""
    stop = min(stop, rows[-1][0])
    points = [(start, function([start] + [at(rows, c, start) for c in range(1, len(COLUMNS))]))]
    points += [(row[0], function(row)) for row in rows if start < row[0] < stop]
    points.append((stop, function([stop] + [at(rows, c, stop) for c in range(1, len(COLUMNS))])))
    area = sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(points, points[1:]))
    return area / (stop - start)


def crossings(rows: list, level: float, start: float, stop: float) -> int:
    """Times Q passes the level inside the window"""
    inside = [row[1] for row in rows if start <= row[0] <= stop]
    sides = [value > level for value in inside]
    return sum(1 for a, b in zip(sides, sides[1:]) if a != b)


def average_power(netlist: Path, cell: str, corner: str, frequency: float, folder: Path,
                  load: float = 0.0, slew: float = 100e-12) -> dict:
    """Mean power drawn from VDD and from the CLK source over four CLK periods"""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    _, vdd = divider.own_header(corner)
    period = 1.0 / frequency
    start, stop = SETTLE * period, (SETTLE + WINDOW) * period

    # Write the deck and clear any table of an earlier run
    prepare(folder)
    (folder / DECK).write_text(deck(netlist, cell, corner, frequency, load, slew))
    (folder / OUTPUT).unlink(missing_ok=True)

    run(folder)
    rows = table(folder / OUTPUT, stop)

    # Check that Q toggles once per two CLK periods in the window
    found = crossings(rows, vdd / 2, start, stop)
    if found != WINDOW:
        raise SimulationError(
            f"{cell}: Q crosses {vdd / 2:g} V {found} times in {WINDOW} CLK periods, "
            f"not {WINDOW} as a divide-by-2 must")

    # Take the sources' currents as flowing into their plus terminals, as ngspice reports them
    vdd_watts = -vdd * mean(rows, lambda row: row[2], start, stop)
    clk_watts = mean(rows, lambda row: -row[3] * row[4], start, stop)
    return {"vdd_w": vdd_watts, "clk_w": clk_watts, "frequency_hz": frequency, "runs": 1}
