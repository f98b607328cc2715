"""Row finishing at its limits"""

import dataclasses

import klayout.db as db
import pytest

from blaze_divider.canvas import bd33
from blaze_divider.views import gds, grid
from test_lef import Drawing

PORTS = {"A": ("INPUT", "SIGNAL")}
HEIGHT = 6720


def bbox_of(region):
    box = region.bbox()
    return (box.left, box.bottom, box.right, box.top)


def pin_cell(width, pin, *others):
    """A cell with one labelled pin A and other Metal1, in database units"""
    drawing = Drawing()
    drawing.port("A", pin)
    for corners in others:
        drawing.box(gds.METAL1, *corners)
    return drawing, width


def widen(drawing, width, canvas=bd33):
    gds.widen_pins(drawing.layout, drawing.top, width, canvas, PORTS)
    pin = db.Region(drawing.top.shapes(drawing.layout.layer(*gds.METAL1_PIN))).merged()
    tracks = grid.pin_tracks(pin, canvas, width * gds.DBU)
    print(f"pin {bbox_of(pin)} takes tracks {tracks}")
    return pin, tracks


# Nearest bar first

@pytest.mark.parametrize(
    "pin, nearest, other",
    [
        # Nearer the track x = 0.24 um, then nearer 0.72 um
        ((300, 1785, 420, 1995), (95, 1785, 420, 1995), (300, 1785, 865, 1995)),
        ((540, 1785, 660, 1995), (540, 1785, 865, 1995), (95, 1785, 660, 1995)),
    ],
)
def test_nearer_track_comes_first(pin, nearest, other):
    bars = gds.pad_candidates(db.Region(db.Box(*pin)), 1440, bd33)
    print([bbox_of(bar) for bar in bars])
    assert [bbox_of(bar) for bar in bars[:2]] == [nearest, other]


def test_candidates_skip_the_tracks_taken():
    # The bar holds x = 0.24 and 0.72 um, so only 1.20 um is left
    bars = gds.pad_candidates(db.Region(db.Box(95, 1785, 865, 1995)), 1440, bd33)
    assert [bbox_of(bar) for bar in bars] == [(95, 1785, 1345, 1995)]


@pytest.mark.parametrize("top, rows", [(1785, [1470]), (1786, [1470, 1890])])
def test_candidates_need_the_pin_in_the_row(top, rows):
    # The row at 1.89 um begins at 1.785 um
    bars = gds.pad_candidates(db.Region(db.Box(95, 1500, 385, top)), 960, bd33)
    found = sorted({bar.bbox().center().y for bar in bars})
    print(f"pin top {top} nm gives rows {found}")
    assert found == rows


# Space to other Metal1

# Pin A holds a Via1 on x = 0.24 um in the row 1.89 um only; the one bar it can take ends at 0.865 um
PIN = (95, 1785, 385, 1995)
BAR_END = 865


def test_other_metal_at_pad_space_lets_the_bar_in():
    drawing, width = pin_cell(1440, PIN, (BAR_END + gds.PAD_SPACE, 1785, 1300, 1995))
    pin, tracks = widen(drawing, width)
    assert tracks == [0.24, 0.72]
    assert bbox_of(pin) == (95, 1785, BAR_END, 1995)
    metal = db.Region(drawing.top.shapes(drawing.layout.layer(*gds.METAL1))).merged()
    assert (metal ^ (pin + db.Region(db.Box(BAR_END + gds.PAD_SPACE, 1785, 1300, 1995)))).is_empty()


def test_other_metal_inside_pad_space_fails():
    drawing, width = pin_cell(1440, PIN, (BAR_END + gds.PAD_SPACE - 1, 1785, 1300, 1995))
    with pytest.raises(gds.PinError, match=r"1 Metal2 tracks \(x = 0.24 um\), not 2") as error:
        widen(drawing, width)
    print(error.value)
    assert "0.219 um from other Metal1, under 0.220 um" in str(error.value)


def test_other_metal_at_a_corner_inside_pad_space_fails():
    # 155 nm across and 155 nm up is 219 nm away
    drawing, width = pin_cell(1440, PIN, (BAR_END + 155, 1995 + 155, 1300, 2400), (1085, 1785, 1300, 1995))
    with pytest.raises(gds.PinError, match="0.219 um from other Metal1"):
        widen(drawing, width)


def test_bar_onto_other_metal_fails():
    drawing, width = pin_cell(960, (135, 1745, 345, 2455))
    drawing.box(gds.METAL1, 600, 1200, 900, 3000)
    with pytest.raises(gds.PinError, match="touches other Metal1"):
        widen(drawing, width)


# Space to the cell's sides

def shifted(x0):
    """The bd33 canvas with its first track at x0 um"""
    return dataclasses.replace(bd33, grid_x0=x0)


@pytest.mark.parametrize(
    "x0, pin, edge",
    [
        # The bar reaches left to x0 - 0.145 um, or right to x0 + 0.625 um of 0.96 um
        (0.235, (570, 1785, 860, 1995), 90),
        (0.245, (100, 1785, 390, 1995), 90),
    ],
)
def test_bar_at_edge_space_is_drawn(x0, pin, edge):
    drawing, width = pin_cell(960, pin)
    grown, tracks = widen(drawing, width, shifted(x0))
    box = grown.bbox()
    assert len(tracks) == 2
    assert min(box.left, width - box.right) == edge == gds.EDGE_SPACE


@pytest.mark.parametrize(
    "x0, pin",
    [
        (0.234, (569, 1785, 859, 1995)),
        (0.246, (101, 1785, 391, 1995)),
    ],
)
def test_bar_inside_edge_space_fails(x0, pin):
    drawing, width = pin_cell(960, pin)
    with pytest.raises(gds.PinError, match="within 0.090 um of the cell's side") as error:
        widen(drawing, width, shifted(x0))
    print(error.value)


def test_pin_with_two_tracks_is_left_alone():
    drawing, width = pin_cell(960, (95, 1785, 865, 1995), (95, 2215, 865, 2425))
    pin, tracks = widen(drawing, width)
    assert tracks == [0.24, 0.72]
    assert bbox_of(pin) == (95, 1785, 865, 1995)


# Rail taps

def tap_cell(*boxes, width=960):
    drawing = Drawing()
    for corners in boxes:
        drawing.box(gds.ACTIVE, *corners)
    return drawing, width


BOTTOM = (105, 105, 855, 405)
TOP = (105, 6315, 855, 6615)
DEVICE = (105, 990, 855, 1750)


def test_two_taps_are_stretched_over_the_width():
    drawing, width = tap_cell(BOTTOM, TOP, DEVICE)
    gds.run_taps(drawing.layout, drawing.top, width, HEIGHT)
    active = db.Region(drawing.top.shapes(drawing.layout.layer(*gds.ACTIVE))).merged()
    print([bbox_of(db.Region(polygon)) for polygon in active.each()])
    expected = db.Region(db.Box(0, 105, 960, 405)) + db.Region(db.Box(0, 6315, 960, 6615))
    assert (active ^ (expected + db.Region(db.Box(*DEVICE)))).is_empty()


@pytest.mark.parametrize(
    "boxes, count",
    [
        ((BOTTOM,), 1),
        ((TOP, DEVICE), 1),
        ((BOTTOM, TOP, (105, 6230, 855, 6280)), 3),
        (((105, 105, 400, 405), (560, 105, 855, 405), TOP), 3),
    ],
)
def test_one_or_three_taps_fail(boxes, count):
    drawing, width = tap_cell(*boxes)
    with pytest.raises(ValueError, match=f"found {count} rail taps, not 2"):
        gds.run_taps(drawing.layout, drawing.top, width, HEIGHT)


@pytest.mark.parametrize(
    "bottom, top, passes",
    [
        ((105, 105, 855, 499), TOP, True),
        ((105, 105, 855, 500), TOP, False),
        (BOTTOM, (105, 6221, 855, 6615), True),
        (BOTTOM, (105, 6220, 855, 6615), False),
    ],
)
def test_tap_within_half_a_micron_of_the_side(bottom, top, passes):
    drawing, width = tap_cell(bottom, top)
    print(f"taps {bottom} and {top}")
    if passes:
        gds.run_taps(drawing.layout, drawing.top, width, HEIGHT)
    else:
        with pytest.raises(ValueError, match="found 1 rail taps, not 2"):
            gds.run_taps(drawing.layout, drawing.top, width, HEIGHT)


# Implant band of the fill cells

def psd_bands(root, name):
    """Merged pSD shapes that touch the cell's bottom rail, in um"""
    layout = db.Layout()
    layout.read(str(root / "build" / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
    return [shape.bbox().to_dtype(layout.dbu) for shape in region.each() if shape.bbox().bottom <= 0]


@pytest.mark.parametrize("fill", ["bd33_fill_1", "bd33_fill_2", "bd33_fill_4"])
def test_fill_implant_reaches_the_tap_implant(built, fill):
    # A lower band left a notch between two taps' implants across bd33_fill_1
    tap, = psd_bands(built, "bd33_tap_1")
    band, = psd_bands(built, fill)
    print(f"{fill}: pSD to {band.top} um, tap's to {tap.top} um")
    assert band.top == pytest.approx(tap.top, abs=0.001)
    assert band.left <= 0 and band.bottom <= 0
