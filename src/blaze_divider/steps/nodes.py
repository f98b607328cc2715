"""Each switch's node from the sizing sweep"""

import re
from pathlib import Path

SIZING = Path("doc/sizing.rst")
HEADING = "Brackets at the library's widths"
ROW = re.compile(
    r"^(?P<corner>\w+)\s+(?P<variant>\w+)\s+(?P<node>[ms]_[xyf])\s+Q=(?P<q>[01]) CLK=(?P<clk>[01])"
    r"\s+(?P<level>[01])\s+(?P<study>[0-9.]+)\s+(?P<dexp>[0-9.]+)\s*$"
)
PULSES = ("study", "dexp")

# The switches of the step rows and their variants in the sizing sweep
SWITCHES = {"split_feedback": "split", "parallel_pmos": "parallel", "stacked_nmos": "stacked"}


class SizingError(ValueError):
    """The sizing page cannot give the brackets"""


def read(text: str) -> dict:
    """(corner, variant, node, (q, clk), pulse) -> bracket mid-point in fC, from the sizing page"""
    if HEADING not in text:
        raise SizingError(f"the sizing page has no section {HEADING!r}")
    section = text.split(HEADING, 1)[1]
    lines = section.splitlines()

    # Take the first simple table of the section, between its three rules
    rules = [i for i, line in enumerate(lines) if line.startswith("=") and set(line) <= {"=", " "}]
    if len(rules) < 3:
        raise SizingError("the brackets table of the sizing page is not closed")
    table = {}
    for line in lines[rules[1] + 1:rules[2]]:
        match = ROW.match(line)
        if not match:
            raise SizingError(f"unread line in the sizing brackets: {line!r}")
        state = (int(match["q"]), int(match["clk"]))
        for pulse in PULSES:
            key = (match["corner"], match["variant"], match["node"], state, pulse)
            if key in table:
                raise SizingError(f"the sizing brackets give {key} twice")
            table[key] = float(match[pulse])
    if not table:
        raise SizingError("the sizing brackets table is empty")
    return table


def gains(table: dict, variant: str, plain: str = "plain") -> dict:
    """(node, state) -> least gain of the variant over plain, over corners and pulses.

    Only the nodes that plain has are compared, because a step row holds a
    node of h15 against the same node of h15 without the switch.
    """
    found = {}
    for corner, name, node, state, pulse in table:
        if name != variant:
            continue
        reference = table.get((corner, plain, node, state, pulse))
        if reference is None:
            continue
        if reference <= 0:
            raise SizingError(f"plain {node} at {corner} has a bracket of {reference} fC")
        gain = table[(corner, name, node, state, pulse)] / reference - 1
        key = (node, state)
        found[key] = min(found.get(key, gain), gain)
    if not found:
        raise SizingError(f"the sizing brackets hold no node of {variant} that plain has")
    return found


def raised_most(table: dict, variant: str) -> tuple:
    """(node, state, least gain) of the node that the variant raises most; the first wins a tie"""
    found = gains(table, variant)
    best = max(found.values())
    for key, gain in found.items():
        if gain == best:
            return (*key, gain)
    raise SizingError(f"no node of {variant} was picked")


def switch_nodes(path: Path = SIZING) -> dict:
    """switch -> (node, state, least gain), from the sizing page"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    table = read(text)
    return {switch: raised_most(table, variant) for switch, variant in SWITCHES.items()}
