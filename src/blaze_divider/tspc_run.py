"""TSPC divider toggling runs on the schematic"""

import argparse
import itertools
import os
import subprocess
import sys
from pathlib import Path

from .canvas import CANVASES
from .cells.tspc import NAME, tspc_circuit
from .corners import own_header
from .ngspice import prepare
from .views import spice

CORNERS = ("typ", "slow")
EDGES_PS = (20, 2000)
LOADS_FF = (2, 80)
FREQUENCIES_MHZ = (100, 10)
# Judge this many CLK cycles after the first rising edge
CYCLES = 24
# Ramp VDD up from 0 V over this time in s, well before the first CLK edge
POWER_UP = 1e-9
# Q must sit within this share of VDD from its rail where it is read
RAIL_SHARE = 0.1


class RunError(Exception):
    """A run that printed no usable waveform"""


def deck(corner: str, edge_ps: float, load_ff: float, mhz: float, circuit_text: str):
    """A transient deck from power-up with CLK low; returns (text, vdd, period in s)"""
    header, vdd = own_header(corner)
    period = 1e-6 / mhz
    edge = edge_ps * 1e-12
    high = 0.5 * period - edge
    stop = (CYCLES + 1.5) * period
    step = period / 400
    text = (
        f"* TSPC divider at {corner}, {edge_ps:g} ps edges, {load_ff:g} fF, {mhz:g} MHz\n"
        f"{header}{circuit_text}"
        f"Vdd vdd 0 pwl(0 0 {POWER_UP:g} {vdd:g})\n"
        f"Vclk clk 0 pulse(0 {vdd:g} {0.5 * period:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})\n"
        f"Xdut clk q vdd 0 {NAME}\n"
        f"Cload q 0 {load_ff:g}f\n"
        ".option method=gear\n"
        ".control\n"
        "set num_threads=1\n"
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}\n"
        "wrdata wave.txt v(clk) v(q)\n"
        "quit\n"
        ".endc\n"
        ".end\n"
    )
    return text, vdd, period


def read_wave(path: Path):
    """Rows of (time, clk, q) from wrdata's columns"""
    if not path.is_file():
        raise RunError(f"{path}: ngspice wrote no waveform")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            numbers = [float(part) for part in parts]
        except ValueError:
            raise RunError(f"{path}: line {line!r} is not numbers") from None
        if len(numbers) != 4:
            raise RunError(f"{path}: line {line!r} has {len(numbers)} columns, not 4")
        rows.append((numbers[0], numbers[1], numbers[3]))
    if len(rows) < 2:
        raise RunError(f"{path}: waveform has {len(rows)} points")
    return rows


def value_at(rows, time: float) -> float:
    """Q at a time, taken from the last point not after it"""
    found = None
    for row in rows:
        if row[0] > time:
            break
        found = row[2]
    if found is None:
        raise RunError(f"waveform starts after {time:g} s")
    return found


def judge(rows, vdd: float, period: float, cycles: int = CYCLES):
    """Q read before every CLK edge; returns (divides, levels read, fault or None).

    CLK rises at (k + 0.5) period and falls half a period later. Q must toggle
    across every rising edge, hold across every falling edge, and sit near a
    rail where it is read.
    """
    if rows[-1][0] < (cycles + 1) * period:
        raise RunError(f"waveform ends at {rows[-1][0]:g} s, before {cycles} cycles")
    levels = []
    for k, half in itertools.product(range(cycles + 1), (0, 1)):
        time = (k + 0.5 + 0.5 * half) * period - 0.02 * period
        if k == 0 and half == 0:
            continue
        q = value_at(rows, time)
        if RAIL_SHARE * vdd < q < (1 - RAIL_SHARE) * vdd:
            return False, levels, f"Q is {q:.2f} V at {time * 1e9:.1f} ns, off both rails"
        levels.append((time, int(q > 0.5 * vdd)))

    # Toggle over each rising edge and hold over each falling edge
    for (time, level), (_, following) in zip(levels, levels[1:]):
        before_rise = abs(((time / period) % 1.0) - 0.48) < 0.01
        if before_rise and level == following:
            return False, levels, f"Q did not toggle on the rising edge after {time * 1e9:.1f} ns"
        if not before_rise and level != following:
            return False, levels, f"Q changed on the falling edge after {time * 1e9:.1f} ns"
    return True, levels, None


def run(corner: str, edge_ps: float, load_ff: float, mhz: float, folder: Path):
    """Run one deck in its own folder and judge it"""
    canvas = CANVASES["bd33"]
    folder = Path(folder)
    prepare(folder)
    text, vdd, period = deck(corner, edge_ps, load_ff, mhz, spice.subckt(tspc_circuit(canvas), canvas))
    (folder / "tspc.cir").write_text(text)
    environment = dict(os.environ, PDK=canvas.kit)
    result = subprocess.run(["ngspice", "-b", "tspc.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "tspc.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode}; see {folder / 'tspc.log'}")
    return judge(read_wave(folder / "wave.txt"), vdd, period)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.tspc_run",
        description="Run the TSPC divider's schematic at every corner, edge, load and"
                    f" frequency from power-up and judge {CYCLES} CLK cycles.",
    )
    parser.add_argument("--dir", default="build/tspc_run", help="folder for the run folders")
    args = parser.parse_args(argv)

    failed = 0
    for corner, edge, load, mhz in itertools.product(CORNERS, EDGES_PS, LOADS_FF, FREQUENCIES_MHZ):
        folder = Path(args.dir) / f"{corner}_{edge}ps_{load}fF_{mhz}MHz"
        divides, levels, fault = run(corner, edge, load, mhz, folder)
        rises = sum(1 for (_, a), (_, b) in zip(levels, levels[1:]) if a < b)
        verdict = "divides" if divides else f"FAILS: {fault}"
        print(f"{corner:5} {edge:5} ps {load:3} fF {mhz:4} MHz: {verdict} ({rises} Q rises)", flush=True)
        failed += not divides
    print(f"{16 - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
