"""Least passing value of a monotonic test"""

from dataclasses import dataclass

from .grid import RESOLUTION, RESOLUTION_SHARE, SEARCH_RUNS

GROWTH = 1.25


class SearchError(Exception):
    """A search that cannot decide within its limits"""


@dataclass
class Result:
    """The least value that passed, the greatest that failed, and the runs taken"""

    passed: float
    failed: float
    runs: int
    floor: bool = False


def least(works, start: float, floor: float, ceiling: float, runs: int = SEARCH_RUNS,
          resolution: float = RESOLUTION, share: float = RESOLUTION_SHARE, growth: float = GROWTH) -> Result:
    """Least x in [floor, ceiling] at which works(x) holds, assuming it holds above some threshold"""
    if not floor < ceiling:
        raise SearchError(f"the search range {floor:.4g} to {ceiling:.4g} is empty")
    if not growth > 1:
        raise SearchError(f"the bracket must grow, not by {growth:g}")
    count = 0

    def test(x):
        nonlocal count
        if count >= runs:
            raise SearchError(f"no decision within {runs} runs (failed at {low}, passed at {high})")
        count += 1
        return bool(works(x))

    low, high = None, None
    x = min(max(start, floor), ceiling)

    # Bracket from the start by steps that grow each time
    while low is None or high is None:
        if test(x):
            high = x
            if x <= floor:
                return Result(floor, floor, count, floor=True)
            x = max(x / growth, floor)
        else:
            low = x
            if x >= ceiling:
                raise SearchError(f"the test fails even at the ceiling {ceiling:.4g}")
            x = min(x * growth, ceiling)
        growth *= growth

    # Halve the bracket
    while high - low > max(resolution, share * high):
        middle = (low + high) / 2
        if test(middle):
            high = middle
        else:
            low = middle
    return Result(high, low, count)
