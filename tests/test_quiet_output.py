"""Q and the master's input in every divider"""

import itertools
import re
from pathlib import Path

import pytest

from blaze_divider.canvas import bd33
from blaze_divider.cells.divider import VARIANTS, divider_circuit
from blaze_divider.cells.divider_layout import DividerLayout
from blaze_divider.cells.factory import factory
from blaze_divider.generate import divider_widths
from blaze_divider.latch import RATIOS, LatchSpec
from blaze_divider.views import spice

ROOT = Path(__file__).resolve().parents[1]
SWITCHES = ("split_feedback", "parallel_pmos", "stacked_nmos")
TERMINALS = ("drain", "gate", "source", "body")

OUTPUT_STAGE = [("q_n", "drain"), ("q_p", "drain")]
MASTER_COPY = [("m_in_n", "drain"), ("m_in_p", "drain"), ("qm_n", "drain"), ("qm_p", "drain")]


def study_specs():
    """Every combination of the steps that generate --help lists"""
    specs = {}
    for ratio in RATIOS:
        for values in itertools.product((False, True), repeat=len(SWITCHES)):
            steps = dict(zip(SWITCHES, values))
            name = f"ratio{ratio:g}-" + "-".join(key for key, value in steps.items() if value)
            specs[name.rstrip("-")] = LatchSpec.from_steps(lower_pmos_ratio=ratio, **steps)
    return specs


SPECS = {**VARIANTS, **study_specs()}


def terminals(device):
    """A circuit device's terminals, its body taken from its kind"""
    body = "VSS" if device.kind == "nmos" else "VDD"
    return {"drain": device.drain, "gate": device.gate, "source": device.source, "body": body}


def circuit_devices(name, spec):
    return {d.name: terminals(d) for d in divider_circuit(name, spec, bd33).devices}


def schematic_devices(text, cell):
    """Each device of one subcircuit of a SPICE schematic, with its four terminals"""
    match = re.search(rf"(?ms)^\.subckt {re.escape(cell)} .*?^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {cell}")
    devices = {}
    for line in match[0].splitlines()[1:-1]:
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if not fields[0].startswith("X") or len(fields) < 6:
            raise ValueError(f"{cell}: unread line {line!r}")
        devices[fields[0][1:]] = dict(zip(TERMINALS, fields[1:5]))
    if not devices:
        raise ValueError(f"{cell} has no device")
    return devices


def on_net(devices, net):
    """Every (device, terminal) pair that touches net"""
    return sorted(
        (name, terminal) for name, ends in devices.items() for terminal, value in ends.items() if value == net
    )


def check_divider(devices):
    """Q only on the output stage, and the master's gate between qm and m_x"""
    assert on_net(devices, "Q") == OUTPUT_STAGE
    assert on_net(devices, "qm") == MASTER_COPY
    for name in ("m_in_n", "m_in_p"):
        assert (devices[name]["drain"], devices[name]["source"]) == ("qm", "m_x"), name
    for name in ("qm_n", "qm_p"):
        assert devices[name]["gate"] == "s_y", name


@pytest.mark.parametrize("name", list(SPECS))
def test_q_drives_nothing_in_the_circuit(name):
    print(f"checking {name}")
    check_divider(circuit_devices("bd33_div2x_1", SPECS[name]))


@pytest.mark.parametrize("cell", list(VARIANTS))
def test_q_drives_nothing_in_the_committed_schematic(cell):
    path = ROOT / "spice" / f"{cell}.spice"
    print(f"reading {path}")
    check_divider(schematic_devices(path.read_text(), cell))


def layout_ports(cell, net):
    """Every (transistor, terminal) pair on a net of a divider's drawn layout"""
    spec = VARIANTS[cell]
    widths = divider_widths(divider_circuit(cell, spec, bd33))
    drawn = factory(bd33).getcreate_cell(
        name=f"{cell}_quiet", cell_class=DividerLayout, widths=widths, spec=spec,
    )
    return sorted((port.inst.name, port.name) for port in drawn.circuit.nets[net].childports)


@pytest.mark.parametrize("cell", list(VARIANTS))
def test_q_drives_nothing_in_the_layout(cell):
    print(f"laying out {cell}")
    assert layout_ports(cell, "Q") == [("q_n", "sourcedrain1"), ("q_p", "sourcedrain1")]
    assert layout_ports(cell, "qm") == [
        ("m_in_n", "sourcedrain1"), ("m_in_p", "sourcedrain1"),
        ("qm_n", "sourcedrain2"), ("qm_p", "sourcedrain2"),
    ]
    assert {("m_in_n", "sourcedrain2"), ("m_in_p", "sourcedrain2")} <= set(layout_ports(cell, "m_x"))


def test_master_fed_from_q_fails():
    devices = circuit_devices("bd33_div2_1", VARIANTS["bd33_div2_1"])
    for name in ("m_in_n", "m_in_p"):
        devices[name] = {**devices[name], "drain": "Q"}
    with pytest.raises(AssertionError):
        check_divider(devices)


def test_second_driver_on_q_fails():
    devices = circuit_devices("bd33_div2_1", VARIANTS["bd33_div2_1"])
    devices["qm_n"] = {**devices["qm_n"], "drain": "Q"}
    with pytest.raises(AssertionError):
        check_divider(devices)


def test_q_on_a_gate_fails():
    devices = circuit_devices("bd33_div2_1", VARIANTS["bd33_div2_1"])
    devices["s_up_n"] = {**devices["s_up_n"], "gate": "Q"}
    with pytest.raises(AssertionError):
        check_divider(devices)


def test_schematic_reader_gives_the_circuit_terminals():
    circuit = divider_circuit("bd33_div2_1", VARIANTS["bd33_div2_1"], bd33)
    written = schematic_devices(spice.text(circuit, bd33), "bd33_div2_1")
    assert written == {d.name: terminals(d) for d in circuit.devices}


def test_every_study_combination_is_checked():
    assert len(study_specs()) == len(RATIOS) * 2 ** len(SWITCHES)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit"),
    (".subckt bd33_div2_1 CLK Q VDD VSS\n.ends bd33_div2_1\n", "has no device"),
    (".subckt bd33_div2_1 CLK Q VDD VSS\nXq_n Q s_y\n.ends bd33_div2_1\n", "unread line"),
    (".subckt bd33_div2_1 CLK Q VDD VSS\nMq_n Q s_y VSS VSS n\n.ends bd33_div2_1\n", "unread line"),
])
def test_missing_or_garbled_schematic_fails(text, message):
    with pytest.raises(ValueError, match=message):
        schematic_devices(text, "bd33_div2_1")
