"""Transistor widths in the divider row"""

import math
from types import SimpleNamespace

import pytest

from blaze_divider.canvas import bd33
from blaze_divider.cells import divider
from blaze_divider.cells.columns import (
    WIDTH_TOLERANCE, SizedConstraints, WidthError, bare_step, gap_step, jogs,
)
from blaze_divider.cells.divider_layout import DividerLayout
from blaze_divider.cells.factory import factory
from blaze_divider.generate import divider_widths


def build(variant, tag, changes=(), drop=()):
    """Lay out a divider variant under a new name with some widths changed"""
    spec = divider.VARIANTS[variant]
    widths = divider_widths(divider.divider_circuit(variant, spec, bd33))
    widths.update(changes)
    for name in drop:
        del widths[name]
    name = f"{variant}_{tag}"
    print(f"laying out {name} with {dict(changes)}")
    return factory(bd33).getcreate_cell(
        name=name, cell_class=DividerLayout, widths=widths, spec=spec,
    )


# Limits of one column

@pytest.mark.parametrize("variant", list(divider.VARIANTS))
def test_layout_limits_match_the_canvas(variant):
    cell = build(variant, "limits")
    nmos_max, pmos_max = cell.layout_constraints.width_limits
    print(f"{variant}: NMOS up to {nmos_max:.4f} um, PMOS up to {pmos_max:.4f} um")
    assert abs(nmos_max - bd33.nmos_max_width) <= 0.001
    assert abs(pmos_max - bd33.pmos_max_width) <= 0.001


@pytest.mark.parametrize("variant,device,width", [
    ("bd33_div2_1", "q_n", 0.82),
    ("bd33_div2_1", "q_p", 1.58),
    ("bd33_div2h20_1", "m_fb_n2", 0.82),
    ("bd33_div2h20_1", "s_fb_nb", 0.82),
    ("bd33_div2h20_1", "m_fb_p", 1.58),
])
def test_width_past_the_limit_fails(variant, device, width):
    with pytest.raises(WidthError, match=f"{device} is {width} um wide"):
        build(variant, f"{device}_over", {device: width})


@pytest.mark.parametrize("variant,device,width", [
    ("bd33_div2_1", "q_n", 0.81),
    ("bd33_div2_1", "q_p", 1.57),
    ("bd33_div2h20_1", "m_fb_n2", 0.81),
    ("bd33_div2h20_1", "s_fb_nb", 0.81),
    ("bd33_div2h20_1", "m_fb_p", 1.57),
])
def test_width_at_the_limit_is_drawn(variant, device, width):
    cell = build(variant, f"{device}_at", {device: width})
    assert cell.widths[device] == width


# Missing and garbled widths

GARBLED = [math.nan, math.inf, -math.inf, 0.0, -0.76, "0.76", None, True]


@pytest.mark.parametrize("index", range(len(GARBLED)), ids=[repr(w) for w in GARBLED])
def test_garbled_width_fails(index):
    with pytest.raises(WidthError, match="q_n has width"):
        build("bd33_div2_1", f"garbled{index}", {"q_n": GARBLED[index]})


def test_missing_width_fails():
    with pytest.raises(WidthError, match="q_p has no width"):
        build("bd33_div2_1", "missing", drop=("q_p",))


def test_width_of_no_transistor_fails():
    # the parallel PMOS belongs in its upper PMOS's width, never on its own
    with pytest.raises(WidthError, match="no transistor named m_up_p2"):
        build("bd33_div2h20_1", "stray", {"m_up_p2": 0.76})


# Wider-neighbour choice

def test_wider_right_neighbour_jogs_left():
    assert jogs(0.76, 1.52) == (True, False)


def test_wider_left_neighbour_jogs_right():
    assert jogs(1.52, 0.76) == (False, True)


def test_equal_neighbours_do_not_jog():
    assert jogs(1.14, 1.14) == (False, False)


def test_widths_within_the_tolerance_are_equal():
    near, past = 0.76 + 0.5 * WIDTH_TOLERANCE, 0.76 + 2 * WIDTH_TOLERANCE
    assert jogs(0.76, near) == (False, False)
    assert jogs(near, 0.76) == (False, False)
    assert jogs(0.76, past) == (True, False)
    assert jogs(past, 0.76) == (False, True)


def test_columns_jog_towards_the_narrower_transistor():
    # m_x lies between m_in_p (0.76) and m_fc_p, m_y between m_up_p and s_in_p (0.76)
    columns = {
        column.name: (column._leftjog, column._rightjog)
        for column in build("bd33_div2h20_1", "jogs").layout_constraints.activecolumns
    }
    assert columns["col_mx_sd"] == (True, False)
    assert columns["col_my_sd"] == (False, True)

    plain = build("bd33_div2_1", "jogs").layout_constraints.activecolumns
    assert {column.name: (column._leftjog, column._rightjog) for column in plain}["col_mx_sd"] == (
        False, False,
    )


# Active to contact space

def sized_alone(min_space):
    """Run the width limits alone on the divider's five poly rows"""
    canvas = factory(bd33).canvas
    constraints = SizedConstraints.__new__(SizedConstraints)
    constraints.cell = SimpleNamespace(
        name="alone", canvas=canvas, ac_canvas=canvas._ac_canvas, widths={},
        tech=SimpleNamespace(computed=SimpleNamespace(min_space=min_space)),
    )
    constraints.activecolumns = ()
    constraints._n_polyrows = 5
    constraints._size_transistors()
    return constraints.width_limits


def test_kit_without_active_contact_space_keeps_poly_space():
    asked = []

    def no_rule(**primitives):
        asked.append(primitives)
        raise AttributeError("min_space between active and contact not found")

    nmos_max, pmos_max = sized_alone(no_rule)
    assert len(asked) == 1

    # the kit's active to contact rule adds nothing to its active to poly space
    assert abs(nmos_max - bd33.nmos_max_width) <= 0.001
    assert abs(pmos_max - bd33.pmos_max_width) <= 0.001


def test_other_errors_from_min_space_are_not_swallowed():
    def broken(**primitives):
        raise TypeError("broken rule")

    with pytest.raises(TypeError, match="broken rule"):
        sized_alone(broken)


def test_larger_active_contact_space_narrows_the_row():
    nmos_max, pmos_max = sized_alone(lambda **primitives: 0.24)
    assert nmos_max == pytest.approx(bd33.nmos_max_width - 0.1)
    assert pmos_max == pytest.approx(bd33.pmos_max_width - 0.1)


# Column steps

ACT_B = 0.21
ACTIVE = SimpleNamespace(mask="active")


def diffusion(width, contact=True):
    """A source/drain whose drawn diffusion is width um across"""
    box = SimpleNamespace(width=width)
    return SimpleNamespace(
        with_contact=contact, _unplaced=SimpleNamespace(bounds=lambda mask: box),
    )


def column(nmos=None, pmos=None, nsd=None, psd=None, left_jog=False, right_jog=False):
    return SimpleNamespace(
        _nmos=nmos, _pmos=pmos, _nsd=nsd, _psd=psd, _leftjog=left_jog, _rightjog=right_jog,
        _is_empty=all(part is None for part in (nmos, pmos, nsd, psd)),
    )


def around_gap(left, right):
    return gap_step([left, column(), right], 1, ACTIVE, ACT_B)


def test_gap_between_contacted_diffusions_steps_by_act_b():
    step = around_gap(column(nsd=diffusion(0.30), psd=diffusion(0.30)),
                      column(nsd=diffusion(0.30)))
    print(f"gap step {step:.3f} um")
    assert step == pytest.approx(0.5 * (0.15 + ACT_B + 0.15))


def test_wider_diffusion_beside_a_gap_widens_the_step():
    narrow = around_gap(column(nsd=diffusion(0.30)), column(nsd=diffusion(0.30)))
    wider = around_gap(column(nsd=diffusion(0.31), psd=diffusion(0.30)), column(nsd=diffusion(0.30)))
    assert wider == pytest.approx(narrow + 0.0025)


def test_gap_beside_a_transistor_keeps_the_library_step():
    assert around_gap(column(nmos="n", psd=diffusion(0.30)), column(nsd=diffusion(0.30))) is None
    assert around_gap(column(nsd=diffusion(0.30)), column(pmos="p")) is None


def test_gap_beside_a_jog_keeps_the_library_step():
    assert around_gap(column(nsd=diffusion(0.30), right_jog=True), column(nsd=diffusion(0.30))) is None
    assert around_gap(column(nsd=diffusion(0.30)), column(nsd=diffusion(0.30), left_jog=True)) is None


def test_gap_beside_an_undrawn_diffusion_keeps_the_library_step():
    undrawn = SimpleNamespace(with_contact=True, _unplaced=None)
    assert around_gap(column(nsd=undrawn), column(nsd=diffusion(0.30))) is None


def test_only_an_inner_empty_column_is_a_gap():
    sd = column(nsd=diffusion(0.30))
    assert gap_step([column(), sd, sd], 0, ACTIVE, ACT_B) is None
    assert gap_step([sd, sd, column()], 2, ACTIVE, ACT_B) is None
    assert gap_step([sd, sd, sd], 1, ACTIVE, ACT_B) is None


def test_gate_beside_a_bare_source_drain_takes_the_bare_step():
    gate = column(nmos="n")
    bare = column(nsd=diffusion(0.37, contact=False))
    assert bare_step(gate, bare)
    assert bare_step(bare, gate)


def test_gate_beside_a_contact_needs_the_contacted_step():
    assert not bare_step(column(nmos="n"), column(nsd=diffusion(0.30)))
    assert not bare_step(column(nmos="n", pmos="p"),
                         column(nsd=diffusion(0.37, contact=False), psd=diffusion(0.30)))


def test_contact_over_an_empty_row_allows_the_bare_step():
    # a VDD contact above a bare source/drain meets no PMOS gate beside it
    assert bare_step(column(nsd=diffusion(0.37, contact=False), psd=diffusion(0.30)),
                     column(nmos="n"))


def test_bare_step_needs_a_gate():
    assert not bare_step(column(nsd=diffusion(0.37, contact=False)), column(psd=diffusion(0.30)))
    assert not bare_step(column(nsd=diffusion(0.37, contact=False)),
                         column(nsd=diffusion(0.37, contact=False)))


def test_bare_step_beside_a_jog_keeps_the_library_step():
    assert not bare_step(column(nmos="n"), column(nsd=diffusion(0.37, contact=False), left_jog=True))
    assert not bare_step(column(nsd=diffusion(0.37, contact=False), right_jog=True), column(nmos="n"))


def test_hardened_steps_are_the_kits():
    # Act.b parts the diffusions across each gap and Gat.b1 the gates across a bare node
    cell = build("bd33_div2h20_1", "steps")
    ac_canvas = factory(bd33).canvas._ac_canvas
    xs = {column.name: column._x for column in cell.layout_constraints.activecolumns}
    gaps = {"m": ("col_mf", "m_fgap", "m_vva"), "s": ("col_sf2", "s_fgap", "s_fvv")}
    for prefix, (left, gap, right) in gaps.items():
        into, out = xs[gap] - xs[left], xs[right] - xs[gap]
        bare = abs(xs[f"col_{prefix}_fbb"] - xs[f"col_{prefix}_fb2b"])
        print(f"{prefix}: gap {into:.3f} + {out:.3f} um, gates across the bare node {bare:.3f} um")
        assert into + out == pytest.approx(0.30 + ACT_B)
        assert bare == pytest.approx(ac_canvas._min_gate_pitch)
        assert bare - bd33.gate_length == pytest.approx(0.25)


@pytest.mark.parametrize("variant,width", [
    ("bd33_div2_1", 11.52), ("bd33_div2h10_1", 17.76), ("bd33_div2h20_1", 17.76),
])
def test_divider_is_no_wider_than_drawn_now(variant, width):
    drawn = build(variant, "width").layout.boundary.right
    print(f"{variant}: {drawn:.2f} um")
    assert drawn <= width + 1e-6
