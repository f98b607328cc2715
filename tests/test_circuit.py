"""Netlist limits"""

import math

import pytest

from blaze_divider.canvas import bd33
from blaze_divider.circuit import Circuit
from blaze_divider.latch import BASE_WIDTHS, LatchSpec, add_latch


def circuit():
    return Circuit(name="bd33_test_1", ports=["A", "VDD", "VSS"], length=0.45,
                   width_bounds=bd33.width_bounds)


def test_device_named_twice_fails():
    netlist = circuit()
    netlist.nmos("n1", "y", "A", "VSS", 0.76)
    with pytest.raises(ValueError, match="device n1 added twice"):
        netlist.pmos("n1", "y", "A", "VDD", 0.76)
    assert len(netlist.devices) == 1


@pytest.mark.parametrize("kind,width", [("nmos", 0.81), ("pmos", 1.57), ("nmos", 0.30), ("pmos", 0.30)])
def test_widths_from_the_kit_least_to_the_column_pass(kind, width):
    netlist = circuit()
    getattr(netlist, kind)("m1", "y", "A", "VSS", width)
    assert netlist.devices[0].width == width


@pytest.mark.parametrize("kind,width", [
    ("nmos", 0.82), ("pmos", 1.58), ("nmos", 0.29), ("pmos", 0.29), ("nmos", 0.0),
    ("pmos", -0.76), ("nmos", math.inf), ("pmos", math.nan),
])
def test_widths_past_a_bound_or_not_a_width_fail(kind, width):
    netlist = circuit()
    print(f"{kind} {width} um")
    article = {"nmos": "an NMOS", "pmos": "a PMOS"}[kind]
    with pytest.raises(ValueError, match=rf"; {article} takes 0.3 to (0.81|1.57) um"):
        getattr(netlist, kind)("m1", "y", "A", "VSS", width)
    assert netlist.devices == []


def test_parallel_pmos_up_to_the_column_passes():
    limit = round(bd33.pmos_max_width - BASE_WIDTHS["upper_p"], 3)
    netlist = circuit()
    add_latch(netlist, "m", LatchSpec(parallel_pmos=True, parallel_pmos_width=limit),
              data="A", open_n="en", open_p="enb")
    added = [d for d in netlist.devices if d.name == "m_up_p2"]
    print(f"parallel PMOS {limit} um")
    assert added and added[0].width == limit


def test_parallel_pmos_past_the_column_fails():
    width = round(bd33.pmos_max_width - BASE_WIDTHS["upper_p"] + 0.01, 3)
    netlist = circuit()
    with pytest.raises(ValueError, match="above the 1.57 um that one column holds"):
        add_latch(netlist, "m", LatchSpec(parallel_pmos=True, parallel_pmos_width=width),
                  data="A", open_n="en", open_p="enb")
