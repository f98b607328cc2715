"""Hand calculation of switching power"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..corners import corners

EPSILON0 = 8.8541878128e-12  # F/m
MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
CARDS = "sg13g2_moshv_parm.lib"
CORNER_LIBRARY = "cornerMOShv.lib"
DEVICES = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp", "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}
SUPPLIES = {"vdd", "vss", "0"}
INPUT = "clk"
CLOCKS = {"clkb", "clkp"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)

# Model card parameters read for each device:
#   toxo, epsroxo          gate oxide thickness and relative permittivity, Cox = epsroxo * eps0 / toxo
#   cjorbot, vbirbot, pbot bottom junction: zero-bias F/m^2, built-in voltage, grading
#   cjorsti, vbirsti, psti sidewall along the STI edge: zero-bias F/m, built-in voltage, grading
#   cjorgat, vbirgat, pgat sidewall along the gate edge: zero-bias F/m, built-in voltage, grading
#   swjuncap, wot          how PSP splits ps/pd between the two sidewalls, and its width offset
READ = ("toxo", "epsroxo", "cjorbot", "vbirbot", "pbot", "cjorsti", "vbirsti", "psti",
        "cjorgat", "vbirgat", "pgat", "swjuncap", "wot")


class NetlistError(ValueError):
    """A netlist line that the hand calculation cannot read"""


def value(text: str) -> float:
    """A SPICE number with its scale suffix"""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def models_folder() -> Path:
    """The kit's ngspice model folder"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root) / MODELS


def corner_factors(text: str, process: str) -> dict:
    """The .param scale factors of one section of the corner library"""
    match = re.search(rf"(?ims)^\.lib\s+mos_{re.escape(process)}\s*$(.*?)^\.endl", text)
    if not match:
        raise ValueError(f"the corner library has no section mos_{process}")
    return {name.lower(): float(number)
            for name, number in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)", match[1])}


def model_card(text: str, name: str) -> dict:
    """Every name = value pair of one .model card, values as written"""
    match = re.search(rf"(?ims)^\.model\s+{re.escape(name)}\s.*?$((?:\s*^\+.*?$)*)", text)
    if not match:
        raise ValueError(f"the model file has no card {name}")
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s=]+)", match[0])
    return {key.lower(): written for key, written in pairs}


def evaluate(written: str, factors: dict) -> float:
    """A card value that is a number, or a number times a corner factor"""
    text = written.strip("'").strip()
    try:
        return value(text)
    except ValueError:
        pass
    match = re.fullmatch(r"(\S+?)\s*\*\s*(\w+)", text)
    if match and match[2].lower() in factors:
        return value(match[1]) * factors[match[2].lower()]
    raise ValueError(f"cannot evaluate the model value {written}")


def swing_factor(built_in: float, grading: float, swing: float) -> float:
    """Mean over a reverse swing of 0 to V of a junction's C(V) / C(0)"""
    return built_in / ((1 - grading) * swing) * ((1 + swing / built_in) ** (1 - grading) - 1)


@dataclass(frozen=True)
class Device:
    """Capacitance figures of one device type at one corner"""

    cox: float  # F/m^2
    bottom: float  # F/m^2, averaged over the swing
    sti_edge: float  # F/m, averaged over the swing
    gate_edge: float  # F/m, averaged over the swing
    width_offset: float  # m taken off each side of the drawn width

    def gate(self, width: float, length: float) -> float:
        return self.cox * width * length

    def junction(self, area: float, perimeter: float, width: float) -> float:
        """One drain or source: bottom, STI edge and gate edge"""
        along_gate = max(width - 2 * self.width_offset, 0.0)
        along_sti = max(perimeter - along_gate, 0.0)
        return self.bottom * area + self.sti_edge * along_sti + self.gate_edge * along_gate


def devices(process: str, swing: float, folder: Path = None) -> dict:
    """Device figures of every thick-oxide type, read from the kit's model files"""
    folder = folder or models_folder()
    factors = corner_factors((folder / CORNER_LIBRARY).read_text(), process)
    cards = (folder / CARDS).read_text()
    found = {}
    for device, card_name in DEVICES.items():
        card = model_card(cards, card_name)
        missing = [name for name in READ if name not in card]
        if missing:
            raise ValueError(f"{card_name} has no {', '.join(missing)}")
        read = {name: evaluate(card[name], factors) for name in READ}

        # Split the perimeter as swjuncap = 3 does. PSP then puts the effective width
        # (W - 2 * wot) on the gate edge and the rest of ps or pd on the STI edge; other
        # settings would need other splits, so they stop the calculation.
        if read["swjuncap"] != 3:
            raise ValueError(f"{card_name} has swjuncap = {read['swjuncap']:g}, not the 3 this split assumes")

        # Average each zero-bias junction capacitance over a 0 to VDD reverse swing, because
        # cjor* are the values at zero bias and a node's charge is the integral of C(V). The
        # built-in voltages are taken at the card's reference temperature.
        found[device] = Device(
            cox=read["epsroxo"] * EPSILON0 / read["toxo"],
            bottom=read["cjorbot"] * swing_factor(read["vbirbot"], read["pbot"], swing),
            sti_edge=read["cjorsti"] * swing_factor(read["vbirsti"], read["psti"], swing),
            gate_edge=read["cjorgat"] * swing_factor(read["vbirgat"], read["pgat"], swing),
            width_offset=read["wot"],
        )
    return found


def lines_of(text: str, cell: str) -> list:
    """The subcircuit's lines with continuations joined"""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", text)
    if not match:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    joined = []
    for line in match[1].splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def activity(net: str) -> float:
    """Full swings per CLK period that VDD pays for"""
    name = net.lower()
    if name == INPUT:
        return 0.0
    if name in CLOCKS:
        return 1.0
    return 0.5


def net_capacitance(netlist: Path, cell: str, process: str, swing: float, load: float = 0.0,
                    folder: Path = None) -> dict:
    """Each signal net's wire, gate and junction capacitance in farads"""
    kinds = devices(process, swing, folder)
    table = {}

    def add(net: str, part: str, amount: float):
        if net.lower() in SUPPLIES:
            return
        entry = table.setdefault(net, {"wire": 0.0, "gate": 0.0, "junction": 0.0})
        entry[part] += amount

    for line in lines_of(Path(netlist).read_text(), cell):
        fields = line.split()
        kind = fields[0][0].lower()

        # Count a capacitor on both of its nets
        if kind == "c" and len(fields) == 4:
            try:
                farads = value(fields[3])
            except ValueError:
                raise NetlistError(f"{cell}: cannot read the capacitor line {line!r}") from None
            add(fields[1], "wire", farads)
            add(fields[2], "wire", farads)
            continue

        # Add each device's gate and its drain and source junctions
        if kind == "x" and len(fields) >= 6 and fields[5] in kinds:
            drain, gate, source = fields[1:4]
            try:
                options = {key.lower(): value(number) for key, number in
                           (field.split("=", 1) for field in fields[6:])}
            except ValueError:
                raise NetlistError(f"{cell}: cannot read the device line {line!r}") from None
            needed = ("w", "l", "ad", "pd", "as", "ps")
            if any(key not in options for key in needed) or options.get("ng", 1) != 1:
                raise NetlistError(f"{cell}: a device line needs {', '.join(needed)} and one finger: {line!r}")
            device, count = kinds[fields[5]], options.get("m", 1)
            width, length = options["w"], options["l"]
            add(gate, "gate", count * device.gate(width, length))
            add(drain, "junction", count * device.junction(options["ad"], options["pd"], width))
            add(source, "junction", count * device.junction(options["as"], options["ps"], width))
            continue

        raise NetlistError(f"{cell}: cannot read the line {line!r}")

    if load:
        table.setdefault("Q", {"wire": 0.0, "gate": 0.0, "junction": 0.0})["wire"] += load
    for net, entry in table.items():
        entry["total"] = entry["wire"] + entry["gate"] + entry["junction"]
        entry["activity"] = activity(net)
    return table


def hand_power(netlist: Path, cell: str, corner: str, frequency: float, load: float = 0.0,
               folder: Path = None) -> dict:
    """P = V^2 * f * sum(activity * C) over the cell's nets, CLK left out"""
    process, vdd, _ = corners()[corner]
    nets = net_capacitance(netlist, cell, process, vdd, load, folder)
    switched = sum(entry["activity"] * entry["total"] for entry in nets.values())
    return {"vdd_w": vdd ** 2 * frequency * switched, "switched_f": switched, "vdd": vdd,
            "frequency_hz": frequency, "nets": nets}


def table_lines(nets: dict) -> list:
    """The per-net table as text, in fF"""
    lines = [f"{'net':<18}{'wire':>8}{'gate':>8}{'junct':>8}{'total':>8}{'act':>6}"]
    for net in sorted(nets, key=lambda name: (-nets[name]["activity"], name.lower())):
        entry = nets[net]
        lines.append(f"{net:<18}" + "".join(f"{entry[part] * 1e15:8.2f}" for part in
                                            ("wire", "gate", "junction", "total")) + f"{entry['activity']:6.2f}")
    return lines
