"""Generator input checks"""

import pytest

from blaze_divider.generate import main


def run(monkeypatch, tmp_path, *args):
    out = tmp_path / "out"
    status = main(["--out", str(out / "build"), "--views", str(out), *args])
    return status, out


def written(out):
    return sorted(p.name for p in out.rglob("*")) if out.exists() else []


def test_wrong_kit_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    status, out = run(monkeypatch, tmp_path, "--kit", "nokit")
    assert status == 2
    assert "kit nokit is not supported" in capsys.readouterr().err
    assert written(out) == []


def test_missing_pdk_root_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, out = run(monkeypatch, tmp_path)
    assert status == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert written(out) == []


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    status, out = run(monkeypatch, tmp_path)
    assert status == 2
    assert "holds no ihp-sg13g2" in capsys.readouterr().err
    assert written(out) == []


def test_unknown_cell_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    status, out = run(monkeypatch, tmp_path, "bd33_div2_1", "bd33_nand2_1")
    assert status == 2
    assert "unknown cell bd33_nand2_1" in capsys.readouterr().err
    assert written(out) == []


@pytest.mark.parametrize("steps,message", [
    ("lower_pmos_ratio=1.7", "lower_pmos_ratio 1.7 is not one of"),
    ("thick_oxide=1", "unknown hardening step thick_oxide"),
    ("split_feedback=2", "split_feedback takes 0 or 1"),
    ("split_feedback", "has no value"),
])
def test_bad_study_steps_fail_and_write_nothing(monkeypatch, tmp_path, capsys, steps, message):
    status, out = run(monkeypatch, tmp_path, "--variant", "bd33_div2s_1", "--steps", steps)
    assert status == 2
    assert message in capsys.readouterr().err
    assert written(out) == []


def test_study_variant_writes_its_schematic(monkeypatch, tmp_path):
    status, out = run(monkeypatch, tmp_path, "--variant", "bd33_div2s_1",
                      "--steps", "lower_pmos_ratio=1.5,parallel_pmos=1")
    assert status == 0
    text = (out / "spice" / "bd33_div2s_1.spice").read_text()
    assert "Xm_up_p2 m_y m_x VDD" in text and "w=1.140u" in text
