"""Static master-slave divide-by-2"""

from ..canvas import Canvas
from ..circuit import Circuit
from ..latch import CLOCK_BUFFERS, LatchSpec, add_latch

# Widths in um of the output inverter
OUTPUT_WIDTHS = {"n": 0.76, "p": 0.76}

PORTS = ["CLK", "Q", "VDD", "VSS"]
STORAGE_NETS = ("m_x", "m_y", "s_x", "s_y")

VARIANTS = {
    "bd33_div2_1": LatchSpec(),
    "bd33_div2h10_1": LatchSpec.hardened(1.0),
    "bd33_div2h15_1": LatchSpec.hardened(1.5),
    "bd33_div2h20_1": LatchSpec.hardened(2.0),
}


def divider_circuit(name: str, spec: LatchSpec, canvas: Canvas, sizes: dict = None) -> Circuit:
    """Q toggles on each rising CLK edge; the master is open while CLK is low"""
    circuit = Circuit(name=name, ports=list(PORTS), length=canvas.gate_length,
                      width_bounds=canvas.width_bounds)

    # local clock phases
    buffer = CLOCK_BUFFERS[spec.clock_buffer]
    circuit.nmos("clkb_n", "clkb", "CLK", "VSS", buffer["n"])
    circuit.pmos("clkb_p", "clkb", "CLK", "VDD", buffer["p"])
    circuit.nmos("clkp_n", "clkp", "clkb", "VSS", buffer["n"])
    circuit.pmos("clkp_p", "clkp", "clkb", "VDD", buffer["p"])

    # master takes qm while CLK is low, slave takes m_y while CLK is high
    add_latch(circuit, "m", spec, data="qm", open_n="clkb", open_p="clkp", sizes=sizes)
    add_latch(circuit, "s", spec, data="m_y", open_n="clkp", open_p="clkb", sizes=sizes)

    # output inverter keeps the load off the storage nodes
    circuit.nmos("q_n", "Q", "s_y", "VSS", OUTPUT_WIDTHS["n"])
    circuit.pmos("q_p", "Q", "s_y", "VDD", OUTPUT_WIDTHS["p"])

    # Feed the master from an inverter of its own. A master gate that opens
    # onto Q pulls Q off its rail while the master's keeper is still on.
    circuit.nmos("qm_n", "qm", "s_y", "VSS", OUTPUT_WIDTHS["n"])
    circuit.pmos("qm_p", "qm", "s_y", "VDD", OUTPUT_WIDTHS["p"])
    return circuit
