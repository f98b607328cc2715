"""OpenSTA applies each divider's minimum pulse widths and period from the committed Liberty files"""

from pathlib import Path

import pytest

from blaze_divider.characterise import grid, reader, sta

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIBS = {"typ": ROOT / "lib/bd33_typ_3p30V_25C.lib", "slow": ROOT / "lib/bd33_slow_3p00V_125C.lib"}
DIVIDERS = ("bd33_div2_1", "bd33_div2h10_1", "bd33_div2h15_1", "bd33_div2h20_1")
# The fastest, lightest entry, and a slow edge with the heaviest load, where the period
# is longest and depends on Q's load
POINTS = ((0, 0), (1, 2))


def planned_cases(lib, cell):
    planned, limits = [], {}
    for point in POINTS:
        slew, load = grid.CONSTRAINT_SLEWS[point[0]] * 1e9, grid.CONSTRAINT_LOADS[point[1]] * 1e12
        limits[point] = reader.clock_limits(lib, point)[cell]
        planned += [(case, level, met, point) for case, level, met in
                    sta.cases_at(limits[point], slew, load, f"p{point[0]}{point[1]}")]
    return planned, limits


def misses_of(lib, cell):
    planned, limits = planned_cases(lib, cell)
    found = sta.run(lib, cell, [case for case, *_ in planned])
    return [miss for point in POINTS for miss in
            sta.misses([(case, level, met) for case, level, met, at in planned if at == point], found, limits[point])]


@pytest.mark.parametrize("corner", sorted(LIBS))
@pytest.mark.parametrize("cell", DIVIDERS)
def test_opensta_applies_each_clock_limit(corner, cell):
    assert misses_of(LIBS[corner], cell) == []


def test_a_file_without_the_internal_check_is_caught():
    # Deliberate test case: the old form, which OpenSTA reads and does not apply
    found = misses_of(CASES / "unapplied_clock_limits.lib", "bd33_div2_1")
    assert any("required 0.0000 ns" in miss for miss in found)


def test_cases_lie_just_above_and_below_each_limit():
    planned = sta.cases_at({"period": 1.0, "high": 0.3, "low": 0.4}, 0.02, 0.002, "t")
    by_name = {case.name: (case, level, met) for case, level, met in planned}
    assert by_name["t_period_above"][0].period == pytest.approx(1.1)
    assert by_name["t_period_below"][0].period == pytest.approx(0.9)
    assert by_name["t_high_above"][0].high == pytest.approx(0.33)
    assert by_name["t_high_below"][0].high == pytest.approx(0.27)
    low = by_name["t_low_below"][0]
    assert low.period - low.high == pytest.approx(0.36)
    assert [met for _, _, met in planned] == [True] * 3 + [False] * 3


def test_a_limit_of_zero_is_refused():
    with pytest.raises(ValueError, match="above 0"):
        sta.cases_at({"period": 0.0, "high": 0.3, "low": 0.4}, 0.02, 0.002, "t")


def check(level, required, met):
    return sta.Check(level, required, 1.0, 0.1 if met else -0.1, met)


LIMITS = {"period": 1.0, "high": 0.3, "low": 0.4}


@pytest.mark.parametrize("pulse, period, words", [
    (check("high", 0.3, True), check("period", 1.0, True), None),
    (check("low", 0.4, True), check("period", 1.0, True), "the low check, not the high"),
    (check("high", 0.3006, True), check("period", 1.0, True), "required 0.3006"),
    (check("high", 0.3004, True), check("period", 1.0, True), None),
    (check("high", 0.3, False), check("period", 1.0, True), "VIOLATED, where MET is due"),
])
def test_misses_of_a_high_case(pulse, period, words):
    planned = [(sta.Case("h", 10, 0.33, 0.02, 0.002), "high", True)]
    found = sta.misses(planned, {"h": (pulse, period)}, LIMITS)
    assert found == [] if words is None else words in found[0]


def test_a_case_without_a_result_is_a_miss():
    planned = [(sta.Case("h", 10, 0.33, 0.02, 0.002), "high", True)]
    assert sta.misses(planned, {}, LIMITS) == ["h: no result"]


PRINTED = """case: one
Pin: u0/CLK
Check: sequential_clock_pulse_width

  Delay    Time   Description
---------------------------------------------------------
           0.3600   required pulse width (low)
           0.1500   actual pulse width
---------------------------------------------------------
          -0.2100   slack (VIOLATED)


Pin: u0/CLK
           0.3000   period
          -0.7400   min period
---------------------------------------------------------
          -0.4400   slack (VIOLATED)
"""
ONE = [sta.Case("one", 0.3, 0.15, 0.1, 0.002)]


def test_printed_checks_are_read():
    pulse, period = sta.parse(PRINTED, ONE)["one"]
    assert (pulse.level, pulse.required, pulse.actual, pulse.slack, pulse.met) == ("low", 0.36, 0.15, -0.21, False)
    assert (period.level, period.required, period.actual, period.slack, period.met) == ("period", 0.74, 0.3, -0.44, False)


@pytest.mark.parametrize("garble, words", [
    (lambda text: text.replace("   required pulse width (low)", "   required width"), "required width"),
    (lambda text: text.replace("          -0.7400   min period\n", ""), "minimum period"),
    (lambda text: text.replace("case: one", "case: two"), "cases"),
    (lambda text: text.replace("Check: sequential_clock_pulse_width", "Check: other"), "pulse width check"),
    (lambda text: "Warning: something\n" + text, "printed"),
    (lambda text: "", "cases"),
])
def test_garbled_output_fails(garble, words):
    with pytest.raises(sta.StaError, match=words):
        sta.parse(garble(PRINTED), ONE)


def test_no_opensta_fails():
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run(LIBS["typ"], "bd33_div2_1", ONE, sta="/nonexistent/sta")


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(sta.StaError, match="no Liberty file"):
        sta.run(tmp_path / "none.lib", "bd33_div2_1", ONE)


def test_an_unknown_cell_fails():
    with pytest.raises(sta.StaError):
        sta.run(LIBS["typ"], "nocell", ONE)


@pytest.mark.parametrize("rise, fall", [(0.7, 0.6), (0.6, 0.7)])
def test_the_period_limit_is_the_longer_side(tmp_path, rise, fall):
    text = (CASES / "unapplied_clock_limits.lib").read_text()
    start = text.index("timing_type : minimum_period;")
    rise_at = text.index('"0.632533', start)
    fall_at = text.index('"0.632533', rise_at + 1)
    text = text[:rise_at] + f'"{rise}' + text[rise_at + 9:fall_at] + f'"{fall}' + text[fall_at + 9:]
    path = tmp_path / "one.lib"
    path.write_text(text)
    assert reader.clock_limits(path, (0, 0))["bd33_div2_1"]["period"] == 0.7


def test_a_missing_constraint_table_fails(tmp_path):
    text = (CASES / "unapplied_clock_limits.lib").read_text().replace("minimum_period", "min_pulse_width")
    path = tmp_path / "one.lib"
    path.write_text(text)
    with pytest.raises(reader.ReadError, match="min_pulse_width"):
        reader.clock_limits(path, (0, 0))
