"""Short run of a study cell: division, delays, energy and failures"""

import csv
import os
import sys
from pathlib import Path

import pytest

from blaze_divider.characterise import reader
from blaze_divider.characterise.spice import MeasureError
from blaze_divider.steps import short_run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "quiet_cells.spice"
LIMITS = ROOT / "signoff/bd33_steps.limits.toml"
HEADER = ".temp 25\n"

# Figures of the stand-in, from its constants
RISE, FALL = 400e-12, 450e-12


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """Put a stand-in ngspice on the path; the test sets its fault"""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_short_run.py"}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))

    def plant(fault: str = "none", drift: float = 0.0):
        monkeypatch.setenv("FAKE_FAULT", fault)
        monkeypatch.setenv("FAKE_DRIFT", repr(drift))
        print(f"stand-in ngspice with fault {fault}, drift {drift * 1e12:g} ps per edge")
    return plant


def run(tmp_path, vdd: float = 3.3):
    return short_run.short_run(NETLIST, "bd33_div2_1", HEADER, vdd, tmp_path / "run", "typ")


def test_the_energy_per_cycle_matches_a_hand_calculation(tmp_path, fake):
    fake()
    found = run(tmp_path)

    # Each Q rise draws a 3 mA triangle of 200 ps base (0.3 pC) and each fall a 1 mA one
    # (0.1 pC), so a CLK cycle averages 0.2 pC; 1 uA of leakage adds 5 fC per 5 ns cycle.
    # 3.3 V * 0.205 pC = 676.5 fJ.
    print(f"rise {found.rise * 1e12:.3f} ps, fall {found.fall * 1e12:.3f} ps, energy {found.energy * 1e15:.3f} fJ")
    assert found.energy == pytest.approx(676.5e-15, rel=1e-6)
    assert found.rise == pytest.approx(RISE, abs=1e-15)
    assert found.fall == pytest.approx(FALL, abs=1e-15)


def test_the_energy_scales_with_vdd(tmp_path, fake):
    fake()
    found = run(tmp_path, vdd=3.0)
    print(f"at 3.0 V: {found.energy * 1e15:.3f} fJ")
    assert found.energy == pytest.approx(3.0 * 0.205e-12, rel=1e-6)


@pytest.mark.parametrize("fault, words", [
    ("stuck", "crosses mid-supply 0 times in CLK period 0"),
    ("every_other", "crosses mid-supply 0 times in CLK period 1"),
    ("glitch", "crosses mid-supply 3 times in CLK period 3"),
])
def test_a_divider_that_does_not_divide_fails(tmp_path, fake, fault, words):
    fake(fault)
    with pytest.raises(short_run.DivisionError, match=words) as caught:
        run(tmp_path)
    print(caught.value)


@pytest.mark.parametrize("fault, words", [
    ("missing", "wrote no"),
    ("garbled", "not a number"),
    ("nan", "nan or inf"),
    ("error", "ngspice: Error"),
    ("exit", "ngspice stopped"),
    ("no_clock", "v\\(CLK\\) does not rise"),
])
def test_a_failed_or_unreadable_run_fails(tmp_path, fake, fault, words):
    fake(fault)
    with pytest.raises(MeasureError, match=words) as caught:
        run(tmp_path)
    print(caught.value)


@pytest.mark.parametrize("drift, settled", [(2.5e-12, True), (2.6e-12, False)])
def test_delays_that_drift_past_the_limit_fail(tmp_path, fake, drift, settled):
    # The rise delays of edges 4 and 6 differ by twice the drift; the limit is 1% of their mean plus 1 ps
    fake("none", drift)
    if settled:
        found = run(tmp_path)
        print(f"drift {drift * 1e12:g} ps: rise {found.rise * 1e12:.3f} ps passes")
        assert found.rise == pytest.approx(RISE + 5 * drift, abs=1e-15)
    else:
        with pytest.raises(MeasureError, match="has not settled") as caught:
            run(tmp_path)
        print(caught.value)


@pytest.mark.parametrize("values, settled", [
    ([100.0, 101.0], True), ([101.0, 100.0], True),
    ([100.0, 101.01], False), ([101.01, 100.0], False),
])
def test_energies_of_the_two_q_periods_agree_within_one_percent(values, settled):
    if settled:
        short_run.agree(values, short_run.ENERGY_SPREAD, 0.0, "energy", "cell")
        print(f"{values} agree")
    else:
        with pytest.raises(MeasureError, match="has not settled"):
            short_run.agree(values, short_run.ENERGY_SPREAD, 0.0, "energy", "cell")
        print(f"{values} refused")


def test_the_clock_edges_and_windows_line_up():
    edges = short_run.edges(5e-9, 100e-12)
    windows = short_run.windows(5e-9)
    print(f"{len(edges)} edges, {len(windows)} periods, stop {short_run.stop(5e-9) * 1e9:g} ns")
    assert len(edges) == 2 * len(windows) == 16
    for k, (begin, end) in enumerate(windows):
        rise, fall = edges[2 * k][0], edges[2 * k + 1][0]
        assert begin < rise < fall < end
    assert short_run.stop(5e-9) == pytest.approx(41.25e-9)


def test_the_run_sits_on_a_point_of_the_liberty_grid():
    print(f"slew {short_run.SLEW * 1e12:g} ps, load {short_run.LOAD * 1e15:g} fF")
    assert short_run.SLEW == pytest.approx(100e-12) and short_run.LOAD == pytest.approx(6e-15)


def test_the_liberty_figures_are_read_at_the_run_point():
    found = short_run.liberty(ROOT / "lib/bd33_typ_3p30V_25C.lib", "bd33_div2_1", 100e-12, 6e-15, 3.3)
    print(found)

    # Hand sum of the tables' entries at 0.1 ns and 0.006 pF: toggle energy (0.269541 + 0.300828) / 2,
    # CLK fall 0.276988, and 6 fF * 3.3 V^2 / 2 of the load
    assert found["lib_clk_q_rise_ps"] == pytest.approx(498.829)
    assert found["lib_clk_q_fall_ps"] == pytest.approx(547.547)
    assert found["lib_energy_fj"] == pytest.approx(285.1845 + 276.988 + 32.67, abs=1e-3)


def test_a_point_off_the_liberty_grid_fails():
    with pytest.raises(reader.ReadError, match="no point"):
        short_run.liberty(ROOT / "lib/bd33_typ_3p30V_25C.lib", "bd33_div2_1", 150e-12, 6e-15, 3.3)


def arguments(tmp_path, corner="typ", limits=LIMITS, cells=("bd33_div2_1", "bd33_div2h15_1")):
    names = [word for cell in cells for word in ("--cell", cell)]
    return ["--netlist", str(NETLIST), *names, "--corner", corner, "--limits", str(limits), "--dir", str(tmp_path / "out")]


def test_the_command_prints_each_figure_and_writes_the_csv(tmp_path, fake, capsys):
    fake()
    assert short_run.main(arguments(tmp_path, corner="fast")) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "bd33_div2_1.clk_q_rise_ps = 400.00" in printed
    assert "bd33_div2h15_1.clk_q_fall_ps = 450.00" in printed

    # Take VDD from the fast corner of the study's limits: 3.6 V * 0.205 pC
    assert "bd33_div2h15_1.energy_fj = 738.00" in printed
    with open(tmp_path / "out/short_run.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [row["cell"] for row in rows] == ["bd33_div2_1", "bd33_div2h15_1"]
    assert rows[0]["corner"] == "fast" and rows[0]["vdd_v"] == "3.6"


@pytest.mark.parametrize("corner, limits", [("hot", LIMITS), ("fast", ROOT / "signoff/bd33.limits.toml")])
def test_an_unknown_corner_fails(tmp_path, fake, capsys, corner, limits):
    fake()
    assert short_run.main(arguments(tmp_path, corner=corner, limits=limits)) == 2
    print(capsys.readouterr().err)
    assert not (tmp_path / "out").exists()


def test_a_missing_cell_fails_before_any_run(tmp_path, fake, capsys):
    fake()
    assert short_run.main(arguments(tmp_path, cells=("bd33_div2_1", "bd33_div4_1"))) == 1
    error = capsys.readouterr().err
    print(error)
    assert "no subcircuit bd33_div4_1" in error
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("fault", ["stuck", "garbled", "missing", "no_clock"])
def test_the_command_fails_on_a_bad_run(tmp_path, fake, capsys, fault):
    fake(fault)
    assert short_run.main(arguments(tmp_path)) == 1
    print(capsys.readouterr().err)
    assert not (tmp_path / "out/short_run.csv").exists()


def test_a_missing_netlist_fails(tmp_path, capsys):
    args = arguments(tmp_path)
    args[1] = str(tmp_path / "nothing.spice")
    assert short_run.main(args) == 1
    print(capsys.readouterr().err)
