"""Stand-in for ngspice that writes a divider's transient with one planted fault"""

import os
import re
import sys
from pathlib import Path

# Read the run's length from the deck
deck = Path(sys.argv[-1]).read_text()
stop = float(re.search(r"(?m)^tran\s+\S+\s+(\S+)", deck)[1])
fault = os.environ.get("FAKE_FAULT", "none")

# Write CLK rising at a fifth of the run and Q following
lines = ["time v(CLK) v(Q) i(vdd) i(vclk)"]
for index in range(201):
    time = stop * index / 200
    high = time >= stop / 5
    lines.append(f"{time:.9e} {3.3 * high:.6e} {3.3 * (time >= stop / 4):.6e} -1e-6 0")

# Plant the fault
if fault == "error":
    print("Error: unknown subckt: xdut clk q vdd vss bd33_div2_1")
elif fault == "timestep":
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-21: trouble with node xdut.s_x")
if fault != "missing":
    Path("waves.txt").write_text("\n".join(lines) + "\n")
print("fake ngspice done")
sys.exit(1 if fault == "exit" else 0)
