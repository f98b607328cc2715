"""Floorplan row check of the routed block"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CHECK = ROOT / "flow" / "check_rows.tcl"
BLOCK_ODB = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "prescaler45" / "base" / "6_final.odb"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"


def check_rows(odb):
    """Run the row check on one database and return its exit code and output"""
    environment = dict(os.environ)
    environment.pop("ODB", None)
    if odb is not None:
        environment["ODB"] = str(odb)
    result = subprocess.run(
        ["openroad", "-exit", "-no_init", str(CHECK)],
        env=environment, capture_output=True, text=True, timeout=120,
    )
    print(result.stdout)
    return result.returncode, result.stdout


def database_with_rows(sites, folder):
    """Write an ODB whose rows use the given sites, bottom row first"""
    odb = folder / "rows.odb"
    environment = dict(os.environ, PLATFORM=str(PLATFORM), ROOT=str(ROOT), SITES=" ".join(sites), OUT=str(odb))
    subprocess.run(["openroad", "-exit", "-no_init", str(CASES / "rows.tcl")],
                   env=environment, check=True, timeout=120)
    assert odb.is_file(), f"openroad wrote no {odb}"
    return odb


def test_every_row_of_the_routed_block_is_on_the_bd33_site():
    code, output = check_rows(BLOCK_ODB)
    assert code == 0
    assert "PASS: all" in output


@pytest.mark.parametrize("sites", [
    ["CoreSite", "bd33_site", "bd33_site"],
    ["bd33_site", "bd33_site", "CoreSite"],
])
def test_one_coresite_row_fails_wherever_it_lies(sites, tmp_path):
    code, output = check_rows(database_with_rows(sites, tmp_path))
    assert code == 1
    assert "CoreSite, not bd33_site" in output
    assert "FAIL: 1 of 3 rows" in output


def test_a_floorplan_without_rows_fails(tmp_path):
    code, output = check_rows(database_with_rows([], tmp_path))
    assert code == 1
    assert "has no rows" in output


def test_a_missing_database_fails(tmp_path):
    code, output = check_rows(tmp_path / "absent.odb")
    assert code == 1
    assert "no such file" in output


def test_a_garbled_database_fails(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_text("not a database\n")
    code, output = check_rows(garbled)
    assert code == 1
    assert "cannot be read" in output


def test_no_database_given_fails():
    code, output = check_rows(None)
    assert code == 1
    assert "no database given" in output
