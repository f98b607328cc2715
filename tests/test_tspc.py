"""TSPC divide-by-2"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from blaze_divider.canvas import bd33
from blaze_divider.cells import tspc
from blaze_divider.cells.columns import WidthError
from blaze_divider.cells.factory import factory
from blaze_divider.cells.tspc_layout import TspcLayout
from blaze_divider.tspc_run import RunError, judge, read_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RAILS = {"VDD": "vdd", "VSS": "vss"}

FLIP_FLOP = {"a_pd", "a_pc", "a_n", "b_p", "b_nd", "b_nc", "qb_p", "qb_nc", "qb_nd"}
CLOCK_BUFFER = {"clkb_n", "clkb_p", "clkp_n", "clkp_p"}
OUTPUT_STAGE = {"q_n", "q_p"}


# Switch-level model of a circuit

def conducts(device, values):
    gate = values.get(device.gate)
    return gate == (1 if device.kind == "nmos" else 0)


def settle(circuit, values):
    """Drive every net that an on path joins to a rail; the others keep their value.

    Return the nets that no on path joins to a rail or to CLK.
    """
    for _ in range(4 * len(circuit.devices)):
        groups = {net: {net} for net in circuit.nets}
        for device in circuit.devices:
            if conducts(device, values):
                joined = groups[device.drain] | groups[device.source]
                for net in joined:
                    groups[net] = joined
        changed = False
        floating = set()
        for net, group in groups.items():
            if net in ("VDD", "VSS", "CLK"):
                continue
            sources = {values[n] for n in group if n in ("VDD", "VSS", "CLK")}
            if len(sources) > 1:
                raise AssertionError(f"{net} joins both rails")
            if not sources:
                floating.add(net)
                continue
            level = sources.pop()
            if values.get(net) != level:
                values[net], changed = level, True
        if not changed:
            return floating
    raise AssertionError("the nets never settle")


def floating_gates(circuit, start, cycles=4):
    """CLK level -> the gate nets that float in it, clocked from start with CLK low"""
    gates = {device.gate for device in circuit.devices}
    # Start the clock buffer settled, as the CLK low level before power-up leaves it
    values = {"VDD": 1, "VSS": 0, "CLK": 0, "clkb": 1, "clkp": 0, **start}
    for net in circuit.nets:
        values.setdefault(net, 0)
    found = {"low": set(), "high": set()}
    levels = []
    for step in range(2 * cycles):
        values["CLK"] = step % 2
        level = "high" if values["CLK"] else "low"
        found[level] |= settle(circuit, values) & gates
        levels.append(values["Q"])
    return found, levels


def storing_levels(found):
    """Each storing net and the one CLK level it floats in"""
    levels = {}
    for level, nets in found.items():
        for net in nets:
            if net in levels:
                raise AssertionError(f"{net} floats in both CLK levels")
            levels[net] = level
    return levels


START = {"a": 0, "b": 1, "qb": 1}


def test_devices_are_the_flip_flop_the_buffer_and_the_output():
    circuit = tspc.tspc_circuit(bd33)
    names = [device.name for device in circuit.devices]
    print(f"devices: {names}")
    assert len(names) == 15 and set(names) == FLIP_FLOP | CLOCK_BUFFER | OUTPUT_STAGE
    assert circuit.ports == ["CLK", "Q", "VDD", "VSS"]
    devices = {device.name: device for device in circuit.devices}

    # Clock the flip-flop from clkp only; CLK reaches the buffer alone
    clocked = {name for name, device in devices.items() if device.gate == "clkp"}
    assert clocked == {"a_pc", "b_p", "b_nc", "qb_nc"}
    assert {name for name, device in devices.items() if device.gate == "CLK"} == {"clkb_n", "clkb_p"}

    # Feed qb back as D
    assert {name for name, device in devices.items() if device.gate == "qb"} == {"a_pd", "a_n", "q_n", "q_p"}
    assert all(device.length == bd33.gate_length for device in circuit.devices)


def test_storing_nets_are_the_gates_that_float():
    circuit = tspc.tspc_circuit(bd33)
    found, _ = floating_gates(circuit, START)
    print(f"floating gates: {found}")
    assert storing_levels(found) == tspc.STORING_NETS


def test_switch_model_divides_by_two():
    _, levels = floating_gates(tspc.tspc_circuit(bd33), START, cycles=6)
    print(f"Q after each CLK level: {levels}")
    assert levels[:4] == [0, 1, 1, 0]
    assert all(levels[k] == levels[k + 1] for k in range(1, len(levels) - 1, 2))


def test_a_storing_net_that_is_driven_is_caught():
    # Tie the first stage's clocked PMOS on, so that a is driven in both levels
    circuit = tspc.tspc_circuit(bd33)
    circuit.devices = [replace(d, gate="VSS") if d.name == "a_pc" else d for d in circuit.devices]
    found, _ = floating_gates(circuit, START)
    assert storing_levels(found) != tspc.STORING_NETS
    assert "a" not in storing_levels(found)


def test_q_drives_nothing_in_the_circuit():
    circuit = tspc.tspc_circuit(bd33)
    on_q = [(d.name, t) for d in circuit.devices for t in ("drain", "gate", "source") if getattr(d, t) == "Q"]
    assert sorted(on_q) == [("q_n", "drain"), ("q_p", "drain")]


# Width bounds of one column

@pytest.mark.parametrize("name,width", [
    ("a_n", 0.81), ("a_pd", 1.57), ("qb_p", 1.57), ("b_p", 0.30), ("q_n", 0.30),
])
def test_widths_at_a_bound_are_taken(name, width):
    circuit = tspc.tspc_circuit(bd33, widths={name: width})
    assert {d.name: d.width for d in circuit.devices}[name] == width


@pytest.mark.parametrize("name,width,message", [
    ("a_n", 0.815, "0.3 to 0.81"),
    ("b_nc", 0.82, "0.3 to 0.81"),
    ("a_pd", 1.575, "0.3 to 1.57"),
    ("q_p", 0.295, "0.3 to 1.57"),
    ("q_n", 0.295, "0.3 to 0.81"),
    ("a_n", math.nan, "takes"),
])
def test_widths_past_a_column_are_refused(name, width, message):
    with pytest.raises(ValueError, match=message):
        tspc.tspc_circuit(bd33, widths={name: width})


def test_unknown_device_width_is_refused():
    with pytest.raises(ValueError, match="unknown device m_x"):
        tspc.tspc_circuit(bd33, widths={"m_x": 0.5})


def test_default_widths_fit_a_column():
    for name, width in tspc.WIDTHS.items():
        limit = bd33.nmos_max_width if name.endswith(("_n", "_nd", "_nc")) else bd33.pmos_max_width
        assert bd33.device_least_width <= width <= limit, name


# Layout against the circuit

def drawn(name, widths=None):
    """The layout's nets and each transistor's gate and source/drain nets"""
    circuit = tspc.tspc_circuit(bd33)
    sizes = tspc.layout_widths(circuit)
    sizes.update(widths or {})
    print(f"laying out {name}")
    cell = factory(bd33).getcreate_cell(name=name, cell_class=TspcLayout, widths=sizes)
    terminals = {}
    for net in cell.circuit.nets:
        for port in net.childports:
            entry = terminals.setdefault(port.inst.name, {"gate": None, "sd": set()})
            if port.name == "gate":
                entry["gate"] = net.name
            elif port.name.startswith("sourcedrain"):
                entry["sd"].add(net.name)
    return cell, terminals, circuit


def test_layout_draws_the_nets_and_devices_of_its_circuit():
    cell, terminals, circuit = drawn("bd33_tspc_nets")
    nets = {net.name for net in cell.circuit.nets}
    print(f"layout nets {sorted(nets)}")
    assert nets == {RAILS.get(net, net) for net in circuit.nets}
    devices = {d.name: d for d in circuit.devices}
    assert set(terminals) == set(devices)
    for name, device in devices.items():
        assert terminals[name]["gate"] == RAILS.get(device.gate, device.gate), name
        assert terminals[name]["sd"] == {RAILS.get(device.drain, device.drain),
                                         RAILS.get(device.source, device.source)}, name


def test_q_drives_nothing_in_the_layout():
    cell, _, _ = drawn("bd33_tspc_nets")
    ports = sorted((port.inst.name, port.name) for port in cell.circuit.nets["Q"].childports)
    print(f"on Q: {ports}")
    assert [inst for inst, _ in ports] == ["q_n", "q_p"]
    assert all(terminal.startswith("sourcedrain") for _, terminal in ports)


def test_layout_limits_match_the_canvas():
    cell, _, _ = drawn("bd33_tspc_nets")
    nmos_max, pmos_max = cell.layout_constraints.width_limits
    assert abs(nmos_max - bd33.nmos_max_width) <= 0.001
    assert abs(pmos_max - bd33.pmos_max_width) <= 0.001


@pytest.mark.parametrize("name,width", [("b_nd", 0.82), ("qb_p", 1.58)])
def test_layout_refuses_a_device_past_its_column(name, width):
    with pytest.raises(WidthError, match=f"{name} is {width} um wide"):
        drawn(f"bd33_tspc_wide_{name}", {name: width})


def test_committed_schematic_is_the_circuit():
    from blaze_divider.views import spice

    committed = (ROOT / "spice" / f"{tspc.NAME}.spice").read_text()
    assert committed == spice.text(tspc.tspc_circuit(bd33), bd33)


def test_start_states_give_q_low():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "bd33.toml").read_text())
    assert tspc.NAME in config["library"]["cells"]
    entry = next(cell for cell in config["cell"] if cell["name"] == tspc.NAME)
    start = {net: 1 if value == "vdd" else 0 for net, value in entry["start"].items()}
    assert set(tspc.STORING_NETS) <= set(start)
    _, levels = floating_gates(tspc.tspc_circuit(bd33), start, cycles=1)
    assert levels[0] == 0


# Judging a toggling run

PERIOD = 10e-9


def wave(levels, vdd=3.3, points=40):
    """Rows of (time, clk, q) with Q at one level for each half period from 0"""
    rows = []
    for half, level in enumerate(levels):
        for i in range(points):
            time = (half + i / points) * 0.5 * PERIOD
            clk = vdd if (time / PERIOD) % 1.0 >= 0.5 else 0.0
            rows.append((time, clk, level * vdd))
    return rows


def toggling(cycles):
    # Q changes at each rising edge, half a period in
    return [((half + 1) // 2) % 2 for half in range(2 * cycles + 4)]


def test_toggling_q_divides():
    divides, levels, fault = judge(wave(toggling(4)), 3.3, PERIOD, cycles=4)
    print(f"levels {levels}")
    assert divides and fault is None


def test_q_toggling_on_both_edges_fails():
    divides, _, fault = judge(wave([h % 2 for h in range(12)]), 3.3, PERIOD, cycles=4)
    assert not divides and "falling edge" in fault


def test_stuck_q_fails():
    divides, _, fault = judge(wave([1] * 12), 3.3, PERIOD, cycles=4)
    assert not divides and "did not toggle" in fault


def test_q_off_its_rails_fails():
    rows = [(t, clk, 0.5 * q) for t, clk, q in wave(toggling(4))]
    divides, _, fault = judge(rows, 3.3, PERIOD, cycles=4)
    assert not divides and "off both rails" in fault


def test_short_run_is_refused():
    with pytest.raises(RunError, match="before 4 cycles"):
        judge(wave(toggling(1)), 3.3, PERIOD, cycles=4)


@pytest.mark.parametrize("case,message", [
    ("tspc_wave_garbled.txt", "not numbers"),
    ("tspc_wave_columns.txt", "not 4"),
    ("tspc_wave_missing.txt", "no waveform"),
])
def test_garbled_or_missing_waveform_is_refused(case, message):
    with pytest.raises(RunError, match=message):
        read_wave(CASES / case)


def test_waveform_reader_takes_clk_and_q():
    rows = read_wave(CASES / "tspc_wave_good.txt")
    assert rows == [(0.0, 0.0, 3.3), (1e-9, 0.0, 3.29)]
