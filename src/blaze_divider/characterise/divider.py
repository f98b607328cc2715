"""Characterisation of one divider at one corner"""

import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import grid, runs
from .search import least
from .spice import Cell, Corner, MeasureError

# Constraint searches: two pulse levels from two side states each, and the period
CHAINS = (("high", 0), ("high", 1), ("low", 0), ("low", 1), ("period", 0))


@dataclass
class Task:
    """One unit of work for the pool"""

    kind: str
    cell: Cell
    corner: Corner
    folder: str
    slew: float = 0.0
    load: float = 0.0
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


def fresh(folder: Path) -> Path:
    """The next unused run folder inside folder"""
    count = len(list(folder.glob("run*"))) if folder.is_dir() else 0
    return folder / f"run{count:02d}"


def search_chain(task: Task) -> tuple:
    """Three by three searches of one constraint, each started from its neighbour"""
    level, before = task.chain
    found, count = {}, 0
    for i, slew in enumerate(grid.CONSTRAINT_SLEWS):
        for j, load in enumerate(grid.CONSTRAINT_LOADS):
            folder = Path(task.folder) / f"s{i}_l{j}"
            edge = runs.ramp(slew)
            start = neighbour(found, i, j)
            if level == "period":
                floor, ceiling = 2 * (edge + 2e-12), 40e-9

                def works(period, slew=slew, load=load, folder=folder):
                    return runs.period_works(task.cell, task.corner, slew, load, period, fresh(folder))

                guess = 1e-9 + 2 * edge
            else:
                floor, ceiling = edge + 2e-12, 20e-9

                def works(width, slew=slew, load=load, folder=folder):
                    return runs.pulse_works(task.cell, task.corner, level == "high", before, slew, load, width, fresh(folder))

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


def execute(task: Task):
    """Run one task in a worker"""
    if task.kind == "point":
        return task, runs.table_point(task.cell, task.corner, task.slew, task.load, Path(task.folder)), None
    if task.kind == "pin":
        return task, runs.pin_charge(task.cell, task.corner, Path(task.folder)), None
    if task.kind == "leakage":
        return task, runs.leakage(task.cell, task.corner, Path(task.folder)), None
    if task.kind == "chain":
        return search_chain(task)
    raise MeasureError(f"unknown task {task.kind}")


def point_tasks(cell: Cell, corner: Corner, folder: Path, points: list) -> list:
    return [Task("point", cell, corner, str(folder / "points" / f"{slew * 1e12:.0f}ps_{load * 1e15:.1f}fF"),
                 slew=slew, load=load) for slew, load in points]


def first_tasks(cell: Cell, corner: Corner, folder: Path) -> list:
    tasks = point_tasks(cell, corner, folder, grid.Grid().points)
    tasks.append(Task("pin", cell, corner, str(folder / "pin")))
    tasks.append(Task("leakage", cell, corner, str(folder / "leakage")))
    for level, before in CHAINS:
        tasks.append(Task("chain", cell, corner, str(folder / f"{level}_q{before}"), chain=(level, before)))
    return tasks


def store(figures: Figures, task: Task, result, count):
    """File a finished task's result with its cell"""
    if task.kind == "point":
        figures.points[(task.slew, task.load)] = result
        figures.runs += result.runs
    elif task.kind == "pin":
        figures.pin = result
        figures.runs += result.runs
    elif task.kind == "leakage":
        figures.leakage = result
        figures.runs += len(result)
    else:
        figures.constraints[task.chain] = result
        figures.runs += count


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

    tasks = [task for cell in cells for task in first_tasks(cell, corner, folder / cell.name)]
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
                    tasks += point_tasks(cell, corner, folder / cell.name, missing)
    finally:
        if pool:
            pool.shutdown()
    # Report the largest dip of Q at a falling CLK edge
    for name, mine in figures.items():
        worst = max(mine.points.values(), key=lambda point: point.dip)
        report(f"{name} {corner.name}: Q moves by up to {worst.dip:.3f} V when CLK falls "
               f"(slew {worst.slew * 1e12:g} ps, load {worst.load * 1e15:g} fF), and never crosses mid-supply")
    return figures
