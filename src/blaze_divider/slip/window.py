"""Strike times of one net and the least charge over them"""

import math
from dataclasses import dataclass, field

from ..qcrit import search
from . import clock

STEP = 25e-12  # s, the coarsest step through a latch window
PHASE_STEP = 250e-12  # s, the coarsest step through a phase of a clock net
REFINEMENTS = 2


@dataclass(frozen=True)
class Case:
    """One setting of a struck net: a window before a closing instant, or one clock level.

    A window runs from anchor - span to anchor. A clock net struck mid-way
    through a stretched phase has no window, so its span is 0 and it is struck
    at the anchor alone.
    """

    name: str  # rise0, rise1, fall0, fall1, high, low, high_q1, low_q1, high_q0 or low_q0
    level: int  # the struck net's level
    anchor: float  # s
    span: float = 0.0  # s
    schedule: clock.Clock = clock.REGULAR  # the CLK of the case's runs
    step: float = STEP  # s, the coarsest step through the window


@dataclass(frozen=True)
class Sample:
    """One strike time: either a bracket from a search, or one run at a charge"""

    case: Case
    time: float
    bracket: search.Bracket = None
    charge: float = None  # fC of the one run where no search ran
    flipped: bool = False


@dataclass
class Least:
    """The least bracket over every strike time, with the time that set it"""

    bracket: search.Bracket = None
    case: Case = None
    time: float = None
    step: float = None
    samples: list = field(default_factory=list)
    runs: int = 0


def coarse(case: Case, step: float = None) -> tuple:
    """Times through a case's window at most its step apart, ending at its anchor, and the step used"""
    step = case.step if step is None else step
    if case.span < 0 or step <= 0:
        raise ValueError(f"{case.name}: a window of {case.span} s cannot be stepped at {step} s")
    if case.span == 0:
        return [case.anchor], 0.0
    count = max(1, math.ceil(case.span / step - 1e-9))
    used = case.span / count
    return [case.anchor - case.span + k * used for k in range(count + 1)], used


def spread(times: list) -> list:
    """The same times, both ends first and then each gap halved, so that a dip is neared early"""
    if len(times) <= 2:
        return list(times)
    order, gaps = [0, len(times) - 1], [(0, len(times) - 1)]
    while gaps:
        wider = []
        for low, high in gaps:
            middle = (low + high) // 2
            if middle not in (low, high):
                order.append(middle)
                wider += [(low, middle), (middle, high)]
        gaps = wider
    return [times[k] for k in order]


def leading(times: list, anchor: float, offset: float = None) -> list:
    """The times in spread order, with the one nearest offset before the anchor moved to the front"""
    order = spread(times)
    if offset is None or not order:
        return order
    first = min(order, key=lambda time: abs(anchor - time - offset))
    return [first] + [time for time in order if time != first]


def least(flips, cases: list, start: float = None, step: float = None, scan_from: float = None,
          hint: float = None) -> Least:
    """Least charge that flips over every case, each window stepped and then refined.

    Each window is stepped at its case's own step, or at step where given.

    flips(case, time, charge) runs one strike. The first time gets a full
    search, from start where given. Each later time is first run once at the
    lower end of the least bracket so far, and searched only where that run
    flips. The least sample is then refined REFINEMENTS times, halving the
    step, on both sides within its window.

    Every search after the first steps down from the old least, so each
    window is visited in spread order, which reaches a dip in a few searches
    where a walk from one end would search at every step down. A window is
    entered at the offset of the least so far before its anchor, or at hint
    (s before the anchor) while there is none, because a dip sits at much
    the same place before the closing instant in the other window and in
    the other cells. The order changes only how many runs it takes.

    With scan_from, the first time of every case is scanned up from that
    charge instead, and start is not used. A strike on a clock net 0.75 ns
    before the next edge slipped the phase only up to some charge, because a
    longer pulse merged with that edge, so a hold at a higher charge, or at
    the least of another case, proves nothing about the charges below it.
    """
    if not cases:
        raise search.SearchError("there is no case to strike")
    found = Least()

    def counted(case, time):
        def run(charge):
            found.runs += 1
            return flips(case, time, charge)
        return run

    scanned = set()

    def visit(case, time, used):
        run = counted(case, time)
        if scan_from is not None and case.name not in scanned:
            scanned.add(case.name)

            # Stop at the least so far, above which no charge can lower it
            bracket = search.scan(run, scan_from, ceiling=found.bracket.low if found.bracket else search.CEILING)
            found.samples.append(Sample(case, time, bracket=bracket, flipped=not bracket.censored))

            # Keep the case with the lower bracket. Where two overlap, its upper end may
            # stand above the other's, which only narrows a margin over this net.
            if found.bracket is None or (bracket.low, bracket.high) < (found.bracket.low, found.bracket.high):
                found.bracket, found.case, found.time, found.step = bracket, case, time, used
            return
        if found.bracket is None:
            bracket = search.search(run, start=start)
        else:
            charge = found.bracket.low
            if charge <= 0 or not run(charge):
                found.samples.append(Sample(case, time, charge=charge))
                return
            bracket = search.descend(run, charge)
        found.samples.append(Sample(case, time, bracket=bracket, flipped=not bracket.censored))
        found.bracket, found.case, found.time, found.step = bracket, case, time, used

    # Step through every window, from its hint or the least so far
    for case in cases:
        times, used = coarse(case, step)
        offset = hint
        if found.case is not None and found.case.span and case.span:
            offset = found.case.anchor - found.time
        for time in leading(times, case.anchor, offset):
            visit(case, time, used)

    # Halve the step around the least sample
    for _ in range(REFINEMENTS):
        case, centre, used = found.case, found.time, found.step / 2
        if not used:
            break
        for time in (centre - used, centre + used):
            if case.anchor - case.span - 1e-15 <= time <= case.anchor + 1e-15:
                visit(case, time, used)
        found.step = used
    return found
