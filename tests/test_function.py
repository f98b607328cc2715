"""Divider function after extraction"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from blaze_divider.cells.divider import VARIANTS

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "tests" / "cases" / "div2_toggle.sp"
LIMITS = tomllib.loads((ROOT / "signoff" / "bd33.limits.toml").read_text())
CORNERS = {corner["process"]: (corner["vdd"], corner["temp"]) for corner in LIMITS["corner"]}
SAMPLES = ["high0"] + [f"{phase}{n}" for n in range(1, 7) for phase in ("high", "low")]


def simulate(cell, corner, folder):
    """Run the toggle deck on the extracted netlist and return Q at each sample"""
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make extract first"
    vdd, temp = CORNERS[corner]
    deck = TEMPLATE.read_text().format(
        cell=cell, corner=corner, netlist=netlist, temp=temp, vdd=vdd,
    )
    (folder / "toggle.sp").write_text(deck)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    print(f"simulating {cell} at {corner}")
    result = subprocess.run(
        ["ngspice", "-b", "toggle.sp"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300,
    )
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    missing = [name for name in SAMPLES if name not in values]
    assert not missing, f"ngspice gave no {', '.join(missing)}:\n{result.stdout[-2000:]}"
    return vdd, [float(values[name]) for name in SAMPLES]


def levels(vdd, samples):
    """Each sample as 0 or 1; a sample more than 10% of the supply from both rails fails"""
    bits = []
    for value in samples:
        assert value < 0.1 * vdd or value > 0.9 * vdd, f"Q at {value:.3f} V is no level"
        bits.append(int(value > vdd / 2))
    return bits


@pytest.mark.parametrize("corner", list(CORNERS))
@pytest.mark.parametrize("cell", list(VARIANTS))
def test_q_toggles_on_each_rising_edge(cell, corner, tmp_path):
    vdd, samples = simulate(cell, corner, tmp_path)
    bits = levels(vdd, samples)

    # Q starts at 1 from s_y = 0, changes after each rising edge and holds over each falling one
    assert bits[0] == 1
    for n in range(1, 7):
        high, low = bits[2 * n - 1], bits[2 * n]
        before = bits[2 * n - 2]
        assert high != before, f"no toggle at rising edge {n}: {bits}"
        assert low == high, f"Q moved on falling edge {n}: {bits}"


@pytest.mark.parametrize("samples,message", [
    ([3.3, 0.0, 0.0, 3.3], None),
    ([3.3, 0.34, 0.0, 3.3], "is no level"),
    ([3.3, 2.96, 0.0, 3.3], "is no level"),
    ([3.3, 0.32, 0.0, 2.98], None),
])
def test_levels_refuse_a_sample_between_rails(samples, message):
    if message is None:
        assert levels(3.3, samples) == [1, 0, 0, 1]
    else:
        with pytest.raises(AssertionError, match=message):
            levels(3.3, samples)


def test_garbled_deck_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(TEMPLATE.read_text().replace("tran 10p 62n", "tran ten 62n"))
    monkeypatch.setattr(sys.modules[__name__], "TEMPLATE", garbled)
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(AssertionError, match="ngspice gave no high0"):
        simulate("bd33_div2_1", "tt", folder)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        simulate("bd33_nonesuch_1", "tt", tmp_path)
