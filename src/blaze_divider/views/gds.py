"""GDS export and row finishing"""

import klayout.db as db

from .grid import LEAST_TRACKS, landing_boxes, pin_tracks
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
    """A pin cannot reach two Metal2 tracks"""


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
    """Metal1 bars that join the pin to a Via1 landing on each track it lacks, nearest first.

    A bar runs along x at the height of a grid row, as tall as the landing, so the Via1's
    endcap lies along the bar. Nearness is the area of Metal1 the bar adds.
    """
    taken = pin_tracks(region, canvas, width * DBU)
    box = region.bbox()
    found = []
    for x in canvas.grid_xs(width * DBU):
        if x in taken:
            continue
        for y in canvas.grid_ys():
            landing = landing_boxes(x, y)[0]

            # Bridge the landing to the pin's metal in the same row
            reach = region & db.Region(db.Box(box.left, landing.bottom, box.right, landing.top))
            if reach.is_empty():
                continue
            span = reach.bbox()
            bar = db.Region(db.Box(
                min(span.left, landing.left), landing.bottom,
                max(span.right, landing.right), landing.top,
            ))
            found.append(((bar - region).area(), landing.center().x, landing.center().y, bar))
    found.sort(key=lambda item: item[:3])
    return [bar for *_, bar in found]


def bar_fault(added, others, inside):
    """Why new Metal1 cannot be drawn, or None when it keeps its spaces"""
    if not (added - inside).is_empty():
        return f"comes within {EDGE_SPACE * DBU:.3f} um of the cell's side"
    if not added.interacting(others).is_empty():
        return "touches other Metal1"
    near = added.separation_check(others, PAD_SPACE)
    if not near.is_empty():
        least = min(pair.distance() for pair in near.each())
        return f"lies {least * DBU:.3f} um from other Metal1, under {PAD_SPACE * DBU:.3f} um"
    return None


def widen_pins(layout, top, width, canvas, ports):
    """Give every signal pin a Via1 landing on two Metal2 tracks"""
    metal_layer = layout.layer(*METAL1)
    pin_layer = layout.layer(*METAL1_PIN)
    inside = db.Region(db.Box(EDGE_SPACE, 0, width - EDGE_SPACE, um(canvas.cell_height)))
    for name, (direction, use) in ports.items():
        if use in ("POWER", "GROUND"):
            continue
        pin = port_regions(layout, top, top.name)[name]
        others = region_of(layout, top, METAL1).merged() - pin

        # Add the nearest clean bar until the pin reaches enough tracks
        tracks = pin_tracks(pin, canvas, width * DBU)
        while len(tracks) < LEAST_TRACKS:
            refusals = []
            for bar in pad_candidates(pin, width, canvas):
                fault = bar_fault(bar - pin, others, inside)
                if fault:
                    refusals.append((bar, fault))
                    continue
                grown = (pin + bar).merged()
                top.shapes(metal_layer).insert(bar)
                pin, tracks = grown, pin_tracks(grown, canvas, width * DBU)
                break
            else:
                reached = ", ".join(f"{x:g}" for x in tracks) or "none"
                nearest = "pin has no bar to another track"
                if refusals:
                    bar, fault = refusals[0]
                    end = bar.bbox()
                    nearest = (
                        f"nearest bar, x = {end.left * DBU:.3f} to {end.right * DBU:.3f} um "
                        f"at y = {end.center().y * DBU:.3f} um, {fault}"
                    )
                raise PinError(
                    f"{top.name}: pin {name} takes a Via1 on {len(tracks)} Metal2 tracks "
                    f"(x = {reached} um), not {LEAST_TRACKS}. The {nearest}"
                )

        # Mark the whole pin, bars included
        pin_shapes = top.shapes(pin_layer)
        for shape in list(pin_shapes.each()):
            if not db.Region(shape.polygon).interacting(pin).is_empty():
                pin_shapes.erase(shape)
        pin_shapes.insert(pin)

