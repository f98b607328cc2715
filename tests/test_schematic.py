"""Hardening steps in the schematic"""

from collections import Counter

import pytest

from blaze_divider.canvas import bd33
from blaze_divider.cells.divider import STORAGE_NETS, VARIANTS, divider_circuit
from blaze_divider.latch import BASE_WIDTHS, PARALLEL_PMOS_WIDTH, STACKED_SIZES, LatchSpec, add_latch
from blaze_divider.circuit import Circuit


def devices(spec):
    circuit = divider_circuit("bd33_div2x_1", spec, bd33)
    return {d.name: d for d in circuit.devices}


def difference(first, second):
    """Devices of first that second lacks or has otherwise, as comparable tuples"""
    def key(d):
        return (d.name, d.kind, d.drain, d.gate, d.source, d.width)
    return sorted(Counter(map(key, first.values())) - Counter(map(key, second.values())))


PLAIN = devices(LatchSpec())


def test_plain_divider_has_24_devices():
    assert len(PLAIN) == 24


def test_parallel_pmos_adds_one_pmos_per_latch():
    hard = devices(LatchSpec(parallel_pmos=True))
    added = difference(hard, PLAIN)
    assert added == [
        ("m_up_p2", "pmos", "m_y", "m_x", "VDD", PARALLEL_PMOS_WIDTH),
        ("s_up_p2", "pmos", "s_y", "s_x", "VDD", PARALLEL_PMOS_WIDTH),
    ]
    assert difference(PLAIN, hard) == []


def test_stacked_nmos_adds_a_second_stack_per_latch():
    hard = devices(LatchSpec(stacked_nmos=True))
    w, clocked = STACKED_SIZES["stack_n"], STACKED_SIZES["clocked_n"]
    assert STACKED_SIZES["stack_fingers"] == 2
    added = []
    for p in ("m", "s"):
        added += [
            (f"{p}_fb_n", "nmos", f"{p}_fn", f"{p}_y", f"{p}_fs", w),
            (f"{p}_fb_n2", "nmos", f"{p}_fs", f"{p}_y", "VSS", w),
            (f"{p}_fb_n2b", "nmos", f"{p}_fsb", f"{p}_y", "VSS", w),
            (f"{p}_fb_nb", "nmos", f"{p}_fn", f"{p}_y", f"{p}_fsb", w),
        ]
    clock = {"m": "clkp", "s": "clkb"}
    added += [(f"{p}_fc_n", "nmos", f"{p}_x", clock[p], f"{p}_fn", clocked) for p in ("m", "s")]
    assert difference(hard, PLAIN) == sorted(added)

    # the feedback NMOS keeps its place and moves its source onto the stack
    base = BASE_WIDTHS["feedback_n"]
    assert difference(PLAIN, hard) == sorted(
        [(f"{p}_fb_n", "nmos", f"{p}_fn", f"{p}_y", "VSS", base) for p in ("m", "s")]
        + [(f"{p}_fc_n", "nmos", f"{p}_x", clock[p], f"{p}_fn", base) for p in ("m", "s")]
    )


@pytest.mark.parametrize("fingers, count", [(1, 2), (2, 4)])
def test_stack_fingers_are_parallel_stacks(fingers, count):
    circuit = Circuit(name="bd33_latch", ports=["VDD", "VSS"], length=0.45, width_bounds=bd33.width_bounds)
    add_latch(circuit, "m", LatchSpec(stacked_nmos=True), "d", "on", "off", sizes={"stack_fingers": fingers})
    stack = [d for d in circuit.devices if d.name.startswith("m_fb_n")]
    assert len(stack) == count
    assert sum(d.source == "VSS" for d in stack) == fingers


@pytest.mark.parametrize("sizes, message", [
    ({"stack_fingers": 3}, "stack_fingers"),
    ({"stack_fingers": 0}, "stack_fingers"),
    ({"stack_width": 0.81}, "unknown size stack_width"),
])
def test_bad_stack_sizes_fail(sizes, message):
    circuit = Circuit(name="bd33_latch", ports=["VDD", "VSS"], length=0.45, width_bounds=bd33.width_bounds)
    with pytest.raises(ValueError, match=message):
        add_latch(circuit, "m", LatchSpec(stacked_nmos=True), "d", "on", "off", sizes=sizes)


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


def test_released_variants_add_eight_devices():
    # per latch: the parallel PMOS, the stacked NMOS and the stack's second finger
    for name, spec in VARIANTS.items():
        count = len(divider_circuit(name, spec, bd33).devices)
        assert count == (24 if spec.is_plain else 32), name


def test_storage_nets_are_the_same_in_every_variant():
    for name, spec in VARIANTS.items():
        nets = divider_circuit(name, spec, bd33).nets
        assert set(STORAGE_NETS) <= nets, name
