"""Step-study bench and its nodes"""

import pytest

from blaze_divider.qcrit.search import ABOVE, Bracket, SearchError
from blaze_divider.steps import bench, nodes

SIZING_HEAD = """Sizing sweep
============

Brackets at the library's widths
--------------------------------

Mid-points of each bracket in fC.

======  ========  ====  =========  =====  =====  =====
Corner  Variant   Node  State      Level  study  dexp
======  ========  ====  =========  =====  =====  =====
"""
SIZING_TAIL = "======  ========  ====  =========  =====  =====  =====\n"


def page(*rows):
    return SIZING_HEAD + "".join(row + "\n" for row in rows) + SIZING_TAIL


def row(corner, variant, node, q, clk, level, study, dexp):
    return f"{corner:<8}{variant:<10}{node:<6}Q={q} CLK={clk}  {level:<7}{study:<7}{dexp}"


PLAIN_ROWS = [
    row("typ", "plain", "m_x", 0, 1, 1, 30.0, 30.0),
    row("typ", "plain", "m_y", 1, 1, 1, 60.0, 60.0),
]


def test_switch_nodes_follow_the_sizing_page():
    print("checking the bench's switch nodes against doc/sizing.rst")
    picked = nodes.switch_nodes()
    assert {switch: picked[switch][:2] for switch in picked} == bench.SWITCH_NODES


@pytest.mark.parametrize("first", ["m_x", "m_y"])
def test_the_greater_gain_wins_in_either_order(first):
    variant = {"m_x": row("typ", "step", "m_x", 0, 1, 1, 36.0, 36.0),
               "m_y": row("typ", "step", "m_y", 1, 1, 1, 66.6, 66.6)}
    second = "m_y" if first == "m_x" else "m_x"
    table = nodes.read(page(*PLAIN_ROWS, variant[first], variant[second]))
    node, state, gain = nodes.raised_most(table, "step")
    assert (node, state) == ("m_x", (0, 1))
    assert gain == pytest.approx(0.2)


@pytest.mark.parametrize("study,dexp,least", [(40.0, 33.0, 0.1), (33.0, 40.0, 0.1)])
def test_a_gain_is_the_least_over_pulses(study, dexp, least):
    table = nodes.read(page(*PLAIN_ROWS, row("typ", "step", "m_x", 0, 1, 1, study, dexp)))
    assert nodes.gains(table, "step")[("m_x", (0, 1))] == pytest.approx(least)


def test_a_node_that_plain_lacks_is_not_picked():
    table = nodes.read(page(*PLAIN_ROWS, row("typ", "step", "m_f", 0, 1, 1, 90.0, 90.0),
                            row("typ", "step", "m_x", 0, 1, 1, 31.0, 31.0)))
    assert nodes.raised_most(table, "step")[0] == "m_x"


@pytest.mark.parametrize("text,message", [
    ("no table here\n", "no section"),
    (SIZING_HEAD + row("typ", "plain", "m_x", 0, 1, 1, 30.0, 30.0) + "\n", "not closed"),
    (page(row("typ", "plain", "m_x", 0, 1, 1, 30.0, 30.0).replace("30.0", "3O.0", 1)), "unread line"),
    (page(*PLAIN_ROWS, PLAIN_ROWS[0]), "twice"),
    (page(), "empty"),
])
def test_a_garbled_sizing_page_fails(text, message):
    with pytest.raises(nodes.SizingError, match=message):
        nodes.read(text)


def test_a_variant_missing_from_the_page_fails():
    table = nodes.read(page(*PLAIN_ROWS))
    with pytest.raises(nodes.SizingError, match="no node of step"):
        nodes.raised_most(table, "step")


def test_a_missing_sizing_page_fails(tmp_path):
    with pytest.raises(nodes.SizingError, match="cannot read"):
        nodes.switch_nodes(tmp_path / "sizing.rst")


def results_for(study_low, without_high, switch="parallel_pmos"):
    node, state = bench.SWITCH_NODES[switch]
    return {
        (bench.STUDY, node, state, "study"): Bracket(study_low, study_low + 0.5),
        (bench.WITHOUT[switch], node, state, "study"): Bracket(without_high - 0.5, without_high),
    }


@pytest.mark.parametrize("study_low,without_high,passes", [(50.01, 50.0, True), (49.99, 50.0, False)])
def test_a_switch_row_just_either_side_of_its_limit(study_low, without_high, passes):
    margin = bench.switch_margins(results_for(study_low, without_high), "study", ("parallel_pmos",))
    assert (margin["parallel_pmos"] > 0) == passes


def test_the_same_cell_on_both_sides_fails_its_row():
    bracket = Bracket(70.0, 70.5)
    node, state = bench.SWITCH_NODES["parallel_pmos"]
    results = {(bench.STUDY, node, state, "study"): bracket,
               (bench.WITHOUT["parallel_pmos"], node, state, "study"): bracket}
    assert bench.switch_margins(results, "study", ("parallel_pmos",))["parallel_pmos"] < 0


@pytest.mark.parametrize("order", [0, 1])
def test_weakest_takes_the_least_in_either_order(order):
    brackets = [Bracket(40.0, 41.0), Bracket(30.0, 30.5)]
    if order:
        brackets.reverse()
    results = {(bench.RIVAL, f"n{i}", (0, 0), "study"): b for i, b in enumerate(brackets)}
    found = bench.weakest(results, bench.RIVAL)
    assert (found.low, found.high) == (30.0, 30.5)


def test_weakest_of_a_cell_with_no_bracket_fails():
    with pytest.raises(SearchError):
        bench.weakest({}, bench.RIVAL)


def test_a_censored_node_is_never_the_weakest():
    results = {(bench.STUDY, "m_y", (1, 1), "study"): Bracket(2000.0, ABOVE),
               (bench.STUDY, "m_x", (0, 1), "study"): Bracket(50.0, 50.5)}
    assert bench.weakest(results, bench.STUDY).high == 50.5


@pytest.mark.parametrize("missing", ["netlist", "header"])
def test_a_missing_input_fails(tmp_path, missing):
    files = {"netlist": tmp_path / "cells.spice", "header": tmp_path / "header.spice"}
    for name, path in files.items():
        if name != missing:
            path.write_text("* empty\n")
    status = bench.main(["--rows", "switches", "--netlist", str(files["netlist"]), "--header",
                         str(files["header"]), "--dir", str(tmp_path / "run"), "--corner", "typ", "--vdd", "3.3"])
    assert status == 2


def test_a_netlist_without_the_study_cells_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt other A B\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    status = bench.main(["--rows", "switches", "--netlist", str(tmp_path / "cells.spice"), "--header",
                         str(tmp_path / "header.spice"), "--dir", str(tmp_path / "run"), "--corner", "typ",
                         "--vdd", "3.3", "--corners", "1"])
    assert status == 1


def test_an_unknown_corner_fails(tmp_path):
    status = bench.main(["--rows", "switches", "--own", "--corner", "nokit_corner",
                         "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "run")])
    assert status == 2


def test_rows_take_the_study_pulse_only(tmp_path):
    status = bench.main(["--rows", "switches", "--pulses", "dexp", "--own", "--corner", "typ",
                         "--netlist", str(tmp_path / "cells.spice"), "--dir", str(tmp_path / "run")])
    assert status == 2
