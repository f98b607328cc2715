"""Sizing sweep's picks"""

import pytest

from blaze_divider.qcrit import sweep
from blaze_divider.qcrit.search import ABOVE, CEILING, Bracket


def test_gain_is_hardened_low_over_plain_high():
    assert sweep.gain(Bracket(55.0, 55.5), Bracket(49.5, 50.0)) == pytest.approx(0.1)


@pytest.mark.parametrize("hardened_censored", [True, False])
def test_gain_with_one_censored_bracket(hardened_censored):
    censored, finite = Bracket(CEILING, ABOVE), Bracket(100.0, 101.0)
    if hardened_censored:
        assert sweep.gain(censored, finite) == pytest.approx(CEILING / 101.0 - 1)
    else:
        assert sweep.gain(finite, censored) == pytest.approx(100.0 / CEILING - 1)


def test_two_censored_brackets_are_not_compared():
    assert sweep.gain(Bracket(CEILING, ABOVE), Bracket(CEILING, ABOVE)) is None


def gains(*rows):
    """Least gains of h10, h15 and h20 for each sizing in turn"""
    return {(index, variant): value for index, row in enumerate(rows)
            for variant, value in zip(sweep.HARDENED, row)}


@pytest.mark.parametrize("rows, best", [
    (((0.02, 0.09, 0.12), (0.06, 0.07, 0.08)), (0.06, 1)),
    (((0.06, 0.07, 0.08), (0.02, 0.09, 0.12)), (0.06, 0)),
    (((0.10, None, 0.12), (0.03, 0.04, 0.05)), (0.03, 1)),
    (((None, 0.1, 0.1), (0.1, 0.1, None)), None),
    (((0.2, 0.3, 0.4), (0.2, 0.25, 0.4)), (0.2, 0)),
    (((0.2, 0.25, 0.4), (0.2, 0.3, 0.4)), (0.2, 1)),
    (((0.2, 0.3, 0.4), (0.2, 0.3, 0.4)), (0.2, 0)),
])
def test_pick_takes_the_greatest_least_gain(rows, best):
    assert sweep.pick(gains(*rows), len(rows)) == best


def test_sizings_start_with_the_library_and_hold_no_repeat():
    found = sweep.sizings()
    own = found[0]
    assert own["stack_fingers"] == 2 and own["parallel_pmos_width"] == 0.81
    assert len(found) == len({tuple(sorted(sizing.items())) for sizing in found})
    assert len(found) == 16


def test_page_names_the_pick_and_every_bracket():
    chosen = sweep.sizings()[:2]
    cells = {(0, variant): f"bd33_sw0_{variant}" for variant in sweep.STEPS}
    cells |= {(1, variant): f"bd33_sw1_{variant}" for variant in ("plain", *sweep.HARDENED)}
    results = {}
    for (index, variant), cell in cells.items():
        low = 50.0 if variant == "plain" else 50.0 + 5 * index + 1
        for state in ((0, 1), (1, 1)):
            results[(cell, "m_x", state, "study", "typ")] = Bracket(low, low + 0.4)
    gains = {(index, variant): sweep.least_gain(results, index, variant, cells, ["study"], ["typ"])
             for index, variant in cells if variant != "plain"}
    best = sweep.pick(gains, len(chosen))
    assert best[1] == 1
    page = sweep.report(results, cells, gains, chosen, best, ["typ"], ["study"], 100, 10, "a test run")
    print(page)
    # 56.0 over 50.4, less one
    assert "Sizing 1 has the greatest least gain, +11.1%, and meets the target." in page
    assert "a test run: 10 searches and 100 ngspice runs" in page
    assert page.count("50.2") == 2  # the plain bracket's mid-point in both states


def test_sweep_names_the_run_it_started_in(tmp_path, monkeypatch):
    def run_all(jobs, size, report=None):
        return {job.key: Bracket(50.0, 50.4, 9) for job in jobs}

    monkeypatch.setattr(sweep, "run_all", run_all)
    monkeypatch.setattr(sweep, "run_name", lambda: "commit 0000000, 2026-12-20")
    page = tmp_path / "sizing.rst"
    assert sweep.main(["--out", str(tmp_path / "study"), "--report", str(page), "--jobs", "1"]) == 0
    text = page.read_text()
    assert "started at commit 0000000, 2026-12-20:" in text
    assert "Sizing 0 has the greatest least gain, -0.8%, and misses the target." in text
