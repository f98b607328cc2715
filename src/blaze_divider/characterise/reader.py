"""Figures read back from a Liberty file"""

from pathlib import Path

import numpy as np

from .grid import VERILOG_POINT


class ReadError(ValueError):
    """A Liberty file without the figures asked of it"""


def read(path: Path):
    """The library group of a Liberty file"""
    from liberty.parser import parse_liberty

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadError(f"cannot read {path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ReadError(f"{path} is not a Liberty file that can be read: {error}") from None
    if str(library.get("time_unit", "")).strip('"') != "1ns":
        raise ReadError(f"{path} does not state time_unit 1ns")
    return library


def single(groups: list, what: str):
    if len(groups) != 1:
        raise ReadError(f"{what}: {len(groups)} found, not one")
    return groups[0]


def entry(group, kind: str, point: tuple, what: str) -> float:
    """One entry of a table, by its indices"""
    values = single(group.get_groups(kind), f"{what} {kind}").get_array("values")
    try:
        value = float(np.atleast_2d(values)[point])
    except (IndexError, ValueError) as error:
        raise ReadError(f"{what}: {kind} has no entry {point}: {error}") from None
    if not np.isfinite(value):
        raise ReadError(f"{what}: {kind} entry {point} is {value}")
    return value


def pin(cell, name: str):
    return single([one for one in cell.get_groups("pin") if one.args and str(one.args[0]) == name],
                  f"{cell.args[0]} pin {name}")


def clock_arc(cell, kind: str, group: str = "timing"):
    """The group of pin Q related to CLK, of one timing type"""
    output = pin(cell, "Q")
    found = [one for one in output.get_groups(group) if str(one.get("related_pin", "")).strip('"') == "CLK"
             and (kind is None or str(one.get("timing_type", "")) == kind)]
    return single(found, f"{cell.args[0]} Q {group} from CLK")


def dividers(library) -> list:
    """Cells with a pin Q"""
    return [cell for cell in library.get_groups("cell")
            if any(one.args and str(one.args[0]) == "Q" for one in cell.get_groups("pin"))]


def delays(path: Path, point: tuple = VERILOG_POINT) -> dict:
    """CLK to Q rise and fall delay of each divider, in ns, at one entry of its tables"""
    found = {}
    for cell in dividers(read(path)):
        name = str(cell.args[0])
        arc = clock_arc(cell, "rising_edge")
        found[name] = (entry(arc, "cell_rise", point, name), entry(arc, "cell_fall", point, name))
    return found


def summary(path: Path, point: tuple = VERILOG_POINT) -> dict:
    """Delay (ns), internal energy of one CLK period (pJ) and mean leakage (pW) of each divider"""
    library = read(path)
    for unit, wanted in (("leakage_power_unit", "1pW"),):
        if str(library.get(unit, "")).strip('"') != wanted:
            raise ReadError(f"{path} does not state {unit} {wanted}")
    found = {}
    for cell in dividers(library):
        name = str(cell.args[0])
        arc = clock_arc(cell, "rising_edge")
        energy = clock_arc(cell, None, "internal_power")
        clock = single(pin(cell, "CLK").get_groups("internal_power"), f"{name} CLK internal_power")
        toggle = (entry(energy, "rise_power", point, name) + entry(energy, "fall_power", point, name)) / 2
        if "cell_leakage_power" not in cell:
            raise ReadError(f"{name} has no cell_leakage_power")
        found[name] = {
            "rise": entry(arc, "cell_rise", point, name),
            "fall": entry(arc, "cell_fall", point, name),
            "energy": toggle + entry(clock, "fall_power", (0, point[0]), name),
            "leakage": float(cell["cell_leakage_power"]),
        }
    return found


def clock_limits(path: Path, point: tuple) -> dict:
    """Least high and low CLK pulse and least period of each divider, in ns, at one entry
    of its constraint tables (slew index, load index)"""
    found = {}
    for cell in dividers(read(path)):
        name = str(cell.args[0])
        clock = pin(cell, "CLK")

        def constraint(kind):
            return single([one for one in clock.get_groups("timing")
                           if str(one.get("timing_type", "")) == kind], f"{name} CLK {kind}")

        pulse, period = constraint("min_pulse_width"), constraint("minimum_period")
        found[name] = {
            "high": entry(pulse, "rise_constraint", point, name),
            "low": entry(pulse, "fall_constraint", point, name),
            "period": max(entry(period, "rise_constraint", point, name), entry(period, "fall_constraint", point, name)),
        }
    return found
