"""Characteriser limits, picks and failures"""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

from blaze_divider.characterise import divider, grid, runs, search, spice, writer
from blaze_divider.characterise.spice import MeasureError, Waves

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def write_waves(path: Path, header: str, rows: list) -> Path:
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def ramp_rows(stop=1e-9, points=101, vdd=3.3):
    """CLK steps up at 0.2 ns; Q ramps from 0 to vdd between 0.3 and 0.5 ns"""
    rows = []
    for time in np.linspace(0, stop, points):
        clk = vdd if time >= 0.2e-9 else 0.0
        q = vdd * min(max((time - 0.3e-9) / 0.2e-9, 0.0), 1.0)
        rows.append([time, clk, q, -1e-6, 0.0])
    return rows


HEADER = "time v(CLK) v(Q) i(vdd) i(vclk)"


# Grid limits

def test_grid_at_the_point_limit_is_accepted():
    axis = tuple(1e-12 * (k + 1) for k in range(grid.MOST_POINTS))
    print(f"{len(axis)} points")
    assert len(grid.Grid(axis, grid.LOADS).slews) == grid.MOST_POINTS


def test_grid_one_past_the_point_limit_fails():
    axis = tuple(1e-12 * (k + 1) for k in range(grid.MOST_POINTS + 1))
    with pytest.raises(grid.GridError, match="limit"):
        grid.Grid(axis, grid.LOADS)


@pytest.mark.parametrize("axis, words", [
    ((1e-12,), "two points"),
    ((2e-12, 1e-12), "does not rise"),
    ((1e-12, 1e-12), "does not rise"),
    ((0.0, 1e-12), "zero or less"),
])
def test_bad_grid_fails(axis, words):
    with pytest.raises(grid.GridError, match=words):
        grid.Grid(grid.SLEWS, axis)


def test_refined_grid_stops_at_the_point_limit():
    wide = tuple(1e-12 * (k + 1) for k in range(grid.MOST_POINTS - 1))
    added = {"slew": {1.5e-12, 2.5e-12}, "load": set()}
    refined = divider.refined(grid.Grid(wide, grid.LOADS), added)
    print(refined.slews)
    assert len(refined.slews) == grid.MOST_POINTS
    assert 1.5e-12 in refined.slews and 2.5e-12 not in refined.slews


# Bends

def test_straight_table_has_no_bend():
    axis = np.array([1.0, 2.0, 3.0, 4.0])
    values = 1e-10 * axis
    shares = runs.bends(axis * 1e-12, values, np.zeros(4))
    print(shares)
    assert max(shares) < 1e-9


def test_sharp_table_gets_points_on_both_sides():
    figures = divider.Figures("cell", "typ", 3.3, grid.Grid())
    for slew in grid.SLEWS:
        for k, load in enumerate(grid.LOADS):
            delay = 1e-9 if k == 2 else 0.2e-9
            figures.points[(slew, load)] = runs.Point(slew, load, (delay, delay), (0.1e-9, 0.1e-9), (0, 0), 0, (0, 0))
    added = divider.sharp(figures)
    print(added)
    # Shares are of the point's own delay, so the sharpest bend is the small delay after the spike
    loads = grid.LOADS
    assert sorted(added["load"]) == pytest.approx([(loads[2] + loads[3]) / 2, (loads[3] + loads[4]) / 2])
    assert added["slew"] == set()


# Searches

def threshold_test(edge, log=None):
    def works(x):
        if log is not None:
            log.append(x)
        return x >= edge
    return works


@pytest.mark.parametrize("start", [100e-12, 400e-12])
def test_search_finds_the_threshold_from_either_side(start):
    result = search.least(threshold_test(237e-12), start, 10e-12, 20e-9)
    print(result)
    assert result.failed < 237e-12 <= result.passed
    assert result.passed - result.failed <= max(grid.RESOLUTION, grid.RESOLUTION_SHARE * result.passed)


def test_search_run_limit_just_met_and_just_past():
    log = []
    done = search.least(threshold_test(237e-12, log), 200e-12, 10e-12, 20e-9)
    print(f"{done.runs} runs")
    assert done.runs == len(log)
    again = search.least(threshold_test(237e-12), 200e-12, 10e-12, 20e-9, runs=done.runs)
    assert again.passed == done.passed
    with pytest.raises(search.SearchError, match="no decision"):
        search.least(threshold_test(237e-12), 200e-12, 10e-12, 20e-9, runs=done.runs - 1)


def test_search_at_the_floor_returns_the_floor():
    result = search.least(threshold_test(0.0), 50e-12, 20e-12, 20e-9)
    assert result.floor and result.passed == 20e-12


def test_search_just_above_the_floor_is_not_the_floor():
    result = search.least(threshold_test(20.5e-12), 50e-12, 20e-12, 20e-9)
    print(result)
    assert not result.floor and result.failed == 20e-12


def test_search_that_fails_at_the_ceiling_fails():
    with pytest.raises(search.SearchError, match="ceiling"):
        search.least(threshold_test(21e-9), 1e-9, 10e-12, 20e-9)


def test_search_just_below_the_ceiling_passes():
    result = search.least(threshold_test(19.99e-9), 1e-9, 10e-12, 20e-9)
    assert result.passed <= 20e-9


@pytest.mark.parametrize("floor, ceiling, growth", [(1e-9, 1e-9, 1.25), (2e-9, 1e-9, 1.25), (1e-12, 1e-9, 1.0)])
def test_search_with_a_bad_range_fails(floor, ceiling, growth):
    with pytest.raises(search.SearchError):
        search.least(threshold_test(1e-10), 1e-10, floor, ceiling, growth=growth)


def test_neighbour_order():
    found = {(0, 0): 1.0, (0, 1): 2.0, (1, 0): 3.0}
    assert divider.neighbour(found, 0, 0) is None
    assert divider.neighbour(found, 0, 2) == 2.0
    assert divider.neighbour(found, 1, 0) == 1.0
    assert divider.neighbour(found, 1, 1) == 3.0


# Worst side state

@pytest.mark.parametrize("first, second", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_pulse_takes_the_longer_side_state_in_either_order(first, second):
    figures = divider.Figures("cell", "typ", 3.3, grid.Grid())
    figures.constraints[("high", 0)] = np.full((3, 3), first)
    figures.constraints[("high", 1)] = np.full((3, 3), second)
    figures.constraints[("high", 1)][0, 0] = 0.5e-10
    table = figures.pulse("high")
    print(table)
    assert table[1, 1] == max(first, second)
    assert table[0, 0] == first


# Waves and their faults

def test_delay_and_slew_of_a_known_ramp(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", HEADER, ramp_rows()), 1e-9)
    delay, slew = runs.arc(waves, 0.2e-9, 0.1e-9, 1e-9, True, 3.3)
    print(f"delay {delay * 1e12:.3f} ps, slew {slew * 1e12:.3f} ps")
    assert delay == pytest.approx(0.2e-9, abs=1e-15)
    assert slew == pytest.approx(0.6 * 0.2e-9, abs=1e-15)


def test_a_falling_search_of_a_rising_edge_fails(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", HEADER, ramp_rows()), 1e-9)
    with pytest.raises(MeasureError, match="does not fall"):
        runs.arc(waves, 0.2e-9, 0.1e-9, 1e-9, False, 3.3)


def test_charge_subtracts_the_standing_current(tmp_path):
    rows = [[t, 0, 0, -1e-3 if 0.2e-9 <= t < 0.4e-9 else -1e-6, 0] for t in np.linspace(0, 1e-9, 1001)]
    waves = Waves(write_waves(tmp_path / "waves.txt", HEADER, rows), 1e-9)
    charge = waves.charge("i(vdd)", 0, 1e-9)
    print(f"charge {charge * 1e15:.4f} fC")
    assert charge == pytest.approx((1e-3 - 1e-6) * 0.2e-9, rel=0.01)


@pytest.mark.parametrize("fault, words", [
    ("missing", "wrote no"),
    ("header", "no column names"),
    ("garbled", "not a number"),
    ("nan", "nan or inf"),
    ("short", "ends at"),
    ("uneven", "uneven"),
])
def test_bad_waves_fail(tmp_path, fault, words):
    path = tmp_path / "waves.txt"
    rows = ramp_rows()
    if fault != "missing":
        write_waves(path, HEADER, rows)
        lines = path.read_text().split("\n")
        if fault == "header":
            lines[0] = "1 2 3 4 5"
        elif fault == "garbled":
            lines[40] = lines[40].replace("e", "#", 1)
        elif fault == "nan":
            lines[40] = lines[40].split()[0] + " nan 0 0 0"
        elif fault == "short":
            lines = lines[:60]
        elif fault == "uneven":
            lines[40] = " ".join(lines[40].split()[:3])
        path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match=words):
        Waves(path, 1e-9)


def test_a_missing_column_fails(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", HEADER, ramp_rows()), 1e-9)
    with pytest.raises(MeasureError, match="no column"):
        waves["v(xdut.s_x)"]


@pytest.mark.parametrize("output, words", [
    ("supply = 1e-12\ninput = 0\n", "no value for output"),
    ("supply = 1e-12\ninput = 0\noutput = abc\n", "not a number"),
    ("supply = nan\ninput = 0\noutput = 1\n", "nan"),
])
def test_bad_printed_values_fail(output, words):
    with pytest.raises(MeasureError, match=words):
        spice.values(output, ("supply", "input", "output"))


def fake(folder: Path, monkeypatch, fault: str) -> None:
    """A stand-in ngspice that plants one fault"""
    folder.mkdir(parents=True)
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_transient.py"}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_FAULT", fault)


@pytest.mark.parametrize("fault, words", [
    ("error", "ngspice: Error"),
    ("exit", "ngspice stopped"),
    ("timestep", "Timestep too small"),
    ("missing", "wrote no"),
    ("no_load", "no value for load_read"),
])
def test_a_failed_ngspice_run_fails(tmp_path, monkeypatch, fault, words):
    fake(tmp_path / "bin", monkeypatch, fault)
    with pytest.raises(MeasureError, match=words):
        with spice.Transients(CELL, CORNER, tmp_path / "run") as sim:
            sim.transient([(0.2e-9, 20e-12)], 2e-15, 1e-9)


def test_a_clean_stand_in_run_passes(tmp_path, monkeypatch):
    fake(tmp_path / "bin", monkeypatch, "none")
    with spice.Transients(CELL, CORNER, tmp_path / "run") as sim:
        waves = sim.transient([(0.2e-9, 20e-12)], 2e-15, 1e-9)
        again = sim.transient([(0.2e-9, 20e-12)], 2e-15, 2e-9)
    print(f"{sim.runs} runs in one stand-in process")
    assert waves.at("v(Q)", 1e-9) == pytest.approx(3.3)
    assert again.time[-1] == pytest.approx(2e-9)
    assert sim.runs == 2


def test_the_deck_sets_state_zero_and_leaves_clk_to_each_run():
    text = spice.deck(MODEL_CELL, CORNER)
    print(text)
    assert "v(xdut.m_x)=0 " in text and "v(xdut.s_y)=3.3 " in text and "v(Q)=0" in text
    assert "vclk CLK 0 pwl(0 0 1e-9 0)" in text


def test_the_leakage_deck_holds_each_state_in_its_own_copy():
    text = spice.leakage_deck(MODEL_CELL, CORNER)
    print(text)
    for k, (q, clk) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
        assert f"vclk{k} CLK{k} 0 {3.3 * clk:g}" in text
        assert f"v(Q{k})={3.3 * q:g}" in text
        assert f"v(xdut{k}.m_x)={3.3 * (1 - q if clk else q):g}" in text
    assert "xdut4" not in text
    assert ".nodeset " in text and "\nop\n" in text and ".ic " not in text


def test_a_cell_with_floating_nets_is_held_and_read_after_a_short_run():
    cell = spice.Cell("bd33_div2t_1", "/nonexistent.spice", ("a", "b", "qb"))
    text = spice.leakage_deck(cell, CORNER)
    print(text)
    assert cell.floating and not MODEL_CELL.floating
    assert ".ic " in text and ".nodeset" not in text and "\nop\n" not in text
    assert f"tran {spice.HELD_STEP} {spice.HELD_STOP}" in text
    assert "let supply3 = -i(vdd3)[last]" in text and "let output0 = v(Q0)[last]" in text
    for k, (q, clk) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
        assert f"v(xdut{k}.qb)={3.3 * (1 - q):g}" in text
        assert f"v(xdut{k}.b)={3.3 * (q if clk else 1):g}" in text


def test_no_ngspice_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot start"):
        spice.run("* empty\n.end\n", tmp_path / "run", program=str(tmp_path / "nothing"))


CORNER = spice.Corner("typ", ".temp 25\n", 3.3)
CELL = spice.Cell("bd33_div2_1", "/nonexistent/bd33_div2_1.spice", ("m_x", "m_y", "s_x", "s_y"))


class Stand:
    """A stand-in for one ngspice process, whose waves come from a function"""

    def __init__(self, make, folder, cell=CELL):
        self.make, self.folder, self.cell, self.corner = make, folder, cell, CORNER
        self.runs = 0

    def transient(self, edges, load, stop):
        self.runs += 1
        return self.make(self.cell, self.corner, edges, load, stop, self.folder)


# Settling and output checks of a table point

def settled_waves(tmp_path, glitch=False, late=False):
    """Four CLK edges with Q as a divider gives it, optionally with a glitch or a slow Q"""
    def make(cell, corner, edges, load, stop, folder, start=(0, 0)):
        times = [time for time, _ in edges]
        rows = []
        for time in np.linspace(0, stop, 4001):
            clk = sum(time >= edge for edge in times) % 2
            toggles = sum(time >= edge + 0.1e-9 for edge in times[::2])
            q = 3.3 * (toggles % 2)
            if late and times[0] + 0.1e-9 <= time:
                q = min(q, 3.0)
            if glitch and times[1] + 0.1e-9 <= time < times[1] + 0.2e-9:
                q = 0.0
            rows.append([time, 3.3 * clk, q, -1e-6, 0.0])
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Waves(write_waves(Path(folder) / "fake.txt", HEADER, rows), stop)
    return make


def test_table_point_of_a_clean_divider(tmp_path):
    point = runs.table_point(Stand(settled_waves(tmp_path), tmp_path / "run"), 20e-12, 2e-15)
    print(point)
    assert point.delay[0] == pytest.approx(0.1e-9, abs=1e-11)
    assert point.runs == 1


def test_table_point_that_never_settles_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not settle"):
        runs.table_point(Stand(settled_waves(tmp_path, late=True), tmp_path / "run"), 20e-12, 2e-15)


def slow_settling(tmp_path, tries):
    """Q reaches its rail only once the span between edges has doubled tries - 1 times"""
    first = runs.settle(2e-15, 20e-12)
    clean = settled_waves(tmp_path)
    late = settled_waves(tmp_path, late=True)

    def make(cell, corner, edges, load, stop, folder, start=(0, 0)):
        span = edges[1][0] - edges[0][0]
        enough = span >= first * 2 ** (tries - 1) * 0.999
        return (clean if enough else late)(cell, corner, edges, load, stop, folder, start)
    return make


def test_table_point_that_settles_on_the_last_try_passes(tmp_path):
    point = runs.table_point(Stand(slow_settling(tmp_path, grid.SETTLE_TRIES), tmp_path / "run"), 20e-12, 2e-15)
    print(f"settled after {point.runs} runs")
    assert point.runs == grid.SETTLE_TRIES


def test_table_point_that_settles_one_try_too_late_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not settle"):
        runs.table_point(Stand(slow_settling(tmp_path, grid.SETTLE_TRIES + 1), tmp_path / "run"), 20e-12, 2e-15)


def test_table_point_with_a_glitch_fails(tmp_path):
    with pytest.raises(MeasureError, match="crosses mid-supply"):
        runs.table_point(Stand(settled_waves(tmp_path, glitch=True), tmp_path / "run"), 20e-12, 2e-15)


# Liberty writer

def test_table_of_the_wrong_shape_fails():
    with pytest.raises(writer.LibertyError, match="shape"):
        writer.table("cell_rise", "delay_template", [np.arange(1, 4), np.arange(1, 3)], np.zeros((2, 3)))


def test_table_with_nan_fails():
    with pytest.raises(writer.LibertyError, match="nan"):
        writer.table("cell_rise", "delay_template", [np.arange(1, 3)], np.array([1.0, np.nan]))


def test_areas_of_a_lef_without_size_fail(tmp_path):
    lef = tmp_path / "bad.lef"
    lef.write_text("MACRO cell\n  CLASS CORE ;\nEND cell\n")
    with pytest.raises(writer.LibertyError, match="no SIZE"):
        writer.areas(lef)
    lef.write_text("VERSION 5.8 ;\n")
    with pytest.raises(writer.LibertyError, match="no MACRO"):
        writer.areas(lef)


def test_leakage_states_cover_every_state():
    print(writer.LEAKAGE_WHEN)
    assert sorted(writer.LEAKAGE_WHEN.values()) == ["!CLK & !Q", "!CLK & Q", "CLK & !Q", "CLK & Q"]


def test_library_name_of_each_corner():
    assert writer.library_name("typ", 3.3, 25) == "bd33_typ_3p30V_25C"
    assert writer.library_name("slow", 3.0, 125) == "bd33_slow_3p00V_125C"


# Pulse and period tests on a model divider

def model_divider(tmp_path, least_high=0.2e-9, least_period=0.6e-9):
    """Waves of a divider that toggles 0.1 ns after a rising edge, if the high time and period allow"""
    def make(cell, corner, edges, load, stop, folder, start=(0, 0)):
        times = [time for time, _ in edges]
        rises, q, toggles = times[0::2], 0, []
        for k, rise in enumerate(rises):
            fall = times[2 * k + 1] if 2 * k + 1 < len(times) else np.inf
            previous = rises[k - 1] if k else -np.inf
            if fall - rise >= least_high and rise - previous >= least_period:
                q = 1 - q
                toggles.append(rise + 0.1e-9)
        rows = []
        for time in np.linspace(0, stop, 4001):
            level = sum(time >= toggle for toggle in toggles) % 2
            clk = sum(time >= edge for edge in times) % 2
            nets = [3.3 * value for value in runs.states.levels(level, clk).values()]
            rows.append([time, 3.3 * clk, 3.3 * level, -1e-6, 0.0, *nets])
        header = HEADER + " " + " ".join(f"v(xdut.{net})" for net in runs.states.levels(0, 0))
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Waves(write_waves(Path(folder) / "model.txt", header, rows), stop)
    return make


MODEL_CELL = spice.Cell("bd33_div2h20_1", "/nonexistent.spice", ("m_f", "m_x", "m_y", "qm", "s_f", "s_x", "s_y"))


@pytest.mark.parametrize("before", [0, 1])
def test_high_pulse_search_finds_the_model_limit(tmp_path, before):
    sim = Stand(model_divider(tmp_path), tmp_path / "run", MODEL_CELL)

    def works(width):
        return runs.pulse_works(sim, True, before, 20e-12, 2e-15, width)

    result = search.least(works, 0.5e-9, 40e-12, 20e-9)
    print(result)
    assert result.failed < 0.2e-9 <= result.passed


def test_period_search_finds_the_model_limit(tmp_path):
    sim = Stand(model_divider(tmp_path, least_high=0.0), tmp_path / "run", MODEL_CELL)

    def works(period):
        return runs.period_works(sim, 20e-12, 2e-15, period)

    result = search.least(works, 1e-9, 80e-12, 40e-9)
    print(result)
    assert result.failed < 0.6e-9 <= result.passed


def test_average_of_a_known_wave(tmp_path):
    waves = Waves(write_waves(tmp_path / "waves.txt", HEADER, ramp_rows()), 1e-9)
    mean = waves.average(waves["v(Q)"], 0.3e-9, 0.5e-9)
    print(f"mean of Q over its ramp {mean:.4f} V")
    assert mean == pytest.approx(3.3 / 2, rel=1e-3)
    assert waves.average(waves["v(Q)"], 0.6e-9, 0.9e-9) == pytest.approx(3.3)
