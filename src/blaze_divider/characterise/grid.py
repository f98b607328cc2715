"""Table grids and run limits"""

from dataclasses import dataclass

# Input slew (20% to 80%) and output load of the delay, slew and energy tables
SLEWS = (20e-12, 100e-12, 300e-12, 800e-12, 2000e-12)
LOADS = (2e-15, 6e-15, 15e-15, 35e-15, 80e-15)

# Constraint tables take every other point of the delay grid
CONSTRAINT_SLEWS = SLEWS[::2]
CONSTRAINT_LOADS = LOADS[::2]

# Slew of the run that measures pin capacitance, as signoff's quick edge
PIN_SLEW = 50e-12

# Entry of the typical table that the Verilog delays take
VERILOG_POINT = (1, 1)

# Bends sharper than this share get a point added on each side, up to MOST_POINTS per axis
BEND = 0.1
MOST_POINTS = 8

# Searches stop below this step, and fail past this many runs
RESOLUTION = 1e-12
RESOLUTION_SHARE = 0.02
SEARCH_RUNS = 16

# A run whose output has not settled is run again with doubled settling time, this many times
SETTLE_TRIES = 3


class GridError(ValueError):
    """A grid that the characteriser cannot use"""


@dataclass(frozen=True)
class Grid:
    """The two axes of one cell's tables"""

    slews: tuple = SLEWS
    loads: tuple = LOADS

    def __post_init__(self):
        for name, axis in (("slew", self.slews), ("load", self.loads)):
            if len(axis) < 2:
                raise GridError(f"the {name} axis needs two points or more, not {len(axis)}")
            if len(axis) > MOST_POINTS:
                raise GridError(f"the {name} axis has {len(axis)} points; the limit is {MOST_POINTS}")
            if any(value <= 0 for value in axis):
                raise GridError(f"the {name} axis holds a value of zero or less: {axis}")
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise GridError(f"the {name} axis does not rise: {axis}")

    @property
    def points(self) -> list:
        return [(slew, load) for slew in self.slews for load in self.loads]
