"""Step-study bench and its nodes"""

import json

import pytest

from blaze_divider.cells.steps import COMBOS

from blaze_divider.qcrit.search import ABOVE, Bracket, SearchError
from blaze_divider.steps import bench, nodes, report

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


# Page writer
def all_brackets(corners=report.CORNERS, shift=None):
    """A bracket for every storing node of every cell, 1 fC wide, from a made-up rule"""
    found = {}
    for corner in corners:
        for index, cell in enumerate(report.CELLS):
            nodes_of = ["m_x", "m_y", "s_x", "s_y"] + (["m_f", "s_f"] if "nosplit" not in cell and (
                cell in (bench.STUDY, bench.ALONE["split_feedback"]) or "_no" in cell) else [])
            for node in nodes_of:
                for state in ((0, 1), (1, 1)) if node.startswith("m") else ((0, 0), (1, 0)):
                    for pulse in report.PULSES:
                        low = 30.0 + 2 * index + (shift or {}).get((cell, node), 0.0)
                        found[(corner, cell, node, state, pulse)] = Bracket(low, low + 1.0, 10)
    return found


def short_runs(corners=report.CORNERS):
    return {(corner, cell): (500.0, 520.0, 600.0, 5.0, 100.0, 6.0) for corner in corners for cell in report.CELLS}


COMBOS_SECONDS = {"drc": 14.0, "lvs": 5.0}


def wiring():
    return {cell: {"m_x": 3.0, "m_y": 3.0, "s_x": 3.0, "s_y": 5.0} for cell in report.CELLS}


def areas():
    return {cell: (0.48 * (37 if cell != bench.PLAIN else 24), 6.72) for cell in report.CELLS}


def test_the_page_gives_each_row_and_every_cell():
    sizing = {s: (*bench.SWITCH_NODES[s], 0.25) for s in bench.SWITCHES}
    text = report.page(all_brackets(), areas(), short_runs(), "a test run", sizing, COMBOS_SECONDS, wiring())
    assert "This page was written from a test run." in text
    for cell in report.CELLS:
        assert report.SHORT[cell] in text
    assert "Section 5.1.3" in text and "Section 5.3" in text


@pytest.mark.parametrize("first", [0, 1])
def test_the_page_picks_the_weakest_node_in_either_order(first):
    brackets = all_brackets(shift={(bench.RIVAL, "m_x"): -20.0, (bench.RIVAL, "s_y"): -10.0})
    items = list(brackets.items())
    if first:
        items.reverse()
    found = report.weakest(dict(items), "typ", bench.RIVAL, "study")
    assert (found[0], found[2]) == (pytest.approx(30.0 + 2 * list(report.CELLS).index(bench.RIVAL) - 20.0), "m_x")


def test_a_missing_corner_fails_the_page():
    sizing = {s: (*bench.SWITCH_NODES[s], 0.25) for s in bench.SWITCHES}
    with pytest.raises(report.ReportError, match="no bracket"):
        report.page(all_brackets(corners=("typ", "slow")), areas(), short_runs(), "a test run", sizing, COMBOS_SECONDS, wiring())


def test_a_missing_short_run_fails_the_page():
    sizing = {s: (*bench.SWITCH_NODES[s], 0.25) for s in bench.SWITCHES}
    with pytest.raises(report.ReportError, match="no short run"):
        report.page(all_brackets(), areas(), short_runs(corners=("typ", "slow")), "a test run", sizing, COMBOS_SECONDS, wiring())


@pytest.mark.parametrize("body,message", [
    ("", "holds no short run"),
    ("corner,cell,clk_q_rise_ps,clk_q_fall_ps,energy_fj,period_ns,slew_ps,load_ff\n"
     "typ,bd33_div2_1,500,5x0,600,5,100,6\n", "garbled"),
    ("corner,cell,clk_q_rise_ps\ntyp,bd33_div2_1,500\n", "garbled"),
])
def test_a_garbled_short_run_fails(tmp_path, body, message):
    path = tmp_path / "short_run.csv"
    path.write_text(body)
    with pytest.raises(report.ReportError, match=message):
        report.read_short(path)


def test_a_missing_short_run_file_fails(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read"):
        report.read_short(tmp_path / "short_run.csv")


def test_a_lef_without_a_study_cell_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO bd33_div2_1\n  SIZE 11.52 BY 6.72 ;\nEND bd33_div2_1\n")
    with pytest.raises(report.ReportError, match="no LEF size"):
        report.read_areas([lef])


def test_lef_sizes_are_read(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("".join(f"MACRO {cell}\n  CLASS CORE ;\n  SIZE 17.76 BY 6.72 ;\nEND {cell}\n"
                           for cell in report.CELLS))
    assert report.read_areas([lef])[bench.RIVAL] == (17.76, 6.72)


def combos_run(path, drc="pass", drop=None):
    items = [{"name": name, "status": "pass"} for name in COMBOS if name != drop]
    path.write_text(json.dumps({"checks": {"drc": {"status": drc, "seconds": 14.0, "items": items},
                                           "lvs": {"status": "pass", "seconds": 5.0, "items": items}}}))
    return path


def test_combos_that_all_passed_are_read(tmp_path):
    assert report.read_combos(combos_run(tmp_path / "report.json")) == {"drc": 14.0, "lvs": 5.0}


@pytest.mark.parametrize("drc,drop", [("fail", None), ("pass", "bd33_combo_s1p1n1_r20")])
def test_a_combination_that_failed_or_was_not_run_fails(tmp_path, drc, drop):
    with pytest.raises(report.ReportError, match="did not pass"):
        report.read_combos(combos_run(tmp_path / "report.json", drc, drop))


@pytest.mark.parametrize("body", ["", "{", '{"checks": {"drc": {"status": "pass", "items": []}}}'])
def test_a_missing_or_garbled_combos_run_fails(tmp_path, body):
    path = tmp_path / "report.json"
    path.write_text(body)
    with pytest.raises(report.ReportError):
        report.read_combos(path)


def test_node_capacitance_adds_both_ends(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A B\nCw0 m_x m_y 1e-15\nCw1 m_x VSS 2e-15\n.ends\n")
    found = report.node_capacitance(path)
    assert found["m_x"] == pytest.approx(3.0) and found["m_y"] == pytest.approx(1.0)


@pytest.mark.parametrize("body", ["Cw0 m_x m_y 1x\n", ".subckt c\n.ends\n"])
def test_a_garbled_or_empty_netlist_fails(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(body)
    with pytest.raises(report.ReportError):
        report.node_capacitance(path)
