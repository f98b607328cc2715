"""Critical-charge report"""

import csv
import itertools
import json
from pathlib import Path

import pytest

from blaze_divider import report
from blaze_divider.qcrit.bench import COLUMNS, HARDENED, PLAIN
from blaze_divider.qcrit.divider import states_of
from blaze_divider.states import levels

ROOT = Path(__file__).resolve().parents[1]
NODES = {PLAIN: ("m_x", "m_y", "s_x", "s_y")}
MODELS = {corner: {cell: {"rise": 0.5, "fall": 0.6, "energy": 0.53, "leakage": 2.5} for cell in (PLAIN, *HARDENED)}
          for corner in report.CORNERS}
NODES |= {cell: ("m_x", "m_y", "m_f", "s_x", "s_y", "s_f") for cell in HARDENED}


def write_run(folder, weak=None, drop=None, garble=False):
    """A signoff run folder with its figures and a bench CSV at each corner"""
    figures = {f"{cell}.area_um2": 74.19 if cell == PLAIN else 96.77 for cell in NODES}
    (folder / "report.json").write_text(json.dumps({"figures": figures}))
    for (hardened, bench), corner in itertools.product(report.BENCHES.items(), report.CORNERS):
        path = folder / "spec" / bench / corner / f"{report.CSV}.csv"
        path.parent.mkdir(parents=True)
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(COLUMNS)
            for cell in (PLAIN, hardened):
                for node in NODES[cell]:
                    for state in states_of(node):
                        for pulse in report.PULSES:
                            low = 50.0 if cell == PLAIN else 60.0
                            if weak == (corner, cell, node, state, pulse):
                                low = 45.0
                            if drop == (corner, cell, node, state, pulse):
                                continue
                            q, clk = state
                            writer.writerow([corner, cell, node, node, q, clk, levels(q, clk)[node], pulse,
                                             low, low + 0.5, 10, ""])
            if garble:
                writer.writerow([corner, PLAIN, "m_x", "m_x", 0, 1, 1, "study", "many", "more", 10, ""])
    return folder


def test_report_lists_every_bracket(tmp_path):
    figures, brackets = report.read_run(write_run(tmp_path))
    page = report.text(figures, brackets, models=MODELS)
    print(page[:400])
    assert "74.19" in page and "96.77" in page
    assert page.count("50.0-50.5") == 2 * 2 * 2 * 6  # corners, states, pulses, rows per corner and state
    assert "+9.5" in page


@pytest.mark.parametrize("pulse", ["study", "dexp"])
def test_report_takes_the_least_margin_and_weakest_node(tmp_path, pulse):
    weak = ("slow", HARDENED[2], "s_y", (1, 0), pulse)
    _, brackets = report.read_run(write_run(tmp_path, weak=weak))
    margins = report.corner_margins(brackets)
    assert margins[("slow", HARDENED[2], "s_y")] == pytest.approx(45.0 - 50.5)
    assert margins[("typ", HARDENED[2], "s_y")] == pytest.approx(60.0 - 50.5)
    assert report.weakest(brackets)[("slow", HARDENED[2])] == (45.0, "s_y", (1, 0), pulse)


def test_missing_csv_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / report.BENCHES[HARDENED[1]] / "slow" / f"{report.CSV}.csv").unlink()
    with pytest.raises(report.ReportError):
        report.read_run(tmp_path)


def test_garbled_csv_fails(tmp_path):
    with pytest.raises(report.ReportError, match="garbled"):
        report.read_run(write_run(tmp_path, garble=True))


def test_missing_bracket_fails(tmp_path):
    _, brackets = report.read_run(write_run(tmp_path, drop=("typ", PLAIN, "m_x", (0, 1), "dexp")))
    with pytest.raises(report.ReportError):
        report.text({}, brackets, models=MODELS)


def test_missing_figures_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "report.json").write_text("{")
    assert report.main(["--run", str(tmp_path), "--out", str(tmp_path / "qcrit.rst")]) == 1


def test_open_latch_page_lists_each_node(tmp_path):
    for corner in report.CORNERS:
        path = tmp_path / corner / f"{report.CSV}_open.csv"
        path.parent.mkdir()
        with open(path, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(COLUMNS)
            writer.writerow([corner, PLAIN, "s_x", "s_x", 0, 1, 0, "study", 80.0, 80.5, 9, ""])
            writer.writerow([corner, HARDENED[0], "s_x", "s_x", 0, 1, 0, "study", 2000.0, "above", 6, ""])
    out = tmp_path / "open.rst"
    assert report.main(["--open", str(tmp_path), "--out", str(out)]) == 0
    page = out.read_text()
    assert "80.0-80.5" in page and "above 2000" in page and page.count("none") == 4


def test_open_latch_page_without_brackets_fails(tmp_path):
    assert report.main(["--open", str(tmp_path), "--out", str(tmp_path / "open.rst")]) == 1


def test_report_gives_the_liberty_columns(tmp_path):
    figures, brackets = report.read_run(write_run(tmp_path))
    page = report.text(figures, brackets, models=MODELS)
    print(page)
    assert "Delay typ" in page and "0.500 / 0.600" in page and "0.530" in page


def test_report_without_a_cell_in_liberty_fails(tmp_path):
    figures, brackets = report.read_run(write_run(tmp_path))
    models = {corner: dict(cells) for corner, cells in MODELS.items()}
    del models["slow"][HARDENED[-1]]
    with pytest.raises(report.ReportError, match="slow has no"):
        report.text(figures, brackets, models=models)


def test_report_without_liberty_fails(tmp_path):
    figures, brackets = report.read_run(write_run(tmp_path))
    with pytest.raises(report.ReportError, match="Liberty"):
        report.text(figures, brackets)


@pytest.mark.parametrize("content", [None, "library (x) { garbled", "library (x) {\n  time_unit : \"1ps\";\n}\n"])
def test_missing_or_garbled_liberty_fails(tmp_path, content):
    path = tmp_path / "typ.lib"
    if content is not None:
        path.write_text(content)
    with pytest.raises(report.ReportError):
        report.read_models({"typ": path})


def test_committed_liberty_files_give_every_divider():
    models = report.read_models({corner: ROOT / path for corner, path in report.LIBS.items()})
    print(models)
    for corner in report.CORNERS:
        assert set(models[corner]) == {PLAIN, *HARDENED}
        for found in models[corner].values():
            assert 0 < found["rise"] < 5 and 0 < found["fall"] < 5
            assert found["energy"] > 0 and found["leakage"] > 0
