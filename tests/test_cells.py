"""Generated cells"""

import re

import klayout.db as db
import pytest

from blaze_divider.canvas import bd33
from blaze_divider.cells import basic, divider
from blaze_divider.generate import DIVIDER_PORTS, SUPPLY_PORTS
from blaze_divider.views.grid import short_pins

CELLS = [*divider.VARIANTS, *basic.CELLS]


def ports_of(name):
    return DIVIDER_PORTS if name in divider.VARIANTS else SUPPLY_PORTS


def outline(path):
    layout = db.Layout()
    layout.read(str(path))
    shapes = db.Region(layout.top_cell().shapes(layout.layer(*bd33.outline_layer)))
    return shapes.bbox()


@pytest.mark.parametrize("name", CELLS)
def test_width_is_whole_sites(built, name):
    box = outline(built / "build" / "gds" / f"{name}.gds")
    assert (box.left, box.bottom, box.height()) == (0, 0, 6720)
    assert box.width() % 480 == 0


@pytest.mark.parametrize("name", CELLS)
def test_every_pin_covers_two_grid_points(built, name):
    short = short_pins(built / "build" / "gds" / f"{name}.gds", bd33, ports_of(name))
    assert short == {}


def test_lef_has_every_cell_on_the_site(built):
    text = (built / "lef" / "bd33.lef").read_text()
    assert re.findall(r"^MACRO (\S+)", text, re.M) == CELLS
    assert text.count("SITE bd33_site ;") == len(CELLS)


@pytest.mark.parametrize("name", list(divider.VARIANTS))
def test_storage_nets_in_written_schematics(built, name):
    text = (built / "spice" / f"{name}.spice").read_text()
    nets = set(text.split())
    assert set(divider.STORAGE_NETS) <= nets
    assert f".subckt {name} CLK Q VDD VSS" in text
