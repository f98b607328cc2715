"""Shared fixtures"""

import pytest

from blaze_divider.canvas import bd33
from blaze_divider.generate import main


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every cell generated once into a scratch folder"""
    root = tmp_path_factory.mktemp("generated")
    print(f"generating every cell into {root}")
    assert main(["--out", str(root / "build"), "--views", str(root)]) == 0
    return root


@pytest.fixture
def canvas():
    return bd33
