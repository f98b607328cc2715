"""Qcrit search and margins"""

import dataclasses
import math

import pytest

from blaze_divider.qcrit import search
from blaze_divider.qcrit.bench import HARDENED, PLAIN, margins
from blaze_divider.qcrit.search import ABOVE, CEILING, Bracket


def threshold(level):
    """A node that flips at and above level fC"""
    calls = []

    def flips(charge):
        calls.append(charge)
        return charge >= level

    flips.calls = calls
    return flips


@pytest.mark.parametrize("level", [0.5, 16.5, 37.3, 199.9, 200.0, 200.1, 1234.0, 1999.0])
def test_bracket_holds_the_threshold(level):
    print(f"threshold at {level} fC")
    found = search.search(threshold(level))
    assert found.low < level <= found.high
    assert found.high - found.low < search.resolution(found.low)


def test_search_stops_at_the_first_narrow_bracket():
    flips = threshold(37.3)
    found = search.search(flips)

    # One run more than the last halving would be wider than needed
    assert found.runs == len(flips.calls)
    assert found.high - found.low < search.resolution(found.low) <= 2 * (found.high - found.low) + 1e-9


def test_resolution_is_the_larger_of_its_two_terms():
    assert search.resolution(10.0) == 0.2
    assert search.resolution(20.0) == pytest.approx(0.2)
    assert search.resolution(20.1) == pytest.approx(0.201)
    assert search.resolution(150.0) == pytest.approx(1.5)


def test_control_flip_with_no_charge_fails():
    with pytest.raises(search.NoHold):
        search.search(threshold(0.0))


def test_node_that_never_flips_is_above_the_ceiling():
    flips = threshold(math.inf)
    found = search.search(flips)
    assert found.censored and found.low == CEILING and found.high == ABOVE
    assert flips.calls == [0.0, 200.0, 400.0, 800.0, 1600.0, 2000.0]
    assert str(found) == "above 2000 fC"


def test_ceiling_itself_flips():
    found = search.search(threshold(2000.0))
    assert not found.censored and found.high <= 2000.0


def test_run_limit_and_one_past_it():
    needed = search.search(threshold(37.3)).runs
    assert search.search(threshold(37.3), limit=needed).runs == needed
    with pytest.raises(search.SearchError):
        search.search(threshold(37.3), limit=needed - 1)


def test_hardened_start_decides_the_pass_mark_on_its_first_strike():
    plain = search.search(threshold(50.0))
    start = search.start_above(plain)
    assert start > plain.high
    flips = threshold(80.0)
    hardened = search.search(flips, start=start)
    assert flips.calls[:2] == [0.0, start]
    assert search.margin(hardened, plain) > 0


def test_weaker_hardened_node_searches_down_and_loses():
    plain = search.search(threshold(50.0))
    hardened = search.search(threshold(40.0), start=search.start_above(plain))
    assert hardened.low < 40.0 <= hardened.high
    assert search.margin(hardened, plain) < 0


def test_start_above_a_censored_plain_node_is_the_ceiling():
    assert search.start_above(Bracket(CEILING, ABOVE)) == CEILING


@pytest.mark.parametrize("first", [True, False])
def test_censoring_in_both_orders(first):
    censored, finite = Bracket(CEILING, ABOVE), Bracket(60.0, 60.5)
    hardened, plain = (censored, finite) if first else (finite, censored)
    value = search.margin(hardened, plain)
    if first:
        assert value == pytest.approx(CEILING - 60.5) and value > 0
    else:
        assert value == pytest.approx(60.0 - CEILING) and value < 0


def test_both_censored_is_not_compared():
    both = Bracket(CEILING, ABOVE)
    assert search.margin(both, both) is None
    assert search.least([None, 3.0]) is None
    assert search.least([3.0, None]) is None


def test_least_in_both_orders():
    assert search.least([1.5, -2.0]) == -2.0
    assert search.least([-2.0, 1.5]) == -2.0
    with pytest.raises(search.SearchError):
        search.least([])


def _results(low_first):
    """Brackets of one hardened node in two states and two pulses, one of them low"""
    results = {}
    for state in ((0, 1), (1, 1)):
        for pulse in ("study", "dexp"):
            results[(PLAIN, "m_y", state, pulse)] = Bracket(60.0, 60.5)
            for cell in HARDENED:
                results[(cell, "m_y", state, pulse)] = Bracket(70.0, 70.5)
    weak = (0, 1) if low_first else (1, 1)
    results[(HARDENED[1], "m_y", weak, "dexp")] = Bracket(55.0, 55.5)
    return results


@pytest.mark.parametrize("low_first", [True, False])
def test_bench_picks_the_least_margin_over_states_and_pulses(low_first):
    found = margins(_results(low_first), ("study", "dexp"))
    assert found[(HARDENED[1], "m_y")] == pytest.approx(55.0 - 60.5)
    assert found[(HARDENED[0], "m_y")] == pytest.approx(70.0 - 60.5)


def test_bench_compares_the_feedback_node_with_plain_x():
    results = {}
    for state in ((0, 1), (1, 1)):
        results[(PLAIN, "m_x", state, "study")] = Bracket(40.0, 40.4)
        for cell in HARDENED:
            results[(cell, "m_f", state, "study")] = Bracket(45.0, 45.4)
    found = margins(results, ("study",))
    assert found[(HARDENED[0], "m_f")] == pytest.approx(45.0 - 40.4)


# The bench's own inputs

def test_bench_without_its_inputs_fails(monkeypatch, capsys):
    from blaze_divider.qcrit import bench

    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 2
    assert "no netlist" in capsys.readouterr().err


def test_bench_with_an_unknown_pulse_fails(tmp_path):
    from blaze_divider.qcrit import bench

    args = ["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"),
            "--dir", str(tmp_path), "--corner", "typ", "--vdd", "3.3", "--pulses", "square"]
    assert bench.main(args) == 2


def test_bench_on_a_netlist_without_the_cells_fails(tmp_path):
    from blaze_divider.qcrit import bench

    (tmp_path / "cells.spice").write_text(".subckt nothing A\n.ends\n")
    (tmp_path / "header.spice").write_text(".param vdd=3.3\n")
    args = ["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"),
            "--dir", str(tmp_path), "--corner", "typ", "--vdd", "3.3", "--corners", "8"]
    assert bench.main(args) == 1


# Descent from a charge that flips


@pytest.mark.parametrize("level", [29.9, 29.0, 27.1, 20.0, 8.0, 0.3])
def test_descent_brackets_a_least_below_its_start(level):
    flips = threshold(level)
    found = search.descend(flips, 30.0)
    print(f"threshold at {level} fC: {found} in {found.runs} runs, charges {[round(c, 2) for c in flips.calls]}")
    assert found.low < level <= found.high
    assert found.high - found.low < search.resolution(found.low)
    assert found.runs == len(flips.calls) and 0.0 not in flips.calls


def test_descent_to_a_near_least_is_shorter_than_halving_from_zero():
    near = search.descend(threshold(29.0), 30.0).runs
    halved = search.halve(threshold(29.0), 0.0, 30.0).runs
    print(f"descent {near} runs, halving from 0 {halved} runs")
    assert near < halved


def test_descent_where_the_first_step_already_holds():
    flips = threshold(28.0)
    found = search.descend(flips, 30.0)
    assert flips.calls[0] == pytest.approx(27.0)
    assert 27.0 <= found.low < 28.0 <= found.high <= 30.0


@pytest.mark.parametrize("high, first", [(0.0, 0.1), (-1.0, 0.1), (30.0, 0.0), (30.0, 1.0), (30.0, -0.1)])
def test_descent_that_does_not_fall_fails(high, first):
    with pytest.raises(search.SearchError, match="does not fall"):
        search.descend(threshold(10.0), high, first)


@pytest.mark.parametrize("first", [1e-6, 0.999])
def test_descent_just_inside_its_step_limits(first):
    found = search.descend(threshold(10.0), 30.0, first)
    assert found.low < 10.0 <= found.high


def test_descent_stops_at_its_run_limit():
    with pytest.raises(search.SearchError, match="more than 3 runs"):
        search.descend(threshold(1.0), 30.0, limit=3)


# Plain's brackets shared by the benches of one run


def test_second_bench_takes_plains_bracket_from_the_share(monkeypatch, tmp_path):
    from blaze_divider.qcrit import run

    made = []

    def run_one(job):
        made.append(job)
        assert job.share is None
        return job, Bracket(30.0, 30.3, 9)
    monkeypatch.setattr(run, "run_one", run_one)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bd33_div2_1 CLK Q VDD VSS\nM1 Q CLK VSS VSS nmos w=1u\n.ends\n")
    job = run.Job(str(netlist), "* header", 3.3, PLAIN, "m_x", (0, 1), "study", str(tmp_path / "runs"),
                  share=str(tmp_path / "share"))
    taken = set()
    first = run.run_all([job], 1, taken=taken)
    second = run.run_all([job], 1, taken=taken)
    print(f"{len(made)} made, taken {taken}")
    assert len(made) == 1 and first == second and taken == {job.key}

    # Another state is searched again
    other = run.run_all([dataclasses.replace(job, state=(1, 1))], 1, taken=taken)
    assert len(made) == 2 and list(other.values())[0] == Bracket(30.0, 30.3, 9)
