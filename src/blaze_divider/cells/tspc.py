"""TSPC divide-by-2"""

from ..canvas import Canvas
from ..circuit import Circuit

NAME = "bd33_div2t_1"
PORTS = ["CLK", "Q", "VDD", "VSS"]

# Nets that hold the state on a floating gate in one CLK level, and the level
STORING_NETS = {"a": "high", "b": "high", "qb": "low"}

# Device widths in um. The series pairs take the column's full NMOS, and the
# two series PMOS of the first stage twice the plain inverter's PMOS.
WIDTHS = {
    "clkb_n": 0.81, "clkb_p": 1.52,
    "clkp_n": 0.81, "clkp_p": 1.52,
    "a_pd": 1.52, "a_pc": 1.52, "a_n": 0.81,
    "b_p": 0.76, "b_nd": 0.81, "b_nc": 0.81,
    "qb_p": 1.52, "qb_nc": 0.81, "qb_nd": 0.81,
    "q_n": 0.76, "q_p": 0.76,
}


def tspc_circuit(canvas: Canvas, name: str = NAME, widths: dict = None) -> Circuit:
    """Q toggles on each rising CLK edge; qb is the flip-flop's inverted output and its D"""
    sizes = dict(WIDTHS)
    unknown = sorted(set(widths or {}) - set(sizes))
    if unknown:
        raise ValueError(f"unknown device {', '.join(unknown)}; the devices are {', '.join(sizes)}")
    sizes.update(widths or {})
    circuit = Circuit(name=name, ports=list(PORTS), length=canvas.gate_length,
                      width_bounds=canvas.width_bounds)

    # local clock phases
    circuit.nmos("clkb_n", "clkb", "CLK", "VSS", sizes["clkb_n"])
    circuit.pmos("clkb_p", "clkb", "CLK", "VDD", sizes["clkb_p"])
    circuit.nmos("clkp_n", "clkp", "clkb", "VSS", sizes["clkp_n"])
    circuit.pmos("clkp_p", "clkp", "clkb", "VDD", sizes["clkp_p"])

    # first stage, a = !qb while CLK is low
    circuit.pmos("a_pd", "a_p", "qb", "VDD", sizes["a_pd"])
    circuit.pmos("a_pc", "a", "clkp", "a_p", sizes["a_pc"])
    circuit.nmos("a_n", "a", "qb", "VSS", sizes["a_n"])

    # second stage, b precharged while CLK is low and pulled down from a while high
    circuit.pmos("b_p", "b", "clkp", "VDD", sizes["b_p"])
    circuit.nmos("b_nd", "b", "a", "b_n", sizes["b_nd"])
    circuit.nmos("b_nc", "b_n", "clkp", "VSS", sizes["b_nc"])

    # Put the third stage's clocked NMOS next to qb, so that qb, which floats
    # while CLK is low, never shares charge with the stack's inner node
    circuit.pmos("qb_p", "qb", "b", "VDD", sizes["qb_p"])
    circuit.nmos("qb_nc", "qb", "clkp", "qb_n", sizes["qb_nc"])
    circuit.nmos("qb_nd", "qb_n", "b", "VSS", sizes["qb_nd"])

    # output inverter keeps the load off qb
    circuit.nmos("q_n", "Q", "qb", "VSS", sizes["q_n"])
    circuit.pmos("q_p", "Q", "qb", "VDD", sizes["q_p"])
    return circuit


def layout_widths(circuit: Circuit) -> dict:
    """Each device's width by name, as the layout draws it"""
    return {device.name: device.width for device in circuit.devices}
