"""Critical charge of the TSPC divider: targets, read-out, figures and inputs"""

import os
from pathlib import Path

import pytest

from blaze_divider import report, states
from blaze_divider.canvas import bd33
from blaze_divider.cells.tspc import NAME, STORING_NETS, tspc_circuit
from blaze_divider.corners import own_header
from blaze_divider.qcrit import search, strike, tspc
from blaze_divider.qcrit.run import Job
from test_strike import VDD, StubSession
from test_tspc import START, settle

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "spice" / f"{NAME}.spice"
STAGE_NETS = ("a", "b", "qb")


# Switch-level runs of the circuit

def clocked(levels):
    """Values and floating nets after each CLK level in turn, from the start state with CLK low"""
    circuit = tspc_circuit(bd33)
    values = {"VDD": 1, "VSS": 0, "CLK": 0, "clkb": 1, "clkp": 0, **START}
    for net in circuit.nets:
        values.setdefault(net, 0)
    found = []
    for level in levels:
        values["CLK"] = level
        floating = settle(circuit, values)
        found.append((dict(values), floating))
    return found


# From the start, CLK low, high, low, high passes through these states
WALK = ((0, 0), (1, 1), (1, 0), (0, 1))


def walk():
    """(Q, CLK) -> (values, floating nets) of the switch model in that state"""
    runs = clocked([clk for _, clk in WALK])
    found = {}
    for state, (values, floating) in zip(WALK, runs):
        assert (values["Q"], values["CLK"]) == state, f"the switch model is not in {state}"
        found[state] = (values, floating)
    return found


@pytest.mark.parametrize("state", states.STATES)
def test_levels_are_those_of_the_switch_model(state):
    values, floating = walk()[state]
    print(f"Q={state[0]} CLK={state[1]}: {[(net, values[net]) for net in STAGE_NETS]}, floating {sorted(floating)}")
    assert {net: values[net] for net in STAGE_NETS} == states.tspc_levels(*state)


def test_each_node_is_struck_in_the_states_where_it_floats():
    found = walk()
    for node in STORING_NETS:
        floats = {state for state, (_, floating) in found.items() if node in floating}
        struck = set(tspc.states_of(node))
        print(f"{node}: floats in {sorted(floats)}, struck in {sorted(struck)}")

        # Strike in both states of the floating CLK level, which holds every state where it floats
        assert len(struck) == 2 and {clk for _, clk in struck} == {1 if STORING_NETS[node] == "high" else 0}
        assert floats and floats <= struck
    assert tspc.states_of("a") == tspc.states_of("b") == [(0, 1), (1, 1)]
    assert tspc.states_of("qb") == [(0, 0), (1, 0)]
    with pytest.raises(ValueError, match="no storing node"):
        tspc.states_of("clkb")


@pytest.mark.parametrize("state", states.STATES)
def test_read_levels_are_the_switch_model_clocked_on(state):
    # Clock on from the state: to CLK high, then one full period for each later read
    q, clk = state
    start = WALK.index(state)
    levels = [clk for _, clk in WALK[:start + 1]]
    levels += ([0, 1] if clk else [1]) + [0, 1] * (tspc.READS - 1)
    runs = clocked(levels)
    highs = [values for values, _ in runs[start + 1:] if values["CLK"] == 1]
    expected = tspc.steps(q)
    assert len(highs) == len(expected) == len(strike.READS)
    for k, (values, levels_read) in enumerate(zip(highs, expected)):
        print(f"Q={q} CLK={clk}, read {k}: Q={values['Q']} qb={values['qb']}")
        assert {"Q": values["Q"], "xdut.qb": values["qb"]} == levels_read


def clock_at(corners, time):
    """CLK's volts at a time, from the PWL's corners"""
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return corners[-1][1]


@pytest.mark.parametrize("clk", [0, 1])
def test_every_read_comes_late_in_a_clk_high_phase(clk):
    words = tspc.clock(clk, VDD).split()
    corners = [(float(t.rstrip("n")) * 1e-9, float(v)) for t, v in zip(words[::2], words[1::2])]
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(corners, corners[1:]))
    assert corners[0][1] == VDD * clk and clock_at(corners, strike.STRIKE + strike.READ - 1e-12) == VDD * clk
    edges = [t for (t, v), (_, w) in zip(corners, corners[1:]) if v != w]
    rises = [t for (t, v), (_, w) in zip(corners, corners[1:]) if v < w]
    for k, read in enumerate(tspc.reads(clk)):
        time = strike.STRIKE + read
        gap = min(abs(time - edge) for edge in edges)
        print(f"CLK={clk}, read {k} at {time * 1e9:g} ns, {gap * 1e9:g} ns from an edge")
        assert clock_at(corners, time) == VDD
        assert sum(rise < time for rise in rises) == k + 1
        assert gap >= 1e-9 - 1e-15


def stubbed(monkeypatch, tmp_path, node, state, q_volts, qb_volts=None, before=None):
    """A Striker on the TSPC's target with a stub session, given Q and qb at each read"""
    target = tspc.target(SCHEMATIC, "", NAME, node, state, VDD)
    if qb_volts is None:
        qb_volts = [VDD - volts for volts in q_volts]
    before = before or {net: VDD * level for net, level in target.expected.items()}
    session = StubSession({"Q": q_volts, "xdut.qb": qb_volts}, before)
    monkeypatch.setattr(strike, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(strike, "Session", lambda path, program: session)
    return strike.Striker(target, "study", tmp_path), session


def toggles(q, count, missed=None, extra=None):
    """Q's volts at each read where it toggles once per rising edge, but for one missed or extra toggle"""
    levels, level = [], q
    for k in range(count):
        level = 1 - level
        if k == missed:
            level = 1 - level
        if k == extra:
            level = 1 - level
        levels.append(level)
    return [VDD * level for level in levels]


@pytest.mark.parametrize("node, state", [("a", (1, 1)), ("b", (0, 1)), ("qb", (0, 0)), ("qb", (1, 0))])
def test_a_toggle_holds_and_a_missed_or_extra_toggle_flips(monkeypatch, tmp_path, node, state):
    q = state[0]
    striker, session = stubbed(monkeypatch, tmp_path, node, state, toggles(q, tspc.READS))
    assert striker.flips(5.0) is False
    print(f"{node} Q={q} CLK={state[1]}: runs stopped at {session.stops} ns")
    assert session.stops == [pytest.approx((strike.STRIKE + tspc.reads(state[1])[0]) * 1e9)]

    # Miss the first toggle, then toggle twice on the first edge
    for change in ({"missed": 0}, {"extra": 0}):
        striker, _ = stubbed(monkeypatch, tmp_path, node, state, toggles(q, tspc.READS, **change))
        assert striker.flips(5.0) is True


@pytest.mark.parametrize("later, flipped", [(False, False), (True, True)])
def test_qb_between_the_rails_is_read_a_period_later(monkeypatch, tmp_path, later, flipped):
    # qb stands mid-way at the first read; a period later Q has its level, in step or one toggle behind
    q = 1
    q_volts = toggles(q, tspc.READS, missed=1 if later else None)
    qb_volts = [VDD / 2] + [VDD - volts for volts in q_volts[1:]]
    striker, session = stubbed(monkeypatch, tmp_path, "qb", (q, 0), q_volts, qb_volts)
    assert striker.flips(5.0) is flipped
    assert session.stops == [pytest.approx((strike.STRIKE + read) * 1e9)
                             for read in (tspc.reads(0)[0], tspc.reads(0)[-1])]


@pytest.mark.parametrize("net", ["Q", "qb"])
def test_a_net_between_the_rails_at_every_read_is_undecided(monkeypatch, tmp_path, net):
    q_volts = toggles(0, tspc.READS)
    qb_volts = [VDD - volts for volts in q_volts]
    (q_volts if net == "Q" else qb_volts)[:] = [VDD * 0.5] * tspc.READS
    striker, _ = stubbed(monkeypatch, tmp_path, "qb", (0, 0), q_volts, qb_volts)
    last = tspc.reads(0)[-1] * 1e9
    with pytest.raises(strike.Undecided, match=f"{last:g} ns after the strike"):
        striker.flips(5.0)


def test_q_and_qb_at_one_rail_are_undecided(monkeypatch, tmp_path):
    q_volts = toggles(0, tspc.READS)
    striker, _ = stubbed(monkeypatch, tmp_path, "b", (0, 1), q_volts, q_volts)
    with pytest.raises(strike.Undecided, match="Q and xdut.qb both read"):
        striker.flips(5.0)


def test_a_state_not_set_before_the_strike_fails(monkeypatch, tmp_path):
    target = tspc.target(SCHEMATIC, "", NAME, "a", (1, 1), VDD)
    before = {net: VDD * level for net, level in target.expected.items()} | {"xdut.a": VDD}
    striker, _ = stubbed(monkeypatch, tmp_path, "a", (1, 1), toggles(1, tspc.READS), before=before)
    with pytest.raises(strike.SetupError, match="xdut.a reads"):
        striker.flips(0.0)


@pytest.mark.parametrize("change", [{"missed": 0}, {"extra": 0}])
def test_a_control_run_that_misses_its_step_fails(monkeypatch, tmp_path, change):
    striker, _ = stubbed(monkeypatch, tmp_path, "qb", (0, 0), toggles(0, tspc.READS, **change))
    with pytest.raises(search.NoHold):
        search.search(striker.flips)

    # The bench names the step that the control run missed
    job = Job(str(SCHEMATIC), "", VDD, NAME, "qb", (0, 0), "study", str(tmp_path / "job"))
    with pytest.raises(search.NoHold, match="Q did not toggle once on every rising CLK edge"):
        tspc.run_one(job)


def test_levels_after_the_strike_need_one_set_per_read():
    target = tspc.target(SCHEMATIC, "", NAME, "a", (1, 1), VDD)
    with pytest.raises(ValueError, match="same nets"):
        strike.Target(name="short", circuit="", struck="xdut.a", expected=target.expected, vdd=VDD,
                      reads=target.reads, after=target.after[:-1])
    with pytest.raises(ValueError, match="same nets"):
        strike.Target(name="other nets", circuit="", struck="xdut.a", expected=target.expected, vdd=VDD,
                      reads=target.reads, after=(*target.after[:-1], {"Q": 1}))


def bracket(low, high=None):
    return search.Bracket(low, search.ABOVE if high is None else high, 5)


@pytest.mark.parametrize("order", [1, -1])
def test_least_is_the_lowest_lower_bracket_over_states_and_pulses(order):
    keys = [(NAME, node, state, pulse) for node in STORING_NETS for state in tspc.states_of(node)
            for pulse in ("study", "dexp")]
    values = {"a": [2000.0, 2.5, 2.4, 2000.0], "b": [10.2, 10.4, 11.1, 9.9], "qb": [18.7, 18.1, 16.2, 17.0]}
    results = {}
    for node in STORING_NETS:
        mine = [key for key in keys if key[1] == node]
        for key, low in list(zip(mine, values[node]))[::order]:
            results[key] = bracket(low) if low == 2000.0 else bracket(low, low + 0.2)
    found = tspc.least(results)
    print(f"order {order}: {found}")
    assert found == {"a": 2.4, "b": 9.9, "qb": 16.2}


@pytest.mark.parametrize("netlist, message", [
    ("tspc_no_b.spice", "has no net b"),
    ("tspc_garbled.spice", "holds no subcircuit"),
    ("missing.spice", "No such file"),
])
def test_a_missing_or_garbled_netlist_fails(tmp_path, capsys, netlist, message):
    with pytest.raises((OSError, ValueError), match=message):
        tspc.target(CASES / netlist, "", NAME, "qb", (0, 0), VDD)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    status = tspc.main(["--netlist", str(CASES / netlist), "--header", str(header), "--dir", str(tmp_path / "run"),
                        "--corner", "typ", "--vdd", str(VDD)])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and message in error
    assert not (tmp_path / "run" / f"{tspc.CSV}.csv").exists()


def fake_run(brackets):
    def run_one(job):
        found = brackets.get((job.node, job.state, job.pulse), bracket(20.0, 20.2))
        if isinstance(found, Exception):
            raise found
        return job, found
    return run_one


def bench(monkeypatch, tmp_path, run_one):
    # Give each corner every core, so that the searches run in this process
    monkeypatch.setattr(tspc, "run_one", run_one)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    return tspc.main(["--netlist", str(SCHEMATIC), "--header", str(header), "--dir", str(tmp_path / "run"),
                      "--corner", "typ", "--vdd", str(VDD), "--corners", str(len(os.sched_getaffinity(0)))])


def test_bench_writes_every_bracket_and_prints_each_node_least(monkeypatch, tmp_path, capsys):
    brackets = {("a", (0, 1), "study"): bracket(2000.0), ("a", (1, 1), "dexp"): bracket(2.34, 2.54),
                ("qb", (1, 0), "study"): bracket(15.8, 16.0)}
    assert bench(monkeypatch, tmp_path, fake_run(brackets)) == 0
    printed = capsys.readouterr().out.split("\n")
    print(printed)
    assert printed[:4] == ["runs = 60", "a = 2.3400", "b = 20.0000", "qb = 15.8000"]

    # The report reads the CSV back
    found = report.read_brackets(tmp_path / "run" / f"{tspc.CSV}.csv")
    assert len(found) == 12
    assert found[("typ", NAME, "a", (0, 1), "study")].censored
    assert found[("typ", NAME, "qb", (1, 0), "study")] == bracket(15.8, 16.0)


@pytest.mark.parametrize("error", [strike.Undecided("qb reads 1.6 V"), search.NoHold("did not toggle"),
                                   search.SearchError("more than 40 runs")])
def test_bench_fails_on_any_failed_or_undecided_search(monkeypatch, tmp_path, capsys, error):
    assert bench(monkeypatch, tmp_path, fake_run({("b", (1, 1), "dexp"): error})) == 1
    printed = capsys.readouterr()
    assert str(error) in printed.err and "runs =" not in printed.out


def test_extracted_cell_takes_its_step_and_a_large_strike_flips(tmp_path):
    netlist = ROOT / "build/extracted" / f"{NAME}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract first"
    header, vdd = own_header("typ")
    for node in ("a", "qb"):
        for state in tspc.states_of(node):
            target = tspc.target(netlist, header, NAME, node, state, vdd)
            with strike.Striker(target, "study", tmp_path / f"{node}_q{state[0]}c{state[1]}") as striker:
                held, flipped = striker.flips(0.0), striker.flips(100.0)
            print(f"{node} Q={state[0]} CLK={state[1]}: 0 fC {'flips' if held else 'holds'}, "
                  f"100 fC {'flips' if flipped else 'holds'}")
            assert not held
            # a is driven low from qb while Q is 0, so a strike there cannot reach b
            assert flipped is not (node == "a" and state == (0, 1))
