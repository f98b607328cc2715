"""Divider power: simulation against the hand calculation"""

import os
import sys
import time
from pathlib import Path

import pytest

from blaze_divider.characterise import handcalc, power
from blaze_divider.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
FREQUENCY = 100e6

# Both cells measure 1.09, and a hand figure off by 2 either way would give 0.55 or 2.2
BAND = (0.8, 1.4)


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    """Run from the repository root, where the corner limits are read"""
    monkeypatch.chdir(ROOT)


def fake_ngspice(folder: Path, monkeypatch, fault: str):
    """Put a stand-in ngspice that plants one fault first on the path"""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_FAULT", fault)


@pytest.mark.parametrize("cell", ["bd33_div2_1", "bd33_div2h20_1"])
def test_simulated_power_matches_the_hand_calculation(cell, tmp_path):
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")

    started = time.monotonic()
    print(f"{cell}: simulating 6 CLK periods at {FREQUENCY / 1e6:g} MHz, typ")
    simulated = power.average_power(netlist, cell, "typ", FREQUENCY, tmp_path / "run")
    print(f"{cell}: simulated in {time.monotonic() - started:.1f} s")

    hand = handcalc.hand_power(netlist, cell, "typ", FREQUENCY)
    print("\n".join(handcalc.table_lines(hand["nets"])))
    ratio = simulated["vdd_w"] / hand["vdd_w"]
    print(f"{cell}: VDD {simulated['vdd_w'] * 1e6:.2f} uW simulated, {hand['vdd_w'] * 1e6:.2f} uW from C V^2 f "
          f"({hand['switched_f'] * 1e15:.2f} fF switched), ratio {ratio:.3f}; "
          f"CLK source {simulated['clk_w'] * 1e6:.2f} uW")

    assert simulated["runs"] == 1 and simulated["frequency_hz"] == FREQUENCY
    assert BAND[0] <= ratio <= BAND[1], f"{cell}: simulated over hand power is {ratio:.3f}, outside {BAND}"


@pytest.mark.parametrize("fault", ["garbled", "short", "nan", "error", "exit", "missing"])
def test_bad_ngspice_run_fails(fault, tmp_path, monkeypatch):
    fake_ngspice(tmp_path / "bin", monkeypatch, fault)
    print(f"stand-in ngspice with the fault {fault}")
    with pytest.raises(SimulationError) as raised:
        power.average_power(CASES / "div2_buffer.spice", "bd33_div2_buffer", "typ", FREQUENCY, tmp_path / "run")
    print(f"refused: {raised.value}")


def test_clean_stand_in_run_passes(tmp_path, monkeypatch):
    # Show that the faults above, and not the stand-in itself, fail those runs
    fake_ngspice(tmp_path / "bin", monkeypatch, "none")
    found = power.average_power(CASES / "div2_buffer.spice", "bd33_div2_buffer", "typ", FREQUENCY,
                                tmp_path / "run")
    print(f"stand-in run read as {found}")
    assert found["vdd_w"] == pytest.approx(3.3 * 1.5e-5)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    print("no ngspice on the path")
    with pytest.raises(SimulationError, match="cannot start ngspice"):
        power.average_power(CASES / "div2_buffer.spice", "bd33_div2_buffer", "typ", FREQUENCY, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    print("netlist that is not there")
    with pytest.raises(FileNotFoundError):
        power.average_power(tmp_path / "none.spice", "bd33_div2_1", "typ", FREQUENCY, tmp_path / "run")


def test_q_that_follows_clk_fails(tmp_path):
    print("buffer posing as a divider, run in ngspice")
    with pytest.raises(SimulationError, match="Q crosses") as raised:
        power.average_power(CASES / "div2_buffer.spice", "bd33_div2_buffer", "typ", FREQUENCY, tmp_path / "run")
    print(f"refused: {raised.value}")


def test_hand_calculation_of_an_inverter():
    nets = handcalc.net_capacitance(CASES / "handcalc_lines.spice", "bd33_inverter", "tt", 3.3)
    devices = handcalc.devices("tt", 3.3)
    nmos, pmos = devices["sg13_hv_nmos"], devices["sg13_hv_pmos"]
    print("\n".join(handcalc.table_lines(nets)))

    # Check the gate and drain sums against the device figures
    gate = nmos.gate(0.76e-6, 0.45e-6) + pmos.gate(0.76e-6, 0.45e-6)
    drains = nmos.junction(0.2584e-12, 2.2e-6, 0.76e-6) + pmos.junction(0.2584e-12, 2.2e-6, 0.76e-6)
    assert set(nets) == {"A", "Y"}
    assert nets["A"]["total"] == pytest.approx(0.5e-15 + gate)
    assert nets["Y"]["total"] == pytest.approx(1.5e-15 + drains)

    # Check Cox against 3.9 * eps0 / 7.4256 nm, the NMOS card's oxide
    assert nmos.cox == pytest.approx(4.6503e-3, rel=1e-4)


@pytest.mark.parametrize("cell", ["bd33_resistor", "bd33_no_area", "bd33_bad_value", "bd33_other_model",
                                  "bd33_absent"])
def test_hand_calculation_refuses_a_line_it_cannot_read(cell):
    print(f"hand calculation of {cell}")
    with pytest.raises(handcalc.NetlistError) as raised:
        handcalc.net_capacitance(CASES / "handcalc_lines.spice", cell, "tt", 3.3)
    print(f"refused: {raised.value}")
