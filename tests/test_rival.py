"""Rival cell of the step study"""

import math
import os
import subprocess
import sys

import pytest

from blaze_divider.cells import rival
from blaze_divider.cells.rival import (
    LayoutError, RivalError, finger_count, finger_width, fingers_of, least_factor,
    rival_circuit, rival_factor,
)
from blaze_divider.cells.rival_layout import INNER_NETS
from blaze_divider.circuit import Circuit

# Drawn widths in sites of each finger count, for the search alone
WIDTHS = {1: 24, 2: 44, 3: 60, 4: 76}


def widths(table):
    def sites_of(fingers):
        print(f"  {fingers} finger(s): {table[fingers]} sites")
        return table[fingers]
    return sites_of


def grid(low, high):
    return [hundredths / 100 for hundredths in range(round(low * 100), round(high * 100) + 1)]


def test_least_factor_of_each_finger_count(canvas):
    print("least factor of 1 to 4 fingers")
    assert [least_factor(f, canvas) for f in (1, 2, 3, 4)] == [1.00, 1.07, 2.14, 3.21]


@pytest.mark.parametrize("factor, fingers", [
    (1.06, 1), (1.07, 2), (2.13, 2), (2.14, 3),
])
def test_finger_count_just_inside_and_past_a_column(canvas, factor, fingers):
    print(f"factor {factor} takes {fingers} finger(s)")
    assert finger_count(factor, canvas) == fingers


def test_search_takes_least_factor_of_first_count_that_reaches_target(canvas):
    print("target 37 sites")
    assert rival_factor(canvas, 37, widths(WIDTHS)) == (1.07, 2, 44)


def test_target_one_site_past_two_fingers_moves_to_three(canvas):
    print("target one site past the two-finger width")
    assert rival_factor(canvas, WIDTHS[2] + 1, widths(WIDTHS)) == (2.14, 3, 60)


def test_target_equal_to_a_width_is_reached(canvas):
    print("target equal to the two-finger width")
    assert rival_factor(canvas, WIDTHS[2], widths(WIDTHS)) == (1.07, 2, 44)


@pytest.mark.parametrize("target", [1, WIDTHS[1]])
def test_target_at_or_below_plain_gives_one(canvas, target):
    print(f"target {target} sites")
    assert rival_factor(canvas, target, widths(WIDTHS)) == (1.00, 1, 24)


def test_search_fails_when_no_count_reaches_target(canvas):
    print("target past every count")
    with pytest.raises(RivalError, match="no drawing"):
        rival_factor(canvas, 10_000, lambda fingers: 24)


@pytest.mark.parametrize("target", [0, -3, 37.0, "37", True, None])
def test_garbled_target_is_refused(canvas, target):
    print(f"target {target!r}")
    with pytest.raises(RivalError):
        rival_factor(canvas, target, widths(WIDTHS))


def test_drawn_search_below_plain_gives_one(canvas):
    print("drawing one finger against a 10-site target")
    assert rival_factor(canvas, 10) == (1.00, 1, 24)


def test_drawn_width_of_one_finger_does_not_change_with_factor(canvas):
    print("drawing factors 1.00 and 1.06")
    sites = []
    for factor in (1.00, 1.06):
        circuit = rival_circuit(f"bd33_rival_test_{round(factor * 100)}", factor, canvas)
        sites.append(rival.drawn_sites(rival.rival_layout(circuit, canvas), canvas))
    assert sites == [24, 24]


def test_drawn_search_reaches_target_with_two_fingers(canvas):
    print("drawing the target cell and the rival's finger counts")
    target = rival.target_sites(canvas)
    assert target == 37
    factor, fingers, sites = rival_factor(canvas, target)
    print(f"  factor {factor}, {fingers} fingers, {sites} sites")
    assert (factor, fingers) == (1.07, 2)
    assert sites >= target


def test_three_fingers_are_refused(canvas):
    print("factor 2.14 takes three fingers")
    circuit = rival_circuit("bd33_rival_test_214", 2.14, canvas)
    with pytest.raises(LayoutError, match="3 fingers"):
        rival.rival_layout(circuit, canvas)


def test_fingers_on_grid_and_inside_a_column(canvas):
    print("every factor from 1.00 to 4.00")
    for factor in grid(1.00, 4.00):
        circuit = rival_circuit("bd33_step_rival", factor, canvas)
        for device in circuit.devices:
            least, greatest = canvas.width_bounds[device.kind]
            assert least <= device.width <= greatest + 1e-9, (factor, device)
            steps = device.width / rival.WIDTH_GRID
            assert abs(steps - round(steps)) < 1e-6, (factor, device)


@pytest.mark.parametrize("factor", [1.00, 1.06, 1.07, 1.5, 2.13, 2.14, 3.21])
def test_total_width_per_device_is_factor_times_base(canvas, factor):
    print(f"factor {factor}")
    circuit = rival_circuit("bd33_step_rival", factor, canvas)
    fingers = fingers_of(circuit)
    totals = {}
    for device in circuit.devices:
        base = device.name.rpartition("_f")[0]
        totals[base] = totals.get(base, 0) + device.width
    assert len(totals) == 24
    for base, total in totals.items():
        assert abs(total - factor * 0.76) <= fingers * rival.WIDTH_GRID / 2 + 1e-9, base


def test_fingers_share_their_device_nets_but_the_stacks_inner_node(canvas):
    print("factor 1.07")
    circuit = rival_circuit("bd33_step_rival", 1.07, canvas)
    by_base = {}
    for device in circuit.devices:
        base, _, index = device.name.rpartition("_f")
        nets = [device.drain, device.gate, device.source]
        inner = [net for net in nets if net.rpartition("_f")[0] in INNER_NETS]
        assert all(net.endswith(f"_f{index}") for net in inner), device
        shared = tuple(net.rpartition("_f")[0] if net in inner else net for net in nets)
        by_base.setdefault(base, set()).add((device.kind, shared))
    assert all(len(nets) == 1 for nets in by_base.values())
    assert sorted(d.name for d in circuit.devices)[:2] == ["clkb_n_f0", "clkb_n_f1"]


def test_one_finger_keeps_the_plain_inner_nodes(canvas):
    print("factor 1.00")
    circuit = rival_circuit("bd33_step_rival", 1.00, canvas)
    nets = {net for device in circuit.devices for net in (device.drain, device.source)}
    assert set(INNER_NETS) <= nets


@pytest.mark.parametrize("factor", [0.99, 0.5, math.nan, math.inf, -math.inf, True, "1.2", None])
def test_bad_factor_is_refused(canvas, factor):
    print(f"factor {factor!r}")
    with pytest.raises(RivalError):
        rival_circuit("bd33_step_rival", factor, canvas)


def test_half_step_rounds_up():
    print("0.7625 um on a 0.005 um grid")
    assert finger_width(1.0, 1.525, 2) == 0.765


def test_garbled_finger_names_are_refused(canvas):
    print("a device without a finger suffix, and unequal counts")
    circuit = Circuit("bad", ["A"], canvas.gate_length, canvas.width_bounds)
    circuit.nmos("a_n", "A", "A", "VSS", 0.5)
    with pytest.raises(RivalError, match="not a finger"):
        fingers_of(circuit)
    circuit = Circuit("bad", ["A"], canvas.gate_length, canvas.width_bounds)
    circuit.nmos("a_n_f0", "A", "A", "VSS", 0.5)
    circuit.nmos("a_n_f1", "A", "A", "VSS", 0.5)
    circuit.nmos("b_n_f0", "A", "A", "VSS", 0.5)
    with pytest.raises(RivalError, match="unequal"):
        fingers_of(circuit)


def run_main(*arguments):
    """Run the rival's main in a process of its own, whose factory holds no cell yet"""
    command = [sys.executable, "-m", "blaze_divider.cells.rival", *arguments]
    print("  " + " ".join(command))
    done = subprocess.run(command, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": os.pathsep.join(sys.path)})
    print(done.stdout + done.stderr)
    return done


def test_main_writes_layout_and_schematic(tmp_path):
    print("--factor 1.00")
    done = run_main("--out", str(tmp_path), "--factor", "1.00")
    assert done.returncode == 0
    assert "factor 1.00, 1 finger(s), 24 sites" in done.stdout
    assert (tmp_path / "gds" / "bd33_step_rival.gds").stat().st_size > 0
    text = (tmp_path / "spice" / "bd33_step_rival.spice").read_text()
    assert text.startswith("* Generated by blaze_divider.cells.rival")
    assert "Xq_n_f0 Q s_y VSS VSS sg13_hv_nmos w=0.760u" in text


def test_main_refuses_bad_factor_and_writes_nothing(tmp_path, capsys):
    print("--factor 0.9")
    assert rival.main(["--out", str(tmp_path / "out"), "--factor", "0.9"]) == 2
    assert "at least 1" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_main_searches_and_writes_two_fingers_with_their_abstract(tmp_path):
    print("default search")
    done = run_main("--out", str(tmp_path))
    assert done.returncode == 0
    assert "factor 1.07, 2 finger(s)" in done.stdout
    text = (tmp_path / "spice" / "bd33_step_rival.spice").read_text()
    assert "Xm_fc_n_f1 m_x clkp m_fn_f1 VSS sg13_hv_nmos w=0.405u" in text
    assert (tmp_path / "gds" / "bd33_step_rival.gds").stat().st_size > 0
    abstract = (tmp_path / "lef" / "bd33_step_rival.lef").read_text()
    assert "MACRO bd33_step_rival" in abstract
    assert "LAYER Metal2 ;" in abstract.split("  OBS", 1)[1]


def test_build_rival_searches_and_gives_name_circuit_and_layout(canvas):
    print("build_rival with the factor searched")
    name, circuit, cell = rival.build_rival(canvas)
    assert name == "bd33_step_rival"
    assert fingers_of(circuit) == 2
    assert rival.drawn_sites(cell, canvas) >= rival.target_sites(canvas)
    assert len(cell.joins) == 9
    print("again, which hands back the same cell")
    assert rival.build_rival(canvas, 1.07)[2] is cell


def test_name_drawn_with_other_widths_is_refused(canvas):
    print("bd33_step_rival again at factor 1.5")
    rival.build_rival(canvas, 1.07)
    with pytest.raises(LayoutError, match="already drawn with other widths"):
        rival.build_rival(canvas, 1.5)
