"""The process pool that the benches share"""

import pytest

from blaze_divider.ngspice import fan_out


def square(value):
    if value < 0:
        raise ValueError(f"job {value} failed")
    return value * value


@pytest.mark.parametrize("size", [1, 2])
def test_results_come_in_job_order(size):
    found = list(fan_out(square, [3, 1, 2], size))
    print(size, found)
    assert found == [9, 1, 4]


@pytest.mark.parametrize("size", [1, 2])
def test_failed_job_stops_the_lot(size):
    with pytest.raises(ValueError, match="job -1 failed"):
        list(fan_out(square, [2, -1, 3], size))
