"""Stand-in for ngspice in pipe mode that answers the quiet-output bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

fault = os.environ.get("FAKE_FAULT", "none")
largest = float(os.environ.get("FAKE_DIP", "0.2"))

# Read the supply, the first CLK and the load from the deck
deck = Path(sys.argv[-1]).read_text()
vdd = float(re.search(r"(?m)^vdd VDD 0 (\S+)", deck)[1])
points = [float(word) for word in re.search(r"(?m)^vclk CLK 0 pwl\((.*)\)", deck)[1].split()]
load = float(re.search(r"(?m)^cload Q 0 (\S+)", deck)[1])
stop = 0.0
runs = 0
altered = 0


def slew_of(points):
    """20% to 80% time of the first CLK edge"""
    return 0.6 * (points[4] - points[2])


def dip(level, slew, load):
    """Largest move of Q: the whole FAKE_DIP at Q = 1, 20 ps and 2 fF, less elsewhere"""
    share = (1.0 if level else 0.5) * (1.0 if slew < 1e-9 else 0.8) * (1.0 if load < 1e-14 else 0.6)
    return largest * share


def waves(path):
    """CLK as set, Q toggling at each rising edge and dipping after each falling one"""
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    slew = slew_of(points)
    middles = [(times[k] + times[k + 1]) / 2 for k in range(1, len(times) - 1, 2)]
    peaks = np.array(middles) + 0.3e-9
    grid = np.union1d(np.linspace(0, stop, 20001), np.concatenate([times, peaks]))
    grid = grid[grid <= stop]
    clk = np.interp(grid, times, levels)
    q = np.zeros_like(grid)
    level = 0
    for k, middle in enumerate(middles):
        if k % 2 == 0 and fault != "stuck":
            # Toggle Q 0.2 ns after a rising edge, over 0.1 ns
            step = np.clip((grid - middle - 0.2e-9) / 0.1e-9, 0, 1)
            q = q + (1 - 2 * level) * vdd * step
            level = 1 - level
        elif k % 2 == 1:
            # Dip Q away from its rail for 0.4 ns after a falling edge
            size = dip(level, slew, load) * (1 - 2 * level) * -1
            shape = np.exp(-((grid - middle - 0.3e-9) / 0.1e-9) ** 2)
            if fault == "slow":
                shape = np.where(grid > middle, np.exp(-(grid - middle) / 50e-9), 0)
            q = q - size * shape
    rows = ["time v(CLK) v(Q)"]
    rows += [f"{t:.9e} {c:.6e} {v:.6e}" for t, c, v in zip(grid, clk, q)]
    if fault == "garbled":
        rows[500] = rows[500][:12] + "#@!" + rows[500][15:]
    Path(path).write_text("\n".join(rows) + "\n")


# Answer each command line as ngspice's pipe mode does
for line in sys.stdin:
    command = line.strip()
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "quit":
        break
    elif command.startswith("alter @vclk[pwl]"):
        # A stale clock keeps the first run's edges
        altered += 1
        if fault != "stale_clock" or altered == 1:
            points = [float(word) for word in command.split("[", 2)[2].strip(" ]").split()]
    elif command.startswith("alter cload"):
        if fault != "stale_load":
            load = float(command.split()[-1])
    elif command.startswith("tran "):
        stop = float(command.split()[2])
        runs += 1
        if fault == "error" and runs == 2:
            print("Error: unknown subckt: xdut clk q vdd vss bd33_div2_1", flush=True)
        if fault == "dies" and runs == 3:
            sys.exit(1)
    elif command == "print load_read":
        if fault == "garbled_load":
            print("load_read = abc", flush=True)
        elif fault != "no_load":
            print(f"load_read = {load:.6e}", flush=True)
    elif command.startswith("wrdata ") and fault != "missing":
        waves(command.split()[1])
