"""Strike current pulses"""

import math
from dataclasses import dataclass

# The study's pulse, Section 4.3 of Improving Soft Error Tolerance of
# Flip-Flops in a 130 nm Process
STUDY_T = 50e-12
# The double exponential
RISE = 10e-12
FALL = 50e-12


@dataclass(frozen=True)
class Pulse:
    """A current pulse that carries one unit of charge, sampled for a PWL source"""

    name: str
    times: tuple  # s after the strike

    def unit(self, t: float) -> float:
        """Current in 1/s of a pulse that carries 1 C"""
        if t <= 0:
            return 0.0
        if self.name == "study":
            return 2 / (STUDY_T * math.sqrt(math.pi)) * math.sqrt(t / STUDY_T) * math.exp(-t / STUDY_T)
        if self.name == "dexp":
            return (math.exp(-t / FALL) - math.exp(-t / RISE)) / (FALL - RISE)
        raise ValueError(f"unknown pulse {self.name}")

    def current(self, t: float, charge: float) -> float:
        """Current in A at t s after the strike, for a charge in C"""
        return charge * self.unit(t)

    def samples(self) -> list:
        """(time, unit current) corners of the PWL, scaled so that its area is exactly 1"""
        points = [(t, self.unit(t)) for t in self.times] + [(self.times[-1] * 1.02, 0.0)]
        area = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))
        return [(t, i / area) for t, i in points]

    def pwl(self, start: float) -> str:
        """PWL corners in ns and 1/ns, for a source whose volts stand for the unit current"""
        corners = [(0.0, 0.0), (start, 0.0)]
        corners += [(start + t, i) for t, i in self.samples()[1:]]
        return " ".join(f"{t * 1e9:.6g}n {i * 1e-9:.9g}" for t, i in corners)


def _spaced(*spans):
    """Times from a list of (end, step) spans, starting at 0"""
    times, t = [0.0], 0.0
    for end, step in spans:
        while t + step <= end * (1 + 1e-9):
            t += step
            times.append(t)
    return tuple(times)


# Sample densely where the current bends, out to 20 time constants
PULSES = {
    "study": Pulse("study", _spaced((50e-12, 5e-12), (250e-12, 12.5e-12), (1000e-12, 50e-12))),
    "dexp": Pulse("dexp", _spaced((40e-12, 2e-12), (250e-12, 10e-12), (1000e-12, 50e-12))),
}


def integral(pulse: Pulse, charge: float, end: float = 2e-9, steps: int = 200000) -> float:
    """Charge of the analytic current up to end, by the trapezoid rule"""
    dt = end / steps
    total = sum(pulse.current(k * dt, charge) for k in range(1, steps))
    return dt * (total + pulse.current(end, charge) / 2)
