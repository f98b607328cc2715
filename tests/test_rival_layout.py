"""Two-finger rival layout"""

import pytest
from pdkmaster.technology import geometry as geo

from blaze_divider.cells import rival
from blaze_divider.cells.columns import WidthError
from blaze_divider.cells.factory import factory
from blaze_divider.cells.rival_layout import (
    FingerHalvesLayout, JoinError, assign_tracks, landings, track_ends,
)

# Metal1 of a signal contact must stay M1.e's 0.22 um off the 1.22 um rails
RAIL = 1.22
RAIL_SPACE = 0.22


def rect(left, bottom, right, top):
    return geo.Rect(left=left, bottom=bottom, right=right, top=top)


@pytest.fixture(scope="module")
def drawn():
    from blaze_divider.canvas import bd33
    print("drawing the rival at factor 1.07")
    circuit = rival.rival_circuit("bd33_rival_layout_test", 1.07, bd33)
    return rival.rival_layout(circuit, bd33), bd33


def test_landing_needs_via_and_enclosure():
    print("columns 0.21 and 0.209 um wide, 0.29 and 0.289 um tall")
    found = landings([
        rect(1.0, 1.0, 1.21, 1.29),
        rect(2.0, 1.0, 2.209, 3.0),
        rect(3.0, 1.0, 3.21, 1.289),
    ], 0, 10)
    assert found == [(pytest.approx(1.105), pytest.approx(1.145), pytest.approx(1.145))]


def test_landing_outside_the_span_is_left_out():
    print("a column left of and one right of the span")
    assert landings([rect(0.1, 1, 0.31, 3), rect(5.0, 1, 5.21, 3)], 0.3, 5.0) == []


@pytest.mark.parametrize("left, right", [
    ([(1.0, 1.0, 3.0), (2.0, 1.0, 3.0)], [(8.0, 1.0, 3.0), (9.0, 1.0, 3.0)]),
    ([(2.0, 1.0, 3.0), (1.0, 1.0, 3.0)], [(9.0, 1.0, 3.0), (8.0, 1.0, 3.0)]),
])
def test_track_ends_are_nearest_the_other_copy(left, right):
    print(f"left {left}, right {right}")
    assert track_ends(left, right, (2.0,)) == {2.0: (2.0, 8.0)}


def test_track_just_past_a_landing_is_not_reached():
    print("a landing up to 1.999 against tracks 1.999 and 2.0")
    ends = track_ends([(1.0, 1.0, 1.999)], [(8.0, 1.0, 3.0)], (1.999, 2.0))
    assert ends == {1.999: (1.0, 8.0)}


@pytest.mark.parametrize("options, expected", [
    ({"a": {1.0, 2.0}, "b": {1.0}}, {"a": 2.0, "b": 1.0}),
    ({"a": {1.0}, "b": {1.0, 2.0}}, {"a": 1.0, "b": 2.0}),
])
def test_tracks_go_first_to_the_net_with_fewer(options, expected):
    print(f"options {options}")
    assert assign_tracks(options) == expected


def test_tracks_fail_when_two_nets_share_one():
    print("two nets with only track 1.0")
    with pytest.raises(JoinError, match="no track"):
        assign_tracks({"a": {1.0}, "b": {1.0}})


def test_joins_take_own_tracks_inside_the_cell(drawn):
    cell, canvas = drawn
    print(f"joins {cell.joins}")
    assert sorted(cell.joins) == ["CLK", "Q", "clkb", "clkp", "m_x", "m_y", "qm", "s_x", "s_y"]
    tracks = [y for y, _, _ in cell.joins.values()]
    assert len(set(tracks)) == len(tracks)
    assert set(tracks) <= set(rival.join_tracks(canvas))
    width = cell.layout.boundary.right
    for y, left, right in cell.joins.values():
        assert 0.3 < left < cell._gap._x < right < width - 0.3


def test_signal_contacts_clear_the_rails(drawn):
    cell, canvas = drawn
    metal1 = cell.tech.primitives["Metal1"]
    print("Metal1 of every signal net against the rails")
    for net in cell.circuit.nets:
        if net.name in ("vss", "vdd"):
            continue
        for shape in cell.layout.filter_polygons(net=net, mask=metal1.mask, split=True):
            box = shape.shape.bounds
            assert box.bottom >= RAIL + RAIL_SPACE - 1e-6, (net.name, box)
            assert box.top <= canvas.cell_height - RAIL - RAIL_SPACE + 1e-6, (net.name, box)


def test_two_fingers_reach_the_target(drawn):
    cell, canvas = drawn
    sites = rival.drawn_sites(cell, canvas)
    print(f"{sites} sites against {rival.target_sites(canvas)}")
    assert sites >= rival.target_sites(canvas)


def test_missing_finger_width_is_refused(canvas):
    print("a width table without m_up_n_f1")
    circuit = rival.rival_circuit("bd33_rival_missing", 1.07, canvas)
    widths = {d.name: d.width for d in circuit.devices if d.name != "m_up_n_f1"}
    with pytest.raises(WidthError, match="m_up_n_f1 has no width"):
        factory(canvas).getcreate_cell(
            name="bd33_rival_missing", cell_class=FingerHalvesLayout, widths=widths,
            tracks=rival.join_tracks(canvas),
        )


def test_tracks_out_of_reach_are_refused(canvas):
    print("one track under the VSS rail")
    circuit = rival.rival_circuit("bd33_rival_low", 1.07, canvas)
    with pytest.raises(JoinError, match="reaches no common track"):
        factory(canvas).getcreate_cell(
            name="bd33_rival_low", cell_class=FingerHalvesLayout,
            widths={d.name: d.width for d in circuit.devices}, tracks=(0.6,),
        )


def test_least_factor_of_two_fingers_draws_widest(canvas):
    print("factors 1.07 and 2.13, both two fingers")
    sites = {}
    for factor in (2.13, 1.07):
        circuit = rival.rival_circuit(f"bd33_rival_widest_{round(factor * 100)}", factor, canvas)
        sites[factor] = rival.drawn_sites(rival.rival_layout(circuit, canvas), canvas)
        print(f"  {factor}: {sites[factor]} sites")
    assert sites[1.07] >= sites[2.13]
