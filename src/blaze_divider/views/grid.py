"""Pin access on the routing grid"""

import klayout.db as db

from .lef import DBU, RAILS, LefError, pin_regions, read_macro

__all__ = [
    "LefError", "landing_boxes", "pin_grid_points", "pin_regions", "pin_tracks", "short_pins",
    "via_fits",
]

# Via1 size and Metal1 enclosures in database units, from rules V1.a, V1.c and V1.c1 of the
# kit's maximal DRC deck. V1.c1 lets the 0.05 um endcap lie on either pair of opposite sides.
VIA1 = 190
ENCLOSURE = 10
ENDCAP = 50

# Two tracks, so that one blocked Metal2 track leaves the pin reachable
LEAST_TRACKS = 2


def landing_boxes(x: float, y: float):
    """The two Metal1 boxes that hold a Via1 centred on (x, y) um, endcap along x first"""
    cx, cy = round(x / DBU), round(y / DBU)
    half = VIA1 // 2
    wide, narrow = half + ENDCAP, half + ENCLOSURE
    return (
        db.Box(cx - wide, cy - narrow, cx + wide, cy + narrow),
        db.Box(cx - narrow, cy - wide, cx + narrow, cy + wide),
    )


def via_fits(region, x: float, y: float) -> bool:
    """True where a Via1 centred on (x, y) um lands inside region with the kit's enclosures"""
    return any((db.Region(box) - region).is_empty() for box in landing_boxes(x, y))


def pin_grid_points(region, canvas, width: float) -> list:
    """The routing grid points of a cell of this width where a Via1 lands on region"""
    canvas.sites(width)
    return [
        (x, y)
        for x in canvas.grid_xs(width)
        for y in canvas.grid_ys()
        if via_fits(region, x, y)
    ]


def pin_tracks(region, canvas, width: float) -> list:
    """The Metal2 tracks, by x in um, on which a Via1 lands on region at some grid point"""
    return sorted({x for x, _ in pin_grid_points(region, canvas, width)})


def short_pins(gds_path, canvas, ports, least: int = LEAST_TRACKS) -> dict:
    """Map each signal port that reaches fewer than least Metal2 tracks to the tracks it reaches"""
    macro = read_macro(gds_path, canvas, ports)
    width = round(macro.width * DBU, 6)

    # Count the tracks of signal pins only
    short = {}
    for pin in macro.pins:
        if pin.use in RAILS:
            continue
        tracks = pin_tracks(pin.shapes, canvas, width)
        if len(tracks) < least:
            short[pin.name] = tracks
    return short
