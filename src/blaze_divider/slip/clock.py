"""Running clock of the phase-slip bench"""

from dataclasses import dataclass

from ..characterise.spice import ramp

PERIOD = 3e-9  # s
FIRST_RISE = 1e-9  # s, after the state set by .ic has settled
SLEW = 50e-12  # s, 20% to 80%
QUIET = 0.1  # of a period before each rising edge, where both dividers are read
LATER_READS = 3
HALF_EDGE = ramp(SLEW) / 2  # s, from the start of an edge to its middle

# The first high and low phases of a clock net's runs. A strike on clkb or
# clkp mid-way through a 1.5 ns phase at slow held clkb past the next edge,
# which then made no toggle of its own, so the strike slipped nothing. A
# longer phase lets every strike end before that edge.
STRETCH = 4e-9  # s


@dataclass(frozen=True)
class Clock:
    """CLK edges: a first high and low phase of stretch each (half a period where 0), then PERIOD"""

    stretch: float = 0.0

    @property
    def first_phase(self) -> float:
        return self.stretch or PERIOD / 2

    def rise(self, k: int) -> float:
        """Middle of the k-th rising CLK edge"""
        if k == 0:
            return FIRST_RISE
        return FIRST_RISE + 2 * self.first_phase + (k - 1) * PERIOD

    def fall(self, k: int) -> float:
        """Middle of the k-th falling CLK edge"""
        if k == 0:
            return FIRST_RISE + self.first_phase
        return self.rise(k) + PERIOD / 2

    def quiet(self, k: int) -> float:
        """Read-out instant before the k-th rising edge; quiet(0) comes before the first"""
        return self.rise(k) - QUIET * PERIOD

    def read_index(self, strike: float) -> int:
        """The quiet instant nearest to two periods after the strike, the earlier of two as near"""
        target, k = strike + 2 * PERIOD, 0
        while abs(self.quiet(k + 1) - target) < abs(self.quiet(k) - target) - 1e-15:
            k += 1
        return k

    def first_read(self, strike: float) -> int:
        """The first quiet instant after the first CLK edge that follows the strike.

        A long strike on clkb can merge with the next edge, so no read comes
        before that edge has passed.
        """
        k = 0
        while self.rise(k) < strike and self.fall(k) < strike:
            k += 1
        edge = self.rise(k) if self.rise(k) >= strike else self.fall(k)
        while self.quiet(k) <= edge:
            k += 1
        return k

    def last_read(self, strike: float) -> int:
        """The last quiet instant at which a run struck at this time may still be read"""
        return self.read_index(strike) + LATER_READS

    def clear_of_edges(self, time: float, gap: float) -> float:
        """The time, or the start of an edge less gap where the time falls within gap of that edge"""
        k = 0
        while min(self.rise(k), self.fall(k)) - HALF_EDGE - gap <= time:
            for middle in (self.rise(k), self.fall(k)):
                if middle - HALF_EDGE - gap < time < middle + HALF_EDGE + gap:
                    return middle - HALF_EDGE - gap
            k += 1
        return time

    def edges(self, end: float) -> list:
        """(middle, slew) of every CLK edge up to end, for a PWL that starts low"""
        found, k = [], 0
        while self.rise(k) < end:
            found.append((self.rise(k), SLEW))
            if self.fall(k) < end:
                found.append((self.fall(k), SLEW))
            k += 1
        return found

    def level(self, time: float) -> int:
        """CLK's level at a time, taken at the middle of each edge"""
        k = 0
        while self.rise(k) <= time:
            if time < self.fall(k):
                return 1
            k += 1
        return 0


REGULAR = Clock()
STRETCHED = Clock(STRETCH)

# The regular clock's schedule, which the latch nets' runs use
rise, fall, quiet, read_index, edges, level = (REGULAR.rise, REGULAR.fall, REGULAR.quiet, REGULAR.read_index,
                                               REGULAR.edges, REGULAR.level)
first_read, last_read = REGULAR.first_read, REGULAR.last_read


def phases(k: int) -> tuple:
    """Q and Q2 at quiet(k) for two dividers that start with both outputs low"""
    return k % 2, ((k + 1) // 2) % 2
