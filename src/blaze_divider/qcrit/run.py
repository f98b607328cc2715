"""Searches fanned out over a process pool"""

from dataclasses import dataclass
from pathlib import Path

from ..ngspice import fan_out
from . import divider, search, strike


@dataclass(frozen=True)
class Job:
    """One search: a node of a cell in a state, struck with one pulse"""

    netlist: str
    header: str
    vdd: float
    cell: str
    node: str
    state: tuple
    pulse: str
    folder: str
    start: float = None
    corner: str = ""

    @property
    def key(self) -> tuple:
        return (self.cell, self.node, self.state, self.pulse) + ((self.corner,) if self.corner else ())


def run_one(job: Job):
    """Bracket one node; return the job and its bracket"""
    target = divider.target(Path(job.netlist), job.header, job.cell, job.node, job.state, job.vdd)
    with strike.Striker(target, job.pulse, Path(job.folder)) as striker:
        bracket = search.search(striker.flips, start=job.start)
    return job, bracket


def run_all(jobs: list, size: int, report=None) -> dict:
    """Run every job; any failed search stops the lot"""
    results = {}
    for done, bracket in fan_out(run_one, jobs, size):
        results[done.key] = bracket
        if report:
            report(done, bracket)
    return results
