"""Searches fanned out over a process pool"""

from dataclasses import dataclass, replace
from pathlib import Path

from .. import share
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
    share: str = None  # folder where the benches of one run keep plain's brackets

    @property
    def key(self) -> tuple:
        return (self.cell, self.node, self.state, self.pulse) + ((self.corner,) if self.corner else ())


def run_one(job: Job):
    """Bracket one node; return the job and its bracket"""
    target = divider.target(Path(job.netlist), job.header, job.cell, job.node, job.state, job.vdd)
    with strike.Striker(target, job.pulse, Path(job.folder)) as striker:
        bracket = search.search(striker.flips, start=job.start)
    return job, bracket


def run_shared(job: Job):
    """Bracket one node, or take its bracket from the share where another bench of the run has made it.

    Return the job, its bracket and whether it was taken.
    """
    key = share.key(share.subcircuit(job.netlist, job.cell), job.header, job.cell, job.node, job.state, job.pulse,
                    job.vdd, job.start)
    stem = f"{job.cell}_{job.node}_q{job.state[0]}c{job.state[1]}_{job.pulse}_{key}"
    bracket, taken = share.take_or_make(job.share, stem, lambda: run_one(replace(job, share=None))[1], search.Bracket)
    return job, bracket, taken


def run_job(job: Job):
    if job.share:
        return run_shared(job)
    return (*run_one(job), False)


def run_all(jobs: list, size: int, report=None, taken: set = None) -> dict:
    """Run every job, adding to taken the keys of the brackets from the share; any failed search stops the lot"""
    results = {}
    for done, bracket, shared in fan_out(run_job, jobs, size):
        results[done.key] = bracket
        if shared and taken is not None:
            taken.add(done.key)
        if report:
            report(done, bracket)
    return results
