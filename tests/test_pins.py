"""Pin access read from the written LEF"""

import json
import os
import re
from pathlib import Path

import pytest

from blaze_divider.cells import divider, tspc

# The routing grid of the row in nm: Metal2 tracks at x = 240 + 480 i, rows at y = 210 + 420 j
TRACK_X0, TRACK_PITCH = 240, 480
ROW_Y0, ROW_PITCH, ROWS = 210, 420, 16
LEAST_TRACKS = 2
RAILS = ("POWER", "GROUND")

DRC_FOLDER = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"


class ReadError(Exception):
    """An input that the check cannot read"""


# Rules from the kit's DRC deck

def nanometres(text, source):
    """A length in um, as the deck writes it, in whole nm"""
    try:
        value = float(text) * 1000
    except (TypeError, ValueError):
        raise ReadError(f"{source}: {text!r} is not a length") from None
    if value <= 0 or abs(value - round(value)) > 1e-6:
        raise ReadError(f"{source}: {text} um is not a positive whole number of nm")
    return round(value)


def one_match(pattern, text, source, what):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise ReadError(f"{source}: found {len(found)} statements of {what}, wants one")
    return found[0]


def table_rules(folder):
    """V1.a, V1.c and V1.c1 from the rule table that ihp-sg13g2.drc loads"""
    source = folder / "rule_decks" / "sg13g2_tech_default.json"
    try:
        table = json.loads(source.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReadError(f"{source}: no readable drc_rules ({error})") from None
    rules = {}
    for rule in ("V1.a", "V1.c", "V1.c1"):
        key = rule.replace(".", "_")
        if key not in table:
            raise ReadError(f"{source}: no {key}")
        rules[rule] = nanometres(str(table[key]), source)
    return rules


def maximal_rules(folder):
    """V1.a, V1.c and V1.c1 as rule V1.c1 of the maximal deck states them"""
    source = folder / "rule_decks" / "sg13g2_maximal.drc"
    try:
        deck = source.read_text()
    except OSError as error:
        raise ReadError(f"{source}: cannot be read ({error})") from None

    # Cut out the block whose output is V1.c1
    block = one_match(
        r'(?ms)^-> \([^)\n]*\) do\n((?:(?!^-> ).)*?)^end\.\(\)\.output\("V1\.c1"', deck, source,
        "rule V1.c1",
    )

    # Read the square it picks and the two enclosures it asks for
    width, height = one_match(
        r'ext_rectangles\(false, false, \[\["==", ([^\]]*?)\.um\]\], \[\["==", ([^\]]*?)\.um\]\]',
        block, source, "the Via1 size in V1.c1",
    )
    if width != height:
        raise ReadError(f"{source}: V1.c1 picks Via1 of {width} by {height} um, not a square")
    enclosure = one_match(
        r"enclosed\(Metal1\w*\) < ([^ ,)]*)\.um", block, source, "the Metal1 enclosure in V1.c1",
    )
    endcap = one_match(
        r"enclosed\(Metal1\w*, projection, whole_edges, one_side_allowed, "
        r"two_opposite_sides_allowed\) < ([^ ,)]*)\.um",
        block, source, "the Metal1 endcap in V1.c1",
    )
    return {
        "V1.a": nanometres(width, source),
        "V1.c": nanometres(enclosure, source),
        "V1.c1": nanometres(endcap, source),
    }


def via1_rules(folder=DRC_FOLDER):
    """The Via1 rules in nm; the rule table and the maximal deck must agree"""
    folder = Path(folder)
    table, maximal = table_rules(folder), maximal_rules(folder)
    if table != maximal:
        raise ReadError(f"{folder}: the rule table gives {table}, the maximal deck {maximal}")
    return table


# Pins from the written LEF

def read_lef(path):
    """Map each MACRO to (width in nm, {pin: (USE, Metal1 rectangles in nm)})"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadError(f"{path}: cannot be read ({error})") from None

    macros = {}
    bodies = re.findall(r"(?ms)^MACRO (\S+)\n(.*?)^END \1$", text)
    if not bodies or len(bodies) != len(re.findall(r"(?m)^MACRO ", text)):
        raise ReadError(f"{path}: {len(bodies)} whole MACROs, wants every MACRO closed")
    for name, body in bodies:
        size = re.findall(r"(?m)^  SIZE (\S+) BY (\S+) ;$", body)
        if len(size) != 1:
            raise ReadError(f"{path}: MACRO {name} has {len(size)} SIZE statements")
        width = nanometres(size[0][0], path)
        pins = {}
        blocks = re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", body)
        if len(blocks) != len(re.findall(r"(?m)^  PIN ", body)):
            raise ReadError(f"{path}: MACRO {name} has a PIN without its END")
        for pin, block in blocks:
            pins[pin] = read_pin(block, f"{path}: {name}/{pin}")
        macros[name] = (width, pins)
    return macros


def read_pin(block, source):
    """(USE, Metal1 rectangles) of one PIN; any line not understood fails"""
    use, layer, rects = None, None, []
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["USE"] and len(words) == 3 and words[2] == ";":
            use = words[1]
        elif words[:1] == ["LAYER"] and len(words) == 3 and words[2] == ";":
            layer = words[1]
        elif words[:1] == ["RECT"] and len(words) == 6 and words[5] == ";":
            try:
                left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
            except ValueError:
                raise ReadError(f"{source}: unreadable line {line.strip()!r}") from None
            if layer is None or left >= right or bottom >= top:
                raise ReadError(f"{source}: {line.strip()!r} is no rectangle on a layer")
            if layer == "Metal1":
                rects.append((left, bottom, right, top))
        elif words[:1] in (["DIRECTION"], ["SHAPE"], ["ANTENNAMODEL"]) and len(words) == 3 and words[2] == ";":
            continue
        elif (words[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]) and len(words) == 5
              and words[2] == "LAYER" and words[4] == ";"):
            continue
        elif words in (["PORT"], ["END"]):
            continue
        else:
            raise ReadError(f"{source}: unreadable line {line.strip()!r}")
    if use is None:
        raise ReadError(f"{source}: no USE")
    return use, rects


# Tracks by covering each landing with the pin's rectangles

def covers(rects, box):
    """True when the union of rects holds box.

    Cut box at every rectangle edge that crosses it; each piece must then lie in one rectangle.
    """
    left, bottom, right, top = box
    xs = sorted({left, right, *(x for r in rects for x in (r[0], r[2]) if left < x < right)})
    ys = sorted({bottom, top, *(y for r in rects for y in (r[1], r[3]) if bottom < y < top)})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(r[0] <= x0 and x1 <= r[2] and r[1] <= y0 and y1 <= r[3] for r in rects):
                return False
    return True


def via1_tracks(rects, width, rules):
    """The x in nm of every Metal2 track where a Via1 lands wholly on rects at a grid point"""
    if width <= 0 or width % TRACK_PITCH:
        raise ReadError(f"width {width} nm is not a whole number of {TRACK_PITCH} nm sites")
    half = rules["V1.a"] / 2
    wide, narrow = half + rules["V1.c1"], half + rules["V1.c"]
    tracks = []
    for x in range(TRACK_X0, width, TRACK_PITCH):
        for y in range(ROW_Y0, ROW_Y0 + ROW_PITCH * ROWS, ROW_PITCH):
            # Try the endcap along x, then along y
            landings = [(x - wide, y - narrow, x + wide, y + narrow),
                        (x - narrow, y - wide, x + narrow, y + wide)]
            if any(covers(rects, landing) for landing in landings):
                tracks.append(x)
                break
    return tracks


def short_signal_pins(macro, rules):
    """Map each signal pin of (width, pins) on fewer than two tracks to the tracks it takes"""
    width, pins = macro
    short = {}
    for name, (use, rects) in pins.items():
        if use in RAILS:
            continue
        tracks = via1_tracks(rects, width, rules)
        print(f"  {name}: tracks at x = {[x / 1000 for x in tracks]} um")
        if len(tracks) < LEAST_TRACKS:
            short[name] = tracks
    return short


# The generated cells

@pytest.fixture(scope="module")
def rules():
    found = via1_rules()
    print(f"Via1 rules from {DRC_FOLDER}: {found} nm")
    return found


@pytest.fixture(scope="module")
def library(built):
    return read_lef(built / "lef" / "bd33.lef")


def test_deck_gives_the_via1_rules(rules):
    assert set(rules) == {"V1.a", "V1.c", "V1.c1"}
    assert rules["V1.c1"] > rules["V1.c"]


@pytest.mark.parametrize("name", [*divider.VARIANTS, tspc.NAME])
def test_every_signal_pin_takes_two_tracks(library, rules, name):
    print(name)
    assert name in library, f"no MACRO {name}"
    width, pins = library[name]
    signals = sorted(pin for pin, (use, _) in pins.items() if use not in RAILS)
    assert signals == ["CLK", "Q"]
    assert short_signal_pins(library[name], rules) == {}


def test_no_other_cell_has_a_signal_pin(library):
    for name, (width, pins) in library.items():
        if name in divider.VARIANTS or name == tspc.NAME:
            continue
        uses = sorted(use for use, _ in pins.values())
        print(f"{name}: {uses}")
        assert uses == ["GROUND", "POWER"]


# The check at its limits

KIT_RULES = {"V1.a": 190, "V1.c": 10, "V1.c1": 50}

# A bar at the row y = 1.89 um holding a Via1 on the tracks x = 0.24 and 0.72 um
BAR = (95, 1785, 865, 1995)


def test_bar_over_two_tracks_passes():
    assert via1_tracks([BAR], 960, KIT_RULES) == [240, 720]
    assert short_signal_pins((960, {"A": ("SIGNAL", [BAR])}), KIT_RULES) == {}


def test_bar_in_two_touching_pieces_passes():
    pieces = [(95, 1785, 500, 1995), (500, 1785, 865, 1995)]
    assert via1_tracks(pieces, 960, KIT_RULES) == [240, 720]


@pytest.mark.parametrize(
    "bar, tracks",
    [
        ((95, 1785, 864, 1995), [240]),
        ((96, 1785, 865, 1995), [720]),
        ((95, 1786, 865, 1995), []),
        ((95, 1785, 865, 1994), []),
    ],
)
def test_bar_one_nm_short_fails(bar, tracks):
    print(f"bar {bar}")
    assert via1_tracks([bar], 960, KIT_RULES) == tracks
    short = short_signal_pins((960, {"A": ("INPUT", [bar])}), KIT_RULES)
    assert short == {"A": tracks}


def test_two_points_on_one_track_fail():
    # Two rows on the track x = 0.24 um, endcap along y
    column = (135, 1745, 345, 2455)
    assert via1_tracks([column], 960, KIT_RULES) == [240]
    assert short_signal_pins((960, {"A": ("CLOCK", [column])}), KIT_RULES) == {"A": [240]}


def test_rails_are_not_judged():
    rail = (0, 0, 960, 1220)
    assert short_signal_pins((960, {"VSS": ("GROUND", [rail])}), KIT_RULES) == {}


def test_width_off_the_site_grid_fails():
    with pytest.raises(ReadError, match="whole number"):
        via1_tracks([BAR], 961, KIT_RULES)


# Missing and garbled inputs

LEF = """\
VERSION 5.8 ;
MACRO bd33_pins_2
  CLASS CORE ;
  SIZE 0.960 BY 6.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.684000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.785 0.865 1.995 ;
    END
  END A
END bd33_pins_2
END LIBRARY
"""


def test_small_lef_reads(tmp_path):
    path = tmp_path / "pins.lef"
    path.write_text(LEF)
    library = read_lef(path)
    assert library == {"bd33_pins_2": (960, {"A": ("SIGNAL", [BAR])})}
    assert short_signal_pins(library["bd33_pins_2"], KIT_RULES) == {}


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("RECT 0.095 1.785 0.865 1.995 ;", "RECT 0.095 1.785 0.865 ;", "unreadable line"),
        ("RECT 0.095 1.785 0.865 1.995 ;", "RECT 0.095 1.785 0.865 x.995 ;", "unreadable line"),
        ("RECT 0.095 1.785 0.865 1.995 ;", "RECT 0.865 1.785 0.095 1.995 ;", "no rectangle"),
        ("    USE SIGNAL ;\n", "", "no USE"),
        ("  END A\n", "", "without its END"),
        ("END bd33_pins_2\n", "", "every MACRO closed"),
        ("  SIZE 0.960 BY 6.720 ;\n", "", "0 SIZE"),
        ("LAYER Metal1 ;", "LAYER Metal1", "unreadable line"),
        ("ANTENNAGATEAREA 0.684000 LAYER Metal1 ;", "ANTENNAGATEAREA 0.684000 ;", "unreadable line"),
    ],
)
def test_garbled_lef_fails(tmp_path, old, new, message):
    assert old in LEF
    path = tmp_path / "pins.lef"
    path.write_text(LEF.replace(old, new))
    with pytest.raises(ReadError, match=message):
        read_lef(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ReadError, match="cannot be read"):
        read_lef(tmp_path / "absent.lef")


def copy_deck(folder):
    """Copy the two files of the deck that state the Via1 rules"""
    for name in ("sg13g2_maximal.drc", "sg13g2_tech_default.json"):
        target = folder / "rule_decks" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text((DRC_FOLDER / "rule_decks" / name).read_text())
    return folder


def garble(path, old, new):
    text = path.read_text()
    assert text.count(old) >= 1, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new))


def test_copied_deck_reads(tmp_path, rules):
    assert via1_rules(copy_deck(tmp_path)) == rules


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ReadError, match="no readable drc_rules"):
        via1_rules(tmp_path)
    folder = copy_deck(tmp_path)
    (folder / "rule_decks" / "sg13g2_maximal.drc").unlink()
    with pytest.raises(ReadError, match="cannot be read"):
        via1_rules(folder)


V1C1_ENDCAP = "two_opposite_sides_allowed) < 0.05.um"


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("sg13g2_tech_default.json", '"V1_c1": 0.05', '"V1_c1": "wide"', "not a length"),
        ("sg13g2_tech_default.json", '"V1_c": 0.01', '"V1_cx": 0.01', "no V1_c$"),
        ("sg13g2_tech_default.json", '"drc_rules"', '"rules"', "no readable drc_rules"),
        ("sg13g2_tech_default.json", '"V1_a": 0.19', '"V1_a": 0.1905', "whole number of nm"),
        ("sg13g2_maximal.drc", 'output("V1.c1"', 'output("V1.cx"', "0 statements of rule V1.c1"),
        ("sg13g2_maximal.drc", V1C1_ENDCAP, "two_opposite_sides_allowed) < wide.um", "not a length"),
        ("sg13g2_maximal.drc", V1C1_ENDCAP, "two_opposite_sides_allowed) > 0.05.um", "0 statements"),
        ("sg13g2_maximal.drc", '[["==", 0.19.um]], nil)\n    x.drc(if_any(\n        !rectangles,\n        primary-secondary(Metal1',
         '[["==", 0.2.um]], nil)\n    x.drc(if_any(\n        !rectangles,\n        primary-secondary(Metal1', "not a square"),
        ("sg13g2_maximal.drc", V1C1_ENDCAP, "two_opposite_sides_allowed) < 0.06.um", "maximal deck"),
    ],
)
def test_garbled_deck_fails(tmp_path, name, old, new, message):
    folder = copy_deck(tmp_path)
    garble(folder / "rule_decks" / name, old, new)
    with pytest.raises(ReadError, match=message):
        via1_rules(folder)
