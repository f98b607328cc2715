"""Stand-in for ngspice in pipe mode that writes a dividing cell's run with one planted fault"""

import os
import sys
from pathlib import Path

import numpy as np

# Q's delays, its edge, and the supply's current pulse at each Q edge (triangles of this base)
RISE_DELAY = 400e-12
FALL_DELAY = 450e-12
EDGE = 100e-12
BASE = 200e-12
RISE_PEAK = 3e-3
FALL_PEAK = 1e-3
LEAKAGE = 1e-6

fault = os.environ.get("FAKE_FAULT", "none")
drift = float(os.environ.get("FAKE_DRIFT", "0"))
clock, load, stop = [], None, None


def rising_edges(points: list, vdd: float) -> list:
    """Times at which the PWL points cross mid-supply upwards"""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < vdd / 2 <= v1:
            found.append(t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0))
    return found


def ramp(middle: float, low: float, high: float) -> list:
    """Corner points of a straight edge centred on middle"""
    return [(middle - EDGE / 2, low), (middle + EDGE / 2, high)]


def triangle(middle: float, peak: float) -> list:
    return [(middle - BASE / 2, 0.0), (middle, -peak), (middle + BASE / 2, 0.0)]


def write(name: str):
    """CLK as set, Q toggling after each CLK rise, and the supply's pulses"""
    vdd = max(level for _, level in clock)
    q_points, current = [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0
    for k, edge in enumerate(rising_edges(clock, vdd)):
        if fault == "stuck":
            break
        if fault == "every_other" and k % 2:
            continue
        rising = level == 0
        middle = edge + (RISE_DELAY if rising else FALL_DELAY) + k * drift
        q_points += ramp(middle, vdd * level, vdd * (1 - level))
        current += triangle(middle, RISE_PEAK if rising else FALL_PEAK)
        level = 1 - level

        # Plant a short pulse on Q after the fourth edge
        if fault == "glitch" and k == 3:
            q_points += ramp(middle + 1e-9, vdd * level, vdd * (1 - level))
            q_points += ramp(middle + 1.3e-9, vdd * (1 - level), vdd * level)
    q_points.append((stop, q_points[-1][1]))
    current.append((stop, 0.0))

    # Sample every column at every corner point and on a 50 ps grid
    times = sorted({time for time, _ in clock + q_points + current} | set(np.arange(0.0, stop, 50e-12)) | {stop})
    times = np.array([time for time in times if 0 <= time <= stop])
    columns = [np.interp(times, *zip(*points)) for points in (clock, q_points, current)]
    if fault == "no_clock":
        columns[0] = np.zeros_like(times)
    columns[2] = columns[2] - LEAKAGE
    lines = ["time v(CLK) v(Q) i(vdd) i(vclk)"]
    lines += [f"{t:.12e} {c:.9e} {q:.9e} {i:.9e} 0" for t, c, q, i in zip(times, *columns)]
    if fault == "garbled":
        lines[len(lines) // 2] = lines[len(lines) // 2][:15] + "#@!" + lines[len(lines) // 2][18:]
    if fault == "nan":
        lines[len(lines) // 2] = lines[len(lines) // 2].rsplit(" ", 1)[0] + " nan"
    Path(name).write_text("\n".join(lines) + "\n")


# Answer each command as ngspice -p does
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
        continue
    if words[:2] == ["alter", "@vclk[pwl]"]:
        numbers = [float(word) for word in words[4:-1]]
        clock = list(zip(numbers[::2], numbers[1::2]))
        continue
    if words[:2] == ["alter", "cload"]:
        load = float(words[2])
        continue
    if words[:2] == ["print", "load_read"]:
        print(f"load_read = {load:.6e}", flush=True)
        continue
    if words[0] == "tran":
        stop = float(words[2])
        if fault == "error":
            print("Error: unknown subckt: xdut clk q vdd vss bd33_div2_1", flush=True)
        elif fault == "exit":
            sys.exit(1)
        continue
    if words[0] == "wrdata" and fault != "missing":
        write(words[1])
