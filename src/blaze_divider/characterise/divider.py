"""Characterisation of one divider at one corner"""

import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import grid, runs
from .search import least
from .spice import Cell, Corner, MeasureError, Transients

# Constraint searches: two pulse levels from two side states each, and the period
CHAINS = (("high", 0), ("high", 1), ("low", 0), ("low", 1), ("period", 0))

# Usual run counts of each kind of task, which set the order in which they start
LENGTH = {"period": 45, "points": 26, "high": 22, "low": 22, "leakage": 1}


@dataclass
class Task:
    """One unit of work for the pool"""

    kind: str
    cell: Cell
    corner: Corner
    folder: str
    points: tuple = ()    # (slew, load) of each table point, in order
    pin: bool = False     # also the point that gives CLK's capacitance
    chain: tuple = ()


@dataclass
class Figures:
    """Everything measured of one cell at one corner"""

    cell: str
    corner: str
    vdd: float
    grid: grid.Grid
    points: dict = field(default_factory=dict)        # (slew, load) -> runs.Point
    pin: runs.Point = None
    leakage: dict = field(default_factory=dict)       # (q, clk) -> watts
    constraints: dict = field(default_factory=dict)   # ("high", q) -> 3 by 3 seconds
    runs: int = 0
    processes: int = 0

    def table(self, name: str, edge: int) -> np.ndarray:
        """A delay, transition or energy table over the grid, slews down and loads across"""
        return np.array([[getattr(self.points[(slew, load)], name)[edge] for load in self.grid.loads]
                         for slew in self.grid.slews])

    def clock_energy(self) -> np.ndarray:
        """Supply energy of a CLK fall at each slew, taken at the lightest load"""
        return np.array([self.points[(slew, self.grid.loads[0])].clock_energy for slew in self.grid.slews])

    def pulse(self, level: str) -> np.ndarray:
        """The longer of the two side states' least pulse widths"""
        return np.maximum(self.constraints[(level, 0)], self.constraints[(level, 1)])

    def period(self) -> np.ndarray:
        return self.constraints[("period", 0)]


def neighbour(values: dict, i: int, j: int):
    """The finished search next to (i, j) that a search there starts from"""
    if j > 0:
        return values[(i, j - 1)]
    if i > 0:
        return values[(i - 1, 0)]
    return None


def search_chain(task: Task, sim: Transients) -> tuple:
    """Three by three searches of one constraint, each started from its neighbour"""
    level, before = task.chain
    found, count = {}, 0
    for i, slew in enumerate(grid.CONSTRAINT_SLEWS):
        for j, load in enumerate(grid.CONSTRAINT_LOADS):
            edge = runs.ramp(slew)
            start = neighbour(found, i, j)
            if level == "period":
                floor, ceiling = 2 * (edge + 2e-12), 40e-9

                def works(period, slew=slew, load=load):
                    return runs.period_works(sim, slew, load, period)

                guess = 1e-9 + 2 * edge
            else:
                floor, ceiling = edge + 2e-12, 20e-9

                def works(width, slew=slew, load=load):
                    return runs.pulse_works(sim, level == "high", before, slew, load, width)

                guess = 0.3e-9 + edge
            # A neighbour's result lies close, so the first step from it is short
            if start is None:
                result = least(works, guess, floor, ceiling)
            else:
                result = least(works, start, floor, ceiling, growth=1.05)
            found[(i, j)] = result.passed
            count += result.runs
    table = np.array([[found[(i, j)] for j in range(3)] for i in range(3)])
    return task, table, count


def table_points(task: Task, sim: Transients) -> tuple:
    """Every point of one table in turn, then the pin's point"""
    found = {(slew, load): runs.table_point(sim, slew, load) for slew, load in task.points}
    pin = runs.pin_charge(sim) if task.pin else None
    return found, pin


def execute(task: Task):
    """Run one task in a worker, with one ngspice process for all its runs"""
    if task.kind == "leakage":
        return task, runs.leakage(task.cell, task.corner, Path(task.folder)), 1
    if task.kind not in ("points", "chain"):
        raise MeasureError(f"unknown task {task.kind}")
    with Transients(task.cell, task.corner, Path(task.folder)) as sim:
        if task.kind == "points":
            return task, table_points(task, sim), sim.runs
        _, table, count = search_chain(task, sim)
        return task, table, count


def point_task(cell: Cell, corner: Corner, folder: Path, points: list, pin: bool = False) -> Task:
    count = len(list(folder.glob("points*"))) if folder.is_dir() else 0
    return Task("points", cell, corner, str(folder / f"points{count}"), points=tuple(points), pin=pin)


def first_tasks(cell: Cell, corner: Corner, folder: Path) -> list:
    tasks = [point_task(cell, corner, folder, grid.Grid().points, pin=True)]
    tasks.append(Task("leakage", cell, corner, str(folder / "leakage")))
    for level, before in CHAINS:
        tasks.append(Task("chain", cell, corner, str(folder / f"{level}_q{before}"), chain=(level, before)))
    return tasks


def store(figures: Figures, task: Task, result, count):
    """File a finished task's result with its cell"""
    figures.runs += count
    figures.processes += 1
    if task.kind == "points":
        found, pin = result
        figures.points |= found
        if task.pin:
            figures.pin = pin
    elif task.kind == "leakage":
        figures.leakage = result
    else:
        figures.constraints[task.chain] = result


def sharp(figures: Figures) -> tuple:
    """Points to add on each axis where a delay or transition table bends sharply"""
    slews, loads = np.array(figures.grid.slews), np.array(figures.grid.loads)
    added = {"slew": set(), "load": set()}
    for name in ("delay", "transition"):
        for edge in (0, 1):
            values = figures.table(name, edge)

            # Bends along the slew axis, then along the load axis
            along_slew = runs.bends(slews, values, slews)
            along_load = np.max([runs.bends(loads, row, np.full(len(loads), slew))
                                 for slew, row in zip(slews, values)], axis=0)
            for axis, shares, key in ((slews, along_slew, "slew"), (loads, along_load, "load")):
                if not len(shares) or max(shares) <= grid.BEND:
                    continue
                k = int(np.argmax(shares)) + 1
                added[key] |= {(axis[k - 1] + axis[k]) / 2, (axis[k] + axis[k + 1]) / 2}
    return added


def refined(old: grid.Grid, added: dict) -> grid.Grid:
    """The grid with the added points, as far as the limit allows"""
    axes = {}
    for key, axis in (("slew", old.slews), ("load", old.loads)):
        room = grid.MOST_POINTS - len(axis)
        extra = sorted(added[key] - set(axis))[:max(0, room)]
        axes[key] = tuple(sorted(set(axis) | set(extra)))
    return grid.Grid(axes["slew"], axes["load"])


def characterise(cells: list, corner: Corner, folder: Path, size: int, report=print, rounds: int = 2) -> dict:
    """Figures of every cell at one corner"""
    figures = {cell.name: Figures(cell.name, corner.name, corner.vdd, grid.Grid()) for cell in cells}

    # Clear the folders of an earlier run
    for cell in cells:
        shutil.rmtree(folder / cell.name, ignore_errors=True)

    # Start the longest tasks first, so that no worker waits alone at the end
    tasks = [task for cell in cells for task in first_tasks(cell, corner, folder / cell.name)]
    tasks.sort(key=lambda task: LENGTH[task.chain[0] if task.kind == "chain" else task.kind], reverse=True)
    pool = ProcessPoolExecutor(max_workers=size) if size > 1 else None
    try:
        for _ in range(rounds + 1):
            if not tasks:
                break
            results = pool.map(execute, tasks) if pool else map(execute, tasks)
            for task, result, count in results:
                store(figures[task.cell.name], task, result, count)
                if task.kind == "chain":
                    report(f"{task.cell.name} {corner.name}: {task.chain[0]} from Q={task.chain[1]} in {count} runs")

            # Add points where a table bends sharply
            tasks = []
            for cell in cells:
                mine = figures[cell.name]
                wider = refined(mine.grid, sharp(mine))
                if wider != mine.grid:
                    report(f"{cell.name} {corner.name}: points added, slews {len(wider.slews)}, loads {len(wider.loads)}")
                    mine.grid = wider
                    missing = [point for point in wider.points if point not in mine.points]
                    tasks.append(point_task(cell, corner, folder / cell.name, missing))
    finally:
        if pool:
            pool.shutdown()
    return figures
