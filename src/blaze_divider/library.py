"""Cells of the library"""

import tomllib
from pathlib import Path


def library_cells(config: Path) -> list:
    """The cells that the sign-off configuration lists, in its order"""
    with open(config, "rb") as stream:
        return tomllib.load(stream)["library"]["cells"]
