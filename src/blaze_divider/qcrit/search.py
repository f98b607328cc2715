"""Bracket search for the least charge that flips a node"""

import math
from dataclasses import dataclass

FIRST_UPPER = 200.0  # fC
CEILING = 2000.0  # fC
RUN_LIMIT = 40  # runs of one search, controls included
ABOVE = math.inf


class SearchError(Exception):
    """The search cannot give a bracket"""


class NoHold(SearchError):
    """The node flips with no strike, so its state was never set"""


@dataclass(frozen=True)
class Bracket:
    """low held and high flipped, in fC; high is ABOVE when nothing up to the ceiling flipped"""

    low: float
    high: float
    runs: int = 0

    @property
    def censored(self) -> bool:
        return self.high == ABOVE

    def __str__(self):
        if self.censored:
            return f"above {self.low:g} fC"
        return f"{self.low:.2f} to {self.high:.2f} fC"


def resolution(low: float) -> float:
    """A search stops once its bracket is narrower than this"""
    return max(0.2, 0.01 * low)


class Runs:
    """flips() with a count of its runs, which stops a search past its limit"""

    def __init__(self, flips, limit: int, what: str):
        self.flips, self.limit, self.what, self.count = flips, limit, what, 0

    def __call__(self, charge: float) -> bool:
        if self.count >= self.limit:
            raise SearchError(f"the {self.what} took more than {self.limit} runs")
        self.count += 1
        return self.flips(charge)

    def climb(self, low: float, high: float, factor: float, ceiling: float = CEILING) -> Bracket:
        """Raise high by factor up to ceiling until it flips, then halve down to the resolution"""
        while not self(high):
            low = high
            if high >= ceiling:
                return Bracket(low, ABOVE, self.count)
            high = min(high * factor, ceiling)
        bracket = halve(self, low, high)
        return Bracket(bracket.low, bracket.high, self.count)


def start_above(plain: Bracket) -> float:
    """The hardened node's first charge, just above the plain node's upper end"""
    if plain.censored:
        return CEILING
    return plain.high + resolution(plain.high)


def search(flips, start: float = None, limit: int = RUN_LIMIT) -> Bracket:
    """Bracket the least charge for which flips(charge) is True.

    With no start, the bracket begins at [0, FIRST_UPPER] and doubles its upper
    end up to CEILING. With a start, the first strike is at start.
    """
    run = Runs(flips, limit, "search")

    # Control: with no strike the state must hold
    if run(0.0):
        raise NoHold("the node flipped with no strike")

    # Find an upper end that flips
    low, high = 0.0, FIRST_UPPER if start is None else min(start, CEILING)
    if high <= 0:
        raise SearchError(f"the first charge {high} fC is not above 0")
    return run.climb(low, high, 2.0)


def scan(flips, floor: float, factor: float = 2 ** 0.5, limit: int = RUN_LIMIT, ceiling: float = CEILING) -> Bracket:
    """Bracket the least charge that flips, stepping up from floor by factor to ceiling.

    Unlike search, it never takes a hold at a high charge to cover the charges
    below it, so a node that flips only over a band of charge is still found
    where the band is wider than one step. A node that holds at the ceiling
    gives a bracket from the ceiling up, which is censored.
    """
    if not (floor > 0 and factor > 1):
        raise SearchError(f"a scan from {floor} fC by {factor} does not rise")
    if not 0 < ceiling <= CEILING:
        raise SearchError(f"a scan cannot stop at {ceiling} fC")
    run = Runs(flips, limit, "scan")

    # Control: with no strike the state must hold
    if run(0.0):
        raise NoHold("the node flipped with no strike")
    return run.climb(0.0, min(floor, ceiling), factor, ceiling)


def halve(flips, low: float, high: float) -> Bracket:
    """Narrow a bracket whose low end holds and whose high end flips, down to the resolution"""
    if not 0 <= low < high:
        raise SearchError(f"{low} to {high} fC is no bracket")
    runs = 0
    while high - low >= resolution(low):
        middle = (low + high) / 2
        runs += 1
        if flips(middle):
            high = middle
        else:
            low = middle
    return Bracket(low, high, runs)


def descend(flips, high: float, first: float = 0.1, limit: int = RUN_LIMIT) -> Bracket:
    """Bracket the least charge below high, which flips, stepping down to a charge that holds.

    The first step is first of high, and each step after it twice the one
    before, so a least just below high is bracketed in a few runs and one far
    below in about as many as halving from 0 would take. No charge at or
    below 0 is run, because a strike of 0 holds.
    """
    if not (high > 0 and 0 < first < 1):
        raise SearchError(f"a descent from {high} fC by {first} of it does not fall")
    run = Runs(flips, limit, "descent")
    step = first * high
    low = high - step
    while low > 0 and run(low):
        high, step = low, 2 * step
        low = high - step
    bracket = halve(run, max(low, 0.0), high)
    return Bracket(bracket.low, bracket.high, run.count)


def margin(hardened: Bracket, plain: Bracket):
    """Hardened lower end minus plain upper end in fC, or None where both are censored"""
    if hardened.censored and plain.censored:
        return None
    if plain.censored:
        return hardened.low - plain.low
    return hardened.low - plain.high


def least(margins):
    """The least of several margins; None, not compared, wins over any number"""
    margins = list(margins)
    if not margins:
        raise SearchError("there is no margin to pick from")
    if any(value is None for value in margins):
        return None
    return min(margins)
