"""Average supply power of a divider"""

from pathlib import Path

from .. import states
from ..corners import own_header
from ..ngspice import SimulationError

from .spice import Waves, run

SETTLE = 2  # CLK periods before the measured window
WINDOW = 4  # CLK periods measured, so two Q periods
OUTPUT = "power.txt"
COLUMNS = ("time", "v(q)", "i(vdd)", "v(clk)", "i(vclk)")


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
    header, vdd = own_header(corner)
    text = Path(netlist).read_text()
    nets = states.nets_of(text, cell)
    period = 1.0 / frequency
    stop = (SETTLE + WINDOW) * period

    # Set the latches to Q = 0 with CLK low
    held = [f"v(xdut.{net})={vdd * level:g}" for net, level in states.levels(0, 0).items() if net in nets]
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


def average_power(netlist: Path, cell: str, corner: str, frequency: float, folder: Path,
                  load: float = 0.0, slew: float = 100e-12) -> dict:
    """Mean power drawn from VDD and from the CLK source over four CLK periods"""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    _, vdd = own_header(corner)
    period = 1.0 / frequency
    start, stop = SETTLE * period, (SETTLE + WINDOW) * period

    # Run the deck and read its table
    run(deck(netlist, cell, corner, frequency, load, slew), folder, output=OUTPUT)
    waves = Waves(folder / OUTPUT, stop)

    # Check that Q toggles once per two CLK periods in the window
    found = waves.crossings("v(q)", vdd / 2, start, stop)
    if found != WINDOW:
        raise SimulationError(
            f"{cell}: Q crosses {vdd / 2:g} V {found} times in {WINDOW} CLK periods, "
            f"not {WINDOW} as a divide-by-2 must")

    # Take the sources' currents as flowing into their plus terminals, as ngspice reports them
    vdd_watts = -vdd * waves.average(waves["i(vdd)"], start, stop)
    clk_watts = waves.average(-waves["v(clk)"] * waves["i(vclk)"], start, stop)
    return {"vdd_w": vdd_watts, "clk_w": clk_watts, "frequency_hz": frequency, "runs": 1}
