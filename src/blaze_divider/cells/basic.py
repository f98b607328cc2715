"""Tap and fill cells"""

from c4m.flexcell.activecolumnscell import ActiveColumnsCellFrame
from c4m.flexcell.cell import StdCellT
from pdkmaster.technology import geometry

PORTS = ["VDD", "VSS"]

CELLS = {
    "bd33_tap_1": ("tap", 1),
    "bd33_fill_1": ("fill", 1),
    "bd33_fill_2": ("fill", 2),
    "bd33_fill_4": ("fill", 4),
}


class TapLayout(ActiveColumnsCellFrame):
    """Substrate and NWell ties under the rails, nothing else"""

    def __init__(self, *, name, fab, sites):
        super().__init__(name=name, fab=fab)
        self.set_width(width=sites * fab.canvas._cell_horplacement_grid)


class FillLayout(StdCellT):
    """Rails, wells and the tap implants, so that neighbours' taps stay enclosed"""

    def __init__(self, *, name, fab, sites):
        super().__init__(name=name, fab=fab)
        canvas = fab.canvas
        self.set_width(width=sites * canvas._cell_horplacement_grid)

        # implants under the rails; the kit draws only pSD, so nimplant is None
        height = canvas._cell_height
        for implant, bottom in (
            (canvas._pimplant, 0.0),
            (canvas._nimplant, None),
        ):
            if implant is None:
                continue
            if bottom is None:
                bottom = height - implant.min_width
            self.layouter.add_portless(prim=implant, shape=geometry.Rect(
                left=0.0, right=self.width, bottom=bottom, top=bottom + implant.min_width,
            ))


def layout_class(kind):
    return TapLayout if kind == "tap" else FillLayout
