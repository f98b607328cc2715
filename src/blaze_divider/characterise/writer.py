"""Liberty writer"""

import re
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from .. import states
from . import grid

# Units of the file; tables are scaled from SI by these
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12
# The cell's buffered clock net, named as in the guide's net table
CLOCK_INTERNAL = "clkp"
LEAKAGE_WHEN = {(q, clk): f"{'' if clk else '!'}CLK & {'' if q else '!'}Q" for q, clk in states.STATES}


class LibertyError(ValueError):
    """Figures that cannot make a Liberty file"""


def quoted(text: str) -> EscapedString:
    return EscapedString(text)


def numbers(values) -> str:
    return ", ".join(f"{value:.6g}" for value in np.ravel(values))


def table(kind: str, template: str, axes: list, values: np.ndarray) -> Group:
    """A table group with its own indices"""
    values = np.asarray(values, dtype=float)
    if not np.isfinite(values).all():
        raise LibertyError(f"{kind} holds nan or inf")
    shape = tuple(len(axis) for axis in axes)
    if values.shape != shape:
        raise LibertyError(f"{kind} has shape {values.shape}, and its indices make {shape}")
    attributes = [Attribute(f"index_{k + 1}", [quoted(numbers(axis))]) for k, axis in enumerate(axes)]
    rows = [quoted(numbers(row)) for row in values.reshape(shape[0], -1)] if len(shape) > 1 else [quoted(numbers(values))]
    attributes.append(Attribute("values", rows))
    return Group(kind, [template], attributes=attributes)


def supply_pins() -> list:
    return [
        Group("pg_pin", ["VDD"], attributes=[Attribute("voltage_name", "VDD"), Attribute("pg_type", "primary_power")]),
        Group("pg_pin", ["VSS"], attributes=[Attribute("voltage_name", "VSS"), Attribute("pg_type", "primary_ground")]),
    ]


def related() -> list:
    return [Attribute("related_power_pin", "VDD"), Attribute("related_ground_pin", "VSS")]


def divider_cell(figures, area: float) -> Group:
    """A divide-by-2: a flip-flop whose next state is its own inverse"""
    slews = np.array(figures.grid.slews) / NS
    loads = np.array(figures.grid.loads) / PF
    axes = [slews, loads]
    constraint_axes = [np.array(grid.CONSTRAINT_SLEWS) / NS, np.array(grid.CONSTRAINT_LOADS) / PF]

    # Clock pin with its pulse widths, period and the energy of a falling edge. Both
    # constraints name Q as their related output pin, so that a timer reads them at Q's load
    rise_cap, fall_cap = (charge / PF for charge in figures.pin.clock_charge)
    constraint = [Attribute("related_pin", quoted("CLK")), Attribute("related_output_pin", quoted("Q"))]
    clock = Group("pin", ["CLK"], attributes=[
        Attribute("direction", "input"), Attribute("clock", "true"),
        Attribute("capacitance", float(f"{(rise_cap + fall_cap) / 2:.6g}")),
        Attribute("rise_capacitance", float(f"{rise_cap:.6g}")),
        Attribute("fall_capacitance", float(f"{fall_cap:.6g}")),
        *related(),
    ], groups=[
        Group("timing", [], attributes=[*constraint, Attribute("timing_type", "min_pulse_width")], groups=[
            table("rise_constraint", "constraint_template", constraint_axes, figures.pulse("high") / NS),
            table("fall_constraint", "constraint_template", constraint_axes, figures.pulse("low") / NS),
        ]),
        Group("timing", [], attributes=[*constraint, Attribute("timing_type", "minimum_period")], groups=[
            table("rise_constraint", "constraint_template", constraint_axes, figures.period() / NS),
            table("fall_constraint", "constraint_template", constraint_axes, figures.period() / NS),
        ]),
        Group("internal_power", [], attributes=[Attribute("related_pg_pin", "VDD")], groups=[
            table("fall_power", "clock_energy_template", [slews], figures.clock_energy() / PJ),
        ]),
    ])

    # Output pin with its CLK to Q arcs and their energy
    output = Group("pin", ["Q"], attributes=[
        Attribute("direction", "output"), Attribute("function", quoted("IQ")),
        Attribute("max_capacitance", float(f"{loads[-1]:.6g}")), *related(),
    ], groups=[
        Group("timing", [], attributes=[Attribute("related_pin", quoted("CLK")), Attribute("timing_type", "rising_edge")], groups=[
            table("cell_rise", "delay_template", axes, figures.table("delay", 0) / NS),
            table("rise_transition", "delay_template", axes, figures.table("transition", 0) / NS),
            table("cell_fall", "delay_template", axes, figures.table("delay", 1) / NS),
            table("fall_transition", "delay_template", axes, figures.table("transition", 1) / NS),
        ]),
        Group("internal_power", [], attributes=[Attribute("related_pin", quoted("CLK")), Attribute("related_pg_pin", "VDD")], groups=[
            table("rise_power", "energy_template", axes, figures.table("energy", 0) / PJ),
            table("fall_power", "energy_template", axes, figures.table("energy", 1) / PJ),
        ]),
    ])

    # The buffered clock inside the cell, as an internal pin that holds a zero hold check
    # against CLK. It checks nothing: OpenSTA 3.1.0 applies a clock pin's pulse width and
    # period only where that pin is the related pin of some other check, and a divider has
    # no data pin, so without it both read 0 (see the guide's Timing and power models)
    buffered = Group("pin", [CLOCK_INTERNAL], attributes=[Attribute("direction", "internal")], groups=[
        Group("timing", [], attributes=[Attribute("related_pin", quoted("CLK")), Attribute("timing_type", "hold_rising")],
              groups=[Group(kind, ["scalar"], attributes=[Attribute("values", [quoted("0")])])
                      for kind in ("rise_constraint", "fall_constraint")]),
    ])

    # Leakage in each state and its mean
    leakage = [Group("leakage_power", [], attributes=[
        Attribute("when", quoted(LEAKAGE_WHEN[state])), Attribute("value", float(f"{figures.leakage[state] / PW:.6g}")),
        Attribute("related_pg_pin", "VDD")]) for state in states.STATES]
    mean = float(np.mean([figures.leakage[state] for state in states.STATES])) / PW
    state = Group("ff", ["IQ", "IQN"], attributes=[Attribute("clocked_on", quoted("CLK")), Attribute("next_state", quoted("IQN"))])
    return Group("cell", [figures.cell], attributes=[
        Attribute("area", float(f"{area:.6g}")), Attribute("cell_leakage_power", float(f"{mean:.6g}")),
    ], groups=[*supply_pins(), state, *leakage, clock, output, buffered])


def physical_cell(name: str, area: float) -> Group:
    """A tap or fill cell: rails and area, no logic"""
    return Group("cell", [name], attributes=[
        Attribute("area", float(f"{area:.6g}")), Attribute("dont_touch", "true"), Attribute("dont_use", "true"),
    ], groups=supply_pins())


def templates() -> list:
    """Templates over the default grid; each table states its own indices as well"""
    slews, loads = numbers(np.array(grid.SLEWS) / NS), numbers(np.array(grid.LOADS) / PF)
    short_slews = numbers(np.array(grid.CONSTRAINT_SLEWS) / NS)
    short_loads = numbers(np.array(grid.CONSTRAINT_LOADS) / PF)
    return [
        Group("lu_table_template", ["delay_template"], attributes=[
            Attribute("variable_1", "input_net_transition"), Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [quoted(slews)]), Attribute("index_2", [quoted(loads)])]),
        Group("lu_table_template", ["constraint_template"], attributes=[
            Attribute("variable_1", "constrained_pin_transition"), Attribute("variable_2", "related_out_total_output_net_capacitance"),
            Attribute("index_1", [quoted(short_slews)]), Attribute("index_2", [quoted(short_loads)])]),
        Group("power_lut_template", ["energy_template"], attributes=[
            Attribute("variable_1", "input_transition_time"), Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [quoted(slews)]), Attribute("index_2", [quoted(loads)])]),
        Group("power_lut_template", ["clock_energy_template"], attributes=[
            Attribute("variable_1", "input_transition_time"), Attribute("index_1", [quoted(slews)])]),
    ]


def library_name(corner: str, vdd: float, temp: float) -> str:
    """bd33_typ_3p30V_25C and the like"""
    volts = f"{vdd:.2f}".replace(".", "p")
    return f"bd33_{corner}_{volts}V_{temp:g}C".replace("-", "m")


def library(corner: str, vdd: float, temp: float, cells: list) -> Group:
    """The whole file; cells is a list of (name, Figures or None, area)"""
    name = library_name(corner, vdd, temp)
    conditions = f"{corner}_{name.split('_', 2)[2]}"
    thresholds = [Attribute(f"{kind}_threshold_pct_{edge}", value)
                  for kind, value in (("input", 50.0), ("output", 50.0), ("slew_lower", 20.0), ("slew_upper", 80.0))
                  for edge in ("rise", "fall")]
    attributes = [
        Attribute("comment", quoted("Generated by blaze_divider.characterise from ngspice runs on the extracted netlists")),
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", quoted("1ns")), Attribute("voltage_unit", quoted("1V")),
        Attribute("current_unit", quoted("1mA")), Attribute("pulling_resistance_unit", quoted("1kohm")),
        Attribute("leakage_power_unit", quoted("1pW")), Attribute("capacitive_load_unit", [1, "pf"]),
        Attribute("nom_process", 1.0), Attribute("nom_voltage", vdd), Attribute("nom_temperature", temp),
        *thresholds, Attribute("slew_derate_from_library", 1.0),
        Attribute("default_cell_leakage_power", 0.0), Attribute("default_fanout_load", 1.0),
        Attribute("default_inout_pin_cap", 0.0), Attribute("default_input_pin_cap", 0.0),
        Attribute("default_output_pin_cap", 0.0), Attribute("default_leakage_power_density", 0.0),
        Attribute("default_max_transition", float(f"{grid.SLEWS[-1] / NS:.6g}")),
        Attribute("voltage_map", ["VDD", vdd]), Attribute("voltage_map", ["VSS", 0.0]),
        Attribute("default_operating_conditions", conditions),
    ]
    groups = [Group("operating_conditions", [conditions], attributes=[
        Attribute("process", 1.0), Attribute("voltage", vdd), Attribute("temperature", temp),
        Attribute("tree_type", "balanced_tree")]), *templates()]
    for cell, figures, area in cells:
        groups.append(divider_cell(figures, area) if figures is not None else physical_cell(cell, area))
    return Group("library", [name], attributes=attributes, groups=groups)


def text(corner: str, vdd: float, temp: float, cells: list) -> str:
    return str(library(corner, vdd, temp, cells)) + "\n"


def areas(lef: Path) -> dict:
    """Cell areas from the LEF abstracts, in um2"""
    found = {}
    for name, body in re.findall(r"(?ms)^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", Path(lef).read_text()):
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if not size:
            raise LibertyError(f"{name} has no SIZE in {lef}")
        found[name] = float(size[1]) * float(size[2])
    if not found:
        raise LibertyError(f"{lef} holds no MACRO")
    return found
