"""Characterise the bd33 cells at one corner and write its Liberty file"""

import argparse
import re
import sys
import time
from pathlib import Path

from ..corners import corners
from ..library import library_cells
from ..ngspice import workers
from ..views.files import write_atomic
from . import divider, writer
from .spice import Cell, Corner, MeasureError
from .search import SearchError

DIVIDER_PORTS = ["CLK", "Q", "VDD", "VSS"]
SUPPLY_PORTS = ["VDD", "VSS"]


def ports(netlist: Path, name: str) -> list:
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", Path(netlist).read_text())
    if not match:
        raise MeasureError(f"{netlist} has no .subckt {name}")
    return match[1].split()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m blaze_divider.characterise", description=__doc__)
    parser.add_argument("--corner", required=True, help="typ or slow, as in signoff/bd33.limits.toml")
    parser.add_argument("--out", type=Path, required=True, help="Liberty file to write")
    parser.add_argument("--lef", type=Path, default=Path("build/views/lef/bd33.lef"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--dir", type=Path, help="run folders (default build/characterise/CORNER)")
    parser.add_argument("--config", type=Path, default=Path("signoff/bd33.toml"))
    parser.add_argument("--cells", nargs="+", help="cells to write (default: the library's)")
    parser.add_argument("--corners", type=int, default=1, help="corners that run at once, sharing the cores")
    args = parser.parse_args(argv)

    began = time.time()
    try:
        known = corners()
        if args.corner not in known:
            raise MeasureError(f"no corner {args.corner}; the corners are {', '.join(known)}")
        _, _, temp = known[args.corner]
        corner = Corner.named(args.corner)
        names = args.cells or library_cells(args.config)
        areas = writer.areas(args.lef)
        folder = args.dir or Path("build/characterise") / args.corner

        # Sort the cells into dividers and cells with no logic
        dividers = []
        for name in names:
            if name not in areas:
                raise MeasureError(f"{name} is not in {args.lef}")
            netlist = args.extracted / f"{name}.spice"
            found = ports(netlist, name)
            if found == DIVIDER_PORTS:
                dividers.append(Cell.extracted(name, netlist))
            elif found != SUPPLY_PORTS:
                raise MeasureError(f"{name} has ports {' '.join(found)}, which the characteriser does not know")

        # Measure the dividers
        size = workers(args.corners)
        print(f"characterise: {corner.name}: {len(dividers)} dividers on {size} workers", flush=True)
        figures = divider.characterise(dividers, corner, folder, size, report=lambda line: print(line, flush=True))
        total = sum(one.runs for one in figures.values())
        processes = sum(one.processes for one in figures.values())

        # Write the file
        rows = [(name, figures.get(name), areas[name]) for name in names]
        write_atomic(args.out, writer.text(corner.name, corner.vdd, temp, rows))
    except (MeasureError, SearchError, writer.LibertyError, OSError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    summary = (f"characterise: {corner.name}: {len(dividers)} dividers, {total} runs in {processes} ngspice processes, "
               f"{time.time() - began:.0f} s on {size} workers")
    (folder / "runs.txt").write_text(summary + "\n")
    print(f"{summary}; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
