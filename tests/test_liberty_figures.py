"""Liberty figures that signoff does not simulate, against second simulations"""

from pathlib import Path

import numpy as np
import pytest

from blaze_divider.characterise import grid, power, reader, runs
from blaze_divider.characterise.spice import Cell, Corner, Transients

ROOT = Path(__file__).resolve().parents[1]
LIBS = {"typ": ROOT / "lib/bd33_typ_3p30V_25C.lib", "slow": ROOT / "lib/bd33_slow_3p00V_125C.lib"}
FREQUENCY = 100e6


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    """Run from the repository root, where the corner limits are read"""
    monkeypatch.chdir(ROOT)


def netlist(cell: str) -> Path:
    path = ROOT / "build/extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make extract first")
    return path


def minimum_period(corner: str, cell: str) -> np.ndarray:
    library = reader.read(LIBS[corner])
    found = [one for one in library.get_groups("cell") if str(one.args[0]) == cell]
    clock = reader.pin(reader.single(found, cell), "CLK")
    arc = reader.single([one for one in clock.get_groups("timing") if str(one.get("timing_type")) == "minimum_period"],
                        f"{cell} minimum_period")
    return np.atleast_2d(reader.single(arc.get_groups("rise_constraint"), "rise_constraint").get_array("values")) * 1e-9


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_minimum_period_holds_over_a_long_run_and_not_below(corner, tmp_path):
    cell = "bd33_div2h20_1"
    period = minimum_period(corner, cell)[0, 0]
    one = Cell.extracted(cell, netlist(cell))
    where = Corner.named(corner)
    slew, load = grid.CONSTRAINT_SLEWS[0], grid.CONSTRAINT_LOADS[0]
    print(f"{cell} {corner}: minimum_period {period * 1e12:.1f} ps at slew {slew * 1e12:g} ps, load {load * 1e15:g} fF")

    # Twelve periods just above the stated one divide, and ones 15% short do not
    with Transients(one, where, tmp_path) as sim:
        above = runs.period_works(sim, slew, load, 1.03 * period, cycles=12)
        below = runs.period_works(sim, slew, load, 0.85 * period, cycles=12)
    print(f"works at 1.03x: {above}, at 0.85x: {below}")
    assert above and not below


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_clock_and_output_energy_give_the_simulated_power(corner, tmp_path):
    # Per CLK period: a CLK rise that toggles Q, a CLK fall, and the load's C V^2 every other period
    point, load, slew = (1, 0), grid.LOADS[0], grid.SLEWS[1]
    figures = reader.summary(LIBS[corner], point)
    vdd = Corner.named(corner).vdd
    for cell in ("bd33_div2_1", "bd33_div2h20_1"):
        expected = FREQUENCY * figures[cell]["energy"] * 1e-12 + FREQUENCY / 2 * load * vdd ** 2
        simulated = power.average_power(netlist(cell), cell, corner, FREQUENCY, tmp_path / cell, load=load, slew=slew)
        ratio = simulated["vdd_w"] / expected
        print(f"{cell} {corner}: {simulated['vdd_w'] * 1e6:.2f} uW simulated at 100 MHz, "
              f"{expected * 1e6:.2f} uW from Liberty's energies, ratio {ratio:.4f}")
        assert abs(ratio - 1) < 0.03
