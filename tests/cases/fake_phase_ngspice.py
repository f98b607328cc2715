"""Stand-in for ngspice in pipe mode that answers the longest-phase bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

fault = os.environ.get("FAKE_FAULT", "none")
hold = float(os.environ.get("FAKE_HOLD", "inf"))
loss = os.environ.get("FAKE_LOSS", "drop")
weak = os.environ.get("FAKE_WEAK_Q", "")  # the level of Q in which alone the cell loses a held phase

# Read the supply, the cell and its highest toggling frequency from the deck
deck = Path(sys.argv[-1]).read_text()
vdd = float(re.search(r"(?m)^vdd VDD 0 (\S+)", deck)[1])
cell = re.search(r"(?m)^xdut CLK Q VDD VSS (\S+)", deck)[1]
fastest = dict(item.split("=") for item in os.environ.get("FAKE_FMAX", "").split(",") if item)
fmax = float(fastest.get(cell, "1e9"))
points = [0.0, 0.0]
stop = 0.0
runs = 0
altered = 0

DELAY = 30e-12  # s from a rising edge's middle to the start of Q's move
MOVE = 20e-12  # s that Q takes from rail to rail


def edges(points):
    """Middle of each CLK edge, and whether it rises"""
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    found = []
    for k in range(1, len(times) - 1, 2):
        found.append(((times[k] + times[k + 1]) / 2, levels[k + 1] > levels[k]))
    return found


def q_corners(points):
    """Corners of Q's piecewise-linear wave: a toggle after each rising edge, except where the cell fails"""
    middles = edges(points)
    period = min((b[0] - a[0] for a, b in zip(middles[0::2], middles[2::2])), default=1.0)
    corners, level = [(0.0, 0.0)], 0
    for k, (middle, rising) in enumerate(middles):
        if not rising or 1 / period > fmax * 1.000001:
            continue
        # Fail at the first rising edge after a phase longer than the cell holds
        lengths = [middles[j][0] - middles[j - 1][0] for j in (k - 1, k) if j > 0]
        toggles = 1
        if any(length > hold for length in lengths) and weak in ("", str(level)):
            toggles = 0 if loss == "drop" else 2
        for _ in range(toggles):
            begin = corners[-1][0] + MOVE if corners[-1][0] > middle else middle + DELAY
            corners += [(begin, level * vdd), (begin + MOVE, (1 - level) * vdd)]
            level = 1 - level
    return corners


def waves(path):
    """CLK as set and Q from q_corners, on a grid that holds every corner of both"""
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    corners = q_corners(points)
    q_times = np.array([time for time, _ in corners] + [stop])
    q_levels = np.array([volts for _, volts in corners] + [corners[-1][1]])
    grid = np.union1d(np.linspace(0, stop, 201), np.concatenate([times, q_times]))
    grid = grid[grid <= stop]
    clk = np.interp(grid, times, levels)
    q = np.interp(grid, q_times, q_levels)
    if fault == "mid_end":
        q = np.where(grid > stop - 1e-9, vdd / 2, q)
    if fault == "mid_start":
        q = np.where(grid < 4.99e-9, vdd / 2, q)
    rows = ["time v(CLK) v(Q)"]
    rows += [f"{t:.12e} {c:.6e} {v:.6e}" for t, c, v in zip(grid, clk, q)]
    if fault == "garbled":
        middle = len(rows) // 2
        rows[middle] = rows[middle][:12] + "#@!" + rows[middle][15:]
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
    elif command.startswith("tran "):
        stop = float(command.split()[2])
        runs += 1
        if fault == "error" and runs == 2:
            print("Error: unknown subckt: xdut clk q vdd vss " + cell, flush=True)
        if fault == "dies" and runs == 3:
            sys.exit(1)
    elif command == "print load_read":
        if fault == "garbled_load":
            print("load_read = abc", flush=True)
        elif fault != "no_load":
            print("load_read = 2.000000e-15", flush=True)
    elif command.startswith("wrdata ") and fault != "missing":
        waves(command.split()[1])
