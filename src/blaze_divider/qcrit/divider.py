"""States and storage nodes of the static divide-by-2"""

import re
import tomllib
from pathlib import Path

from .strike import Target

# (Q, CLK) states; the master stores while CLK is high and the slave while it is low
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
LATCH_NETS = ("x", "y", "f")


def levels(q: int, clk: int) -> dict:
    """Every latch net's level in one state"""
    if clk:
        master = {"m_x": 1 - q, "m_y": q, "m_f": 1 - q}
    else:
        master = {"m_x": q, "m_y": 1 - q, "m_f": q}
    slave = {"s_x": q, "s_y": 1 - q, "s_f": q}
    return {**master, **slave}


def storing(clk: int) -> str:
    """The latch that is opaque at this CLK level"""
    return "m" if clk else "s"


def nets_of(netlist: str, cell: str) -> set:
    """Net names that the cell's subcircuit uses"""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", netlist)
    if not match:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    return set(re.findall(r"[A-Za-z_]\w*", match[1]))


def storage_nodes(netlist: str, cell: str, clk: int) -> list:
    """The storing latch's nodes; f only where the split feedback has it"""
    latch, nets = storing(clk), nets_of(netlist, cell)
    found = [f"{latch}_{part}" for part in LATCH_NETS if f"{latch}_{part}" in nets]
    for part in ("x", "y"):
        if f"{latch}_{part}" not in found:
            raise ValueError(f"{cell} has no net {latch}_{part}")
    return found


def compared(node: str) -> str:
    """The plain node that a hardened node is held against"""
    return {"m_f": "m_x", "s_f": "s_x"}.get(node, node)


def states_of(node: str) -> list:
    """The two states in which a latch node stores"""
    clk = 1 if node.startswith("m_") else 0
    return [(q, c) for q, c in STATES if c == clk]


def target(netlist_path: Path, header: str, cell: str, node: str, state: tuple, vdd: float) -> Target:
    """Strike one storage node of one divider in one state"""
    text = Path(netlist_path).read_text()
    nets = nets_of(text, cell)
    q, clk = state
    expected = {f"xdut.{net}": level for net, level in levels(q, clk).items() if net in nets}
    if f"xdut.{node}" not in expected:
        raise ValueError(f"{cell} has no storage net {node}")
    circuit = "\n".join([
        header.rstrip(),
        f'.include "{Path(netlist_path).resolve()}"',
        "vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"vclk CLK 0 {vdd * clk:g}",
        f"xdut CLK Q VDD VSS {cell}",
    ])
    return Target(
        name=f"{cell} {node} Q={q} CLK={clk}", circuit=circuit, struck=f"xdut.{node}",
        expected=expected, vdd=vdd,
        pairs=[(f"xdut.{latch}_x", f"xdut.{latch}_y") for latch in ("m", "s")],
    )


def corners(limits: Path = Path("signoff/bd33.limits.toml")) -> dict:
    """The locked corners: name -> (process, vdd, temp)"""
    with open(limits, "rb") as stream:
        table = tomllib.load(stream)
    return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"])) for c in table["corner"]}


def own_header(corner: str, limits: Path = Path("signoff/bd33.limits.toml")) -> tuple:
    """Model lines of one corner for runs outside signoff, and its supply"""
    process, vdd, temp = corners(limits)[corner]
    return f".lib cornerMOShv.lib mos_{process}\n.temp {temp:g}\n.param vdd={vdd:g}\n", vdd
