"""Latch circuit and hardening steps"""

import math
from dataclasses import dataclass, fields

from .circuit import Circuit

# Device widths in um. The canvas states the greatest widths that one column
# holds (0.81 um NMOS, 1.57 um PMOS), and the upper PMOS and the parallel one
# together count as one PMOS there.
BASE_WIDTHS = {
    "input_n": 0.76, "input_p": 0.76,
    "upper_n": 0.76, "upper_p": 0.76,
    "feedback_n": 0.76, "feedback_p": 0.76,
}
# The sizing sweep fills the column with the parallel PMOS
PARALLEL_PMOS_WIDTH = 0.81

# The stacked NMOS puts a third device in the pull-down of x, so the stack and
# its clocked NMOS take their own sizes. A second finger of the stack is a
# second stack in parallel, with its own inner node PREFIX_fsb.
STACKED_SIZES = {"stack_n": 0.81, "stack_fingers": 2, "clocked_n": 0.81}
STACK_FINGERS = (1, 2)

RATIOS = (1.0, 1.5, 2.0)

# Widths in um of the local clock buffer's NMOS and PMOS. Buffer 1 is the plain
# cell's. Buffer 2 widens the same devices in the same columns, so it costs no
# area: the PMOS takes twice the plain width and the NMOS its column's 0.81 um.
CLOCK_BUFFERS = {1: {"n": 0.76, "p": 0.76}, 2: {"n": 0.81, "p": 1.52}}
# The sizing sweep picks the hardened cells' buffer against the clkb and clkp rows
RELEASED_CLOCK_BUFFER = 2

STEPS = ("lower_pmos_ratio", "split_feedback", "parallel_pmos", "stacked_nmos", "clock_buffer")


@dataclass(frozen=True)
class LatchSpec:
    """The hardening steps of a divider, and the added PMOS width.

    Four steps harden each latch, and clock_buffer sizes the local clock
    buffer that both latches share.
    """

    lower_pmos_ratio: float = 1.0
    split_feedback: bool = False
    parallel_pmos: bool = False
    stacked_nmos: bool = False
    parallel_pmos_width: float = PARALLEL_PMOS_WIDTH
    clock_buffer: int = 1

    def __post_init__(self):
        if not any(abs(self.lower_pmos_ratio - r) < 1e-9 for r in RATIOS):
            raise ValueError(
                f"lower_pmos_ratio {self.lower_pmos_ratio} is not one of {RATIOS}"
            )
        for name in ("split_feedback", "parallel_pmos", "stacked_nmos"):
            if not isinstance(getattr(self, name), bool):
                raise ValueError(f"{name} must be True or False")
        if isinstance(self.clock_buffer, bool) or self.clock_buffer not in CLOCK_BUFFERS:
            raise ValueError(
                f"clock_buffer {self.clock_buffer} is not one of {tuple(CLOCK_BUFFERS)}"
            )
        if not (math.isfinite(self.parallel_pmos_width) and self.parallel_pmos_width > 0):
            raise ValueError(
                f"parallel_pmos_width must be a width above 0 um, not {self.parallel_pmos_width}"
            )

    @classmethod
    def from_steps(cls, **steps):
        """Build a spec from step names, refusing unknown ones"""
        known = {f.name for f in fields(cls)}
        unknown = sorted(set(steps) - known)
        if unknown:
            raise ValueError(
                f"unknown hardening step {', '.join(unknown)}; the steps are {', '.join(STEPS)}"
            )

        # Refuse a width that no device would take
        if "parallel_pmos_width" in steps and not steps.get("parallel_pmos"):
            raise ValueError(
                "parallel_pmos_width needs parallel_pmos=1; add parallel_pmos=1"
                " or leave the width out"
            )
        return cls(**steps)

    @classmethod
    def hardened(cls, ratio: float, clock_buffer: int = RELEASED_CLOCK_BUFFER):
        """All three switches set, at one lower-latch PMOS ratio, with a clock buffer"""
        return cls(lower_pmos_ratio=ratio, split_feedback=True,
                   parallel_pmos=True, stacked_nmos=True, clock_buffer=clock_buffer)

    @property
    def is_plain(self) -> bool:
        return self == LatchSpec(parallel_pmos_width=self.parallel_pmos_width)

    @property
    def has_switches(self) -> bool:
        """All three switches set, which the hardened layout draws"""
        return self.split_feedback and self.parallel_pmos and self.stacked_nmos

    @property
    def is_released(self) -> bool:
        """Plain, or all three switches set with the released clock buffer"""
        return self.is_plain or (self.has_switches and self.clock_buffer == RELEASED_CLOCK_BUFFER)


def add_latch(circuit: Circuit, prefix: str, spec: LatchSpec, data: str,
              open_n: str, open_p: str, sizes: dict = None):
    """Add one static latch: transmission gate, upper inverter, clocked feedback.

    The latch is transparent while open_n is high (and open_p low). Its nodes
    are PREFIX_x, the latch input, and PREFIX_y, the upper inverter output.
    sizes replaces entries of BASE_WIDTHS and STACKED_SIZES, for the sizing
    sweep.
    """
    x, y = f"{prefix}_x", f"{prefix}_y"
    widths = {**BASE_WIDTHS, **STACKED_SIZES}
    unknown = sorted(set(sizes or {}) - set(widths))
    if unknown:
        raise ValueError(f"unknown size {', '.join(unknown)}; the sizes are {', '.join(widths)}")
    widths.update(sizes or {})
    if widths["stack_fingers"] not in STACK_FINGERS:
        raise ValueError(f"stack_fingers is {widths['stack_fingers']}, not one of {STACK_FINGERS}")
    feedback_p = round(widths["feedback_p"] * spec.lower_pmos_ratio, 3)

    # input transmission gate
    circuit.nmos(f"{prefix}_in_n", data, open_n, x, widths["input_n"])
    circuit.pmos(f"{prefix}_in_p", data, open_p, x, widths["input_p"])

    # upper inverter
    circuit.nmos(f"{prefix}_up_n", y, x, "VSS", widths["upper_n"])
    circuit.pmos(f"{prefix}_up_p", y, x, "VDD", widths["upper_p"])
    if spec.parallel_pmos:
        # Bound the sum, because the layout draws both as one wider PMOS
        drawn = widths["upper_p"] + spec.parallel_pmos_width
        limit = circuit.width_bounds["pmos"][1]
        if drawn > limit + 1e-9:
            raise ValueError(
                f"the upper PMOS and the parallel PMOS of {circuit.name} come to "
                f"{drawn:.3f} um, above the {limit} um that one column holds"
            )
        circuit.pmos(f"{prefix}_up_p2", y, x, "VDD", spec.parallel_pmos_width)

    # feedback, enabled while the input gate is shut
    if spec.split_feedback:
        inner_n = inner_p = f"{prefix}_f"
    else:
        inner_n, inner_p = f"{prefix}_fn", f"{prefix}_fp"
    circuit.pmos(f"{prefix}_fb_p", inner_p, y, "VDD", feedback_p)
    circuit.pmos(f"{prefix}_fc_p", x, open_n, inner_p, feedback_p)
    if spec.stacked_nmos:
        circuit.nmos(f"{prefix}_fc_n", x, open_p, inner_n, widths["clocked_n"])
        for finger in ("", "b")[:widths["stack_fingers"]]:
            inner = f"{prefix}_fs{finger}"
            circuit.nmos(f"{prefix}_fb_n{finger}", inner_n, y, inner, widths["stack_n"])
            circuit.nmos(f"{prefix}_fb_n2{finger}", inner, y, "VSS", widths["stack_n"])
    else:
        circuit.nmos(f"{prefix}_fc_n", x, open_p, inner_n, widths["feedback_n"])
        circuit.nmos(f"{prefix}_fb_n", inner_n, y, "VSS", widths["feedback_n"])
    return x, y
