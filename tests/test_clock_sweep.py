"""Clock-buffer sweep's gains and pick"""

from pathlib import Path

import pytest

from blaze_divider import latch
from blaze_divider.ngspice import SimulationError
from blaze_divider.qcrit.search import ABOVE, CEILING, Bracket
from blaze_divider.slip import bench, sweep, window

ROOT = Path(__file__).resolve().parents[1]
CELLS = {key: f"bd33_sw{key[0]}_{key[1]}" for key in sweep.specs()}
CORNERS = ["typ", "slow"]
PULSES = ["study", "dexp"]


def outcome(cell, net, pulse, high, low):
    """A net searched at CLK high and run once at CLK low, or searched at both"""
    least = window.Least()
    cases = {case.name: case for case in bench.cases(net, None)}
    for name, bracket in (("high", high), ("low", low)):
        case = cases[name]
        if isinstance(bracket, Bracket):
            least.samples.append(window.Sample(case, case.anchor, bracket, flipped=True))
            if least.bracket is None or bracket.low < least.bracket.low:
                least.bracket, least.case, least.time = bracket, case, case.anchor
        else:
            least.samples.append(window.Sample(case, case.anchor, charge=bracket))
    return bench.Outcome(bench.Job("", "", 3.3, cell, net, pulse, ""), None, least, 10)


def results_for(plain=50.0, hardened=None):
    """Every net of every cell; hardened maps (buffer, variant) to a lower bracket in fC"""
    hardened = hardened or {}
    found = {}
    for (value, variant), cell in CELLS.items():
        low = plain if variant == sweep.PLAIN else hardened.get((value, variant), 60.0)
        for corner in CORNERS:
            for net in ("clkb", "clkp"):
                for pulse in PULSES:
                    found[(cell, net, pulse, corner)] = outcome(cell, net, pulse, Bracket(low + 30, low + 30.5),
                                                                Bracket(low, low + 0.5))
    return found


def gains_of(rows):
    """Least gains of all10, all15 and all20 for each buffer in turn"""
    return {(value, variant): gain for value, row in zip(latch.CLOCK_BUFFERS, rows)
            for variant, gain in zip(sweep.HARDENED, row)}


# Gains


def test_gain_is_the_least_over_nets_corners_and_pulses():
    results = results_for()
    # Put one low hardened bracket at slow, clkp, dexp
    cell = CELLS[(2, "all15")]
    results[(cell, "clkp", "dexp", "slow")] = outcome(cell, "clkp", "dexp", Bracket(90, 90.5), Bracket(51.0, 51.5))
    found = sweep.least_gain(results, CELLS, 2, "all15", PULSES, CORNERS)
    print(f"least gain {found:.4f}")
    assert found == pytest.approx(51.0 / 50.5 - 1)
    assert sweep.least_gain(results, CELLS, 2, "all10", PULSES, CORNERS) == pytest.approx(60.0 / 50.5 - 1)


@pytest.mark.parametrize("order", [("clkb", "clkp"), ("clkp", "clkb")])
def test_each_net_is_held_against_the_same_plain_net(order):
    results = results_for()
    plain, cell = CELLS[(1, sweep.PLAIN)], CELLS[(1, "all10")]
    # Give the plain nets unequal brackets, and the hardened nets the opposite ones
    for net, low in zip(order, (40.0, 70.0)):
        for corner in CORNERS:
            for pulse in PULSES:
                results[(plain, net, pulse, corner)] = outcome(plain, net, pulse, Bracket(99, 99.5), Bracket(low, low + 0.5))
                results[(cell, net, pulse, corner)] = outcome(cell, net, pulse, Bracket(99, 99.5), Bracket(110 - low, 110.5 - low))
    found = sweep.least_gain(results, CELLS, 1, "all10", PULSES, CORNERS)
    print(f"{order}: least gain {found:.4f}")
    assert found == pytest.approx(40.0 / 70.5 - 1)


def test_censored_pair_is_not_compared_and_never_reaches():
    results = results_for()
    for (value, variant) in ((1, sweep.PLAIN), (2, "all20")):
        cell = CELLS[(value, variant)]
        results[(cell, "clkb", "study", "typ")] = outcome(cell, "clkb", "study", Bracket(CEILING, ABOVE),
                                                          Bracket(CEILING, ABOVE))
    assert sweep.least_gain(results, CELLS, 2, "all20", PULSES, CORNERS) is None
    assert not sweep.reaches(None)


def test_missing_result_fails():
    results = results_for()
    del results[(CELLS[(1, sweep.PLAIN)], "clkp", "dexp", "slow")]
    with pytest.raises(sweep.SweepError, match="no result for bd33_sw1_plain clkp dexp at slow"):
        sweep.least_gain(results, CELLS, 2, "all10", PULSES, CORNERS)


# The pick


@pytest.mark.parametrize("gain, reached", [(0.0499, False), (0.05, True), (0.0501, True), (-0.2, False)])
def test_target_is_reached_at_5_percent(gain, reached):
    assert sweep.reaches(gain) is reached
    picked = sweep.pick(gains_of([(gain, 0.3, 0.3), (gain - 0.01, 0.3, 0.3)]), [1, 2])
    print(f"{gain}: {picked}")
    assert picked == ((1, gain, True) if reached else (1, gain, False))


@pytest.mark.parametrize("rows, picked", [
    # The first value that reaches wins, even over a greater gain later
    (((0.06, 0.07, 0.08), (0.20, 0.30, 0.40)), (1, 0.06, True)),
    (((0.02, 0.30, 0.40), (0.06, 0.07, 0.08)), (2, 0.06, True)),
    # Where none reaches, the greatest least gain is named
    (((0.01, 0.09, 0.12), (0.04, 0.04, 0.04)), (2, 0.04, False)),
    (((0.04, 0.04, 0.04), (0.01, 0.09, 0.12)), (1, 0.04, False)),
    # A pair not compared never reaches
    (((None, 0.30, 0.40), (0.02, 0.03, 0.04)), (2, 0.02, False)),
    (((None, 0.30, 0.40), (0.30, None, 0.40)), None),
])
def test_pick_takes_the_first_value_that_reaches(rows, picked):
    assert sweep.pick(gains_of(rows), list(latch.CLOCK_BUFFERS)) == picked


def test_missing_gain_fails_the_pick():
    gains = gains_of([(0.1, 0.1, 0.1), (0.1, 0.1, 0.1)])
    del gains[(1, "all15")]
    with pytest.raises(KeyError):
        sweep.pick(gains, [1, 2])


# The page


def page_for(results):
    gains = {key: sweep.least_gain(results, CELLS, *key, PULSES, CORNERS) for key in CELLS if key[1] != sweep.PLAIN}
    picked = sweep.pick(gains, list(latch.CLOCK_BUFFERS))
    return sweep.report(results, CELLS, gains, picked, CORNERS, PULSES, (56, 80, 900), "a test run")


def test_page_names_the_pick_and_every_bracket():
    hardened = {(1, variant): 52.0 for variant in sweep.HARDENED}
    page = page_for(results_for(hardened=hardened))
    print(page)
    assert sweep.read_pick(page) == 2
    assert "The sweep picks buffer 2, the first whose hardened cells all reach the target." in page
    assert "Its least gain is +18.8%." in page  # 60.0 over 50.5, less one
    assert "a test run: 56 nets struck, 80 searches and 900 ngspice runs." in page
    # Plain's CLK low rows, for 2 nets, 2 corners and 2 pulses
    assert page.count("50.2") == 2 * 2 * 2


def test_page_lists_the_shortfall_where_no_value_reaches():
    hardened = {(1, variant): 50.8 for variant in sweep.HARDENED}
    hardened |= {(2, "all10"): 51.0, (2, "all15"): 53.1, (2, "all20"): 54.0}
    page = page_for(results_for(hardened=hardened))
    print(page)
    assert sweep.read_pick(page) == 2
    assert "no buffer brings all three hardened cells to the target" in page
    # h10 at its least: plain 50.5, hardened 51.0, the target needs 53.0
    assert "h10   typ     clkb  study  50.5   51.0      53.0    2.0       +1.0%" in page
    assert "h15   " not in page.split("Brackets")[0].split("Short by")[1]


@pytest.mark.parametrize("lower", [("typ", "clkb", "study"), ("slow", "clkp", "dexp")])
def test_shortfall_names_the_row_of_the_least_gain(lower):
    hardened = {(1, variant): 50.8 for variant in sweep.HARDENED}
    hardened |= {(2, "all10"): 52.0, (2, "all15"): 53.1, (2, "all20"): 54.0}
    results = results_for(hardened=hardened)
    # Lower one h10 row, and another less
    cell = CELLS[(2, "all10")]
    for (corner, net, pulse), low in zip([lower, ("slow", "clkb", "study")], (51.0, 51.5)):
        results[(cell, net, pulse, corner)] = outcome(cell, net, pulse, Bracket(90, 90.5), Bracket(low, low + 0.5))
    page = page_for(results)
    shortfall = page.split("Short by")[1].split("Brackets")[0]
    print(shortfall)
    corner, net, pulse = lower
    assert f"h10   {corner:<6}  {net}  {pulse:<5}  50.5   51.0      53.0    2.0       +1.0%" in shortfall


def test_missing_clk_level_fails():
    results = results_for()
    cell = CELLS[(2, "all20")]
    results[(cell, "clkp", "dexp", "slow")].least.samples.pop()
    with pytest.raises(sweep.SweepError, match="no strike of bd33_sw2_all20 clkp with CLK low"):
        page_for(results)


def test_level_that_was_not_searched_fails():
    # Every clock level is scanned on its own, so a level with one run means the bench went wrong
    results = results_for()
    cell = CELLS[(1, sweep.PLAIN)]
    results[(cell, "clkb", "study", "typ")] = outcome(cell, "clkb", "study", Bracket(50.0, 50.5), 50.0)
    with pytest.raises(sweep.SweepError, match="was not searched"):
        page_for(results)


def test_page_with_no_compared_value_picks_none():
    results = results_for()
    for (value, variant), cell in CELLS.items():
        results[(cell, "clkb", "study", "typ")] = outcome(cell, "clkb", "study", Bracket(CEILING, ABOVE),
                                                          Bracket(CEILING, ABOVE))
    page = page_for(results)
    assert "No buffer has a defined least gain" in page
    with pytest.raises(ValueError):
        sweep.read_pick(page)


@pytest.mark.parametrize("text", ["", "The sweep picks buffer 7, the first.", "The sweep picks buffer two, the first.",
                                  "The sweep picks buffer 1, the first.\nThe sweep picks buffer 2, the first."])
def test_garbled_pick_fails(text):
    with pytest.raises(ValueError):
        sweep.read_pick(text)


def test_library_takes_the_buffer_that_the_sweep_picked():
    page = ROOT / "doc" / "clock_buffer.rst"
    assert page.is_file(), f"{page} is missing; run make sizing-clock"
    picked = sweep.read_pick(page.read_text())
    print(f"{page.name} picks buffer {picked}; the library releases {latch.RELEASED_CLOCK_BUFFER}")
    assert picked == latch.RELEASED_CLOCK_BUFFER


# The sweep with a stub bench


def stub_bench(fail=None):
    def run_all(jobs, size, report=None):
        found = {}
        for job in jobs:
            if fail == "search" and job.cell.endswith("all15"):
                raise SimulationError("ngspice stopped")
            if fail == "missing" and job.cell.endswith("all20") and job.net == "clkp":
                continue
            low = 50.0 if job.start is None else 60.0
            found[job.key] = outcome(job.cell, job.net, job.pulse, Bracket(low + 30, low + 30.5),
                                     Bracket(low, low + 0.5))
            if report:
                report(found[job.key])
        return found
    return run_all


def test_sweep_writes_the_page_and_names_its_run(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "run_all", stub_bench())
    monkeypatch.setattr(sweep.latch_sweep, "run_name", lambda: "commit 0000000, 2026-12-20")
    page = tmp_path / "clock_buffer.rst"
    assert sweep.main(["--out", str(tmp_path / "clock"), "--report", str(page), "--jobs", "1"]) == 0
    text = page.read_text()
    print(text)
    assert text.startswith(".. Generated by python -m blaze_divider.slip.sweep (make sizing); do not edit.\n")
    assert "started at commit 0000000, 2026-12-20: 56 nets struck, 112 searches and 560 ngspice runs." in text
    assert sweep.read_pick(text) == 1
    assert (tmp_path / "clock" / "slow" / "clock_buffer.csv").is_file()


@pytest.mark.parametrize("fail, message", [("search", "ngspice stopped"),
                                           ("missing", "no result for bd33_sw1_all20 clkp study")])
def test_failed_or_missing_search_fails_the_sweep(tmp_path, monkeypatch, capsys, fail, message):
    monkeypatch.setattr(sweep, "run_all", stub_bench(fail))
    page = tmp_path / "clock_buffer.rst"
    assert sweep.main(["--out", str(tmp_path / "clock"), "--report", str(page), "--jobs", "1"]) == 1
    assert message in capsys.readouterr().err
    assert not page.exists()


def test_schematics_carry_each_buffer(tmp_path):
    cells, netlist = sweep.write_cells(tmp_path)
    text = netlist.read_text()
    assert sorted(cells) == sorted([(1, sweep.PLAIN)] + [(value, variant) for value in latch.CLOCK_BUFFERS
                                                         for variant in sweep.HARDENED])
    for (value, variant), cell in cells.items():
        body = text.split(f".subckt {cell} ")[1].split(".ends")[0]
        widths = latch.CLOCK_BUFFERS[value]
        assert f"Xclkb_n clkb CLK VSS VSS sg13_hv_nmos w={widths['n']:.3f}u" in body
        assert f"Xclkp_p clkp clkb VDD VDD sg13_hv_pmos w={widths['p']:.3f}u" in body
        assert ("m_fs" in body) is (variant != sweep.PLAIN)
