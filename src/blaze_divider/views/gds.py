"""GDS export and row finishing"""

import os
import tempfile
from pathlib import Path

import klayout.db as db

from .grid import pin_grid_points
from .lef import port_regions, region_of

DBU = 0.001
ACTIVE = (1, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
BOUNDARY = (189, 0)

# Metal1 space to other metal when a new pad is added; M1.e's 0.22 um covers M1.b's 0.18
PAD_SPACE = 220
# Keep new Metal1 this far inside the cell's sides, half of M1.b
EDGE_SPACE = 90


class PinError(ValueError):
    """A pin cannot reach two routing grid points"""


def um(value: float) -> int:
    return round(value / DBU)


def export(cell, canvas, ports, taps=True):
    """A klayout.db layout of a c4m-flexcell cell, finished for the row"""
    from c4m.pdk.ihpsg13g2 import gds_layers, textgds_layers
    from pdkmaster.io.klayout import export as kexport

    layout = kexport.export2db(
        cell, gds_layers=gds_layers, textgds_layers=textgds_layers,
        add_pin_label=True, merge=True,
    )
    top = layout.top_cell()
    bound = cell.layout.boundary
    width, height = um(bound.right - bound.left), um(bound.top - bound.bottom)
    if (um(bound.left), um(bound.bottom)) != (0, 0) or height != um(canvas.cell_height):
        raise ValueError(f"{cell.name}: boundary {bound} is not a row cell's")
    canvas.sites(width * DBU)

    draw_outline(layout, top, width, height, canvas)
    if taps:
        run_taps(layout, top, width, height)
    name_ports(layout, top, ports)
    widen_pins(layout, top, width, canvas, ports)
    return layout


def draw_outline(layout, top, width, height, canvas):
    """Draw the outline on the kit's boundary layer and drop the export's own"""
    top.shapes(layout.layer(*BOUNDARY)).clear()
    top.shapes(layout.layer(*canvas.outline_layer)).insert(db.Box(0, 0, width, height))


def run_taps(layout, top, width, height):
    """Stretch the rail taps over the cell's whole width.

    c4m-flexcell stops each tap 0.105 um inside the cell, which leaves a
    one-site cell under Act.d's least area; taps that reach both sides join
    their neighbours' into one strip along the row.
    """
    layer = layout.layer(*ACTIVE)
    shapes = top.shapes(layer)
    active = db.Region(shapes)
    active.merge()
    strips = db.Region()
    for polygon in active.each():
        box = polygon.bbox()
        if box.top < um(0.5) or box.bottom > height - um(0.5):
            strips.insert(db.Box(0, box.bottom, width, box.top))
    if strips.count() != 2:
        raise ValueError(f"{top.name}: found {strips.count()} rail taps, not 2")
    shapes.clear()
    shapes.insert(active + strips)


def name_ports(layout, top, ports):
    """Label every port with its name in capitals, as the schematic has it"""
    layer = layout.layer(*METAL1_LABEL)
    wanted = {name.upper(): name for name in ports}
    found = set()
    for shape in list(top.shapes(layer).each()):
        text = shape.text
        name = text.string.upper()
        if name not in wanted:
            raise ValueError(f"{top.name}: label {text.string} names no port")
        shape.text = db.Text(wanted[name], text.trans)
        found.add(name)
    missing = set(wanted) - found
    if missing:
        raise ValueError(f"{top.name}: no label for {', '.join(sorted(missing))}")


def pad_candidates(region, width, canvas):
    """Metal1 pads, each joining the pin to two grid points on one track, nearest first"""
    box = region.bbox()
    half_w, half_h = 105, 145
    found = []
    for x in canvas.grid_xs(width * DBU):
        gx = um(x)
        if gx < box.left - um(canvas.site_width) or gx > box.right + um(canvas.site_width):
            continue
        ys = [um(y) for y in canvas.grid_ys()]
        for lower, upper in zip(ys, ys[1:]):
            pad = db.Region(db.Box(gx - half_w, lower - half_h, gx + half_w, upper + half_h))
            # Bridge the pad to the pin at the height of its landing
            reach = region & db.Region(db.Box(box.left, lower - half_h, box.right, upper + half_h))
            if reach.is_empty():
                continue
            span = reach.bbox()
            bridge = db.Box(min(span.left, gx - half_w), lower - half_h,
                            max(span.right, gx + half_w), upper + half_h)
            pad += db.Region(bridge)
            distance = 0 if span.left <= gx <= span.right else min(
                abs(gx - span.left), abs(gx - span.right))
            found.append((distance, gx, lower, pad))
    found.sort(key=lambda item: (item[0], item[1], item[2]))
    return [pad for *_, pad in found]


def widen_pins(layout, top, width, canvas, ports):
    """Give every signal pin two routing grid points where a Via1 lands"""
    metal_layer = layout.layer(*METAL1)
    pin_layer = layout.layer(*METAL1_PIN)
    for name, (direction, use) in ports.items():
        if use in ("POWER", "GROUND"):
            continue
        pin = port_regions(layout, top, top.name)[name]
        if len(pin_grid_points(pin, canvas, width * DBU)) < 2:
            others = region_of(layout, top, METAL1).merged() - pin
            inside = db.Region(db.Box(EDGE_SPACE, 0, width - EDGE_SPACE, um(canvas.cell_height)))
            for pad in pad_candidates(pin, width, canvas):
                if not (pad - inside).is_empty():
                    continue
                if not (pad - pin).sized(PAD_SPACE).interacting(others).is_empty():
                    continue
                grown = (pin + pad).merged()
                if len(pin_grid_points(grown, canvas, width * DBU)) >= 2:
                    top.shapes(metal_layer).insert(pad)
                    pin = grown
                    break
            else:
                raise PinError(f"{top.name}: pin {name} cannot reach two routing grid points")
        # Mark the whole pin, pads included
        pin_shapes = top.shapes(pin_layer)
        for shape in list(pin_shapes.each()):
            if not db.Region(shape.polygon).interacting(pin).is_empty():
                pin_shapes.erase(shape)
        pin_shapes.insert(pin)


def write(layout, path):
    """Write through a temporary file and rename it"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".gds")
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
