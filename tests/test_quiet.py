"""Quiet-output bench: excursion, worst case, failures and one real cell"""

import csv
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from blaze_divider import quiet
from blaze_divider.characterise.spice import MeasureError, Waves, ramp

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
STOP = 10e-9
BEGIN, END = 2e-9, 9e-9


def write_waves(path: Path, q, clk=None, header="time v(CLK) v(Q)") -> Path:
    """Columns of a run on a 1 ps grid, with Q given as a function of time"""
    times = np.linspace(0, STOP, 10001)
    clk = clk or (lambda t: 0.0)
    rows = [header] + [f"{t:.9e} {clk(t):.6e} {q(t):.6e}" for t in times]
    path.write_text("\n".join(rows) + "\n")
    return path


def dipped(rail: float, move: float, centre: float = 4e-9):
    """Q at its rail with one smooth move of the given size, signed away from or past the rail"""
    return lambda t: rail + move * np.exp(-((t - centre) / 0.1e-9) ** 2)


# Excursion just past and just inside the 10% limit

@pytest.mark.parametrize("vdd", [3.3, 3.0])
@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("over", [True, False])
def test_excursion_either_side_of_ten_percent(tmp_path, vdd, level, over):
    move = 0.1 * vdd + (0.001 if over else -0.001)
    sign = -1 if level else 1
    waves = Waves(write_waves(tmp_path / "waves.txt", dipped(level * vdd, sign * move)), STOP)
    volts, at, settle = quiet.excursion(waves, BEGIN, END, level, vdd)
    figure = quiet.percent(volts, vdd)
    print(f"vdd {vdd} V, Q = {level}, move {move:.4f} V: {volts:.4f} V at {at * 1e9:.3f} ns = {figure:.3f}%")
    assert volts == pytest.approx(move, abs=1e-5)
    assert at == pytest.approx(4e-9, abs=2e-12)
    assert (figure > 10) if over else (figure < 10)
    assert settle < 1e-6


def test_a_move_past_the_rail_counts(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", dipped(3.3, 0.5)), STOP)
    volts, _, _ = quiet.excursion(waves, BEGIN, END, 1, 3.3)
    print(f"Q pushed 0.5 V above VDD: {volts:.4f} V")
    assert volts == pytest.approx(0.5, abs=1e-5)


def test_a_move_outside_the_window_is_not_counted(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", dipped(0.0, 1.0, centre=1e-9)), STOP)
    volts, _, _ = quiet.excursion(waves, BEGIN, END, 0, 3.3)
    print(f"a 1 V move before the window: {volts * 1e3:.4f} mV inside it")
    assert volts < 1e-6


def test_q_off_its_rail_as_clk_falls_fails(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", lambda t: 3.2), STOP)
    with pytest.raises(quiet.QuietError, match="as CLK starts to fall"):
        quiet.excursion(waves, BEGIN, END, 1, 3.3)


def test_q_not_back_at_its_rail_by_the_end_fails(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", lambda t: 0.5 if t > 5e-9 else 0.0), STOP)
    with pytest.raises(quiet.QuietError, match="at the end of the window"):
        quiet.excursion(waves, BEGIN, END, 0, 3.3)


def test_q_at_the_other_rail_fails(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", lambda t: 3.3), STOP)
    with pytest.raises(quiet.QuietError):
        quiet.excursion(waves, BEGIN, END, 0, 3.3)


# Missing and garbled waves

def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrote no"):
        Waves(tmp_path / "waves.txt", STOP)


def test_a_garbled_wave_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", lambda t: 0.0)
    lines = path.read_text().split("\n")
    lines[400] = lines[400][:14] + "#@!" + lines[400][17:]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        Waves(path, STOP)


def test_a_wave_without_q_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", lambda t: 0.0, header="time v(CLK) v(X)")
    with pytest.raises(MeasureError, match="no column"):
        quiet.excursion(Waves(path, STOP), BEGIN, END, 0, 3.3)


def test_a_short_wave_fails(tmp_path):
    path = write_waves(tmp_path / "waves.txt", lambda t: 0.0)
    with pytest.raises(MeasureError, match="short of"):
        Waves(path, 2 * STOP)


# Worst case

def case(cell, volts, level=1):
    return quiet.Case(cell, 20e-12, 2e-15, level, volts, 3.3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_move_is_picked_in_either_order(order):
    cases = [case("bd33_div2_1", 0.30, 0), case("bd33_div2_1", 0.34, 1)][::order]
    picked = quiet.worst(cases)
    print(f"order {order}: picked {picked.volts} V at Q = {picked.level}")
    assert picked.volts == 0.34 and picked.level == 1


def test_no_case_fails():
    with pytest.raises(quiet.QuietError):
        quiet.worst([])


def test_percent_is_of_the_corner_supply():
    assert quiet.percent(0.33, 3.3) == pytest.approx(10)
    assert quiet.percent(0.30, 3.0) == pytest.approx(10)


# Timing of the runs

@pytest.mark.parametrize("slew", quiet.SLEWS)
def test_windows_cover_each_falling_edge(slew):
    edges = quiet.edges(slew)
    full = ramp(slew)
    starts = [middle - full / 2 for middle, _ in edges]
    ends = [middle + full / 2 for middle, _ in edges]
    windows = quiet.windows(slew)
    print(f"slew {slew * 1e12:g} ps: edges at {[round(m * 1e9, 3) for m, _ in edges]} ns, windows {windows}")
    assert [level for _, _, level in windows] == [1, 0]
    assert windows[0][0] == pytest.approx(starts[1]) and windows[1][0] == pytest.approx(starts[3])
    assert windows[0][1] < starts[2]
    assert quiet.stop(slew) == windows[1][1]

    # Q has at least 15 ns after each edge ends before the next begins
    assert min(b - a for a, b in zip(ends, starts[1:] + [quiet.stop(slew)])) > 15e-9


# The whole bench on a stand-in ngspice

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A pipe-mode stand-in ngspice and the arguments that point the bench at it"""
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_quiet_ngspice.py"}" "$@"\n')
    script.chmod(0o755)
    (tmp_path / "header.spice").write_text(".temp 25\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("FAKE_FAULT", "none")
    return ["--netlist", str(CASES / "quiet_cells.spice"), "--header", str(tmp_path / "header.spice"),
            "--dir", str(tmp_path / "run"), "--corner", "typ", "--vdd", "3.3", "--program", str(script)]


def figures(text: str) -> dict:
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_a_clean_stand_in_run(stand_in, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_DIP", "0.5")
    assert quiet.main(stand_in) == 0
    out, err = capsys.readouterr()
    print(out + err)
    assert figures(out) == pytest.approx({"div2_1": 15.152, "div2h10_1": 15.152,
                                          "div2h15_1": 15.152, "div2h20_1": 15.152,
                                          "div2t_1": 15.152}, abs=0.002)
    assert "quiet: typ: 20 runs" in err
    with open(tmp_path / "run" / "quiet.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 40
    assert {(row["slew_ps"], row["load_ff"], row["q"]) for row in rows if row["cell"] == "bd33_div2_1"} == {
        (slew, load, level) for slew in ("20", "2000") for load in ("2", "80") for level in ("0", "1")}
    smallest = [row for row in rows if row["slew_ps"] == "2000" and row["load_ff"] == "80" and row["q"] == "0"]
    assert float(smallest[0]["excursion_v"]) == pytest.approx(0.5 * 0.5 * 0.8 * 0.6, abs=1e-3)


@pytest.mark.parametrize("dip, over", [(0.331, True), (0.329, False)])
def test_stand_in_run_either_side_of_the_limit(stand_in, monkeypatch, capsys, dip, over):
    monkeypatch.setenv("FAKE_DIP", str(dip))
    assert quiet.main(stand_in + ["--cells", "bd33_div2_1", "--corners", "8"]) == 0
    out, err = capsys.readouterr()
    print(out + err)
    figure = figures(out)["div2_1"]
    assert (figure > 10) if over else (figure < 10)
    assert "quiet: typ: 4 runs" in err


@pytest.mark.parametrize("fault, words", [
    ("garbled_load", "not a number"),
    ("no_load", "no value for load_read"),
    ("stale_load", "the load on Q"),
    ("stale_clock", "CLK edge 0"),
    ("missing", "wrote no"),
    ("garbled", "not a number"),
    ("error", "ngspice: Error"),
    ("dies", "ngspice stopped"),
    ("stuck", "as CLK starts to fall"),
    ("slow", "end of the window"),
])
def test_a_failed_run_fails_the_bench(stand_in, tmp_path, capsys, monkeypatch, fault, words):
    monkeypatch.setenv("FAKE_FAULT", fault)
    assert quiet.main(stand_in) == 1
    out, err = capsys.readouterr()
    print(f"{fault}: {err.strip().splitlines()[-1]}")
    assert words in err
    assert out == ""
    assert not (tmp_path / "run" / "quiet.csv").exists()


def test_no_ngspice_fails(stand_in, tmp_path, capsys):
    arguments = stand_in[:-1] + [str(tmp_path / "nothing")]
    assert quiet.main(arguments) == 1
    assert "cannot start" in capsys.readouterr().err


def test_a_cell_missing_from_the_netlist_fails(stand_in, tmp_path, capsys):
    netlist = tmp_path / "one.spice"
    netlist.write_text((CASES / "quiet_cells.spice").read_text().split(".subckt bd33_div2h10_1")[0])
    arguments = list(stand_in)
    arguments[1] = str(netlist)
    assert quiet.main(arguments) == 1
    assert "no subcircuit bd33_div2h10_1" in capsys.readouterr().err


def test_missing_settings_fail(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert quiet.main([]) == 2
    assert "run under signoff" in capsys.readouterr().err


def test_an_unknown_cell_fails(stand_in, capsys):
    assert quiet.main(stand_in + ["--cells", "bd33_div2x_1"]) == 2
    assert "unknown cell" in capsys.readouterr().err


def test_an_unknown_own_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert quiet.main(["--own", "--corner", "nocorner", "--dir", str(tmp_path)]) == 2
    assert "no corner nocorner" in capsys.readouterr().err


# One real cell at typ

def test_real_cell_at_typ(tmp_path, monkeypatch, capsys):
    netlist = EXTRACTED / "bd33_div2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    monkeypatch.chdir(ROOT)
    print("bd33_div2_1: 4 ngspice runs at typ")
    capsys.readouterr()
    code = quiet.main(["--own", "--corner", "typ", "--cells", "bd33_div2_1", "--corners", "8",
                       "--netlist", str(netlist), "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out + err)
    assert code == 0
    with open(tmp_path / "quiet.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 8
    assert all(0 <= float(row["excursion_v"]) < 3.3 / 2 for row in rows)
    assert all(float(row["settle_mv"]) <= 33 for row in rows)
    assert float(figures(out)["div2_1"]) == pytest.approx(max(float(row["excursion_pct"]) for row in rows), abs=1e-3)
