"""c4m-flexcell factory on a row canvas"""

from functools import lru_cache

from ..canvas import Canvas

# Lift c4m-flexcell's poly rows by this much. On the 6.72 um row its NMOS-side
# Metal1 rows come 0.015 um inside M1.b of the gate pads and M1.e of the VSS
# rail; 0.03 and 0.05 um both cleared every cell, so the middle is taken.
MIDROW_LIFT = 0.04


@lru_cache(maxsize=None)
def factory(canvas: Canvas):
    """A c4m-flexcell StdCellFactory drawing on the canvas's row numbers"""
    from c4m.flexcell import activecolumnscell, factory as flexfactory
    from c4m.pdk.ihpsg13g2 import cktfab, layoutfab, tech
    from pdkmaster.design import library

    # c4m-flexcell draws the gate's ThickGateOx around every cell by itself
    prims = tech.primitives
    stdcanvas = flexfactory.StdCellCanvas(
        tech=tech,
        nmos=prims[canvas.nmos], nmos_min_w=canvas.nmos_min_width,
        pmos=prims[canvas.pmos], pmos_min_w=canvas.pmos_min_width,
        l=canvas.gate_length,
        cell_height=canvas.cell_height, cell_horplacement_grid=canvas.site_width,
        m1_vssrail_width=canvas.rail_width, m1_vddrail_width=canvas.rail_width,
        well_edge_height=canvas.nwell_edge,
    )
    lib = library.RoutingGaugeLibrary(
        name=canvas.library, tech=tech, routinggauge=stdcanvas.routinggauge,
    )
    fab = flexfactory.StdCellFactory(
        lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=stdcanvas,
    )
    stdcanvas._ac_canvas = activecolumnscell._ActiveColumnsCanvas(fab=fab)
    stdcanvas._ac_canvas._midrow_height += MIDROW_LIFT
    return fab
