"""Longest clock phase and toggling frequency: searches, decisions, failures and one real run"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from blaze_divider.characterise.spice import MeasureError, Waves
from blaze_divider.tspc import phases
from blaze_divider.tspc.phases import Bracket, Schedule, SearchError, SetupError, Undecided

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 3.3


def below(threshold):
    """passes() of a cell that holds up to threshold, with a log of the values run"""
    def passes(value):
        passes.log.append(value)
        return value <= threshold
    passes.log = []
    return passes


# Searches

def test_doubling_then_halving_brackets_the_threshold():
    passes = below(3.3e-6)
    bracket = phases.climb(passes, phases.FIRST, phases.CEILING, phases.SHARE, phases.PHASE_RUNS)
    print(f"3.3 us: {bracket} after {passes.log}")
    assert bracket.low <= 3.3e-6 < bracket.high
    assert bracket.high - bracket.low < phases.SHARE * bracket.low
    assert passes.log[:10] == pytest.approx([10e-9 * 2 ** k for k in range(10)])
    assert bracket.runs == len(passes.log) == 14


@pytest.mark.parametrize("spare", [0, -1])
def test_run_limit_just_past(spare):
    needed = phases.climb(below(3.3e-6), phases.FIRST, phases.CEILING, phases.SHARE, 100).runs
    print(f"the search needs {needed} runs; limit {needed + spare}")
    if spare < 0:
        with pytest.raises(SearchError, match=f"more than {needed - 1} runs"):
            phases.climb(below(3.3e-6), phases.FIRST, phases.CEILING, phases.SHARE, needed + spare)
    else:
        assert phases.climb(below(3.3e-6), phases.FIRST, phases.CEILING, phases.SHARE, needed).runs == needed


@pytest.mark.parametrize("nudge, runs", [(1 + 1e-9, 7), (1 - 1e-9, 8)])
def test_halving_stops_just_below_the_share(nudge, runs):
    # Runs 1, 2 and 4, then 3, 3.5, 3.25 and 3.375 leave [3.25, 3.375], 0.125 wide
    share = 0.125 / 3.25 * nudge
    bracket = phases.climb(below(3.3), 1.0, 1024.0, share, 30)
    print(f"share {share:.12f}: {bracket}")
    assert bracket.runs == runs
    assert bracket.high - bracket.low < share * bracket.low
    assert bracket.low <= 3.3 < bracket.high


def test_a_cell_that_fails_just_past_the_ceiling_is_censored():
    bracket = phases.climb(below(100.1e-6), phases.FIRST, phases.CEILING, phases.SHARE, phases.PHASE_RUNS)
    print(f"fails past 100.1 us: {bracket}")
    assert bracket.censored
    assert bracket.low == phases.CEILING
    assert bracket.runs == 15


def test_a_cell_that_fails_just_below_the_ceiling_is_bracketed():
    passes = below(99.9e-6)
    bracket = phases.climb(passes, phases.FIRST, phases.CEILING, phases.SHARE, phases.PHASE_RUNS)
    print(f"fails past 99.9 us: {bracket}")
    assert not bracket.censored
    assert bracket.low <= 99.9e-6 < bracket.high <= phases.CEILING
    assert max(passes.log) == phases.CEILING


def test_a_cell_that_fails_at_the_first_stretch():
    bracket = phases.climb(below(9e-9), phases.FIRST, phases.CEILING, phases.SHARE, phases.PHASE_RUNS)
    print(f"fails at 10 ns: {bracket}")
    assert bracket == Bracket(0.0, phases.FIRST, 1)


def test_a_search_that_does_not_rise_fails():
    with pytest.raises(SearchError):
        phases.climb(below(1.0), 2.0, 1.0, 0.05, 30)


def test_the_toggling_search_halves_the_period():
    assert phases.period_middle(1e9, 2e9) == pytest.approx(1 / 0.75e-9)
    passes = below(1.23e9)
    bracket = phases.climb(passes, phases.FIRST_FREQUENCY, phases.FASTEST, phases.TOGGLE_SHARE,
                           phases.TOGGLE_RUNS, phases.period_middle)
    print(f"toggles up to 1.23 GHz: {bracket} in {bracket.runs} runs")
    assert bracket.low <= 1.23e9 < bracket.high
    assert bracket.high - bracket.low < phases.TOGGLE_SHARE * bracket.low


# The ratio takes the cell's passing end and the reference's failing end

@pytest.mark.parametrize("cell, reference, expected", [
    (Bracket(2.0e9, 2.1e9), Bracket(0.9e9, 1.0e9), 2.0),
    (Bracket(0.9e9, 1.0e9), Bracket(2.0e9, 2.1e9), 0.9 / 2.1),
])
def test_the_ratio_is_the_least_its_brackets_allow(cell, reference, expected):
    ratio = phases.toggle_ratio(cell, reference)
    print(f"{cell} over {reference}: {ratio:.4f}")
    assert ratio == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_bracket_is_picked_in_either_order(order):
    brackets = [Bracket(2.5e-6, 2.6e-6), Bracket(100e-6, math.inf)][::order]
    assert phases.least(brackets) == Bracket(2.5e-6, 2.6e-6)
    equal_low = [Bracket(2.5e-6, 2.6e-6), Bracket(2.5e-6, 2.55e-6)][::order]
    assert phases.least(equal_low) == Bracket(2.5e-6, 2.55e-6)


def test_no_bracket_to_pick_fails():
    with pytest.raises(SearchError):
        phases.least([])


def test_a_censored_cell_gives_its_fastest_clock_and_a_censored_reference_fails():
    assert phases.toggle_ratio(Bracket(5e9, math.inf), Bracket(1e9, 1.1e9)) == pytest.approx(5 / 1.1)
    with pytest.raises(SearchError, match="no bound"):
        phases.toggle_ratio(Bracket(1e9, 1.1e9), Bracket(5e9, math.inf))


# Schedules

@pytest.mark.parametrize("level", [1, 0])
@pytest.mark.parametrize("slew", phases.SLEWS)
def test_a_held_phase_has_its_length_and_a_read_each_side(level, slew):
    schedule = Schedule(slew, level=level, stretch=1e-6)
    edges, _ = schedule.edges()
    held = [b[0] - a[0] for a, b in zip(edges, edges[1:]) if b[0] - a[0] > phases.PERIOD]
    print(f"level {level}, {slew * 1e12:g} ps: phases {[round(x * 1e9, 3) for x in np.diff([e[0] for e in edges])]}")
    assert held == pytest.approx([1e-6])
    assert len(edges) == 2 * (phases.BEFORE + 1 + phases.AFTER)
    reads = schedule.reads()
    assert len(reads) == phases.BEFORE + phases.AFTER + 2
    rises = [middle for middle, _ in edges[0::2]]
    assert all(read < rise for read, rise in zip(reads, rises))


def test_a_phase_too_short_for_its_edge_is_refused():
    with pytest.raises(SetupError, match="too short"):
        phases.running(2e-9, 4e-9).check()
    phases.running(20e-12, 1 / phases.FASTEST).check()


# Decisions on made-up waves

def made_up(path, schedule, vdd=VDD, drop=None, extra=None, middle_at=None, move=None):
    """Waves of a divider that toggles 0.3 ns after each rising edge, with one toggle dropped or doubled"""
    edges, _ = schedule.edges()
    points = [float(word) for word in phases.clock(edges, vdd).split()]
    clk_times, clk_levels = points[0::2], points[1::2]
    corners, level = [(0.0, 0.0)], 0
    for k, (middle, _) in enumerate(edges[0::2]):
        toggles = 0 if k == drop else (2 if k == extra else 1)
        for n in range(toggles):
            begin = middle + 0.3e-9 + n * 0.2e-9
            corners += [(begin, level * vdd), (begin + 0.05e-9, (1 - level) * vdd)]
            level = 1 - level
    corners.append((schedule.stop, level * vdd))
    q_times, q_levels = zip(*corners)
    grid = np.union1d(np.linspace(0, schedule.stop, 3001), np.concatenate([clk_times, q_times]))
    q = np.interp(grid, q_times, q_levels)
    if middle_at is not None:
        q = np.where(abs(grid - middle_at) < 0.05e-9, vdd / 2, q)
    clk = np.interp(grid, clk_times, clk_levels)
    if move:
        clk = np.interp(grid + move, clk_times, clk_levels)
    rows = ["time v(CLK) v(Q)"] + [f"{t:.12e} {c:.6e} {v:.6e}" for t, c, v in zip(grid, clk, q)]
    path.write_text("\n".join(rows) + "\n")
    return Waves(path, schedule.stop)


HELD = Schedule(20e-12, level=1, stretch=200e-9)
AFTER_HELD = phases.BEFORE + 1  # the first rising edge after the held phase


def test_a_clean_wave_passes(tmp_path):
    for level in (1, 0):
        schedule = Schedule(20e-12, level=level, stretch=200e-9)
        verdict = phases.judge(made_up(tmp_path / "waves.txt", schedule), schedule, VDD)
        print(f"level {level}: {verdict}")
        assert verdict.passed


@pytest.mark.parametrize("fault", ["drop", "extra"])
def test_a_missing_or_extra_toggle_after_the_held_phase_fails(tmp_path, fault):
    waves = made_up(tmp_path / "waves.txt", HELD, **{fault: AFTER_HELD})
    verdict = phases.judge(waves, HELD, VDD)
    print(f"{fault}: {verdict}")
    assert not verdict.passed
    assert "after the held phase" in verdict.reason


def test_a_missing_toggle_before_the_held_phase_fails(tmp_path):
    verdict = phases.judge(made_up(tmp_path / "waves.txt", HELD, drop=1), HELD, VDD)
    print(verdict)
    assert not verdict.passed and "before the held phase" in verdict.reason


def test_q_between_the_rails_at_the_first_or_last_read_is_undecided(tmp_path):
    reads = HELD.reads()
    for moment in (reads[0], reads[-1]):
        with pytest.raises(Undecided, match="between the rails"):
            phases.judge(made_up(tmp_path / "waves.txt", HELD, middle_at=moment), HELD, VDD)


def test_q_between_the_rails_after_the_held_phase_fails(tmp_path):
    verdict = phases.judge(made_up(tmp_path / "waves.txt", HELD, middle_at=HELD.reads()[AFTER_HELD]), HELD, VDD)
    print(verdict)
    assert not verdict.passed and "not at" in verdict.reason


def test_a_toggling_run_ending_between_the_rails_fails(tmp_path):
    schedule = phases.running(20e-12, 2e-9)
    waves = made_up(tmp_path / "waves.txt", schedule, middle_at=schedule.reads()[-1])
    verdict = phases.judge(waves, schedule, VDD, strict=False)
    print(verdict)
    assert not verdict.passed


def test_a_clock_off_its_edges_fails(tmp_path):
    with pytest.raises(SetupError, match="CLK edge 0"):
        phases.judge(made_up(tmp_path / "waves.txt", HELD, move=5e-12), HELD, VDD)


def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrote no"):
        Waves(tmp_path / "nothing.txt", HELD.stop)


def test_a_garbled_wave_fails(tmp_path):
    made_up(tmp_path / "waves.txt", HELD)
    lines = (tmp_path / "waves.txt").read_text().split("\n")
    lines[700] = lines[700][:10] + "#@!" + lines[700][13:]
    (tmp_path / "waves.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a number"):
        Waves(tmp_path / "waves.txt", HELD.stop)


def test_a_wave_without_q_fails(tmp_path):
    made_up(tmp_path / "waves.txt", HELD)
    text = (tmp_path / "waves.txt").read_text().replace("v(Q)", "v(R)", 1)
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column"):
        phases.judge(Waves(tmp_path / "waves.txt", HELD.stop), HELD, VDD)


# The whole bench on a stand-in ngspice

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A pipe-mode stand-in ngspice and the arguments that point the bench at it, on one worker"""
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_phase_ngspice.py"}" "$@"\n')
    script.chmod(0o755)
    (tmp_path / "header.spice").write_text(".temp 25\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    for name in ("FAKE_FAULT", "FAKE_HOLD", "FAKE_LOSS", "FAKE_FMAX"):
        monkeypatch.delenv(name, raising=False)
    return ["--netlist", str(CASES / "phase_cells.spice"), "--header", str(tmp_path / "header.spice"),
            "--dir", str(tmp_path / "run"), "--corner", "slow", "--vdd", "3.0", "--corners", "1000",
            "--program", str(script)]


def figures(text: str) -> dict:
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_a_cell_that_never_fails_is_printed_at_the_ceiling(stand_in, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_FMAX", "bd33_div2t_1=2.2e9,bd33_div2_1=1.05e9")
    assert phases.main(stand_in) == 0
    out, err = capsys.readouterr()
    print(out + err)
    found = figures(out)
    for slew in ("20ps", "2ns"):
        for level in ("high", "low"):
            assert found[f"{level}_{slew}_ns"] == pytest.approx(100000)
            assert found[f"{level}_{slew}_ns"] >= 1000
    assert "at least 100000 ns, the ceiling" in err
    assert 2.2e3 * (1 - phases.TOGGLE_SHARE) < found["fmax_mhz"] <= 2.2e3
    assert 1.05e3 * (1 - phases.TOGGLE_SHARE) < found["reference_fmax_mhz"] <= 1.05e3
    assert 2.2 / 1.05 * (1 - 2 * phases.TOGGLE_SHARE) < found["toggle_ratio"] <= 2.2 / 1.05
    with open(tmp_path / "run" / "phases.csv") as stream:
        rows = list(csv.DictReader(stream))
    searches = {(row["cell"], row["search"], row["slew_ps"], row["q_held"]) for row in rows}
    assert len(searches) == 10
    held = [row for row in rows if row["search"] == "high" and row["slew_ps"] == "2000"]
    assert len(held) == 30 and all(row["passed"] == "yes" for row in held)
    assert {row["q_held"] for row in held} == {"0", "1"}
    assert float(held[-1]["stretch_ns"]) == pytest.approx(100000)
    assert all(row["passed"] == "yes" for row in rows if row["search"] != "toggle")
    assert any(row["passed"] == "no" for row in rows if row["search"] == "toggle")


@pytest.mark.parametrize("loss", ["drop", "extra"])
def test_a_cell_that_loses_its_state_is_bracketed(stand_in, monkeypatch, capsys, loss):
    monkeypatch.setenv("FAKE_HOLD", "3e-6")
    monkeypatch.setenv("FAKE_LOSS", loss)
    assert phases.main(stand_in + ["--reference", ""]) == 0
    out, err = capsys.readouterr()
    print(out + err)
    found = figures(out)
    assert set(found) == {"high_20ps_ns", "low_20ps_ns", "high_2ns_ns", "low_2ns_ns", "fmax_mhz"}
    for name in ("high_20ps_ns", "low_20ps_ns", "high_2ns_ns", "low_2ns_ns"):
        assert 3000 / (1 + phases.SHARE) < found[name] <= 3000


@pytest.mark.parametrize("weak", ["0", "1"])
def test_the_weaker_level_of_q_gives_the_figure(stand_in, tmp_path, monkeypatch, capsys, weak):
    monkeypatch.setenv("FAKE_HOLD", "3e-6")
    monkeypatch.setenv("FAKE_WEAK_Q", weak)
    assert phases.main(stand_in) == 0
    out, err = capsys.readouterr()
    print(out + err)
    assert 3000 / (1 + phases.SHARE) < figures(out)["low_2ns_ns"] <= 3000
    assert f"low at 2000 ps, Q held at {1 - int(weak)}: at least 100000 ns" in err
    with open(tmp_path / "run" / "phases.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert {row["q_held"] for row in rows if row["passed"] == "no" and row["search"] != "toggle"} == {weak}


def test_a_cell_that_fails_at_ten_nanoseconds_prints_zero(stand_in, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_HOLD", "5e-9")
    assert phases.main(stand_in) == 0
    out, err = capsys.readouterr()
    print(out + err)
    assert figures(out)["high_2ns_ns"] == 0
    assert "0 to 10 ns in 1 runs" in err


def test_a_run_limit_passed_fails_the_bench(stand_in, monkeypatch, capsys):
    monkeypatch.setattr(phases, "PHASE_RUNS", 14)
    assert phases.main(stand_in) == 1
    out, err = capsys.readouterr()
    print(err.strip().splitlines()[-1])
    assert "more than 14 runs" in err and out == ""


@pytest.mark.parametrize("fault, words", [
    ("garbled_load", "not a number"),
    ("no_load", "no value for load_read"),
    ("stale_clock", "CLK edge"),
    ("missing", "wrote no"),
    ("garbled", "not a number"),
    ("error", "ngspice: Error"),
    ("dies", "ngspice stopped"),
    ("mid_start", "before the first CLK edge"),
    ("mid_end", "at the last read"),
])
def test_a_failed_run_fails_the_bench(stand_in, tmp_path, capsys, monkeypatch, fault, words):
    monkeypatch.setenv("FAKE_FAULT", fault)
    assert phases.main(stand_in) == 1
    out, err = capsys.readouterr()
    print(f"{fault}: {err.strip().splitlines()[-1]}")
    assert words in err
    assert out == ""
    with open(tmp_path / "run" / "phases.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert rows[-1]["reason"].startswith("error: ")


def test_a_cell_missing_from_the_netlist_fails(stand_in, capsys):
    assert phases.main(stand_in + ["--cell", "bd33_div2x_1"]) == 1
    assert "no subcircuit bd33_div2x_1" in capsys.readouterr().err


def test_a_cell_with_other_ports_fails(stand_in, capsys):
    assert phases.main(stand_in + ["--cell", "bd33_div2w_1"]) == 1
    assert "not CLK Q VDD VSS" in capsys.readouterr().err


def test_no_ngspice_fails(stand_in, tmp_path, capsys):
    assert phases.main(stand_in[:-1] + [str(tmp_path / "nothing")]) == 1
    assert "cannot start" in capsys.readouterr().err


def test_missing_settings_fail(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert phases.main([]) == 2
    assert "run under signoff" in capsys.readouterr().err


# One real run of the plain divider at typ

def test_real_held_phase_at_typ(tmp_path, monkeypatch):
    netlist = EXTRACTED / "bd33_div2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    monkeypatch.chdir(ROOT)
    from blaze_divider.corners import own_header
    header, vdd = own_header("typ")
    schedule = Schedule(2e-9, level=0, stretch=1e-6)
    print("bd33_div2_1: CLK held low for 1 us at typ with 2 ns edges")
    with phases.Runs("bd33_div2_1", str(netlist), header, vdd, tmp_path) as runs:
        verdict = phases.judge(runs.waves(schedule), schedule, vdd)
    print(verdict)
    assert verdict.passed


def test_a_reference_that_toggles_at_the_fastest_clock_fails_the_bench(stand_in, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_FMAX", f"bd33_div2_1={phases.FASTEST * 2:g}")
    assert phases.main(stand_in) == 1
    out, err = capsys.readouterr()
    print(err.strip().splitlines()[-1])
    assert "no bound" in err and out == ""


def test_phases_held_twice_at_one_level_of_q_fail_the_bench(stand_in, monkeypatch, capsys):
    monkeypatch.setattr(phases, "AHEAD", (phases.BEFORE, phases.BEFORE + 2))
    assert phases.main(stand_in + ["--reference", ""]) == 1
    out, err = capsys.readouterr()
    print(err.strip().splitlines()[-1])
    assert "not once at each level" in err and out == ""


@pytest.mark.parametrize("before", [3, 4])
def test_the_verdict_names_the_level_of_q_through_the_held_phase(tmp_path, before):
    schedule = Schedule(20e-12, level=0, stretch=200e-9, before=before)
    verdict = phases.judge(made_up(tmp_path / "waves.txt", schedule), schedule, VDD)
    print(f"{before} periods ahead: {verdict}")
    assert verdict.passed and verdict.held == (before + 1) % 2


def test_real_leaky_stand_in_loses_a_long_held_phase(tmp_path, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    monkeypatch.chdir(ROOT)
    from blaze_divider.corners import own_header
    header, vdd = own_header("slow")
    print("tspc_leaky: CLK held high for 10 ns and for 20 us at slow with 2 ns edges")
    with phases.Runs("tspc_leaky", str(CASES / "tspc_stand_in.spice"), header, vdd, tmp_path) as runs:
        verdicts = [phases.judge(runs.waves(schedule), schedule, vdd)
                    for schedule in (Schedule(2e-9, level=1, stretch=stretch) for stretch in (10e-9, 20e-6))]
    print(verdicts)
    assert verdicts[0].passed
    assert not verdicts[1].passed and "after the held phase" in verdicts[1].reason
