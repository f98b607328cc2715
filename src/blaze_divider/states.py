"""Latch levels of the divide-by-2 in each state"""

import re

# (Q, CLK) states; the master stores while CLK is high and the slave while it is low
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
# The TSPC's nets that float in some state, which an operating point alone cannot hold
FLOATING_NETS = ("a", "b", "qb")
LATCH_NETS = ("x", "y", "f")


def levels(q: int, clk: int) -> dict:
    """Every latch net's level in one state, and that of qm, the master's copy of Q"""
    if clk:
        master = {"m_x": 1 - q, "m_y": q, "m_f": 1 - q}
    else:
        master = {"m_x": q, "m_y": 1 - q, "m_f": q}
    slave = {"s_x": q, "s_y": 1 - q, "s_f": q}
    return {**master, **slave, "qm": q, **tspc_levels(q, clk)}


def tspc_levels(q: int, clk: int) -> dict:
    """The TSPC divider's stage nets in one state.

    While CLK is low, a follows Q and b is precharged. While CLK is high, b
    holds the value it evaluated at the rising edge, the complement of Q, and
    a is 0: driven so from qb when Q is 0, floating since the edge when Q is 1.
    """
    if clk:
        return {"a": 0, "b": q, "qb": 1 - q}
    return {"a": q, "b": 1, "qb": 1 - q}


def storing(clk: int) -> str:
    """The latch that is opaque at this CLK level"""
    return "m" if clk else "s"


def nets_of(netlist: str, cell: str) -> set:
    """Net names that the cell's subcircuit uses"""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", netlist)
    if not match:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    return set(re.findall(r"[A-Za-z_]\w*", match[1]))
