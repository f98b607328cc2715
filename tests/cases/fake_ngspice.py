"""Stand-in for ngspice that writes a power table with one planted fault"""

import math
import os
import re
import sys
from pathlib import Path

# Read the run's length and supply from the deck
deck = Path(sys.argv[-1]).read_text()
stop = float(re.search(r"(?m)^\.tran\s+\S+\s+(\S+)", deck)[1])
vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", deck)[1])
period = stop / 6
fault = os.environ.get("FAKE_FAULT", "none")

# Build a clean divide-by-2: CLK rises a quarter period in, Q toggles just after
rows = []
steps = 600
for index in range(steps + 1):
    time = stop * index / steps
    phase = (time / period) % 1
    clk = vdd if 0.25 <= phase < 0.75 else 0.0
    toggles = math.floor(time / period - 0.3) + 1 if time / period >= 0.3 else 0
    q = vdd * (toggles % 2)
    rows.append([time, q, -1.5e-5, clk, 0.0])

# Plant the fault
lines = [" time v(q) i(vdd) v(clk) i(vclk)"]
lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
if fault == "garbled":
    lines[300] = lines[300][:20] + "#@!" + lines[300][23:]
elif fault == "short":
    lines = lines[:250]
elif fault == "nan":
    lines[300] = lines[300].replace("-1.50000000e-05", "nan")
elif fault == "error":
    print("Error: unknown subckt: xdut clk q vdd vss bd33_div2_1")
if fault != "missing":
    Path("power.txt").write_text("\n".join(lines) + "\n")
print("fake ngspice done")
sys.exit(1 if fault == "exit" else 0)
