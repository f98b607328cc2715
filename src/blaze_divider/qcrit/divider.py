"""States and storage nodes of the static divide-by-2"""

from pathlib import Path

from ..states import LATCH_NETS, STATES, levels, nets_of, storing
from .strike import Target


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
