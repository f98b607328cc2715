"""ngspice sessions and their run folders"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# Lines of ngspice's output that void a run
FATAL = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|is not a valid .* line, ignored|Undefined parameter|Unable to open input file|"
    r"could not find a valid modelname|^Too (few|many) parameters for subcircuit|"
    r"no such vector|IC on non-existent node"
)
VALUE = re.compile(r"^(?:ngspice \d+ -> )?([a-z_]\w*)\s+=\s+(\S+)", re.I)
MARK = "qcrit_done"


class SimulationError(Exception):
    """ngspice failed, or printed less than was asked of it"""


def prepare(folder: Path):
    """Give a run folder the kit's start-up file unless signoff has set one"""
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    shutil.copy(Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")


class Session:
    """One ngspice process that loads a deck once and runs many analyses"""

    def __init__(self, deck: Path, program: str = "ngspice"):
        self.deck = Path(deck)
        self.log = self.deck.with_suffix(".log")
        self.count = 0
        environment = dict(os.environ, PDK="ihp-sg13g2")
        try:
            self.process = subprocess.Popen(
                [program, "-p", self.deck.name], cwd=self.deck.parent, env=environment,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, bufsize=1)
        except OSError as error:
            raise SimulationError(f"cannot start {program}: {error}") from None
        self.logfile = open(self.log, "w")
        self.ask(["set num_threads=1"])

    def ask(self, commands: list) -> dict:
        """Send commands, read up to the mark, and return every 'name = value' line"""
        self.count += 1
        mark = f"{MARK}_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped; see {self.log}") from None
        values, faults = {}, []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice stopped before it answered; see {self.log}")
            self.logfile.write(line)
            text = line.rstrip("\n")
            if text.endswith(mark) and "echo" not in text:
                break
            if FATAL.search(text):
                faults.append(text.strip())
            match = VALUE.match(text)
            if match:
                values[match[1].lower()] = match[2]
        if faults:
            raise SimulationError(f"ngspice: {faults[0]}; see {self.log}")
        return values

    def close(self):
        """Quit ngspice and keep its log"""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.logfile.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def fan_out(function, jobs: list, size: int):
    """Each job's result in order, from a pool of size processes or from this one where size is 1.

    A failed job stops the lot, and the jobs not yet started are cancelled.
    """
    if size <= 1:
        yield from map(function, jobs)
        return
    pool = ProcessPoolExecutor(max_workers=size)
    try:
        yield from pool.map(function, jobs)
    finally:
        pool.shutdown(cancel_futures=True)


def workers(corners: int = 1) -> int:
    """Pool size: the cores this process may use, shared by the corners that run at once"""
    return max(1, len(os.sched_getaffinity(0)) // max(1, corners))


def label(node: str) -> str:
    """A measure name's part for a node path, such as xdut_m_x for xdut.m_x"""
    return node.replace(".", "_").lower()


def number(values: dict, name: str) -> float:
    """One measured value, which must be there and be a finite number"""
    if name not in values:
        raise SimulationError(f"ngspice printed no value for {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {values[name]}, which is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"ngspice printed {name} = {values[name]}")
    return value
