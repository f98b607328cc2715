"""ngspice runs of one cell"""

import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import states
from ..corners import own_header
from ..ngspice import FATAL, VALUE, Session, SimulationError, number, prepare

OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-9"
PROBES = ("v(CLK)", "v(Q)", "i(vdd)", "i(vclk)")


class MeasureError(SimulationError):
    """A run that failed, or whose output cannot be read"""


@dataclass(frozen=True)
class Corner:
    """One corner's models and supply"""

    name: str
    header: str
    vdd: float

    @classmethod
    def named(cls, name: str, limits: Path = Path("signoff/bd33.limits.toml")) -> "Corner":
        header, vdd = own_header(name, limits)
        return cls(name, header, vdd)


@dataclass(frozen=True)
class Cell:
    """A divider's extracted netlist and the nets that hold its state"""

    name: str
    netlist: str
    nets: tuple = field(default=())

    @property
    def floating(self) -> bool:
        """Whether some net holds its state on a floating node"""
        return any(net in states.FLOATING_NETS for net in self.nets)

    @classmethod
    def extracted(cls, name: str, netlist: Path) -> "Cell":
        text = Path(netlist).read_text()
        nets = states.nets_of(text, name)
        latch = tuple(sorted(net for net in states.levels(0, 0) if net in nets))
        if not latch:
            raise MeasureError(f"{name} has no latch net in {netlist}")
        return cls(name, str(Path(netlist).resolve()), latch)

    def start(self, vdd: float, q: int = 0, clk: int = 0) -> list:
        """Levels of the latch nets in one state"""
        levels = states.levels(q, clk)
        return [(f"xdut.{net}", vdd * levels[net]) for net in self.nets]


def ramp(slew: float) -> float:
    """Full length of a straight edge whose 20% to 80% time is slew"""
    return slew / 0.6


def clock(edges: list, vdd: float, start: int = 0) -> str:
    """PWL points of CLK; each edge is (time at 50%, slew), and each turns CLK over"""
    level, points, last = start, [(0.0, vdd * start)], 0.0
    for middle, slew in edges:
        half = ramp(slew) / 2
        begin = middle - half
        if begin <= last:
            raise MeasureError(f"CLK edges overlap near {middle * 1e9:.4g} ns")
        points.append((begin, vdd * level))
        level = 1 - level
        points.append((middle + half, vdd * level))
        last = middle + half
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def deck(cell: Cell, corner: Corner) -> str:
    """The circuit of a session's transients, which start from state 0; CLK and the load are set per run"""
    initial = " ".join(f"v({net})={volts:g}" for net, volts in cell.start(corner.vdd))
    return "\n".join([
        f"* {cell.name} at {corner.name}",
        corner.header.rstrip(),
        f'.include "{cell.netlist}"',
        f"vdd VDD 0 {corner.vdd:g}",
        "vss VSS 0 0",
        "vclk CLK 0 pwl(0 0 1e-9 0)",
        "cload Q 0 1e-15",
        f"xdut CLK Q VDD VSS {cell.name}",
        f".ic {initial} v(Q)=0",
        OPTIONS,
        ".end",
        "",
    ])


class Transients:
    """One ngspice process that runs every transient of one table for one cell"""

    def __init__(self, cell: Cell, corner: Corner, folder: Path, program: str = "ngspice", max_step: float = None):
        self.cell, self.corner, self.folder = cell, corner, Path(folder)
        self.max_step = max_step
        prepare(self.folder)
        path = self.folder / "deck.sp"
        path.write_text(deck(cell, corner))
        self.probes = " ".join(PROBES + tuple(f"v({net})" for net, _ in cell.start(corner.vdd)))
        self.runs = 0
        try:
            self.session = Session(path, program)
            self.session.ask(["set wr_singlescale", "set wr_vecnames"])
        except SimulationError as error:
            raise MeasureError(str(error)) from None

    def transient(self, edges: list, load: float, stop: float) -> "Waves":
        """CLK with these edges into this load, from state 0 to stop"""
        self.runs += 1
        name = f"waves{self.runs:03d}.txt"
        (self.folder / name).unlink(missing_ok=True)
        if self.max_step:
            first, step = self.max_step / 2, self.max_step
        else:
            first, step = stop / 1000, stop / 100
        commands = [
            f"alter @vclk[pwl] = [ {clock(edges, self.corner.vdd)} ]",
            f"alter cload {load:.6e}",
            f"tran {first:.6e} {stop:.6e} 0 {step:.6e}",
            "let load_read = @cload[capacitance]",
            "print load_read",
            f"wrdata {name} {self.probes}",
            "destroy all",
        ]
        try:
            values = self.session.ask(commands)

            # Refuse a run whose load did not take
            held = number(values, "load_read")
        except SimulationError as error:
            raise MeasureError(str(error)) from None
        if abs(held - load) > 1e-3 * load:
            raise MeasureError(f"{self.cell.name}: the load on Q is {held:.4g} F, not {load:.4g} F")
        return Waves(self.folder / name, stop)

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# Length and step of the short run that reads a floating cell's leakage
HELD_STOP = "10n"
HELD_STEP = "10p"


def leakage_deck(cell: Cell, corner: Corner) -> str:
    """One DC run of four copies of the cell, each with its own supplies and held in one state"""
    lines = [f"* {cell.name} leakage at {corner.name}", corner.header.rstrip(), f'.include "{cell.netlist}"']
    guesses, prints = [], []
    for k, (q, clk) in enumerate(states.STATES):
        lines += [
            f"vdd{k} VDD{k} 0 {corner.vdd:g}",
            f"vclk{k} CLK{k} 0 {corner.vdd * clk:g}",
            f"xdut{k} CLK{k} Q{k} VDD{k} 0 {cell.name}",
        ]
        guesses += [f"v({net.replace('xdut.', f'xdut{k}.')})={volts:g}" for net, volts in cell.start(corner.vdd, q, clk)]
        guesses.append(f"v(Q{k})={corner.vdd * q:g}")
        prints += [f"let supply{k} = -i(vdd{k})", f"let input{k} = -i(vclk{k})", f"let output{k} = v(Q{k})"]
    names = " ".join(f"supply{k} input{k} output{k}" for k in range(len(states.STATES)))

    # Hold a cell with floating nets in its states through the operating point and read the
    # currents a short while later, because a DC solution lets those nets drift to either rail
    if cell.floating:
        solve = [f".ic {' '.join(guesses)}"]
        analysis = [f"tran {HELD_STEP} {HELD_STOP}", "let last = length(time) - 1"]
        prints = [line.replace(")", ")[last]") for line in prints]
    else:
        solve, analysis = [f".nodeset {' '.join(guesses)}"], ["op"]
    lines += [
        *solve,
        ".option gmin=1e-15 klu",
        ".control",
        "set num_threads=1",
        *analysis,
        *prints,
        f"print {names}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(text: str, folder: Path, program: str = "ngspice", output: str = "waves.txt") -> str:
    """Run one deck in its own folder; return ngspice's output"""
    folder = Path(folder)
    prepare(folder)
    (folder / "deck.sp").write_text(text)
    (folder / output).unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise MeasureError(f"cannot start {program}: {error}") from None
    (folder / "run.log").write_text(done.stdout)
    faults = [line.strip() for line in done.stdout.splitlines() if FATAL.search(line)]
    if faults:
        raise MeasureError(f"ngspice: {faults[0]}; see {folder / 'run.log'}")
    if done.returncode:
        raise MeasureError(f"ngspice stopped with status {done.returncode}; see {folder / 'run.log'}")
    return done.stdout


def values(output: str, names: tuple) -> dict:
    """Printed values, each of which must be a finite number"""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found[match[1].lower()] = match[2]
    try:
        return {name: number(found, name) for name in names}
    except SimulationError as error:
        raise MeasureError(str(error)) from None


class Waves:
    """Columns of one transient run"""

    def __init__(self, path: Path, stop: float):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"ngspice wrote no {path}")
        lines = path.read_text().split("\n")
        header = lines[0].split()
        if len(header) < 2 or header[0] != "time":
            raise MeasureError(f"{path} has no column names")
        try:
            data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
        except ValueError:
            raise MeasureError(f"{path} holds a value that is not a number") from None
        if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 10:
            raise MeasureError(f"{path} is short or its rows are uneven")
        if not np.isfinite(data).all():
            raise MeasureError(f"{path} holds nan or inf")
        if data[-1, 0] < stop * 0.9999:
            raise MeasureError(f"{path} ends at {data[-1, 0] * 1e9:.4g} ns, short of {stop * 1e9:.4g} ns")
        self.time = data[:, 0]
        self.columns = {name.lower(): data[:, k] for k, name in enumerate(header) if k}

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"the run has no column {name}")
        return self.columns[key]

    def at(self, name: str, time: float) -> float:
        return float(np.interp(time, self.time, self[name]))

    def crossing(self, name: str, volts: float, rising: bool, after: float, before: float = np.inf) -> float:
        """First time after 'after' at which the column crosses volts in one sense"""
        wave = self[name] - volts
        if not rising:
            wave = -wave
        hits = np.flatnonzero((wave[:-1] < 0) & (wave[1:] >= 0))
        for k in hits:
            time = self.time[k] + (self.time[k + 1] - self.time[k]) * -wave[k] / (wave[k + 1] - wave[k])
            if after <= time < before:
                return float(time)
        sense = "rise" if rising else "fall"
        raise MeasureError(f"{name} does not {sense} through {volts:.4g} V between {after * 1e9:.4g} and {before * 1e9:.4g} ns")

    def crossings(self, name: str, volts: float, begin: float, end: float) -> int:
        """How often the column crosses volts in a window, either way"""
        inside = (self.time >= begin) & (self.time <= end)
        side = self[name][inside] > volts
        return int(np.count_nonzero(side[1:] != side[:-1]))

    def average(self, values: np.ndarray, begin: float, end: float) -> float:
        """Time average of values, one for each row, over a window"""
        inside = (self.time > begin) & (self.time < end)
        time = np.concatenate([[begin], self.time[inside], [end]])
        wave = np.concatenate([[np.interp(begin, self.time, values)], values[inside], [np.interp(end, self.time, values)]])
        return float(np.sum((wave[1:] + wave[:-1]) / 2 * np.diff(time)) / (end - begin))

    def charge(self, name: str, begin: float, end: float) -> float:
        """What a source delivered in a window, less the current that it carries at the window's end"""
        inside = (self.time >= begin) & (self.time <= end)
        time = np.concatenate([[begin], self.time[inside], [end]])
        current = -np.interp(time, self.time, self[name])
        current = current - current[-1]
        return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))
