"""Outcomes shared by the benches of one run"""

import fcntl
import hashlib
import pickle
import re
from pathlib import Path

from .ngspice import SimulationError


def sources() -> str:
    """A digest of the package's sources, so that a share never serves another version's outcome"""
    digest = hashlib.sha256()
    for path in sorted(Path(__file__).resolve().parent.rglob("*.py")):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def subcircuit(netlist: str, cell: str) -> str:
    """The cell's subcircuit in a netlist file"""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", Path(netlist).read_text())
    if not match:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    return match[0]


def key(*parts) -> str:
    """A short digest of everything that decides an outcome, with the package's sources"""
    digest = hashlib.sha256()
    for part in (*parts, sources()):
        digest.update(str(part).encode() + b"\0")
    return digest.hexdigest()[:20]


def take_or_make(folder: str, stem: str, make, kind: type) -> tuple:
    """(outcome, taken): the outcome from the share where another bench has made it, or made here and left there.

    One lock per outcome lets the first bench make it while any other that
    needs it waits, so it is made once per run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{stem}.pickle"
    with open(folder / f"{stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            try:
                outcome = pickle.loads(path.read_bytes())
            except (pickle.UnpicklingError, EOFError, AttributeError, ValueError) as error:
                raise SimulationError(f"the share {path} is garbled: {error}") from None
            if not isinstance(outcome, kind):
                raise SimulationError(f"the share {path} is garbled: it holds no {kind.__name__}")
            return outcome, True
        outcome = make()
        written = path.with_suffix(".part")
        written.write_bytes(pickle.dumps(outcome))
        written.rename(path)
        return outcome, False
