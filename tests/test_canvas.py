"""Row numbers"""

import pytest

from blaze_divider.canvas import bd33


def test_row_numbers():
    assert bd33.site == "bd33_site"
    assert (bd33.site_width, bd33.cell_height) == (0.48, 6.72)
    assert bd33.m1_tracks == 16
    assert bd33.m1_pitch == 0.42
    assert bd33.rail_width == 1.22
    assert bd33.nwell_edge == 2.94
    assert bd33.gate_length == 0.45
    assert (bd33.grid_x0, bd33.grid_y0) == (0.24, 0.21)
    assert bd33.outline_layer == (189, 4)
    assert (bd33.vdd_typ, bd33.vdd_slow) == (3.3, 3.0)
    assert (bd33.nmos, bd33.pmos) == ("sg13g2_hv_nmos", "sg13g2_hv_pmos")


def test_least_width_is_the_kits():
    from c4m.pdk.ihpsg13g2 import tech

    for device in (bd33.nmos, bd33.pmos):
        least = tech.primitives[device].computed.min_w
        print(f"{device}: kit least width {least} um")
        assert least == pytest.approx(bd33.device_least_width, abs=1e-9)


def test_routing_grid():
    assert bd33.grid_xs(0.96) == [0.24, 0.72]
    ys = bd33.grid_ys()
    assert ys[0] == 0.21 and ys[-1] == 6.51 and len(ys) == 16


def test_grid_keeps_under_flip():
    # a cell flipped about its middle keeps every horizontal track
    ys = bd33.grid_ys()
    assert sorted(round(bd33.cell_height - y, 6) for y in ys) == ys


@pytest.mark.parametrize("width,sites", [(0.48, 1), (0.96, 2), (11.04, 23)])
def test_whole_sites(width, sites):
    assert bd33.sites(width) == sites


@pytest.mark.parametrize("width", [0.0, 0.479, 0.481, 0.5, 11.041])
def test_width_off_the_site_grid_fails(width):
    with pytest.raises(ValueError):
        bd33.sites(width)
