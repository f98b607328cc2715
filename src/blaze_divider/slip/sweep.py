"""Clock-buffer sizing sweep"""

import argparse
import re
import sys
from dataclasses import fields
from pathlib import Path

from .. import corners as limits
from ..corners import own_header
from ..latch import CLOCK_BUFFERS, LatchSpec
from ..ngspice import SimulationError, workers
from ..qcrit import search
from ..qcrit import sweep as latch_sweep
from ..qcrit.pulses import PULSES
from ..rst import table
from .bench import SCAN_FROM, Job, cases, run_all, write_csv
from .pair import CLOCK_NETS

PLAIN = "plain"
HARDENED = latch_sweep.HARDENED
TAGS = {"all10": "h10", "all15": "h15", "all20": "h20"}
TARGET = latch_sweep.TARGET
PICK = re.compile(r"^The sweep picks buffer (\S+?),", re.M)


class SweepError(Exception):
    """The sweep lacks a result that it needs"""


def specs() -> dict:
    """(buffer, variant) -> spec: plain once, and the three hardened cells with each buffer"""
    found = {(1, PLAIN): LatchSpec()}
    for value in CLOCK_BUFFERS:
        for variant in HARDENED:
            ratio = latch_sweep.STEPS[variant]["lower_pmos_ratio"]
            found[(value, variant)] = LatchSpec.hardened(ratio, clock_buffer=value)
    return found


def write_cells(folder: Path) -> tuple:
    """Write every schematic at the library's widths into one netlist; return the cell names and its path"""
    sizing = latch_sweep.sizings()[0]
    cells, texts = {}, []
    for (value, variant), spec in specs().items():
        steps = {item.name: getattr(spec, item.name) for item in fields(spec)
                 if item.name != "parallel_pmos_width"}
        name, text = latch_sweep.schematic(variant, steps, sizing, value, folder)
        cells[(value, variant)] = name
        texts.append(text)
    netlist = folder / "clock_cells.spice"
    netlist.write_text("".join(texts))
    return cells, netlist


def outcome_of(results: dict, cell: str, net: str, pulse: str, corner: str):
    """One net's outcome, which must be there"""
    key = (cell, net, pulse, corner)
    if key not in results:
        raise SweepError(f"no result for {cell} {net} {pulse} at {corner}")
    return results[key]


def gain_rows(results, cells, value, variant, pulses, corners) -> list:
    """(corner, net, pulse, gain) of one hardened cell against plain, net against the same net"""
    plain, cell = cells[(1, PLAIN)], cells[(value, variant)]
    rows = []
    for corner in corners:
        for net in CLOCK_NETS:
            for pulse in pulses:
                hardened = outcome_of(results, cell, net, pulse, corner).least.bracket
                reference = outcome_of(results, plain, net, pulse, corner).least.bracket
                rows.append((corner, net, pulse, latch_sweep.gain(hardened, reference)))
    return rows


def least_gain(results, cells, value, variant, pulses, corners):
    """Least gain over nets, corners and pulses; None where any pair is not compared"""
    return search.least(row[3] for row in gain_rows(results, cells, value, variant, pulses, corners))


def reaches(value) -> bool:
    """Whether a least gain reaches the target; a pair not compared never does"""
    return value is not None and value >= TARGET


def pick(gains: dict, values: list):
    """(buffer, least gain, whether it meets the target), or None where no value has a defined gain.

    The first value, in the order given, whose three hardened cells all reach
    the target is picked. Where none does, the value with the greatest least
    gain is named instead, by the latch sweep's rule.
    """
    for value in values:
        found = [gains[(value, variant)] for variant in HARDENED]
        if all(reaches(gain) for gain in found):
            return value, min(found), True
    best = latch_sweep.pick({(index, variant): gains[(value, variant)]
                             for index, value in enumerate(values) for variant in HARDENED}, len(values))
    if best is None:
        return None
    return values[best[1]], best[0], False


def read_pick(text: str) -> int:
    """The buffer that a written page picks"""
    found = PICK.findall(text)
    if len(found) != 1:
        raise ValueError(f"the page names {len(found)} picks, not exactly one")
    if not found[0].isdigit() or int(found[0]) not in CLOCK_BUFFERS:
        raise ValueError(f"the page picks buffer {found[0]}, which is not one of {tuple(CLOCK_BUFFERS)}")
    return int(found[0])


def searches(results: dict) -> int:
    """Strike times that got a search of their own"""
    return sum(1 for outcome in results.values() for sample in outcome.least.samples if sample.bracket)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m blaze_divider.slip.sweep",
        description="Strike clkb and clkp of plain and of the hardened dividers with each clock buffer, "
                    "on the schematics, at both corners with both pulses, and pick the buffer.")
    parser.add_argument("--out", default="build/study/clock", help="run folder (default build/study/clock)")
    parser.add_argument("--report", default="doc/clock_buffer.rst")
    parser.add_argument("--jobs", type=int, default=workers(), help="ngspice runs at once")
    args = parser.parse_args(argv)

    out = Path(args.out)
    started = latch_sweep.run_name()
    corners = list(limits.corners())
    pulses = list(PULSES)
    cells, netlist = write_cells(out)
    plain = cells[(1, PLAIN)]
    hardened = [cell for key, cell in cells.items() if key[1] != PLAIN]
    print(f"clock sweep: {len(cells)} schematics, {len(cells) * len(CLOCK_NETS) * len(pulses) * len(corners)} "
          f"nets to strike, {args.jobs} at once", file=sys.stderr)

    def run(jobs, corner):
        def progress(outcome):
            job, found = outcome.job, outcome.least
            print(f"clock sweep: {corner} {job.cell} {job.net} {job.pulse}: {found.bracket} "
                  f"at CLK {found.case.name}, {outcome.runs} runs", file=sys.stderr)

        found = run_all(jobs, args.jobs, progress)
        for job in jobs:
            if job.key not in found:
                raise SweepError(f"the bench gave no result for {' '.join(job.key)}")
        return found

    # Run each corner on its own, because the bench keys its results by cell, net and pulse only.
    # Plain goes first, so that each hardened search starts just above it.
    results = {}
    try:
        for corner in corners:
            header, vdd = own_header(corner)

            def job(cell, net, pulse, start=None):
                return Job(str(netlist), header, vdd, cell, net, pulse,
                           str(out / corner / f"{cell}_{net}_{pulse}"), start)

            found = run([job(plain, net, pulse) for net in CLOCK_NETS for pulse in pulses], corner)
            found |= run([job(cell, net, pulse, search.start_above(found[(plain, net, pulse)].least.bracket))
                          for cell in hardened for net in CLOCK_NETS for pulse in pulses], corner)
            (out / corner).mkdir(parents=True, exist_ok=True)
            write_csv(out / corner / "clock_buffer.csv", corner, found)
            results |= {(*key, corner): outcome for key, outcome in found.items()}

        # Pick the buffer and write the page
        gains = {key: least_gain(results, cells, *key, pulses, corners) for key in cells if key[1] != PLAIN}
        chosen = pick(gains, list(CLOCK_BUFFERS))
        runs = sum(outcome.runs for outcome in results.values())
        page = report(results, cells, gains, chosen, corners, pulses,
                      (len(results), searches(results), runs), started)
    except (SimulationError, search.SearchError, SweepError, ValueError) as error:
        print(f"clock sweep: the sweep failed: {error}", file=sys.stderr)
        return 1

    Path(args.report).write_text(page)
    if chosen is None:
        print("clock sweep: no buffer has a defined least gain", file=sys.stderr)
    else:
        verdict = "meets" if chosen[2] else "misses"
        print(f"clock sweep: buffer {chosen[0]}, least gain {_pct(chosen[1])}, {verdict} the target",
              file=sys.stderr)
    print(f"clock sweep: {len(results)} nets, {runs} runs; wrote {args.report}", file=sys.stderr)
    return 0


def _pct(value):
    return "not compared" if value is None else f"{value * 100:+.1f}%"


def _level(outcome, level: str) -> str:
    """Mid-point of one CLK level's bracket in fC"""
    for sample in outcome.least.samples:
        if sample.case.name != level:
            continue
        if sample.bracket is None:
            raise SweepError(f"{outcome.job.cell} {outcome.job.net} with CLK {level} was not searched")
        if sample.bracket.censored:
            return f">{sample.bracket.low:.0f}"
        return f"{(sample.bracket.low + sample.bracket.high) / 2:.1f}"
    raise SweepError(f"no strike of {outcome.job.cell} {outcome.job.net} with CLK {level}")


def _shortfall(results, cells, value, pulses, corners) -> list:
    """Rows of the hardened cells of one buffer that miss the target, at their least gain"""
    rows = []
    plain = cells[(1, PLAIN)]
    for variant in HARDENED:
        found = [row for row in gain_rows(results, cells, value, variant, pulses, corners) if row[3] is not None]
        if not found:
            continue
        corner, net, pulse, gain = min(found, key=lambda row: row[3])
        if reaches(gain):
            continue
        reference = outcome_of(results, plain, net, pulse, corner).least.bracket
        own = outcome_of(results, cells[(value, variant)], net, pulse, corner).least.bracket
        upper = reference.low if reference.censored else reference.high
        needed = upper * (1 + TARGET)
        rows.append([TAGS[variant], corner, net, pulse, f"{upper:.1f}", f"{own.low:.1f}", f"{needed:.1f}",
                     f"{needed - own.low:.1f}", _pct(gain)])
    return rows


def report(results, cells, gains, chosen, corners, pulses, counts, name) -> str:
    """doc/clock_buffer.rst"""
    nets, searched, runs = counts
    values = list(CLOCK_BUFFERS)
    lines = [
        ".. Generated by python -m blaze_divider.slip.sweep (make sizing); do not edit.",
        "",
        "Clock-buffer sweep",
        "==================",
        "",
        "The local clock buffer drives clkb from CLK and clkp from clkb. The sweep sets its widths",
        "for the hardened dividers. It strikes clkb and clkp of the plain divider and of h10, h15 and",
        "h20 with each candidate buffer on the phase-slip bench, on the schematics at the library's",
        "widths, at both corners and with both pulses. Each net is struck mid-way through CLK high and",
        "mid-way through CLK low, and its figure is the least phase-slip charge over the two.",
        "",
        "A gain is the hardened net's lower bracket over the plain net's upper bracket, less one,",
        "and a cell's least gain is taken over clkb, clkp, corners and pulses. The plain divider keeps",
        "buffer 1. The sweep picks the first buffer, in order of area, whose three hardened cells all",
        f"reach a gain of at least {TARGET * 100:.0f}%. A pair in which both nets hold at the ceiling of",
        f"{search.CEILING:g} fC is not compared and never reaches the target.",
        "",
        f"This page was written by the run that started at {name}: {nets} nets struck, "
        f"{searched} searches and {runs} ngspice runs.",
        "",
        "Least gain",
        "----------",
        "",
        "Widths in um of each buffer's NMOS and PMOS, which both of its inverters share.",
        "",
    ]
    rows = [[value, f"{CLOCK_BUFFERS[value]['n']:.2f}", f"{CLOCK_BUFFERS[value]['p']:.2f}",
             *(_pct(gains[(value, variant)]) for variant in HARDENED)] for value in values]
    lines += [table(["Buffer", "NMOS", "PMOS", *(TAGS[variant] for variant in HARDENED)], rows), ""]

    if chosen is None:
        lines += ["No buffer has a defined least gain, and the sweep picks none.", ""]
    elif chosen[2]:
        lines += [f"The sweep picks buffer {chosen[0]}, the first whose hardened cells all reach the target.",
                  f"Its least gain is {_pct(chosen[1])}.", ""]
    else:
        lines += [f"The sweep picks buffer {chosen[0]}, which has the greatest least gain, {_pct(chosen[1])},",
                  "but no buffer brings all three hardened cells to the target. The table below lists",
                  f"each of buffer {chosen[0]}'s cells that misses it, at the net, corner and pulse of its",
                  "least gain, with the plain upper bracket, the hardened lower bracket and the charge that",
                  "the target needs, in fC.", ""]
        rows = _shortfall(results, cells, chosen[0], pulses, corners)
        lines += [table(["Cell", "Corner", "Net", "Pulse", "Plain", "Hardened", "Needed", "Short by", "Gain"],
                        rows), ""]

    lines += ["Brackets", "--------", "",
              "Mid-points of each bracket in fC, by the CLK level at the strike and the struck net's own",
              f"level. Each level is scanned up from {SCAN_FROM:g} fC on its own, and a net that holds at",
              f"{search.CEILING:g} fC shows >{search.CEILING:g}.", ""]
    rows = []
    for corner in corners:
        for (value, variant), cell in cells.items():
            for net in CLOCK_NETS:
                outcomes = [outcome_of(results, cell, net, pulse, corner) for pulse in pulses]
                for case in cases(net, None):
                    rows.append([corner, value, TAGS.get(variant, variant), net, case.name, case.level,
                                 *(_level(outcome, case.name) for outcome in outcomes)])
    lines += [table(["Corner", "Buffer", "Cell", "Net", "CLK", "Level", *pulses], rows), ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
