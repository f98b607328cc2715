"""Runs of one divider: table points, pulses, periods and leakage"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import states
from . import grid
from .spice import Cell, Corner, MeasureError, Transients, Waves, leakage_deck, ramp, run, values

# Share of the swing within which a net counts as settled at a rail
SETTLED = 0.01
DECIDED = 0.1


def settle(load: float, slew: float) -> float:
    """First guess at the time from an edge to the next that lets Q settle"""
    return 1.5e-9 + 2 * ramp(slew) + 80e-3 * load / 1e-15 * 1e-9


def lead(slew: float) -> float:
    return 0.3e-9 + ramp(slew)


@dataclass
class Point:
    """Figures of one table point, in seconds, joules and farads"""

    slew: float
    load: float
    delay: tuple          # Q rise, Q fall
    transition: tuple     # Q rise, Q fall
    energy: tuple         # internal energy of the Q rise and the Q fall
    clock_energy: float   # supply energy of a CLK fall, Q steady
    clock_charge: tuple   # charge over swing of CLK's rise and fall
    runs: int = 1


def arc(waves: Waves, when: float, begin: float, end: float, rising: bool, vdd: float) -> tuple:
    """Delay from the CLK edge's mid-point and 20% to 80% slew of Q"""
    middle = waves.crossing("v(Q)", vdd / 2, rising, begin, end)
    lower = waves.crossing("v(Q)", 0.2 * vdd, rising, begin, end)
    upper = waves.crossing("v(Q)", 0.8 * vdd, rising, begin, end)
    return middle - when, abs(upper - lower)


def steady(waves: Waves, name: str, time: float, level: float, vdd: float, share: float) -> bool:
    return abs(waves.at(name, time) - level) <= share * vdd


def table_point(sim: Transients, slew: float, load: float) -> Point:
    """Two CLK periods from state 0: Q rises at the first rising edge and falls at the second"""
    cell, vdd, half = sim.cell, sim.corner.vdd, ramp(slew) / 2
    span = settle(load, slew)
    for attempt in range(grid.SETTLE_TRIES):
        times = [lead(slew) + k * span for k in range(4)]
        stop = times[-1] + span
        waves = sim.transient([(time, slew) for time in times], load, stop)
        ends = [time - half - 5e-12 for time in times[1:]] + [stop]
        starts = [time - half - 5e-12 for time in times]
        levels = (1, 1, 0, 0)
        if all(steady(waves, "v(Q)", end, level * vdd, vdd, SETTLED) for end, level in zip(ends, levels)):
            break
        span *= 2
    else:
        raise MeasureError(f"{cell.name}: Q does not settle within {span / 2 * 1e9:.4g} ns at slew "
                           f"{slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")

    # Q must move once at each rising edge and stand at each falling one
    for k, (begin, end) in enumerate(zip(starts, ends)):
        count = waves.crossings("v(Q)", vdd / 2, begin, end)
        if count != (1 if k % 2 == 0 else 0):
            raise MeasureError(f"{cell.name}: Q crosses mid-supply {count} times after CLK edge {k} "
                               f"at slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF")

    rise = arc(waves, times[0], starts[0], ends[0], True, vdd)
    fall = arc(waves, times[2], starts[2], ends[2], False, vdd)
    supply = [vdd * waves.charge("i(vdd)", begin, end) for begin, end in zip(starts, ends)]
    charge = [abs(waves.charge("i(vclk)", begin, end)) / vdd for begin, end in zip(starts, ends)]
    return Point(
        slew=slew, load=load,
        delay=(rise[0], fall[0]), transition=(rise[1], fall[1]),
        energy=(supply[0] - load * vdd ** 2, supply[2]),
        clock_energy=(supply[1] + supply[3]) / 2,
        clock_charge=((charge[0] + charge[2]) / 2, (charge[1] + charge[3]) / 2),
        runs=attempt + 1,
    )


def decided(waves: Waves, cell: Cell, time: float, q: int, clk: int, vdd: float) -> bool:
    """Whether Q and every latch net stand at their levels of one state"""
    if not steady(waves, "v(Q)", time, q * vdd, vdd, DECIDED):
        return False
    return all(steady(waves, f"v({net})", time, volts, vdd, DECIDED) for net, volts in cell.start(vdd, q, clk))


def pulse_works(sim: Transients, high: bool, before: int, slew: float, load: float, width: float) -> bool:
    """One CLK pulse of this width, 50% to 50%, from a state with Q = before; Q must toggle"""
    vdd, quick = sim.corner.vdd, grid.PIN_SLEW
    span = settle(load, max(slew, quick))
    time, edges = lead(max(slew, quick)), []

    # Walk from state 0 to the state before the pulse
    prefix = {(True, 0): 0, (True, 1): 2, (False, 1): 1, (False, 0): 3}[(high, before)]
    for _ in range(prefix):
        edges.append((time, quick))
        time += span
    edges += [(time, slew), (time + width, slew)]
    stop = time + width + span
    waves = sim.transient(edges, load, stop)
    after = 1 - before
    clk = 0 if high else 1
    return decided(waves, sim.cell, stop, after, clk, vdd)


def period_works(sim: Transients, slew: float, load: float, period: float, cycles: int = 4) -> bool:
    """CLK at this period with 50% duty from state 0; Q must toggle once in each period"""
    vdd = sim.corner.vdd
    first = lead(slew)
    edges = [(first + k * period / 2, slew) for k in range(2 * cycles)]
    stop = edges[-1][0] + settle(load, slew)
    waves = sim.transient(edges, load, stop)
    for k in range(cycles):
        begin = first + k * period - ramp(slew) / 2
        end = first + (k + 1) * period - ramp(slew) / 2 if k + 1 < cycles else stop
        try:
            waves.crossing("v(Q)", vdd / 2, k % 2 == 0, begin, end)
        except MeasureError:
            return False
    if waves.crossings("v(Q)", vdd / 2, first - ramp(slew), stop) != cycles:
        return False
    return decided(waves, sim.cell, stop, cycles % 2, 0, vdd)


def leakage(cell: Cell, corner: Corner, folder: Path) -> dict:
    """DC power from the supply and CLK in each of the four states, from one operating point"""
    output = run(leakage_deck(cell, corner), folder)
    found = {}
    for k, (q, clk) in enumerate(states.STATES):
        printed = values(output, (f"supply{k}", f"input{k}", f"output{k}"))
        if abs(printed[f"output{k}"] - q * corner.vdd) > DECIDED * corner.vdd:
            raise MeasureError(f"{cell.name}: the operating point lost Q = {q} with CLK = {clk}; see {folder}")
        found[(q, clk)] = corner.vdd * printed[f"supply{k}"] + corner.vdd * clk * printed[f"input{k}"]
    return found


def pin_charge(sim: Transients) -> Point:
    """The point that gives CLK's capacitance: a quick edge into the lightest load"""
    return table_point(sim, grid.PIN_SLEW, grid.LOADS[0])


def bends(axis: tuple, values: np.ndarray, slews: np.ndarray) -> list:
    """Bend share at each inner point along the first axis of values, as signoff's arcs check reads it"""
    found = []
    for k in range(1, len(axis) - 1):
        x0, x1, x2 = axis[k - 1:k + 2]
        y0, y1, y2 = values[k - 1], values[k], values[k + 1]
        line = y0 + (y2 - y0) * (x1 - x0) / (x2 - x0)
        found.append(np.max(np.abs(y1 - line) / (np.abs(y1) + slews[k] / 4 + 2e-12)))
    return found
