#!/usr/bin/env python3
"""Strike probe for the second review's cases"""

# This probe is not the plan's Qcrit bench: it has no pass mark and gates nothing.

import os
import re
import subprocess
import sys
import tempfile
import tomllib

USAGE = "usage: strike_probe.py CELL CORNER NET STRIKE_NS [CHARGE_FC]  (run from the project's root after make extract)"
with open("signoff/bd33.limits.toml", "rb") as limits:
    CORNERS = {c["process"]: (c["vdd"], c["temp"]) for c in tomllib.load(limits)["corner"]}
RISE, FALL = 10e-12, 50e-12


def simulate(cell, corner, net, strike_ns, charge_fc, level, folder):
    vdd, temp = CORNERS[corner]
    node = f"xdut.{net}"
    start = strike_ns * 1e-9
    source, sink = (node, "0") if level else ("0", node)
    peak = charge_fc * 1e-15 / (FALL - RISE)
    initial = " ".join(
        f"v({inst}.{n})={v}" for inst in ("xdut", "xnext")
        for n, v in (("s_y", 0), ("s_x", vdd), ("m_x", 0), ("m_y", vdd))
    )
    deck = f"""* strike probe {cell} {corner} {net}
.lib cornerMOShv.lib mos_{corner}
.include {os.path.abspath(f'build/extracted/{cell}.spice')}
.temp {temp}
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xdut CLK Q VDD VSS {cell}
xnext Q Q2 VDD VSS {cell}
cl Q2 0 10f
istrike {source} {sink} exp(0 {peak} {start} {RISE} 1 1)
ireturn {sink} {source} exp(0 {peak} {start} {FALL} 1 1)
.ic {initial}
.control
set num_threads=1
tran 5p 50n
meas tran level find v({node}) at={start * 0.999}
meas tran own find v(Q) at=39n
meas tran next find v(Q2) at=49n
.endc
.end
"""
    path = os.path.join(folder, "probe.sp")
    with open(path, "w") as stream:
        stream.write(deck)
    print(f"  {net} at {strike_ns} ns, {charge_fc:.1f} fC", file=sys.stderr)
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                         cwd=folder, env=env, timeout=300).stdout
    values = {k: float(v) for k, v in re.findall(r"^(level|own|next)\s*=\s*(\S+)", out, re.M)}
    if set(values) != {"level", "own", "next"}:
        raise RuntimeError(f"ngspice gave no measure for {cell} {net}:\n{out[-2000:]}")
    return {k: v > vdd / 2 for k, v in values.items()}


def main():
    if len(sys.argv) not in (5, 6) or sys.argv[2] not in CORNERS:
        sys.exit(USAGE)
    cell, corner, net, strike_ns = sys.argv[1:5]
    strike_ns = float(strike_ns)
    with tempfile.TemporaryDirectory() as folder:
        spiceinit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        with open(spiceinit) as source, open(os.path.join(folder, ".spiceinit"), "w") as copy:
            copy.write(source.read())

        # find the net's level and the unstruck phases
        base = simulate(cell, corner, net, strike_ns, 0.0, True, folder)
        level = base["level"]

        def outcome(charge):
            run = simulate(cell, corner, net, strike_ns, charge, level, folder)
            return run["own"] != base["own"], run["next"] != base["next"]

        if len(sys.argv) > 5:
            charge = float(sys.argv[5])
            own, after = outcome(charge)
            print(f"{cell} {corner} {net} at {strike_ns} ns, {charge} fC: "
                  f"own phase {'changed' if own else 'kept'}, next divider {'changed' if after else 'kept'}")
            return

        # Double from 25 fC, then halve the bracket, to the least charge that changes either phase
        low, high = 0.0, 25.0
        while not any(outcome(high)):
            low, high = high, high * 2
            if high > 2000:
                print(f"{cell} {corner} {net} at {strike_ns} ns: above 2,000 fC")
                return
        while high - low > max(0.5, 0.02 * low):
            middle = (low + high) / 2
            if any(outcome(middle)):
                high = middle
            else:
                low = middle
        print(f"{cell} {corner} {net} at {strike_ns} ns, stores {int(level)}: "
              f"phase changes between {low:.1f} and {high:.1f} fC")


if __name__ == "__main__":
    main()
