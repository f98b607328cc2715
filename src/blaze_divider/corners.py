"""Corners of the locked limits"""

import tomllib
from pathlib import Path

LIMITS = Path("signoff/bd33.limits.toml")


def corners(limits: Path = LIMITS) -> dict:
    """The locked corners: name -> (process, vdd, temp)"""
    with open(limits, "rb") as stream:
        table = tomllib.load(stream)
    return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"])) for c in table["corner"]}


def own_header(corner: str, limits: Path = LIMITS) -> tuple:
    """Model lines of one corner for runs outside signoff, and its supply"""
    process, vdd, temp = corners(limits)[corner]
    return f".lib cornerMOShv.lib mos_{process}\n.temp {temp:g}\n.param vdd={vdd:g}\n", vdd
