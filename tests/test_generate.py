"""Generator input checks"""

import os
import stat

import pytest

from blaze_divider.cells import basic, divider
from blaze_divider.generate import LEF_CLASSES, main
from blaze_divider.views import lef, spice
from blaze_divider.views.lef import LefError

SMALL = ["bd33_tap_1", "bd33_fill_1"]


def run(tmp_path, *args):
    out = tmp_path / "out"
    print(f"generate {' '.join(args)}")
    status = main(["--out", str(out / "build"), "--views", str(out), *args])
    return status, out


def written(folder):
    return sorted(p.name for p in folder.rglob("*")) if folder.exists() else []


def snapshot(folder):
    """Every file under folder with its bytes and modification time"""
    return {
        path.relative_to(folder): (path.read_bytes(), path.stat().st_mtime_ns)
        for path in sorted(folder.rglob("*")) if path.is_file()
    }


def test_wrong_kit_fails_and_writes_nothing(tmp_path, capsys):
    status, out = run(tmp_path, "--kit", "nokit")
    assert status == 2
    assert "kit nokit is not supported" in capsys.readouterr().err
    assert written(out) == []


def test_missing_pdk_root_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, out = run(tmp_path)
    assert status == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert written(out) == []


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    status, out = run(tmp_path)
    assert status == 2
    assert "holds no ihp-sg13g2" in capsys.readouterr().err
    assert written(out) == []


def test_unknown_cell_fails_and_writes_nothing(tmp_path, capsys):
    status, out = run(tmp_path, "bd33_div2_1", "bd33_nand2_1")
    assert status == 2
    assert "unknown cell bd33_nand2_1" in capsys.readouterr().err
    assert written(out) == []


@pytest.mark.parametrize("steps,message", [
    ("lower_pmos_ratio=1.7", "lower_pmos_ratio 1.7 is not one of"),
    ("thick_oxide=1", "unknown hardening step thick_oxide"),
    ("split_feedback=2", "split_feedback takes 0 or 1"),
    ("split_feedback", "has no value"),
    ("parallel_pmos=1,parallel_pmos_width=inf", "parallel_pmos_width must be a width"),
    ("parallel_pmos=1,parallel_pmos_width=nan", "parallel_pmos_width must be a width"),
    ("parallel_pmos=1,parallel_pmos_width=0.811", "above the 1.57 um that one column holds"),
    ("clock_buffer=3", "clock_buffer 3 is not one of"),
    ("clock_buffer=0", "clock_buffer 0 is not one of"),
    ("clock_buffer=two", "clock_buffer takes a buffer number"),
    *[(steps, "generate: parallel_pmos_width needs parallel_pmos=1; add parallel_pmos=1 or leave the width out")
      for steps in ("parallel_pmos_width=5", "parallel_pmos_width=0.29", "parallel_pmos=0,parallel_pmos_width=0.5",
                    "split_feedback=1,parallel_pmos_width=0.81")],
])
def test_bad_study_steps_fail_and_write_nothing(tmp_path, capsys, steps, message):
    status, out = run(tmp_path, "--variant", "bd33_div2s_1", "--steps", steps)
    assert status == 2
    assert message in capsys.readouterr().err
    assert written(out) == []


@pytest.mark.parametrize("width", ["0.3", "0.5", "0.81"])
def test_parallel_width_with_the_parallel_pmos_passes(tmp_path, width):
    status, out = run(tmp_path, "--variant", "bd33_div2s_1",
                      "--steps", f"parallel_pmos=1,parallel_pmos_width={width}")
    assert status == 0
    text = (out / "build" / "study" / "spice" / "bd33_div2s_1.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("Xm_up_p2 "))
    print(line)
    assert f"w={float(width):.3f}u" in line


def test_parallel_width_under_the_kit_least_names_a_pmos(tmp_path, capsys):
    status, out = run(tmp_path, "--variant", "bd33_div2s_1",
                      "--steps", "parallel_pmos=1,parallel_pmos_width=0.29")
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "is 0.29 um wide; a PMOS takes 0.3 to 1.57 um" in error
    assert written(tmp_path) == []


@pytest.mark.parametrize("cells", [["bd33_div2_1"], ["bd33_div2_1", "bd33_tap_1"]])
def test_cells_beside_a_variant_fail_and_write_nothing(tmp_path, capsys, cells):
    status, out = run(tmp_path, "--variant", "bd33_div2x_1",
                      "--steps", "parallel_pmos=1", *cells)
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert (f"generate: --variant takes no cells ({', '.join(cells)}); build the cells"
            " in a separate call, or give the variant alone") in error
    assert written(tmp_path) == []


@pytest.mark.parametrize("steps", [
    "split_feedback=1,split_feedback=0",
    "split_feedback=0,split_feedback=1",
    "parallel_pmos=1,parallel_pmos_width=0.5,parallel_pmos_width=0.5",
    "lower_pmos_ratio=1.5, lower_pmos_ratio =2.0",
])
def test_repeated_step_fails_and_writes_nothing(tmp_path, capsys, steps):
    status, out = run(tmp_path, "--variant", "bd33_div2s_1", "--steps", steps)
    repeated = steps.split(",")[-1].split("=")[0].strip()
    assert status == 2
    assert f"step {repeated} is given twice" in capsys.readouterr().err
    assert written(tmp_path) == []


@pytest.mark.parametrize("name,message", [
    ("bd33_div2_1", "is a library cell"),
    ("bd33_div2h15_1", "is a library cell"),
    ("bd33_tap_1", "is a library cell"),
    ("bd33_../../../escape", "followed by letters, digits and underscores"),
    ("bd33_div2 s", "followed by letters, digits and underscores"),
    ("bd33_", "followed by letters, digits and underscores"),
    ("div2s_1", "must be bd33_"),
])
def test_bad_variant_names_fail_and_write_nothing(tmp_path, capsys, name, message):
    status, out = run(tmp_path, "--variant", name, "--steps", "parallel_pmos=1")
    assert status == 2
    assert message in capsys.readouterr().err
    assert written(tmp_path) == []


def test_study_variant_writes_only_its_schematic(tmp_path):
    status, out = run(tmp_path, "--variant", "bd33_div2s_1",
                      "--steps", "lower_pmos_ratio=1.5,parallel_pmos=1,parallel_pmos_width=0.81")
    assert status == 0
    files = [str(path.relative_to(out)) for path in out.rglob("*") if path.is_file()]
    assert files == ["build/study/spice/bd33_div2s_1.spice"]
    text = (out / "build" / "study" / "spice" / "bd33_div2s_1.spice").read_text()
    print(text)
    assert "Xm_up_p2 m_y m_x VDD" in text and "w=0.810u" in text and "w=1.140u" in text


def test_study_variant_takes_the_clock_buffer(tmp_path):
    status, out = run(tmp_path, "--variant", "bd33_div2s_1", "--steps", "clock_buffer=2")
    assert status == 0
    text = (out / "build" / "study" / "spice" / "bd33_div2s_1.spice").read_text()
    print(text)
    assert "Xclkb_p clkb CLK VDD VDD sg13_hv_pmos w=1.520u" in text
    assert "Xclkp_n clkp clkb VSS VSS sg13_hv_nmos w=0.810u" in text
    assert "Xm_fb_n m_fn m_y VSS" in text


def test_views_are_readable_by_everyone(tmp_path):
    # Generate under the strictest common umask
    mask = os.umask(0o077)
    try:
        status, out = run(tmp_path, *SMALL)
    finally:
        os.umask(mask)
    assert status == 0
    files = [path for path in out.rglob("*") if path.is_file()]
    modes = {path.name: stat.S_IMODE(path.stat().st_mode) for path in files}
    print(modes)
    assert len(files) == 6
    assert set(modes.values()) == {0o644}


@pytest.mark.parametrize("target", ["lef", "spice"])
def test_a_failing_step_changes_no_file(tmp_path, monkeypatch, target):
    status, out = run(tmp_path, *SMALL)
    assert status == 0
    before = snapshot(out)
    assert len(before) == 6

    # Fail the LEF, which is read after every layout, or a schematic
    def fail(*args, **kwargs):
        raise LefError("planted failure") if target == "lef" else ValueError("planted failure")

    monkeypatch.setattr(lef, "macro_of", fail if target == "lef" else lef.macro_of)
    monkeypatch.setattr(spice, "text", fail if target == "spice" else spice.text)
    with pytest.raises((LefError, ValueError), match="planted failure"):
        main(["--out", str(out / "build"), "--views", str(out), *SMALL])
    assert snapshot(out) == before
    assert not [p for p in out.rglob(".*")], "a staging file was left behind"


@pytest.mark.parametrize("name", list(divider.VARIANTS))
def test_storage_nets_in_written_schematics(built, name):
    text = (built / "spice" / f"{name}.spice").read_text()
    nets = set(text.split())
    assert set(divider.STORAGE_NETS) <= nets
    assert f".subckt {name} CLK Q VDD VSS" in text


def test_every_cell_kind_has_a_lef_class():
    kinds = {"div2"} | {kind for kind, _ in basic.CELLS.values()}
    print(f"kinds {sorted(kinds)}")
    assert kinds == set(LEF_CLASSES)
