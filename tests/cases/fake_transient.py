"""Stand-in for ngspice in pipe mode that writes a divider's transient with one planted fault"""

import os
import sys
from pathlib import Path

fault = os.environ.get("FAKE_FAULT", "none")
stop = None
load = None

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
    if words[:2] == ["alter", "cload"]:
        load = float(words[2])
        continue
    if words[:2] == ["print", "load_read"] and fault != "no_load":
        print(f"load_read = {load:.6e}", flush=True)
        continue
    if words[0] == "tran":
        stop = float(words[2])
        if fault == "error":
            print("Error: unknown subckt: xdut clk q vdd vss bd33_div2_1", flush=True)
        elif fault == "timestep":
            print("doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-21: trouble with node xdut.s_x",
                  flush=True)
        elif fault == "exit":
            sys.exit(1)
        continue
    if words[0] == "wrdata" and fault != "missing":

        # Write CLK rising at a fifth of the run and Q following
        lines = ["time v(CLK) v(Q) i(vdd) i(vclk)"]
        for index in range(201):
            time = stop * index / 200
            high = time >= stop / 5
            lines.append(f"{time:.9e} {3.3 * high:.6e} {3.3 * (time >= stop / 4):.6e} -1e-6 0")
        Path(words[1]).write_text("\n".join(lines) + "\n")
