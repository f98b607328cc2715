"""Phase-slip bench: strike times, the least over them, the pair of dividers and the figures"""

import dataclasses
import re
from pathlib import Path

import pytest

from blaze_divider import ngspice, states
from blaze_divider.corners import own_header
from blaze_divider.qcrit import divider, search, strike
from blaze_divider.qcrit.bench import PLAIN
from blaze_divider.slip import bench, clock, pair, window

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STEP = window.STEP


def v_shape(centre, floor, slope):
    """Least flipping charge in fC that falls linearly to floor at centre, slope fC per ps"""
    return lambda time: floor + slope * abs(time - centre) * 1e12


def stub(qcrit_of_case):
    """flips() of a node whose least flipping charge is qcrit_of_case(case)(time)"""
    runs = []

    def flips(case, time, charge):
        runs.append((case.name, time, charge))
        return charge >= qcrit_of_case(case)(time)
    return flips, runs


# Strike times


@pytest.mark.parametrize("span", [0.48e-9, 0.86e-9, 0.5e-9, 10e-12, 25e-12])
def test_window_is_stepped_at_25_ps_or_less_and_ends_at_its_anchor(span):
    case = window.Case("rise0", 0, anchor=4e-9, span=span)
    times, used = window.coarse(case)
    print(f"{span * 1e12:.0f} ps: {len(times)} times, {used * 1e12:.2f} ps apart")
    assert used <= STEP * (1 + 1e-9)
    assert times[0] == pytest.approx(4e-9 - span) and times[-1] == pytest.approx(4e-9)
    assert all(b - a == pytest.approx(used) for a, b in zip(times, times[1:]))


def test_clock_net_has_one_time():
    assert window.coarse(window.Case("high", 1, anchor=1.75e-9)) == ([1.75e-9], 0.0)


@pytest.mark.parametrize("span", [-1e-12])
def test_negative_window_fails(span):
    with pytest.raises(ValueError):
        window.coarse(window.Case("rise0", 0, 1e-9, span))


@pytest.mark.parametrize("count", [1, 2, 3, 8, 21, 35])
def test_spread_visits_every_time_once(count):
    times = list(range(count))
    order = window.spread(times)
    print(order)
    assert sorted(order) == times


def test_no_case_fails():
    with pytest.raises(search.SearchError):
        window.least(lambda case, time, charge: True, [])


# The least charge over strike times


def test_dip_between_two_coarse_points_is_found():
    case = window.Case("rise0", 0, anchor=1.2e-9, span=0.5e-9)
    times, used = window.coarse(case)

    # Put the bottom of a narrow dip 0.4 of a step past a coarse point
    centre = times[9] + 0.4 * used
    shape = v_shape(centre, 20.0, 1.0)
    flips, _ = stub(lambda case: shape)
    found = window.least(flips, [case])
    coarse_best = min(shape(time) for time in times)
    print(f"coarse least {coarse_best:.2f} fC, found {found.bracket} at {(found.time - centre) * 1e12:+.2f} ps from the dip")
    assert abs(found.time - centre) <= used / 4
    assert found.bracket.low < coarse_best - 2.0
    assert found.bracket.low <= shape(found.time) <= found.bracket.high


def test_windows_half_a_step_apart_each_get_their_own_least():
    # Two cells whose closing instants differ by half a step, each with a dip 60 ps before it
    found = {}
    for name, anchor in (("early", 1.2e-9), ("late", 1.2e-9 + STEP / 2)):
        case = window.Case("rise0", 0, anchor=anchor, span=0.5e-9)
        shape = v_shape(anchor - 60e-12, 30.0, 2.0)
        flips, _ = stub(lambda case: shape)
        found[name] = window.least(flips, [case])
        print(f"{name}: {found[name].bracket} at {(found[name].time - anchor) * 1e12:+.1f} ps")
    for result in found.values():
        assert result.bracket.low <= 30.0 + 2.0 * STEP / 4 * 1e12
    assert found["early"].bracket.low == pytest.approx(found["late"].bracket.low, abs=1.0)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_worst_time_first_or_last_is_found(worst):
    case = window.Case("fall0", 1, anchor=2.7e-9, span=0.5e-9)
    times, _ = window.coarse(case)
    sign = 1 if worst == "first" else -1
    shape = lambda time: 50.0 + sign * (time - times[0]) * 1e11
    flips, _ = stub(lambda case: shape)
    found = window.least(flips, [case])
    expected = times[0] if worst == "first" else times[-1]
    print(f"worst {worst}: {found.bracket} at {found.time * 1e9:.4f} ns")
    assert found.time == pytest.approx(expected)
    assert found.bracket.low <= shape(expected) <= found.bracket.high


@pytest.mark.parametrize("lower", [0, 1])
def test_lower_case_first_or_second_is_found(lower):
    cases = [window.Case("rise0", 0, 1.2e-9, 0.3e-9), window.Case("rise1", 1, 4.2e-9, 0.3e-9)]
    floors = {cases[lower].name: 25.0, cases[1 - lower].name: 40.0}
    flips, _ = stub(lambda case: (lambda time: floors[case.name] + abs(time - case.anchor + 0.1e-9) * 1e11))
    found = window.least(flips, cases)
    print(f"lower case {cases[lower].name}: {found.bracket} in {found.case.name}")
    assert found.case.name == cases[lower].name
    assert found.bracket.low <= 25.0 + 0.5 <= found.bracket.high + 0.5


def test_each_later_time_runs_once_where_it_holds():
    case = window.Case("rise0", 0, 1.2e-9, 0.5e-9)
    times, _ = window.coarse(case)
    flips, runs = stub(lambda case: (lambda time: 30.0))
    found = window.least(flips, [case])
    first = search.search(lambda charge: charge >= 30.0).runs
    print(f"{len(times)} times, {found.runs} runs, {first} in the first search")

    # The first time searched is the window's start, so each refinement has one side inside
    assert found.time == times[0]
    assert found.runs == first + len(times) - 1 + window.REFINEMENTS
    assert len(runs) == found.runs


def test_node_that_never_flips_is_censored():
    flips, _ = stub(lambda case: (lambda time: 1e9))
    found = window.least(flips, [window.Case("high", 1, 1.75e-9)])
    assert found.bracket.censored and found.bracket.low == search.CEILING


def test_hardened_search_starts_where_asked():
    flips, runs = stub(lambda case: (lambda time: 90.0))
    window.least(flips, [window.Case("low", 1, 3.25e-9)], start=70.0)
    assert [charge for _, _, charge in runs[:2]] == [0.0, 70.0]


def test_node_that_flips_with_no_strike_fails():
    flips, _ = stub(lambda case: (lambda time: 0.0))
    with pytest.raises(search.NoHold):
        window.least(flips, [window.Case("high", 1, 1.75e-9)])


# The running clock


def test_reads_come_two_periods_after_the_strike_give_or_take_half():
    for strike_time in (0.8e-9, 1.2e-9, 2.7e-9, 4.2e-9, 5.8e-9):
        read = clock.quiet(clock.read_index(strike_time))
        print(f"strike at {strike_time * 1e9:.2f} ns, read at {read * 1e9:.2f} ns")
        assert 1.5 * clock.PERIOD <= read - strike_time <= 2.5 * clock.PERIOD


def test_clock_nets_are_struck_mid_way_through_stretched_phases():
    found = bench.cases("clkb", None)
    stretched = clock.STRETCHED
    print([(case.name, round(case.anchor * 1e9, 3)) for case in found])
    assert [case.anchor for case in found] == [pytest.approx(stretched.rise(0) + clock.STRETCH / 2),
                                              pytest.approx(stretched.fall(0) + clock.STRETCH / 2)]
    for case in found:
        edges = [middle for middle, _ in stretched.edges(20e-9)]
        assert min(abs(case.anchor - edge) for edge in edges) == pytest.approx(clock.STRETCH / 2)
        assert stretched.level(case.anchor) == (1 if case.name == "high" else 0)
        assert case.schedule is stretched
    assert bench.schedules("clkp") == (clock.STRETCHED,)
    assert bench.schedules("clkp", phases=True) == (clock.STRETCHED, clock.REGULAR)
    assert bench.schedules("m_x") == bench.schedules("m_x", phases=True) == (clock.REGULAR,)


def test_stretched_clock_keeps_the_period_after_its_first_cycle():
    stretched = clock.STRETCHED
    assert stretched.fall(0) - stretched.rise(0) == pytest.approx(clock.STRETCH)
    assert stretched.rise(1) - stretched.fall(0) == pytest.approx(clock.STRETCH)
    for k in range(1, 5):
        assert stretched.rise(k + 1) - stretched.rise(k) == pytest.approx(clock.PERIOD)
        assert stretched.fall(k) - stretched.rise(k) == pytest.approx(clock.PERIOD / 2)
    assert clock.REGULAR.rise(3) == pytest.approx(clock.FIRST_RISE + 3 * clock.PERIOD)


@pytest.mark.parametrize("schedule", [clock.REGULAR, clock.STRETCHED])
def test_read_is_the_quiet_instant_nearest_two_periods_on(schedule):
    for strike_time in (1.2e-9, 3.0e-9, 4.4e-9, 7.0e-9):
        k = schedule.read_index(strike_time)
        others = [abs(schedule.quiet(j) - strike_time - 2 * clock.PERIOD) for j in range(k + 4)]
        print(f"strike at {strike_time * 1e9:.2f} ns: read {k} at {schedule.quiet(k) * 1e9:.2f} ns")
        assert others[k] == pytest.approx(min(others))


def test_phases_of_two_dividers():
    assert [clock.phases(k) for k in range(6)] == [(0, 0), (1, 1), (0, 1), (1, 0), (0, 0), (1, 1)]


# The clock nets' own crossings in an unstruck run at slow: clkp follows CLK about 0.3 ns late, clkb less
CROSSINGS = {"clkp": {"up0": 1.33e-9, "down0": 2.83e-9, "up1": 4.34e-9, "down1": 5.83e-9, "up2": 7.33e-9, "down2": 8.83e-9},
             "clkb": {"down0": 1.15e-9, "up0": 2.65e-9, "down1": 4.15e-9, "up1": 5.65e-9, "down2": 7.15e-9, "up2": 8.65e-9}}


def regular(net=None):
    crossings = CROSSINGS.get(net)
    return pair.Reference({"rise0": 1.2e-9, "rise1": 4.2e-9, "fall0": 2.7e-9, "fall1": 5.7e-9}, 0.5e-9, {},
                          clock.REGULAR, crossings)


def test_cases_follow_each_latch():
    reference = regular()
    assert [(c.name, c.level) for c in bench.cases("m_x", reference)] == [("rise0", 0), ("rise1", 1)]
    assert [(c.name, c.level) for c in bench.cases("qm", reference)] == [("rise0", 0), ("rise1", 1)]
    assert [(c.name, c.level) for c in bench.cases("s_y", reference)] == [("fall0", 0), ("fall1", 1)]
    assert [(c.name, c.level) for c in bench.cases("clkb", None)] == [("high", 0), ("low", 1)]
    assert [(c.name, c.level) for c in bench.cases("clkp", None)] == [("high", 1), ("low", 0)]
    assert all(c.span == 0.5e-9 and c.step == window.STEP for c in bench.cases("s_f", reference))
    with pytest.raises(ValueError):
        bench.cases("q_n", reference)


@pytest.mark.parametrize("net", ["clkb", "clkp"])
def test_clock_net_is_struck_across_each_of_its_own_phases(net):
    found = bench.cases(net, regular(net))
    crossings = sorted(CROSSINGS[net].values())
    print([(c.name, c.level, round((c.anchor - c.span) * 1e9, 3), round(c.anchor * 1e9, 3)) for c in found])
    assert [c.name for c in found] == ["high_q1", "low_q1", "high_q0", "low_q0"]
    high = 0 if net == "clkb" else 1
    assert [c.level for c in found] == [high, 1 - high, high, 1 - high]
    for case, (start, end) in zip(found, zip(crossings, crossings[1:])):
        assert case.anchor - case.span == pytest.approx(start + bench.EDGE_GUARD)
        assert case.anchor == pytest.approx(end - bench.EDGE_GUARD)
        assert case.schedule is clock.REGULAR and case.step == window.PHASE_STEP
        times, used = window.coarse(case)
        assert used <= 250e-12 * (1 + 1e-9) and len(times) == 7

        # The CLK level of the phase is the net's own, inverted on clkb
        assert clock.level((case.anchor - case.span + case.anchor) / 2) == (case.level if net == "clkp" else 1 - case.level)


@pytest.mark.parametrize("gap, fails", [(2 * bench.EDGE_GUARD - 1e-12, True), (2 * bench.EDGE_GUARD + 1e-12, False)])
def test_phase_too_short_for_its_guards_fails(gap, fails):
    crossings = dict(CROSSINGS["clkp"], down0=CROSSINGS["clkp"]["up0"] + gap)
    reference = dataclasses.replace(regular("clkp"), crossings=crossings)
    if fails:
        with pytest.raises(ValueError, match="stays 1 for only"):
            bench.cases("clkp", reference)
    else:
        assert bench.cases("clkp", reference)[0].span == pytest.approx(gap - 2 * bench.EDGE_GUARD)


def test_clock_net_without_its_crossings_fails():
    with pytest.raises((KeyError, TypeError)):
        bench.cases("clkp", regular(None))


def test_struck_nets_need_every_shared_net():
    text = (ROOT / "spice" / "bd33_div2h20_1.spice").read_text()
    assert bench.struck_nets(text, "bd33_div2h20_1") == ["clkb", "clkp", "qm", "m_x", "m_y", "m_f", "s_x", "s_y", "s_f"]
    assert bench.struck_nets(text, "bd33_div2h20_1", "clock") == ["clkb", "clkp"]
    assert bench.struck_nets(text, "bd33_div2h20_1", "latch") == ["qm", "m_x", "m_y", "m_f", "s_x", "s_y", "s_f"]
    plain = (ROOT / "spice" / "bd33_div2_1.spice").read_text()
    assert bench.struck_nets(plain, "bd33_div2_1", "latch") == ["qm", "m_x", "m_y", "s_x", "s_y"]
    with pytest.raises(ValueError, match="no net clkp"):
        bench.struck_nets(text.replace("clkp", "clkq"), "bd33_div2h20_1", "clock")
    with pytest.raises(ValueError, match="no net qm"):
        bench.struck_nets(plain.replace("qm", "qn"), "bd33_div2_1", "latch")


# Figures


def outcome(cell, net, pulse, low, high):
    least = window.Least(bracket=search.Bracket(low, high), case=window.Case("high", 1, 1.75e-9), time=1.75e-9)
    least.samples.append(window.Sample(least.case, least.time, least.bracket, flipped=True))
    return bench.Outcome(bench.Job("", "", 3.3, cell, net, pulse, ""), None, least, 10)


@pytest.mark.parametrize("order", [("study", "dexp"), ("dexp", "study")])
def test_margin_is_the_least_over_pulses(order):
    results = {}
    for pulse, (plain, hardened) in zip(order, ((60.0, 80.0), (60.0, 65.0))):
        results[(PLAIN, "clkb", pulse)] = outcome(PLAIN, "clkb", pulse, plain - 0.5, plain)
        results[("bd33_div2h20_1", "clkb", pulse)] = outcome("bd33_div2h20_1", "clkb", pulse, hardened, hardened + 0.5)
    found = bench.margins(results, order, ("bd33_div2h20_1",))
    print(found)
    assert found[("bd33_div2h20_1", "clkb")] == pytest.approx(5.0)


def test_split_feedback_is_held_against_plain_x():
    results = {(PLAIN, "m_x", "study"): outcome(PLAIN, "m_x", "study", 19.5, 20.0),
               ("bd33_div2h10_1", "m_f", "study"): outcome("bd33_div2h10_1", "m_f", "study", 19.0, 19.2)}
    assert bench.margins(results, ["study"], ("bd33_div2h10_1",))[("bd33_div2h10_1", "m_f")] == pytest.approx(-1.0)


def test_two_censored_nets_are_not_compared():
    results = {(PLAIN, "clkb", "study"): outcome(PLAIN, "clkb", "study", 2000.0, search.ABOVE),
               ("bd33_div2h10_1", "clkb", "study"): outcome("bd33_div2h10_1", "clkb", "study", 2000.0, search.ABOVE)}
    assert bench.margins(results, ["study"], ("bd33_div2h10_1",))[("bd33_div2h10_1", "clkb")] is None


def test_csv_holds_every_strike_time(tmp_path):
    results = {(PLAIN, "m_x", "study"): outcome(PLAIN, "m_x", "study", 60.0, 60.5)}
    results[(PLAIN, "m_x", "study")].least.samples.append(
        window.Sample(window.Case("low", 1, 3.25e-9), 3.25e-9, charge=60.0))
    bench.write_csv(tmp_path / "slip.csv", "typ", results)
    lines = (tmp_path / "slip.csv").read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].split(",") == list(bench.COLUMNS)
    assert lines[1].split(",")[5:] == ["high", "1", "1", "1.7500", "0.0", "", "1", "60.0000", "60.5000", "1"]
    assert lines[2].split(",")[5:] == ["low", "0", "1", "3.2500", "0.0", "60.0000", "0", "", "", "0"]


@pytest.mark.parametrize("args, message", [
    (["--corner", "typ"], "no netlist"),
    (["--netlist", "x", "--header", "h", "--dir", "d", "--corner", "typ", "--vdd", "3.3", "--pulses", "square"],
     "unknown pulse square"),
])
def test_bench_refuses_missing_settings(args, message, capsys, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(args) == 2
    assert message in capsys.readouterr().err


# The pair of dividers on a stub session


class StubSession:
    """Answers the pair's measures from a function of node, time and the strike's charge"""

    def __init__(self, volts, folder):
        self.volts = volts
        self.folder = folder
        self.charge = 0.0
        self.start = 0.0
        self.stops = []

    def ask(self, commands):
        values, stop = {}, None
        for command in commands:
            # Take a restarted deck's start from its title
            if command.startswith("source "):
                title = (self.folder / command.split()[1]).read_text().splitlines()[0]
                match = re.search(r"at (\S+) ns$", title)
                self.start = float(match[1]) * 1e-9 if match else 0.0
            # Take the charge from whichever polarity carries it
            if command.startswith("alter vcharge_n"):
                self.charge = float(command.split("dc=")[1])
            if command.startswith("alter vcharge_p"):
                self.charge = max(self.charge, float(command.split("dc=")[1]))
            if command.startswith("tran"):
                stop = float(command.split()[2].rstrip("n"))
                self.stops.append(stop)
            match = re.match(r"meas tran (\S+) find v\((\S+)\) at=(\S+)n", command)
            if match:
                values[match[1]] = str(self.volts(match[2], float(match[3]) * 1e-9 + self.start, self.charge))
            match = re.match(r"meas tran (rise|fall|dq)(\d)", command)
            if match:
                values[f"{match[1]}{match[2]}"] = {"rise": "1.2e-9", "fall": "2.7e-9", "dq": "5e-10"}[match[1]]
        return values

    def close(self):
        pass


def dividing(node, time, charge, flip_at=None):
    """Volts of a pair that divides, whose phase turns over once charge reaches flip_at"""
    k = round((time - clock.quiet(0)) / clock.PERIOD)
    q, q2 = clock.phases(k)
    if flip_at is not None and charge >= flip_at and time > 2e-9:
        q, q2 = 1 - q, q2
    name = node.split(".")[-1]
    level = {"Q": q, "Q2": q2}.get(name)
    if level is None:
        own = q if node.startswith("xdut") else q2
        level = states.levels(own, 0).get(name, 0)
    return 3.3 * level


def stub_pair(monkeypatch, tmp_path, volts, from_power_up=False):
    session = StubSession(volts, tmp_path)
    monkeypatch.setattr(pair, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(pair, "Session", lambda path, program: session)
    netlist = ROOT / "spice" / "bd33_div2_1.spice"
    made = pair.Pair(netlist, "* header", "bd33_div2_1", "m_x", "study", 3.3, tmp_path, 30e-9,
                     from_power_up=from_power_up)
    return made, session


def ready(made, level=0):
    """The reference run and one master window that ends at 1.2 ns, with its restart"""
    made.measure_reference(bench.LAST_READ)
    case = window.Case("rise0", level, anchor=1.2e-9, span=0.5e-9)
    made.hold_states([case])
    return case


def test_stub_pair_that_divides_gives_its_reference(monkeypatch, tmp_path):
    made, _ = stub_pair(monkeypatch, tmp_path, dividing)
    reference = made.measure_reference(bench.LAST_READ)
    assert reference.outputs == {k: clock.phases(k) for k in range(bench.LAST_READ + 1)}


@pytest.mark.parametrize("stuck", ["Q", "Q2"])
def test_unstruck_pair_that_does_not_divide_fails(monkeypatch, tmp_path, stuck):
    def volts(node, time, charge):
        return 0.0 if node == stuck else dividing(node, time, charge)
    made, _ = stub_pair(monkeypatch, tmp_path, volts)
    with pytest.raises(pair.DivideError, match="does not divide"):
        made.measure_reference(bench.LAST_READ)


def test_unstruck_pair_between_the_rails_fails(monkeypatch, tmp_path):
    def volts(node, time, charge):
        return 1.65 if node == "xnext.s_x" else dividing(node, time, charge)
    made, _ = stub_pair(monkeypatch, tmp_path, volts)
    with pytest.raises(pair.DivideError, match="xnext.s_x reads"):
        made.measure_reference(bench.LAST_READ)


@pytest.mark.parametrize("charge, flipped", [(9.9, False), (10.0, True)])
def test_phase_read_against_the_reference(monkeypatch, tmp_path, charge, flipped):
    made, session = stub_pair(monkeypatch, tmp_path, lambda n, t, c: dividing(n, t, c, flip_at=10.0))
    case = ready(made)
    assert made.flips(case, 1.1e-9, charge) is flipped

    # The restarted run stops at the first quiet instant after the edge at 1 ns
    start = pair.restart_time(case, clock.REGULAR)
    assert session.stops[-1] == pytest.approx((clock.quiet(1) - start) * 1e9 + 1e-3)


@pytest.mark.parametrize("charge, flipped", [(9.9, False), (10.0, True)])
def test_run_from_power_up_is_read_near_two_periods_on(monkeypatch, tmp_path, charge, flipped):
    made, session = stub_pair(monkeypatch, tmp_path, lambda n, t, c: dividing(n, t, c, flip_at=10.0),
                              from_power_up=True)
    case = ready(made)
    assert made.flips(case, 1.1e-9, charge) is flipped
    assert session.stops[-1] == pytest.approx(clock.quiet(clock.read_index(1.1e-9)) * 1e9 + 1e-3)


def test_restart_holds_every_node_at_its_unstruck_voltage(monkeypatch, tmp_path):
    made, _ = stub_pair(monkeypatch, tmp_path, dividing)
    case = ready(made)
    start = pair.restart_time(case, clock.REGULAR)
    deck = (tmp_path / made.restarts["rise0"].deck).read_text()
    print(deck)
    assert made.restarts["rise0"].start == start
    for node in made.nodes:
        assert f"v({node})={dividing(node, start, 0.0):.6g}" in deck
    assert "v(xdut.m_fn)=" in deck and "v(xnext.s_fp)=" in deck

    # CLK stands low at the restart and rises 1 ns after the unstruck run's start
    assert f"vclk CLK 0 pwl(0.000000e+00 0 {clock.rise(0) - start - clock.HALF_EDGE:.6e} 0 " in deck


def test_restart_must_follow_its_own_reference(monkeypatch, tmp_path):
    made, _ = stub_pair(monkeypatch, tmp_path, dividing)
    case = ready(made)
    made.flips(case, 1.1e-9, 5.0)
    with pytest.raises(ngspice.SimulationError, match="no longer holds"):
        made.hold_states([case])


def test_case_without_a_restart_fails(monkeypatch, tmp_path):
    made, _ = stub_pair(monkeypatch, tmp_path, dividing)
    made.measure_reference(bench.LAST_READ)
    with pytest.raises(ngspice.SimulationError, match="has no restart"):
        made.flips(window.Case("rise0", 0, anchor=1.2e-9, span=0.5e-9), 1.1e-9, 5.0)


def test_restart_before_the_run_starts_fails(monkeypatch, tmp_path):
    made, _ = stub_pair(monkeypatch, tmp_path, dividing)
    made.measure_reference(bench.LAST_READ)
    with pytest.raises(ngspice.SimulationError, match="would restart at"):
        made.hold_states([window.Case("rise0", 0, anchor=0.3e-9, span=0.25e-9)])


def test_undecided_first_read_is_read_later(monkeypatch, tmp_path):
    first = clock.first_read(1.1e-9)

    def volts(node, time, charge):
        if charge and node == "Q" and abs(time - clock.quiet(first)) < 1e-12:
            return 1.6
        return dividing(node, time, charge)
    made, session = stub_pair(monkeypatch, tmp_path, volts)
    case = ready(made)
    assert made.flips(case, 1.1e-9, 5.0) is False
    start = pair.restart_time(case, clock.REGULAR)
    assert len(session.stops) == 3 and session.stops[-1] > session.stops[-2]
    assert session.stops[-1] == pytest.approx((clock.quiet(clock.last_read(1.1e-9)) - start) * 1e9 + 1e-3)


def test_never_decided_run_fails(monkeypatch, tmp_path):
    def volts(node, time, charge):
        return 1.6 if charge and node == "Q2" and time > 2e-9 else dividing(node, time, charge)
    made, _ = stub_pair(monkeypatch, tmp_path, volts)
    case = ready(made)
    with pytest.raises(strike.Undecided, match="Q2 reads"):
        made.flips(case, 1.1e-9, 5.0)


def test_struck_net_on_the_wrong_side_fails(monkeypatch, tmp_path):
    made, _ = stub_pair(monkeypatch, tmp_path, dividing)
    case = ready(made, level=1)
    with pytest.raises(strike.SetupError, match="case needs 1"):
        made.flips(case, 1.1e-9, 5.0)


@pytest.mark.parametrize("spoil", ["missing", "garbled"])
def test_missing_or_garbled_output_fails(monkeypatch, tmp_path, spoil):
    made, session = stub_pair(monkeypatch, tmp_path, dividing)
    asked = session.ask

    def spoiled(commands):
        values = asked(commands)
        name = next(name for name in values if name.endswith("_q2"))
        if spoil == "missing":
            del values[name]
        else:
            values[name] = "garbage"
        return values
    session.ask = spoiled
    with pytest.raises(ngspice.SimulationError):
        made.measure_reference(bench.LAST_READ)


@pytest.mark.parametrize("spoil", ["missing", "garbled"])
def test_missing_or_garbled_state_fails(monkeypatch, tmp_path, spoil):
    made, session = stub_pair(monkeypatch, tmp_path, dividing)
    made.measure_reference(bench.LAST_READ)
    asked = session.ask

    def spoiled(commands):
        values = asked(commands)
        if "s3" in values:
            if spoil == "missing":
                del values["s3"]
            else:
                values["s3"] = "nan"
        return values
    session.ask = spoiled
    with pytest.raises(ngspice.SimulationError, match="s3"):
        made.hold_states([window.Case("rise0", 0, anchor=1.2e-9, span=0.5e-9)])


# Restart instants and the nets that a restart holds


@pytest.mark.parametrize("strike_time, edge", [(0.5e-9, 1.0e-9), (0.999e-9, 1.0e-9), (1.001e-9, 2.5e-9),
                                               (2.4e-9, 2.5e-9), (2.6e-9, 4.0e-9)])
def test_first_read_comes_after_the_next_edge(strike_time, edge):
    k = clock.first_read(strike_time)
    print(f"strike at {strike_time * 1e9:.3f} ns: next edge {edge * 1e9:.2f} ns, read {k} at {clock.quiet(k) * 1e9:.2f} ns")
    assert clock.quiet(k) > edge
    assert clock.quiet(k - 1) <= edge
    assert k <= clock.read_index(strike_time) <= clock.last_read(strike_time) - clock.LATER_READS


@pytest.mark.parametrize("schedule", [clock.REGULAR, clock.STRETCHED])
def test_first_read_of_a_stretched_phase_is_the_old_read(schedule):
    # Mid-way through the first phases the next edge is so far that both reads meet
    for strike_time in (schedule.rise(0) + schedule.first_phase / 2, schedule.fall(0) + schedule.first_phase / 2):
        if schedule is clock.STRETCHED:
            assert schedule.first_read(strike_time) == schedule.read_index(strike_time)
        assert schedule.first_read(strike_time) <= schedule.read_index(strike_time)


@pytest.mark.parametrize("offset, moved", [(-pair.EDGE_GAP - clock.HALF_EDGE - 1e-12, False),
                                           (-pair.EDGE_GAP - clock.HALF_EDGE + 1e-12, True),
                                           (0.0, True),
                                           (pair.EDGE_GAP + clock.HALF_EDGE - 1e-12, True),
                                           (pair.EDGE_GAP + clock.HALF_EDGE + 1e-12, False)])
def test_restart_keeps_clear_of_each_edge(offset, moved):
    for edge in (clock.rise(1), clock.fall(1)):
        time = edge + offset
        found = clock.REGULAR.clear_of_edges(time, pair.EDGE_GAP)
        print(f"{time * 1e9:.4f} ns -> {found * 1e9:.4f} ns")
        assert found == (pytest.approx(edge - clock.HALF_EDGE - pair.EDGE_GAP) if moved else time)


def test_restart_comes_a_lead_before_the_window():
    case = window.Case("fall0", 1, anchor=2.75e-9, span=0.55e-9)
    assert pair.restart_time(case, clock.REGULAR) == pytest.approx(2.75e-9 - 0.55e-9 - pair.LEAD)


def test_inner_nets_leave_out_the_ports():
    text = (ROOT / "spice" / "bd33_div2h20_1.spice").read_text()
    nets = pair.inner_nets(text, "bd33_div2h20_1")
    print(nets)
    assert not {"CLK", "Q", "VDD", "VSS"} & set(nets)
    assert {"m_x", "m_y", "m_f", "s_x", "s_y", "s_f", "qm", "clkb", "clkp"} <= set(nets)
    assert len(nets) == len(set(nets))


def test_inner_nets_join_continued_lines():
    text = ".subckt cell A Y VDD VSS\nM1 Y A mid\n+ VSS sg13_hv_nmos w=1u\nC1 mid VSS 1f\n.ends\n"
    assert pair.inner_nets(text, "cell") == ["mid"]


@pytest.mark.parametrize("text", ["", ".subckt other A Y\nM1 Y A n VSS nmos w=1u\n.ends\n",
                                  ".subckt cell A Y VDD VSS\nM1 Y A VDD VSS nmos w=1u\n.ends\n"])
def test_netlist_without_the_cell_or_its_inner_nets_fails(text):
    with pytest.raises(ValueError):
        pair.inner_nets(text, "cell")


# The pair in ngspice


def test_run_past_the_clock_fails(tmp_path):
    netlist = ROOT / "build" / "extracted" / "bd33_div2_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract first"
    header, vdd = own_header("typ")
    with pair.Pair(netlist, header, "bd33_div2_1", "clkb", "study", vdd, tmp_path, 10e-9) as made:
        with pytest.raises(ngspice.SimulationError, match="past the clock's end"):
            made.measure_reference(bench.LAST_READ)


def test_storing_node_agrees_with_the_static_bench(tmp_path):
    # Strike plain m_y mid-way through CLK high, where the master stores, as the static bench does
    netlist = ROOT / "build" / "extracted" / "bd33_div2_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract first"
    header, vdd = own_header("typ")
    middle = clock.rise(0) + clock.PERIOD / 4
    q = 1
    level = states.levels(q, 1)["m_y"]
    with pair.Pair(netlist, header, "bd33_div2_1", "m_y", "study", vdd, tmp_path / "slip",
                   clock.quiet(bench.LAST_READ) + clock.PERIOD / 2) as made:
        made.measure_reference(bench.LAST_READ)
        case = window.Case("high", level, middle)
        made.hold_states([case])
        slip = window.least(made.flips, [case])
    target = divider.target(netlist, header, "bd33_div2_1", "m_y", (q, 1), vdd)
    with strike.Striker(target, "study", tmp_path / "static") as striker:
        static = search.search(striker.flips)
    print(f"m_y at {level}, Q={q} CLK=1: phase slip {slip.bracket}, static {static}")
    tolerance = max(search.resolution(static.low), search.resolution(slip.bracket.low))
    assert slip.bracket.low <= static.high + tolerance and static.low <= slip.bracket.high + tolerance


# Nets that slip only over a band of charge


def band(low, high):
    """A net whose phase slips only from low to high fC, as clkb does when a long pulse meets the next edge"""
    return lambda time: (low, high)


def stub_band(band_of_case):
    runs = []

    def flips(case, time, charge):
        runs.append((case.name, time, charge))
        low, high = band_of_case(case)(time)
        return low <= charge <= high
    return flips, runs


def test_scan_finds_a_band_that_search_jumps_over():
    flips = lambda charge: 60.0 <= charge <= 100.0
    found = search.scan(flips, 5.0)
    print(f"scan: {found} in {found.runs} runs; search from 200 fC: {search.search(flips)}")
    assert found.low <= 60.0 <= found.high
    assert search.search(flips).censored


@pytest.mark.parametrize("floor, factor", [(0.0, 2.0), (-1.0, 2.0), (5.0, 1.0)])
def test_scan_that_does_not_rise_fails(floor, factor):
    with pytest.raises(search.SearchError):
        search.scan(lambda charge: True, floor, factor)


def test_scan_of_a_node_that_never_flips_is_censored():
    found = search.scan(lambda charge: False, 5.0)
    assert found.censored and found.low == search.CEILING


def test_scan_of_a_node_that_flips_with_no_strike_fails():
    with pytest.raises(search.NoHold):
        search.scan(lambda charge: True, 5.0)


def test_scan_stops_at_its_run_limit():
    with pytest.raises(search.SearchError, match="more than 4 runs"):
        search.scan(lambda charge: charge > 100.0, 5.0, limit=4)


@pytest.mark.parametrize("lower", [0, 1])
def test_clock_level_with_a_low_band_is_scanned_on_its_own(lower):
    # The other level's least would hold above this level's band, so each level is scanned
    cases = [window.Case("high", 0, 1.75e-9), window.Case("low", 1, 3.25e-9)]
    bands = {cases[lower].name: (51.0, 100.0), cases[1 - lower].name: (150.0, 2000.0)}
    flips, _ = stub_band(lambda case: band(*bands[case.name]))
    found = window.least(flips, cases, scan_from=bench.SCAN_FROM)
    print(f"band in {cases[lower].name}: {found.bracket} at {found.case.name}")
    assert found.case.name == cases[lower].name
    assert found.bracket.low <= 51.0 <= found.bracket.high


@pytest.mark.parametrize("first", [50.0, 50.3])
def test_clock_level_with_the_lower_bracket_is_kept(first):
    cases = [window.Case("high", 0, 1.75e-9), window.Case("low", 1, 3.25e-9)]
    qcrits = {"high": first, "low": 100.3 - first}
    flips, _ = stub(lambda case: (lambda time: qcrits[case.name]))
    found = window.least(flips, cases, scan_from=bench.SCAN_FROM)
    print(first, found.case.name, found.bracket)
    assert found.case.name == ("high" if first == 50.0 else "low")
    assert found.bracket.low <= 50.0 <= found.bracket.high


@pytest.mark.xfail(strict=True, reason="listed miss: a latch window's later time is run once at the least "
                                       "so far, so a band of slip that lies wholly below it is not seen")
def test_latch_time_with_a_band_below_the_least_is_found():
    case = window.Case("rise0", 0, 1.2e-9, 0.1e-9)
    times, _ = window.coarse(case)

    # The first time slips from 40 fC up; the last slips only from 20 to 30 fC
    def band_at(time):
        return (20.0, 30.0) if time == times[-1] else (40.0, 2000.0)
    flips, _ = stub_band(lambda case: band_at)
    found = window.least(flips, [case])
    print(found.bracket)
    assert found.bracket.low <= 20.0


# Plain's outcomes shared by the benches of one run


def share_job(tmp_path, netlist_text=None, share="share"):
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None or not netlist.exists():
        netlist.write_text(netlist_text or (ROOT / "spice" / "bd33_div2_1.spice").read_text())
    return bench.Job(str(netlist), "* header", 3.3, PLAIN, "m_x", "study", str(tmp_path / "runs"),
                     share=str(tmp_path / share))


def counting(monkeypatch):
    made = []

    def run_one(job):
        made.append(job)
        assert job.share is None
        return outcome(job.cell, job.net, job.pulse, 18.7, 18.9)
    monkeypatch.setattr(bench, "run_one", run_one)
    return made


def test_second_bench_takes_plain_from_the_share(monkeypatch, tmp_path):
    made = counting(monkeypatch)
    first = bench.run_job(share_job(tmp_path))
    second = bench.run_job(share_job(tmp_path))
    print(f"first shared {first.shared}, second shared {second.shared}, {len(made)} made")
    assert len(made) == 1 and not first.shared and second.shared
    assert second.least.bracket == first.least.bracket
    assert second.job == share_job(tmp_path)


def test_changed_netlist_is_struck_again(monkeypatch, tmp_path):
    made = counting(monkeypatch)
    bench.run_job(share_job(tmp_path))
    original = (ROOT / "spice" / "bd33_div2_1.spice").read_text()
    text = original.replace("w=0.760u", "w=0.800u", 1)
    assert text != original
    assert not bench.run_job(share_job(tmp_path, text)).shared
    assert len(made) == 2


def test_phase_windows_are_struck_apart_from_the_stretched_phases(monkeypatch, tmp_path):
    made = counting(monkeypatch)
    bench.run_job(share_job(tmp_path))
    assert not bench.run_job(dataclasses.replace(share_job(tmp_path), phases=True)).shared
    assert bench.run_job(dataclasses.replace(share_job(tmp_path), phases=True)).shared
    assert len(made) == 2


def test_other_share_is_struck_again(monkeypatch, tmp_path):
    made = counting(monkeypatch)
    bench.run_job(share_job(tmp_path))
    bench.run_job(share_job(tmp_path, share="elsewhere"))
    assert len(made) == 2


def test_share_without_the_cell_fails(monkeypatch, tmp_path):
    counting(monkeypatch)
    with pytest.raises(ValueError, match="no subcircuit bd33_div2_1"):
        bench.run_job(share_job(tmp_path, "* nothing\n"))


def test_garbled_share_fails(monkeypatch, tmp_path):
    counting(monkeypatch)
    bench.run_job(share_job(tmp_path))
    for path in (tmp_path / "share").glob("*.pickle"):
        path.write_bytes(b"garbage")
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        bench.run_job(share_job(tmp_path))


def test_bench_waits_for_the_share_being_made(monkeypatch, tmp_path):
    import threading
    import time

    made, started = [], threading.Event()

    def run_one(job):
        made.append(job)
        started.set()
        time.sleep(0.5)
        return outcome(job.cell, job.net, job.pulse, 18.7, 18.9)
    monkeypatch.setattr(bench, "run_one", run_one)
    found = {}
    first = threading.Thread(target=lambda: found.setdefault("first", bench.run_job(share_job(tmp_path))))
    first.start()
    started.wait()
    found["second"] = bench.run_job(share_job(tmp_path))
    first.join()
    print({name: result.shared for name, result in found.items()})
    assert len(made) == 1 and found["second"].shared and not found["first"].shared


# New start against the old


def test_restart_and_power_up_give_the_same_bracket(tmp_path):
    # Strike plain m_x 149 ps before the master closes at the first rising edge, where its least was found
    netlist = ROOT / "build" / "extracted" / "bd33_div2_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract first"
    header, vdd = own_header("typ")
    found = {}
    for name, from_power_up in (("restart", False), ("power-up", True)):
        with pair.Pair(netlist, header, "bd33_div2_1", "m_x", "study", vdd, tmp_path / name,
                       clock.quiet(bench.LAST_READ) + clock.PERIOD / 2, from_power_up=from_power_up) as made:
            reference = made.measure_reference(bench.LAST_READ)
            cases = bench.cases("m_x", reference)
            made.hold_states(cases)
            case = cases[0]
            time = case.anchor - 149e-12
            found[name] = search.search(lambda charge: made.flips(case, time, charge))
        print(f"{name}: {found[name]} in {found[name].runs} runs")
    restart, power_up = found["restart"], found["power-up"]
    assert abs(restart.low - power_up.low) < search.resolution(power_up.low)
    assert abs(restart.high - power_up.high) < search.resolution(power_up.low)


# A strike from a random draw of strike times


# Plain's clock nets against slips found outside signoff's bench, which strikes them only
# mid-way through stretched phases. A random draw (seed 20261220) slipped plain clkp of the
# 25-site cell at slow with 56.6 fC 0.72 ns after a rising CLK edge, where the bench found
# 58.40 fC; that case was a listed miss then. On the 24-site cell of the denser layout the
# bench finds 55.0 to 55.5 fC, and the bench with --phases found the same least there (run on
# plain's four clock cases at cd6a29d), so the case passes. The same run found plain clkb at
# typ below the bench's least, which is now the listed miss.
CLOCK_SLIPS = [
    pytest.param("slow", "clkp", 56.6, id="drawn_clkp_slow"),
    pytest.param("typ", "clkb", 64.75, id="clkb_typ_low_phase", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: on the 24-site cell, the bench with --phases found plain clkb at typ "
                            "slipping at 64.34 to 64.75 fC with CLK low and Q = 1, 2.88 ns into the regular clock, "
                            "where signoff's bench, which strikes it mid-way through the stretched low phase, "
                            "finds 66.82 fC")),
]


@pytest.mark.parametrize("corner, net, slipped", CLOCK_SLIPS)
def test_bench_finds_a_plain_clock_slip(tmp_path, corner, net, slipped):
    netlist = ROOT / "build" / "extracted" / "bd33_div2_1.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make extract first"
    header, vdd = own_header(corner)
    found = bench.run_one(bench.Job(str(netlist), header, vdd, PLAIN, net, "study", str(tmp_path))).least
    print(f"plain {net} at {corner}: {found.bracket} at {found.case.name} {found.time * 1e9:.4f} ns")
    assert found.bracket.low <= slipped


@pytest.mark.parametrize("level, censored", [(57.9, False), (58.4, False), (58.5, True)])
def test_scan_stops_at_its_ceiling(level, censored):
    flips = lambda charge: charge >= level
    found = search.scan(flips, 5.0, ceiling=58.4)
    print(f"flips from {level} fC: {found} in {found.runs} runs")
    assert found.censored is censored
    assert found.low == 58.4 if censored else found.low < level <= found.high <= 58.4


@pytest.mark.parametrize("ceiling", [0.0, -1.0, search.CEILING + 1e-9])
def test_scan_ceiling_past_its_limits_fails(ceiling):
    with pytest.raises(search.SearchError, match="cannot stop at"):
        search.scan(lambda charge: charge > 10.0, 5.0, ceiling=ceiling)


def test_later_clock_case_is_scanned_only_up_to_the_least_so_far():
    cases = [window.Case("high", 0, 1.75e-9), window.Case("low", 1, 3.25e-9)]
    qcrits = {"high": 58.4, "low": 500.0}
    flips, runs = stub(lambda case: (lambda time: qcrits[case.name]))
    found = window.least(flips, cases, scan_from=bench.SCAN_FROM)
    low = [charge for name, _, charge in runs if name == "low"]
    print(f"{found.bracket} at {found.case.name}; low case run at {[round(c, 1) for c in low]}")
    assert found.case.name == "high"
    assert max(low) <= found.samples[0].bracket.low + 1e-9
    assert found.samples[1].bracket.censored


# Where each window is entered


def test_window_is_entered_at_its_hint():
    times = [1.0, 1.1, 1.2, 1.3, 1.4, 1.5]
    order = window.leading(times, 1.5, 0.21)
    print(order)
    assert order[0] == 1.3 and sorted(order) == times
    assert window.leading(times, 1.5) == window.spread(times)


def test_hint_changes_the_runs_but_not_the_least():
    case = window.Case("rise0", 0, anchor=1.2e-9, span=0.5e-9)
    times, used = window.coarse(case)
    centre = times[13]
    shape = v_shape(centre, 20.0, 0.2)
    found = {}
    for name, hint in (("no hint", None), ("hint", case.anchor - centre)):
        flips, runs = stub(lambda case: shape)
        found[name] = window.least(flips, [case], hint=hint)
        print(f"{name}: {found[name].bracket} at {(found[name].time - centre) * 1e12:+.1f} ps in {found[name].runs} runs")
    assert found["hint"].bracket.low == pytest.approx(found["no hint"].bracket.low, abs=search.resolution(20.0))
    assert found["hint"].runs < found["no hint"].runs


def test_second_window_is_entered_at_the_least_so_far():
    cases = [window.Case("rise0", 0, 1.2e-9, 0.5e-9), window.Case("rise1", 1, 4.2e-9, 0.5e-9)]
    flips, runs = stub(lambda case: v_shape(case.anchor - 150e-12, 20.0, 0.2))
    window.least(flips, cases)
    first_rise1 = next(time for name, time, _ in runs if name == "rise1")
    print(f"rise1 entered {(cases[1].anchor - first_rise1) * 1e12:.1f} ps before its end")
    assert abs(cases[1].anchor - first_rise1 - 150e-12) <= window.STEP / 2
