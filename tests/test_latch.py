"""LatchSpec"""

import pytest

from blaze_divider.latch import RATIOS, LatchSpec, RELEASED_CLOCK_BUFFER


@pytest.mark.parametrize("ratio", RATIOS)
def test_allowed_ratios(ratio):
    assert LatchSpec(lower_pmos_ratio=ratio).lower_pmos_ratio == ratio


@pytest.mark.parametrize("ratio", [1.7, 0.9, 2.01, 1.49])
def test_ratio_just_off_fails(ratio):
    with pytest.raises(ValueError, match="lower_pmos_ratio"):
        LatchSpec(lower_pmos_ratio=ratio)


def test_unknown_step_fails():
    with pytest.raises(ValueError, match="unknown hardening step thick_oxide"):
        LatchSpec.from_steps(thick_oxide=True)


@pytest.mark.parametrize("steps", [{}, {"parallel_pmos": False}, {"stacked_nmos": True}])
def test_parallel_width_needs_the_parallel_pmos(steps):
    with pytest.raises(ValueError, match="parallel_pmos_width needs parallel_pmos=1"):
        LatchSpec.from_steps(parallel_pmos_width=0.5, **steps)


def test_parallel_width_with_the_parallel_pmos_passes():
    spec = LatchSpec.from_steps(parallel_pmos=True, parallel_pmos_width=0.5)
    assert spec.parallel_pmos_width == 0.5


def test_switch_must_be_boolean():
    with pytest.raises(ValueError):
        LatchSpec(split_feedback=1)


@pytest.mark.parametrize("width", [0.0, -0.1, float("inf"), float("nan")])
def test_parallel_width_must_be_a_width(width):
    with pytest.raises(ValueError, match="parallel_pmos_width"):
        LatchSpec(parallel_pmos=True, parallel_pmos_width=width)


def test_hardened_sets_every_switch():
    spec = LatchSpec.hardened(1.5)
    assert spec.split_feedback and spec.parallel_pmos and spec.stacked_nmos
    assert spec.lower_pmos_ratio == 1.5 and spec.is_released and not spec.is_plain


def test_plain_and_study_variants():
    assert LatchSpec().is_plain and LatchSpec().is_released
    assert not LatchSpec(split_feedback=True).is_released


@pytest.mark.parametrize("buffer", [0, 3, 1.5, True, "2"])
def test_clock_buffer_must_be_a_buffer(buffer):
    with pytest.raises(ValueError, match="clock_buffer"):
        LatchSpec(clock_buffer=buffer)


def test_clock_buffer_sets_released_and_switches():
    assert LatchSpec.hardened(1.5).clock_buffer == RELEASED_CLOCK_BUFFER
    assert not LatchSpec.hardened(1.5, clock_buffer=1).is_released
    assert LatchSpec.hardened(1.5, clock_buffer=1).has_switches
    assert not LatchSpec(clock_buffer=2).is_plain and not LatchSpec(clock_buffer=2).has_switches
