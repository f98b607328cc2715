"""Running clock of the phase-slip bench"""

import math

PERIOD = 3e-9  # s
FIRST_RISE = 1e-9  # s, after the state set by .ic has settled
SLEW = 50e-12  # s, 20% to 80%
QUIET = 0.1  # of a period before each rising edge, where both dividers are read
LATER_READS = 3


def rise(k: int) -> float:
    """Middle of the k-th rising CLK edge"""
    return FIRST_RISE + k * PERIOD


def fall(k: int) -> float:
    """Middle of the k-th falling CLK edge"""
    return rise(k) + PERIOD / 2


def quiet(k: int) -> float:
    """Read-out instant before the k-th rising edge; quiet(0) comes before the first"""
    return rise(k) - QUIET * PERIOD


def read_index(strike: float) -> int:
    """The quiet instant nearest to two periods after the strike"""
    return max(0, round((strike + 2 * PERIOD - quiet(0)) / PERIOD))


def edges(end: float) -> list:
    """(middle, slew) of every CLK edge up to end, for a PWL that starts low"""
    found, k = [], 0
    while rise(k) < end:
        found.append((rise(k), SLEW))
        if fall(k) < end:
            found.append((fall(k), SLEW))
        k += 1
    return found


def level(time: float) -> int:
    """CLK's level at a time, taken at the middle of each edge"""
    if time < FIRST_RISE:
        return 0
    phase = math.fmod(time - FIRST_RISE, PERIOD)
    return 1 if phase < PERIOD / 2 else 0


def phases(k: int) -> tuple:
    """Q and Q2 at quiet(k) for two dividers that start with both outputs low"""
    return k % 2, ((k + 1) // 2) % 2
