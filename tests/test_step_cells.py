"""Study and combination cells"""

import itertools
import tomllib
from dataclasses import replace

import pytest

from blaze_divider.canvas import bd33
from blaze_divider.cells import divider, steps
from blaze_divider.cells.divider_layout import DividerLayout
from blaze_divider.cells.factory import factory
from blaze_divider.generate import divider_widths, main
from blaze_divider.latch import LatchSpec
from blaze_divider.steps_config import config_text
from blaze_divider.steps_config import main as config_main


def run(tmp_path, *args):
    out = tmp_path / "out"
    print(f"generate {' '.join(args)}")
    return main(["--out", str(out / "build"), "--views", str(out), *args]), out


def written(folder):
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file()) \
        if folder.exists() else []


# Tables

def test_combos_are_the_24_combinations():
    expected = {}
    for split, parallel, stacked in itertools.product((0, 1), repeat=3):
        for tail, ratio in (("10", 1.0), ("15", 1.5), ("20", 2.0)):
            expected[f"bd33_combo_s{split}p{parallel}n{stacked}_r{tail}"] = LatchSpec(
                lower_pmos_ratio=ratio, split_feedback=bool(split), parallel_pmos=bool(parallel),
                stacked_nmos=bool(stacked), clock_buffer=2,
            )
    print(f"{len(steps.COMBOS)} combos")
    assert steps.COMBOS == expected
    assert len(steps.COMBOS) == 24


def test_combos_hold_the_hardened_cells():
    for ratio, name in ((1.0, "bd33_combo_s1p1n1_r10"), (1.5, "bd33_combo_s1p1n1_r15"),
                        (2.0, "bd33_combo_s1p1n1_r20")):
        assert steps.COMBOS[name] == LatchSpec.hardened(ratio)


def test_study_cells():
    all15 = LatchSpec.hardened(1.5)
    assert all15 == divider.VARIANTS["bd33_div2h15_1"]
    assert steps.STUDY == {
        "bd33_step_all15": all15,
        "bd33_step_all15_nosplit": replace(all15, split_feedback=False),
        "bd33_step_all15_noparallel": replace(all15, parallel_pmos=False),
        "bd33_step_all15_nostacked": replace(all15, stacked_nmos=False),
        "bd33_step_split": LatchSpec(split_feedback=True, clock_buffer=1),
        "bd33_step_parallel": LatchSpec(parallel_pmos=True, clock_buffer=1),
        "bd33_step_stacked": LatchSpec(stacked_nmos=True, clock_buffer=1),
        "bd33_step_ratio15": LatchSpec(lower_pmos_ratio=1.5, clock_buffer=1),
    }
    assert all(steps.STUDY[name].clock_buffer == 2 for name in steps.STUDY if "all15" in name)


def test_no_study_name_is_a_library_cell():
    assert not set(steps.STUDY) & set(steps.COMBOS)
    assert not (set(steps.STUDY) | set(steps.COMBOS)) & set(divider.VARIANTS)


# The --set option

@pytest.mark.parametrize("cell_set", ["rival", "", "Study", "combo"])
def test_unknown_set_fails_and_writes_nothing(tmp_path, capsys, cell_set):
    status, out = run(tmp_path, "--set", cell_set)
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert f"unknown set {cell_set}; the sets are library, study, combos" in error
    assert written(tmp_path) == []


@pytest.mark.parametrize("cell_set,cell,home", [
    ("study", "bd33_div2h15_1", "library"),
    ("study", "bd33_combo_s1p1n1_r15", "combos"),
    ("combos", "bd33_step_split", "study"),
    ("combos", "bd33_tap_1", "library"),
    ("library", "bd33_step_all15", "study"),
    ("library", "bd33_combo_s0p0n0_r10", "combos"),
])
def test_cell_of_another_set_fails_and_writes_nothing(tmp_path, capsys, cell_set, cell, home):
    status, out = run(tmp_path, "--set", cell_set, cell)
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert f"cell {cell} is in the {home} set, not in the {cell_set} set" in error
    assert written(tmp_path) == []


def test_unknown_cell_in_a_set_fails(tmp_path, capsys):
    status, out = run(tmp_path, "--set", "study", "bd33_step_all15", "bd33_step_unknown")
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "unknown cell bd33_step_unknown; the cells of the study set are" in error
    assert written(tmp_path) == []


def test_variant_takes_no_set(tmp_path, capsys):
    status, out = run(tmp_path, "--set", "study", "--variant", "bd33_div2s_1",
                      "--steps", "parallel_pmos=1")
    assert status == 2
    assert "--variant takes no --set (study)" in capsys.readouterr().err
    assert written(tmp_path) == []


@pytest.mark.parametrize("name", ["bd33_step_split", "bd33_combo_s0p1n0_r20"])
def test_variant_named_as_a_drawn_cell_fails(tmp_path, capsys, name):
    status, out = run(tmp_path, "--variant", name, "--steps", "parallel_pmos=1")
    assert status == 2
    assert f"variant {name} is a cell of the" in capsys.readouterr().err
    assert written(tmp_path) == []


@pytest.mark.parametrize("cell_set,cell", [
    ("study", "bd33_step_parallel"), ("combos", "bd33_combo_s0p0n1_r15"),
])
def test_set_writes_its_own_lef_and_no_library_view(tmp_path, cell_set, cell):
    status, out = run(tmp_path, "--set", cell_set, cell)
    assert status == 0
    files = written(out)
    print(files)
    assert files == sorted([f"build/gds/{cell}.gds", f"lef/bd33_{cell_set}.lef", f"spice/{cell}.spice"])
    lef = (out / "lef" / f"bd33_{cell_set}.lef").read_text()
    assert lef.startswith("# Generated by blaze_divider.generate")
    assert f"MACRO {cell}\n" in lef and "SITE bd33_site ;" in lef
    assert "\nSITE bd33_site\n" not in lef


# Nets of each switch alone

def drawn(name, spec):
    """The layout's nets and each transistor's gate and source/drain nets"""
    circuit = divider.divider_circuit(name, spec, bd33)
    cell = factory(bd33).getcreate_cell(
        name=f"{name}_nets", cell_class=DividerLayout, widths=divider_widths(circuit), spec=spec,
    )
    terminals = {}
    for net in cell.circuit.nets:
        for port in net.childports:
            entry = terminals.setdefault(port.inst.name, {"gate": None, "sd": set()})
            if port.name == "gate":
                entry["gate"] = net.name
            elif port.name.startswith("sourcedrain"):
                entry["sd"].add(net.name)
    return {net.name for net in cell.circuit.nets}, terminals, circuit


SINGLE = {
    "plain": LatchSpec(),
    "split": LatchSpec(split_feedback=True),
    "parallel": LatchSpec(parallel_pmos=True),
    "stacked": LatchSpec(stacked_nmos=True),
    "ratio20": LatchSpec(lower_pmos_ratio=2.0),
    "nosplit": replace(LatchSpec.hardened(1.5), split_feedback=False),
    "nostacked": replace(LatchSpec.hardened(1.5), stacked_nmos=False),
}


@pytest.mark.parametrize("key", list(SINGLE))
def test_layout_draws_the_nets_and_devices_of_its_circuit(key):
    nets, terminals, circuit = drawn(f"bd33_nets_{key}", SINGLE[key])
    rails = {"VDD": "vdd", "VSS": "vss"}
    schematic = {rails.get(net, net) for net in circuit.nets}
    print(f"{key}: layout nets {sorted(nets)}")
    assert nets == schematic

    # The parallel PMOS is drawn as width of the upper PMOS, which LVS merges
    devices = {d.name: d for d in circuit.devices if not d.name.endswith("_up_p2")}
    assert set(terminals) == set(devices)
    for name, device in devices.items():
        assert terminals[name]["gate"] == rails.get(device.gate, device.gate), name
        assert terminals[name]["sd"] == {rails.get(device.drain, device.drain),
                                         rails.get(device.source, device.source)}, name


@pytest.mark.parametrize("key,present,absent", [
    ("plain", {"m_fn", "m_fp", "s_fn", "s_fp"}, {"m_f", "s_f", "m_fs", "s_fsb"}),
    ("split", {"m_f", "s_f"}, {"m_fn", "m_fp", "m_fs", "s_fs"}),
    ("stacked", {"m_fn", "m_fp", "s_fn", "s_fp", "m_fs", "m_fsb", "s_fs", "s_fsb"}, {"m_f", "s_f"}),
    ("nosplit", {"m_fn", "m_fp", "s_fn", "s_fp", "m_fs", "s_fsb"}, {"m_f", "s_f"}),
    ("nostacked", {"m_f", "s_f"}, {"m_fn", "s_fp", "m_fs", "s_fsb"}),
])
def test_feedback_nets_follow_the_switches(key, present, absent):
    nets, _, _ = drawn(f"bd33_nets_{key}", SINGLE[key])
    assert present <= nets
    assert not absent & nets


def test_widths_only_steps_keep_the_plain_columns():
    plain = factory(bd33).getcreate_cell(
        name="bd33_nets_plain", cell_class=DividerLayout,
        widths=divider_widths(divider.divider_circuit("bd33_nets_plain", LatchSpec(), bd33)),
        spec=LatchSpec(),
    )
    for key in ("parallel", "ratio20"):
        spec = SINGLE[key]
        cell = factory(bd33).getcreate_cell(
            name=f"bd33_nets_{key}", cell_class=DividerLayout,
            widths=divider_widths(divider.divider_circuit(f"bd33_nets_{key}", spec, bd33)),
            spec=spec,
        )
        names = [column.name for column in cell.layout_constraints.activecolumns]
        print(f"{key}: {len(names)} columns")
        assert names == [column.name for column in plain.layout_constraints.activecolumns]


# Sign-off configuration

def draw(tmp_path, cell_set, cells):
    folder = tmp_path / "drawn"
    assert main(["--set", cell_set, "--out", str(folder), *cells]) == 0
    return folder


def test_config_lists_the_set(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "bd33_site.lef").write_text("SITE bd33_site\n")
    folder = draw(tmp_path, "study", [])
    text = config_text("study", folder.relative_to(tmp_path))
    print(text)
    config = tomllib.loads(text)
    assert text.startswith("# Generated by blaze_divider.steps_config")
    assert config["include"] == "signoff/bd33_steps.limits.toml"
    assert config["library"]["cells"] == [*steps.STUDY, steps.RIVAL]
    assert config["library"]["layout"] == "drawn/gds/{cell}.gds"
    assert config["library"]["schematic"] == "drawn/views/spice/{cell}.spice"
    assert config["library"]["lef"] == ["drawn/views/lef/bd33_study.lef", "lef/bd33_site.lef"]


def test_config_of_a_set_not_drawn_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "bd33_site.lef").write_text("SITE bd33_site\n")
    draw(tmp_path, "study", ["bd33_step_split"])
    out = tmp_path / "bd33_steps.toml"
    status = config_main(["--set", "study", "--folder", "drawn", "--out", str(out)])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "the study set is not drawn: no drawn/gds/bd33_step_all15.gds" in error
    assert not out.exists()


@pytest.mark.parametrize("cell_set", ["library", "nokit", ""])
def test_config_of_no_study_set_fails(tmp_path, capsys, cell_set):
    out = tmp_path / "bd33_steps.toml"
    status = config_main(["--set", cell_set, "--folder", str(tmp_path), "--out", str(out)])
    assert status == 2
    assert f"set {cell_set} has no study configuration" in capsys.readouterr().err
    assert not out.exists()
