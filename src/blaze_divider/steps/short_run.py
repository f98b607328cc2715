"""Short run of a study cell"""

import argparse
import csv
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..characterise import grid, reader
from ..characterise.spice import Cell, Corner, MeasureError, Transients, Waves
from ..corners import own_header
from ..ngspice import SimulationError, fan_out, workers

LIMITS = Path("signoff/bd33_steps.limits.toml")

# CLK period, and one point of the characteriser's grid so that the Liberty tables can be compared
PERIOD = 5e-9
SLEW = grid.SLEWS[1]
LOAD = grid.LOADS[1]

# CLK periods before the measured ones, and measured periods (two Q periods)
SETTLE = 4
MEASURE = 4
MAX_STEP = 20e-12

# Two measured Q periods must agree this closely, or the run has not settled
DELAY_SPREAD = 0.01
DELAY_FLOOR = 1e-12
ENERGY_SPREAD = 0.01

COLUMNS = ("corner", "cell", "vdd_v", "period_ns", "slew_ps", "load_ff", "clk_q_rise_ps", "clk_q_fall_ps",
           "energy_fj", "seconds")
LIBERTY_COLUMNS = ("lib_clk_q_rise_ps", "lib_clk_q_fall_ps", "lib_energy_fj")


class DivisionError(MeasureError):
    """A run in which Q does not toggle once in each CLK period"""


@dataclass(frozen=True)
class Figures:
    """CLK to Q delays in seconds and supply energy per CLK cycle in joules"""

    cell: str
    corner: str
    vdd: float
    rise: float
    fall: float
    energy: float
    period: float = PERIOD
    slew: float = SLEW
    load: float = LOAD
    seconds: float = 0.0

    def named(self) -> dict:
        """The printed figures, in ps and fJ"""
        return {"clk_q_rise_ps": self.rise * 1e12, "clk_q_fall_ps": self.fall * 1e12, "energy_fj": self.energy * 1e15}


def edges(period: float, slew: float) -> list:
    """(mid-point, slew) of each CLK edge: rising half a period in, falling a period in"""
    found = []
    for k in range(SETTLE + MEASURE):
        found += [(period / 2 + k * period, slew), ((k + 1) * period, slew)]
    return found


def windows(period: float) -> list:
    """Every CLK period of the run; the first starts at power-up"""
    bounds = [0.0] + [(k + 1) * period + period / 4 for k in range(SETTLE + MEASURE)]
    return list(zip(bounds[:-1], bounds[1:]))


def stop(period: float) -> float:
    return windows(period)[-1][1]


def check_division(waves: Waves, period: float, vdd: float, cell: str):
    """Q must start low and cross mid-supply once in each CLK period, rising in the first"""
    if waves["v(Q)"][0] > vdd / 2:
        raise DivisionError(f"{cell}: Q starts at {waves['v(Q)'][0]:.3g} V, not low")
    for k, (begin, end) in enumerate(windows(period)):
        count = waves.crossings("v(Q)", vdd / 2, begin, end)
        if count != 1:
            raise DivisionError(f"{cell}: Q crosses mid-supply {count} times in CLK period {k} "
                                f"({begin * 1e9:.4g} to {end * 1e9:.4g} ns), not once, so the cell does not divide by 2")
        sense = "rise" if k % 2 == 0 else "fall"
        try:
            waves.crossing("v(Q)", vdd / 2, k % 2 == 0, begin, end)
        except MeasureError:
            raise DivisionError(f"{cell}: Q does not {sense} in CLK period {k}") from None


def delay(waves: Waves, k: int, period: float, vdd: float) -> float:
    """From CLK's rise through mid-supply to Q's crossing in CLK period k"""
    begin, end = windows(period)[k]
    clock = waves.crossing("v(CLK)", vdd / 2, True, begin, end)
    output = waves.crossing("v(Q)", vdd / 2, k % 2 == 0, clock, end)
    return output - clock


def supply_energy(waves: Waves, vdd: float, begin: float, end: float) -> float:
    """VDD times the charge that the supply delivered in a window"""
    # Keep the leakage in, although the Liberty energies take it out; at these corners
    # it adds well under 0.1% over a 5 ns period. ngspice reports the source's current
    # as flowing into its plus terminal, hence the sign.
    return -vdd * waves.average(waves["i(vdd)"], begin, end) * (end - begin)


def agree(values: list, share: float, floor: float, what: str, cell: str):
    """Refuse figures of two Q periods that differ by more than share of their mean, plus floor"""
    spread = max(values) - min(values)
    if spread > share * abs(np.mean(values)) + floor:
        raise MeasureError(f"{cell}: {what} differs by {spread:.4g} between the two measured Q periods "
                           f"({', '.join(f'{value:.6g}' for value in values)}), so the run has not settled")


def figures(waves: Waves, cell: str, corner: str, vdd: float, period: float, slew: float, load: float) -> Figures:
    """Delays and energy of the measured CLK periods of one run"""
    check_division(waves, period, vdd, cell)
    measured = range(SETTLE, SETTLE + MEASURE)

    # Take Q's rises in even periods and its falls in odd ones
    rises = [delay(waves, k, period, vdd) for k in measured if k % 2 == 0]
    falls = [delay(waves, k, period, vdd) for k in measured if k % 2 == 1]
    agree(rises, DELAY_SPREAD, DELAY_FLOOR, "the Q rise delay", cell)
    agree(falls, DELAY_SPREAD, DELAY_FLOOR, "the Q fall delay", cell)

    # Sum the supply energy over whole Q periods
    bounds = windows(period)
    cycles = [supply_energy(waves, vdd, bounds[k][0], bounds[k + 1][1]) for k in measured if k % 2 == 0]
    agree(cycles, ENERGY_SPREAD, 0.0, "the supply energy", cell)
    energy = sum(cycles) / MEASURE
    if not energy > 0:
        raise MeasureError(f"{cell}: the supply delivered {energy:.4g} J per CLK cycle")
    return Figures(cell, corner, vdd, float(np.mean(rises)), float(np.mean(falls)), energy, period, slew, load)


def short_run(netlist: Path, name: str, header: str, vdd: float, folder: Path, corner: str = "",
              period: float = PERIOD, slew: float = SLEW, load: float = LOAD, program: str = "ngspice") -> Figures:
    """CLK to Q delays and energy per CLK cycle of one divider from state 0, in one ngspice run"""
    started = time.monotonic()
    cell = Cell.extracted(name, Path(netlist))
    where = Corner(corner or "own corner", header, vdd)
    with Transients(cell, where, Path(folder), program, max_step=MAX_STEP) as sim:
        waves = sim.transient(edges(period, slew), load, stop(period))
    found = figures(waves, name, corner, vdd, period, slew, load)
    return replace(found, seconds=time.monotonic() - started)


def liberty(path: Path, cell: str, slew: float, load: float, vdd: float) -> dict:
    """The same figures from a Liberty file's tables at this slew and load, in ps and fJ"""
    library = reader.read(path)
    found = [one for one in reader.dividers(library) if str(one.args[0]) == cell]
    group = reader.single(found, f"{path} cell {cell}")
    arc = reader.clock_arc(group, "rising_edge")
    power = reader.clock_arc(group, None, "internal_power")
    clock = reader.single(reader.pin(group, "CLK").get_groups("internal_power"), f"{cell} CLK internal_power")

    def entry(table, kind: str, axes: int = 2) -> float:
        """The entry whose axis values equal the run's slew and load"""
        one = reader.single(table.get_groups(kind), f"{cell} {kind}")
        values = np.atleast_2d(one.get_array("values"))
        place = []
        for index, unit, value in (("index_1", 1e-9, slew), ("index_2", 1e-12, load))[:axes]:
            axis = np.ravel(one.get_array(index)) * unit
            hits = np.flatnonzero(np.isclose(axis, value, rtol=1e-6, atol=0))
            if len(hits) != 1:
                raise reader.ReadError(f"{path}: {cell} {kind} has no point at {value:g} on its {index}")
            place.append(int(hits[0]))
        return float(values[tuple(place)] if axes == 2 else values[0, place[0]])

    # Add the load's C V^2 once per Q period, as the internal energies leave it out
    toggle = (entry(power, "rise_power") + entry(power, "fall_power")) / 2
    energy = (toggle + entry(clock, "fall_power", axes=1)) * 1e-12 + load * vdd ** 2 / 2
    return {"lib_clk_q_rise_ps": entry(arc, "cell_rise") * 1e3, "lib_clk_q_fall_ps": entry(arc, "cell_fall") * 1e3,
            "lib_energy_fj": energy * 1e15}


def run_job(job: tuple) -> Figures:
    netlist, name, header, vdd, folder, corner, program = job
    return short_run(Path(netlist), name, header, vdd, Path(folder), corner, program=program)


def write_csv(path: Path, found: list, libraries: dict):
    """One row per cell, with the Liberty figures where a file was given"""
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS + (LIBERTY_COLUMNS if libraries else ()))
        for one in found:
            named = one.named()
            row = [one.corner, one.cell, f"{one.vdd:g}", f"{one.period * 1e9:g}", f"{one.slew * 1e12:g}",
                   f"{one.load * 1e15:g}", f"{named['clk_q_rise_ps']:.2f}", f"{named['clk_q_fall_ps']:.2f}",
                   f"{named['energy_fj']:.2f}", f"{one.seconds:.1f}"]
            if libraries:
                row += [f"{libraries[one.cell][name]:.2f}" for name in LIBERTY_COLUMNS]
            writer.writerow(row)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.steps.short_run",
        description=f"Run each divide-by-2 cell for {SETTLE + MEASURE} CLK periods of {PERIOD * 1e9:g} ns with "
                    f"{SLEW * 1e12:g} ps edges into {LOAD * 1e15:g} fF, and print its CLK to Q delays and its "
                    "supply energy per CLK cycle over the last two Q periods.")
    parser.add_argument("--netlist", required=True, help="extracted netlist that holds the cells")
    parser.add_argument("--cell", action="append", required=True, help="a cell to run; give it once per cell")
    parser.add_argument("--corner", required=True, help="a corner of the limits file, such as typ, slow or fast")
    parser.add_argument("--limits", default=str(LIMITS), help=f"locked limits with the corners (default {LIMITS})")
    parser.add_argument("--dir", required=True, help="run folder; the CSV goes here")
    parser.add_argument("--lib", help="Liberty file whose figures at the same slew and load are printed beside")
    parser.add_argument("--program", default="ngspice", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    # Read the corner from the limits
    try:
        header, vdd = own_header(args.corner, Path(args.limits))
    except KeyError:
        print(f"short_run: no corner {args.corner} in {args.limits}", file=sys.stderr)
        return 2
    except (OSError, ValueError) as error:
        print(f"short_run: cannot read the corners of {args.limits}: {error}", file=sys.stderr)
        return 2
    netlist = Path(args.netlist)
    if not netlist.is_file():
        print(f"short_run: no netlist {netlist}", file=sys.stderr)
        return 1

    # Find every cell and its latch nets before the first run
    try:
        for name in args.cell:
            Cell.extracted(name, netlist)
    except (ValueError, SimulationError) as error:
        print(f"short_run: {error}", file=sys.stderr)
        return 1

    # Read the Liberty figures first, so that a bad file fails before the runs
    libraries = {}
    if args.lib:
        try:
            libraries = {name: liberty(Path(args.lib), name, SLEW, LOAD, vdd) for name in args.cell}
        except reader.ReadError as error:
            print(f"short_run: {error}", file=sys.stderr)
            return 1

    # Run every cell, one ngspice process each
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    size = min(len(args.cell), workers())
    print(f"short_run: {args.corner} ({vdd:g} V), {len(args.cell)} cells, {size} workers, period "
          f"{PERIOD * 1e9:g} ns, slew {SLEW * 1e12:g} ps, load {LOAD * 1e15:g} fF", file=sys.stderr)
    jobs = [(str(netlist.resolve()), name, header, vdd, str(folder / "runs" / name), args.corner, args.program)
            for name in args.cell]
    found = []
    try:
        for one in fan_out(run_job, jobs, size):
            print(f"short_run: {args.corner} {one.cell} done in {one.seconds:.1f} s", file=sys.stderr)
            found.append(one)
    except (SimulationError, ValueError, OSError) as error:
        print(f"short_run: the run failed: {error}", file=sys.stderr)
        return 1

    # Print each figure, and the Liberty's beside it
    for one in found:
        for name, value in one.named().items():
            print(f"{one.cell}.{name} = {value:.2f}")
        for name, value in libraries.get(one.cell, {}).items():
            print(f"{one.cell}.{name} = {value:.2f}")
    write_csv(folder / "short_run.csv", found, libraries)
    print(f"short_run: wrote {folder / 'short_run.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
