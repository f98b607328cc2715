"""Hardening steps in the schematic"""

from collections import Counter

import pytest

from blaze_divider.canvas import bd33
from blaze_divider.cells.divider import STORAGE_NETS, VARIANTS, divider_circuit
from blaze_divider.latch import BASE_WIDTHS, PARALLEL_PMOS_WIDTH, LatchSpec


def devices(spec):
    circuit = divider_circuit("bd33_div2x_1", spec, bd33)
    return {d.name: d for d in circuit.devices}


def difference(first, second):
    """Devices of first that second lacks or has otherwise, as comparable tuples"""
    def key(d):
        return (d.name, d.kind, d.drain, d.gate, d.source, d.width)
    return sorted(Counter(map(key, first.values())) - Counter(map(key, second.values())))


PLAIN = devices(LatchSpec())


def test_plain_divider_has_22_devices():
    assert len(PLAIN) == 22


def test_parallel_pmos_adds_one_pmos_per_latch():
    hard = devices(LatchSpec(parallel_pmos=True))
    added = difference(hard, PLAIN)
    assert added == [
        ("m_up_p2", "pmos", "m_y", "m_x", "VDD", PARALLEL_PMOS_WIDTH),
        ("s_up_p2", "pmos", "s_y", "s_x", "VDD", PARALLEL_PMOS_WIDTH),
    ]
    assert difference(PLAIN, hard) == []


def test_stacked_nmos_adds_one_nmos_per_latch():
    hard = devices(LatchSpec(stacked_nmos=True))
    w = BASE_WIDTHS["feedback_n"]
    assert difference(hard, PLAIN) == [
        ("m_fb_n", "nmos", "m_fn", "m_y", "m_fs", w),
        ("m_fb_n2", "nmos", "m_fs", "m_y", "VSS", w),
        ("s_fb_n", "nmos", "s_fn", "s_y", "s_fs", w),
        ("s_fb_n2", "nmos", "s_fs", "s_y", "VSS", w),
    ]
    # the feedback NMOS keeps its place and moves its source onto the stack
    assert difference(PLAIN, hard) == [
        ("m_fb_n", "nmos", "m_fn", "m_y", "VSS", w),
        ("s_fb_n", "nmos", "s_fn", "s_y", "VSS", w),
    ]


def test_split_feedback_adds_no_device_and_joins_the_drains():
    hard = devices(LatchSpec(split_feedback=True))
    assert set(hard) == set(PLAIN)
    changed = difference(hard, PLAIN)
    assert {name for name, *_ in changed} == {
        "m_fb_p", "m_fc_p", "m_fc_n", "m_fb_n", "s_fb_p", "s_fc_p", "s_fc_n", "s_fb_n",
    }
    nets = {n for d in hard.values() for n in (d.drain, d.source)}
    assert {"m_f", "s_f"} <= nets and not {"m_fn", "m_fp", "s_fn", "s_fp"} & nets


@pytest.mark.parametrize("ratio", [1.5, 2.0])
def test_ratio_widens_only_the_feedback_pmos(ratio):
    hard = devices(LatchSpec(lower_pmos_ratio=ratio))
    assert set(hard) == set(PLAIN)
    wider = {name for name, *_ in difference(hard, PLAIN)}
    assert wider == {"m_fb_p", "m_fc_p", "s_fb_p", "s_fc_p"}
    assert hard["m_fb_p"].width == pytest.approx(BASE_WIDTHS["feedback_p"] * ratio)
    assert difference(PLAIN, hard) and {n for n, *_ in difference(PLAIN, hard)} == wider


def test_released_variants_add_four_devices():
    for name, spec in VARIANTS.items():
        count = len(divider_circuit(name, spec, bd33).devices)
        assert count == (22 if spec.is_plain else 26), name


def test_storage_nets_are_the_same_in_every_variant():
    for name, spec in VARIANTS.items():
        nets = divider_circuit(name, spec, bd33).nets
        assert set(STORAGE_NETS) <= nets, name
