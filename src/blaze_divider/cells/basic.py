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

        # Implants under the rails; the kit draws only pSD, so nimplant is None.
        # The band is as tall as a rail tap's implant, because a lower one left a
        # 0.30 um notch between two taps' implants across a one-site fill.
        height = canvas._cell_height
        tap_top = (0.5 * canvas._min_active_space + canvas._ac_canvas._actcont_width
                   + canvas._min_active_pimplant_enc.wide().max())
        for implant, bottom, top in (
            (canvas._pimplant, 0.0, tap_top),
            (canvas._nimplant, None, height),
        ):
            if implant is None:
                continue
            if bottom is None:
                bottom = height - implant.min_width
            self.layouter.add_portless(prim=implant, shape=geometry.Rect(
                left=0.0, right=self.width, bottom=bottom, top=max(top, bottom + implant.min_width),
            ))


def layout_class(kind):
    return TapLayout if kind == "tap" else FillLayout
