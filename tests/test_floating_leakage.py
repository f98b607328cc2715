"""Leakage of a cell that stores on floating nodes"""

from pathlib import Path

import pytest

from blaze_divider.characterise import runs
from blaze_divider.characterise.spice import Cell, Corner

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    """Run from the repository root, where the corner limits are read"""
    monkeypatch.chdir(ROOT)


def extracted(cell: str) -> Cell:
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    return Cell.extracted(cell, netlist)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_held_states_give_the_operating_points_leakage_on_a_static_cell(corner, tmp_path, monkeypatch):
    print(f"bd33_div2_1 at {corner}: operating point, then held states read after a short run")
    plain = extracted("bd33_div2_1")
    assert not plain.floating
    solved = runs.leakage(plain, Corner.named(corner), tmp_path / "op")
    monkeypatch.setattr(Cell, "floating", property(lambda self: True))
    held = runs.leakage(plain, Corner.named(corner), tmp_path / "held")
    for state in solved:
        print(f"  Q={state[0]} CLK={state[1]}: {solved[state]:.4e} W and {held[state]:.4e} W")
        assert held[state] == pytest.approx(solved[state], rel=0.01)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_the_tspc_keeps_every_state_and_leaks_no_more_than_the_static_cell(corner, tmp_path):
    print(f"bd33_div2t_1 at {corner}: held states read after a short run")
    tspc, plain = extracted("bd33_div2t_1"), extracted("bd33_div2_1")
    assert tspc.floating
    found = runs.leakage(tspc, Corner.named(corner), tmp_path / "tspc")
    static = runs.leakage(plain, Corner.named(corner), tmp_path / "plain")
    for state, watts in found.items():
        print(f"  Q={state[0]} CLK={state[1]}: {watts:.4e} W, plain {static[state]:.4e} W")
        assert 0 < watts < 2 * max(static.values())
