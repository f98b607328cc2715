"""Critical-charge report"""

import csv
import itertools
import json
import tomllib
from pathlib import Path

import pytest

from blaze_divider import report
from blaze_divider.qcrit import search
from blaze_divider.slip import bench
from blaze_divider.slip.pair import CLOCK_NETS
from blaze_divider.qcrit.bench import COLUMNS, HARDENED, PLAIN, tag
from blaze_divider.qcrit.divider import states_of
from blaze_divider.states import levels

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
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
        assert set(models[corner]) == {PLAIN, *HARDENED, "bd33_div2t_1"}
        for found in models[corner].values():
            assert 0 < found["rise"] < 5 and 0 < found["fall"] < 5
            assert found["energy"] > 0 and found["leakage"] > 0


# Phase slip

SAMPLE = ROOT / "tests" / "cases" / "phase_slip_typ.csv"
H10 = HARDENED[0]
PAIR = (PLAIN, H10)
ALL = (PLAIN, *HARDENED)


def sample_rows(corner, cells=PAIR, pulses=("study",)):
    """The sample's rows at one corner, h10's copied to every other hardened cell and study's to every pulse"""
    with open(SAMPLE, newline="") as stream:
        lines = list(csv.reader(stream))
    rows = []
    for row in lines[1:]:
        for cell in cells:
            if row[1] == (PLAIN if cell == PLAIN else H10):
                rows += [[corner, cell, *row[2:4], pulse, *row[5:]] for pulse in pulses]
    return lines[0], rows


def write_slip(folder, cells=PAIR, pulses=("study",), spoil=None):
    """A phase-slip CSV in each corner's folder, spoilt where asked"""
    for corner in report.CORNERS:
        header, rows = sample_rows(corner, cells, pulses)
        if spoil:
            header, rows = spoil(corner, header, rows)
        path = folder / corner / report.SLIP_CSV
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as stream:
            csv.writer(stream).writerows([header, *rows])
    return folder


def folders(base):
    return {corner: [base / corner] for corner in report.CORNERS}


def least_rows(cells=PAIR):
    """(cell, net) -> (low, high) of each least row of the sample, read without the report's code"""
    found = {}
    for row in sample_rows("typ", cells)[1]:
        if row[-1] == "1":
            found[(row[1], row[2])] = (float(row[12]), float(row[13]))
    return found


def expected_figures(cells=PAIR):
    """spec.ROW -> hardened lower end minus plain upper end, as signoff would record it"""
    found = least_rows(cells)
    against = {"m_f": "m_x", "s_f": "s_x"}
    return {f"spec.slip_{tag(cell)}_{net}": low - found[(PLAIN, against.get(net, net))][1]
            for (cell, net), (low, _) in found.items() if cell != PLAIN}


def figure_name(row):
    """The figure that a spec row such as slip_h10_m_x reads, printed by net by its cell's bench"""
    cell, net = row.removeprefix("slip_").split("_", 1)
    group = "clock" if net in CLOCK_NETS else "latch"
    return f"slip_{group}_{cell}.{net}"


def spec_config(path, cells=PAIR):
    rows = [f'[[spec]]\nname = "{name[5:]}"\nfigure = "{figure_name(name[5:])}"\nmin = 0\n'
            for name in expected_figures(cells)]
    path.write_text("\n".join(rows))
    return path


def strike(low, high, least=False, case="rise0", offset=-50.0):
    return report.Strike(case, 0, offset, search.Bracket(low, high), least=least)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_over_times_is_the_lowest_bracket(reverse):
    strikes = [strike(40.0, 40.5, offset=-100.0), strike(30.0, 30.4, least=True, offset=-25.0)]
    strikes += [report.Strike("rise0", 0, -75.0, charge=30.0)]
    found = report.least_strike(strikes[::-1] if reverse else strikes, "m_x")
    print(found)
    assert found.bracket.low == 30.0 and found.offset == -25.0


@pytest.mark.parametrize("marks", [(False, False), (True, True), (True, False)])
def test_least_over_times_needs_one_mark_on_the_lowest(marks):
    strikes = [strike(40.0, 40.5, least=marks[0]), strike(30.0, 30.4, least=marks[1])]
    with pytest.raises(report.ReportError, match="marked least"):
        report.least_strike(strikes, "m_x")


@pytest.mark.parametrize("first", ["m_x", "s_y"])
def test_cell_least_over_nets(first):
    values = {"m_x": (20.0, 20.3), "s_y": (35.0, 35.4)} if first == "m_x" else {"m_x": (35.0, 35.4), "s_y": (20.0, 20.3)}
    leasts = {("typ", PLAIN, net, "study"): strike(*values[net], least=True) for net in values}
    net, pulse, found = report.cell_least(leasts, "typ", PLAIN, ("study",))
    print(net, found)
    assert (net, pulse, found.bracket.low) == (first, "study", 20.0)


@pytest.mark.parametrize("lower", ["study", "dexp"])
def test_cell_least_over_pulses(lower):
    leasts = {("typ", PLAIN, "m_x", pulse): strike(20.0 if pulse == lower else 25.0, 25.5, least=True)
              for pulse in ("study", "dexp")}
    assert report.cell_least(leasts, "typ", PLAIN, ("study", "dexp"))[1] == lower


def test_sample_gives_each_net_its_least(tmp_path):
    leasts = report.read_slip_runs(folders(write_slip(tmp_path)), PAIR, ("study",))
    found = {(cell, net): (s.bracket.low, s.bracket.high) for (corner, cell, net, _), s in leasts.items()
             if corner == "typ"}
    assert found == least_rows()
    assert leasts[("typ", PLAIN, "qm", "study")].offset == pytest.approx(-285.7)


def test_missing_slip_csv_fails(tmp_path):
    write_slip(tmp_path)
    (tmp_path / "slow" / report.SLIP_CSV).unlink()
    with pytest.raises(report.ReportError, match="cannot read"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


def test_slip_csv_without_strikes_fails(tmp_path):
    write_slip(tmp_path, spoil=lambda corner, header, rows: (header, []))
    with pytest.raises(report.ReportError, match="holds no strike"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


def spoil_row(change):
    """A spoiler that changes the first least row of plain m_x at slow"""
    def spoil(corner, header, rows):
        if corner == "slow":
            number = next(k for k, row in enumerate(rows) if row[2] == "m_x" and row[-1] == "1")
            rows[number] = change(list(rows[number]))
        return header, rows
    return spoil


def put(column, value):
    def change(row):
        row[bench.COLUMNS.index(column)] = value
        return row
    return change


@pytest.mark.parametrize("change", [
    put("low_fc", "many"),
    put("high_fc", "nan"),
    put("high_fc", "10.0"),
    put("case", "rise2"),
    put("case", "high"),
    put("case", "high_q1"),
    put("case", "low_q0"),
    put("offset_ps", "0.1"),
    put("level", "2"),
    put("least", ""),
    put("corner", "typ"),
    put("cell", "bd33_div3_1"),
    put("net", "m_f"),
    put("compared", "s_x"),
    put("pulse", "square"),
    put("charge_fc", "18.0"),
    put("flipped", "0"),
    lambda row: put("high_fc", "above")(row),
    lambda row: row[:-1],
    lambda row: row + ["1"],
])
def test_garbled_slip_line_fails(tmp_path, change):
    write_slip(tmp_path, spoil=spoil_row(change))
    with pytest.raises(report.ReportError, match="slow/phase_slip.csv line [0-9]+ is garbled"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


def test_slip_csv_that_is_no_text_fails(tmp_path):
    write_slip(tmp_path)
    (tmp_path / "typ" / report.SLIP_CSV).write_bytes(b"\xff\xfe\x00corner")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


def test_slip_csv_with_other_columns_fails(tmp_path):
    write_slip(tmp_path, spoil=lambda corner, header, rows: (header[:-1] + ["lowest"], rows))
    with pytest.raises(report.ReportError, match="columns"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


def test_net_without_its_least_row_fails(tmp_path):
    write_slip(tmp_path, spoil=spoil_row(put("least", "0")))
    with pytest.raises(report.ReportError, match="m_x at slow with study has 0 rows marked least"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


def test_least_marked_on_a_higher_bracket_fails(tmp_path):
    # Move plain m_x's mark at slow from its least row to its first search
    def spoil(corner, header, rows):
        marks = [row for row in rows if (row[1], row[2]) == (PLAIN, "m_x") and row[12]]
        if corner == "slow":
            marks[0][-1], marks[-1][-1] = "1", "0"
        return header, rows
    write_slip(tmp_path, spoil=spoil)
    with pytest.raises(report.ReportError, match="holds 462.50 to 465.62 fC, but another strike time holds 18.73"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


@pytest.mark.parametrize("cell, net", [(H10, "clkb"), (PLAIN, "m_x"), (PLAIN, "qm")])
def test_missing_net_fails(tmp_path, cell, net):
    write_slip(tmp_path, spoil=lambda corner, header, rows: (
        header, [row for row in rows if corner == "typ" or (row[1], row[2]) != (cell, net)]))
    with pytest.raises(report.ReportError, match=f"no least for (plain )?{net}|{cell} {net}"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


def test_missing_pulse_or_cell_fails(tmp_path):
    write_slip(tmp_path)
    with pytest.raises(report.ReportError, match="no least for .* with dexp"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study", "dexp"))
    with pytest.raises(report.ReportError, match=f"{HARDENED[1]}"):
        report.read_slip_runs(folders(tmp_path), (*PAIR, HARDENED[1]), ("study",))
    with pytest.raises(report.ReportError, match="leaves out"):
        report.read_slip_runs(folders(tmp_path), (PLAIN,), ("study",))


def slip_section(tmp_path, figures=None, spoil=None, cells=PAIR):
    leasts = report.read_slip_runs(folders(write_slip(tmp_path / "runs", cells, spoil=spoil)), cells, ("study",))
    rows = report.spec_rows(spec_config(tmp_path / "bd33.toml", cells))
    return report.slip_text(expected_figures(cells) if figures is None else figures, rows, leasts, cells=cells)


def test_slip_section_renders_the_sample(tmp_path):
    page = slip_section(tmp_path)
    print(page)
    assert "\n".join([
        "Net ``m_f``, held against plain ``m_x``.",
        "",
        "==============  ==========  ===========  ============  =====  ===================",
        "Cell            Least (fC)  Margin (fC)  Case          Level  Before its end (ps)",
        "==============  ==========  ===========  ============  =====  ===================",
        "bd33_div2h10_1  55.6-56.0   +36.7        window rise1  1      48.1",
        "==============  ==========  ===========  ============  =====  ===================",
    ]) in page
    assert "bd33_div2_1     67.4-67.8   reference    CLK low  1      mid-level" in page
    assert "bd33_div2_1     18.7-18.9   m_x  window rise0  149.1" in page
    assert "bd33_div2h10_1  qm    qm       slip_latch_h10.qm    +3.1" in page
    assert page.count("At typ") == page.count("At slow") == 1
    assert "Pulse" not in page


def test_missing_slip_figure_fails(tmp_path):
    figures = expected_figures()
    del figures["spec.slip_h10_s_y"]
    with pytest.raises(report.ReportError, match="no spec.slip_h10_s_y"):
        slip_section(tmp_path, figures)


@pytest.mark.parametrize("value", ["27.6", None, float("nan")])
def test_slip_figure_that_is_no_number_fails(tmp_path, value):
    figures = expected_figures() | {"spec.slip_h10_clkb": value}
    if value is None:
        del figures["spec.slip_h10_clkb"]
    with pytest.raises(report.ReportError, match="slip_h10_clkb"):
        slip_section(tmp_path, figures)


def test_slip_figure_without_its_spec_row_fails(tmp_path):
    leasts = report.read_slip_runs(folders(write_slip(tmp_path)), PAIR, ("study",))
    with pytest.raises(report.ReportError, match="reads slip_clock_h10.clkb"):
        report.slip_text(expected_figures(), [], leasts, cells=PAIR)


@pytest.mark.parametrize("step, agrees", [(0.9 * report.AGREE, True), (1.1 * report.AGREE, False),
                                          (-1.1 * report.AGREE, False)])
def test_slip_figure_must_agree_with_the_csv(tmp_path, step, agrees):
    figures = expected_figures()
    figures["spec.slip_h10_s_x"] += step
    if agrees:
        assert "slip_latch_h10.s_x   +11.7" in slip_section(tmp_path, figures)
    else:
        with pytest.raises(report.ReportError, match="slip_latch_h10.s_x is 11.6[0-9]*, but the CSVs give 11.6804"):
            slip_section(tmp_path, figures)


def test_unreadable_config_fails(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read"):
        report.spec_rows(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\nname = ")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.spec_rows(tmp_path / "bad.toml")


@pytest.mark.parametrize("lower", report.CORNERS)
def test_slip_figure_is_the_least_over_corners(tmp_path, lower):
    # Lower h10 m_y's least by 5 fC at one corner only
    def spoil(corner, header, rows):
        if corner == lower:
            for row in rows:
                if (row[1], row[2]) == (H10, "m_y") and row[12]:
                    row[12], row[13] = (f"{float(row[12]) - 5:.4f}",
                                        row[13] if row[13] == "above" else f"{float(row[13]) - 5:.4f}")
        return header, rows
    figures = expected_figures()
    figures["spec.slip_h10_m_y"] -= 5
    page = slip_section(tmp_path, figures, spoil)
    sections = dict(zip(report.CORNERS, page.split("At slow")))
    print(page)
    assert "bd33_div2h10_1  63.3-63.9   +22.6" in sections[lower]
    assert "bd33_div2h10_1  68.3-68.9   +27.6" in sections[({*report.CORNERS} - {lower}).pop()]
    assert "bd33_div2h10_1  m_y   m_y      slip_latch_h10.m_y   +22.6" in page
    figures["spec.slip_h10_m_y"] += 5
    with pytest.raises(report.ReportError, match="slip_latch_h10.m_y is 27.5856, but the CSVs give 22.5856"):
        slip_section(tmp_path / "again", figures, spoil)


def test_censored_net_is_not_compared_without_a_figure(tmp_path):
    # Hold clkb above the ceiling at every strike time in both cells
    def spoil(corner, header, rows):
        for row in rows:
            if row[2] == "clkb" and row[12]:
                row[11], row[12], row[13] = "0", "2000.0000", "above"
        return header, rows
    figures = expected_figures()
    clkb = figures.pop("spec.slip_h10_clkb")
    page = slip_section(tmp_path, figures, spoil)
    print(page)
    assert "bd33_div2h10_1  clkb  clkb     slip_clock_h10.clkb  not compared" in page
    with pytest.raises(report.ReportError, match="above the ceiling"):
        slip_section(tmp_path / "again", figures | {"spec.slip_h10_clkb": clkb}, spoil)


def only_group(group):
    """A spoiler that keeps the rows of one net group's nets"""
    def spoil(corner, header, rows):
        return header, [row for row in rows if (row[2] in CLOCK_NETS) == (group == "clock")]
    return spoil


def write_benches(base, groups=("clock", "latch"), spoil=None):
    """Each hardened cell's phase-slip bench folder of each group, with plain beside the cell"""
    places = {corner: [] for corner in report.CORNERS}
    for group, cell in itertools.product(groups, HARDENED):
        folder = base / f"slip_{group}_{tag(cell)}"
        write_slip(folder, (PLAIN, cell), spoil=only_group(group))
        if spoil:
            spoil(folder, cell)
        for corner in report.CORNERS:
            places[corner].append(folder / corner)
    return places


def write_tspc(run, spoil=None):
    """The TSPC bench's CSV at each corner from tests/cases, with spoil(corner, lines) changing its lines"""
    for corner in report.CORNERS:
        lines = (CASES / f"qcrit_tspc_{corner}.csv").read_text().splitlines()
        if spoil:
            lines = spoil(corner, lines)
        path = run / "spec" / report.TSPC_BENCH / corner / "qcrit_tspc.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    return run


def signoff_run(tmp_path):
    """A run folder with the static benches, the TSPC's and the phase-slip benches and their figures, and a configuration"""
    (tmp_path / "run").mkdir()
    run = write_run(tmp_path / "run")
    write_tspc(run)
    write_benches(run / "spec")
    data = json.loads((run / "report.json").read_text())
    data["figures"] |= expected_figures(ALL)
    (run / "report.json").write_text(json.dumps(data))
    return run, spec_config(tmp_path / "bd33.toml", ALL)


def test_report_appends_phase_slip(tmp_path, monkeypatch):
    run, config = signoff_run(tmp_path)
    out = tmp_path / "qcrit.rst"
    monkeypatch.chdir(ROOT)
    assert report.main(["--run", str(run), "--config", str(config), "--out", str(out)]) == 0
    page = out.read_text()
    print(page[page.index("Phase slip"):][:3000])
    assert page.index("Brackets") < page.index("Phase slip") < page.index("Figures")
    assert page.count("slip_latch_h20.s_f") == 1
    assert "slip_latch_h10, slip_latch_h15 and slip_latch_h20" in page


@pytest.mark.parametrize("spoil", ["csv", "figure"])
def test_report_without_phase_slip_fails(tmp_path, monkeypatch, spoil):
    run, config = signoff_run(tmp_path)
    if spoil == "csv":
        (run / "spec" / report.SLIP_BENCHES[1] / "typ" / report.SLIP_CSV).unlink()
    else:
        data = json.loads((run / "report.json").read_text())
        del data["figures"]["spec.slip_h15_m_y"]
        (run / "report.json").write_text(json.dumps(data))
    out = tmp_path / "qcrit.rst"
    monkeypatch.chdir(ROOT)
    assert report.main(["--run", str(run), "--config", str(config), "--out", str(out)]) == 1
    assert not out.exists()


def test_slip_page_gives_both_pulses(tmp_path):
    write_slip(tmp_path, ALL, report.PULSES)
    out = tmp_path / "slip.rst"
    assert report.main(["--slip", str(tmp_path), "--out", str(out)]) == 0
    page = out.read_text()
    print(page[:2500])
    assert "Cell            Pulse  Least (fC)" in page
    assert "bd33_div2h20_1  dexp   55.6-56.0   +36.7        window rise1  1      48.1" in page
    assert page.count("Each cell's least") == 2


def test_slip_page_with_one_pulse_fails(tmp_path):
    write_slip(tmp_path, ALL)
    assert report.main(["--slip", str(tmp_path), "--out", str(tmp_path / "slip.rst")]) == 1


def test_net_struck_by_both_benches_fails(tmp_path):
    # The same CSV in two benches' folders strikes every net of h10 twice
    places = {corner: [write_slip(tmp_path / bench) / corner for bench in report.SLIP_BENCHES[:2]]
              for corner in report.CORNERS}
    with pytest.raises(report.ReportError, match=f"strikes {H10} clkb again at typ"):
        report.read_slip_runs(places, PAIR, ("study",))


def test_plain_agreeing_across_benches_is_taken_once(tmp_path):
    # Read six benches that each strike plain
    leasts = report.read_slip_runs(write_benches(tmp_path), ALL, ("study",))
    found = {net: (s.bracket.low, s.bracket.high) for (corner, cell, net, _), s in leasts.items()
             if corner == "slow" and cell == PLAIN}
    assert found == {net: bracket for (cell, net), bracket in least_rows().items() if cell == PLAIN}


@pytest.mark.parametrize("column", ["low_fc", "high_fc"])
@pytest.mark.parametrize("lower", [0, 1])
def test_plain_differing_between_benches_fails(tmp_path, column, lower):
    # Lower one end of plain m_x's least at slow in the first or the second latch bench
    def spoil(folder, cell):
        if cell != HARDENED[lower]:
            return
        path = folder / "slow" / report.SLIP_CSV
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
        number = next(k for k, row in enumerate(lines) if row[1:3] == [PLAIN, "m_x"] and row[-1] == "1")
        index = bench.COLUMNS.index(column)
        lines[number][index] = f"{float(lines[number][index]) - 0.05:.4f}"
        with open(path, "w", newline="") as stream:
            csv.writer(stream).writerows(lines)
    places = write_benches(tmp_path, ("latch",), spoil)

    # Expect the lowered bracket on its own bench's side of the message
    same, moved = "18.73 to 18.87 fC", ("18.68 to 18.87 fC" if column == "low_fc" else "18.73 to 18.82 fC")
    first, second = (moved, same) if lower == 0 else (same, moved)
    with pytest.raises(report.ReportError, match=f"plain m_x at slow with study: .*slip_latch_h10/slow finds its "
                                                 f"least at {first}, but .*slip_latch_h15/slow finds it at {second}"):
        report.read_slip_runs(places, ALL, ("study",))


def spoil_clock(change):
    """A spoiler that changes plain clkb's least row at slow"""
    def spoil(corner, header, rows):
        if corner == "slow":
            number = next(k for k, row in enumerate(rows) if row[1:3] == [PLAIN, "clkb"] and row[-1] == "1")
            rows[number] = change(list(rows[number]))
        return header, rows
    return spoil


@pytest.mark.parametrize("change", [
    put("case", "rise0"),
    put("case", "fall1"),
    lambda row: put("offset_ps", "0.1")(put("case", "high_q1")(row)),
    lambda row: put("offset_ps", "812.5")(put("case", "low_q0")(row)),
    put("case", "high_q2"),
])
def test_garbled_clock_line_fails(tmp_path, change):
    write_slip(tmp_path, spoil=spoil_clock(change))
    with pytest.raises(report.ReportError, match="slow/phase_slip.csv line [0-9]+ is garbled"):
        report.read_slip_runs(folders(tmp_path), PAIR, ("study",))


@pytest.mark.parametrize("case", list(report.PHASES))
def test_phase_window_renders_with_its_label(tmp_path, case):
    # Move plain clkb's least at slow into a phase of the regular clock
    def change(row):
        return put("offset_ps", "-812.5")(put("case", case)(row))
    page = slip_section(tmp_path, spoil=spoil_clock(change))

    # Find the label and the time before the phase's end
    label = f"CLK {case.split('_')[0]}, Q = {case[-1]}"
    slow = page[page.index("At slow"):]
    assert f"bd33_div2_1     67.4-67.8   reference    {label}  1      812.5" in slow
    assert "CLK low  1      mid-level" in page[:page.index("At slow")]


def test_slip_benches_match_the_signoff_configuration(monkeypatch):
    # Read the phase-slip benches
    monkeypatch.chdir(ROOT)
    with open(report.CONFIG, "rb") as stream:
        benches = {row["name"]: row for row in tomllib.load(stream)["bench"] if row["name"].startswith("slip_")}
    assert sorted(benches) == sorted(report.SLIP_BENCHES)

    # Check each figure's bench and the cells it strikes
    for row in report.spec_rows(report.CONFIG):
        if row["name"].startswith("slip_"):
            net = row["name"].split("_", 2)[2]
            name = report.slip_bench(row["cell"], net)
            assert row["figure"] == f"{name}.{net}"
            assert benches[name]["cell"] == [PLAIN, row["cell"]]
            assert f"--cell {row['cell']} " in benches[name]["command"]
            assert '--share "$SIGNOFF_DIR/../../slip_plain"' in benches[name]["command"]


def test_tspc_section_gives_every_bracket_beside_plain(tmp_path):
    run = write_tspc(write_run(tmp_path, weak=("slow", PLAIN, "s_x", (1, 0), "dexp")))
    _, brackets = report.read_run(run)
    page = report.tspc_text(report.read_tspc(run), brackets)
    print(page)
    assert "no pass mark" in page
    for bracket in ("above 2000", "2.3-2.5", "9.4-9.6", "18.9-19.1", "2.7-2.9"):
        assert bracket in page

    # The least of each divider at each corner, whether it comes early or late in its CSV
    assert "typ     2.3 (a, Q=1 CLK=1, study)  50.0 (m_x, Q=0 CLK=1, study)" in page
    assert "slow    2.7 (qb, Q=1 CLK=0, dexp)  45.0 (s_x, Q=1 CLK=0, dexp)" in page
    assert "took 132 ngspice runs at typ\nand 132 at slow" in page


def test_report_puts_the_tspc_between_the_static_brackets_and_phase_slip(tmp_path, monkeypatch):
    run, config = signoff_run(tmp_path)
    out = tmp_path / "qcrit.rst"
    monkeypatch.chdir(ROOT)
    assert report.main(["--run", str(run), "--config", str(config), "--out", str(out)]) == 0
    page = out.read_text()
    assert page.index("Brackets") < page.index("TSPC divider") < page.index("Phase slip")
    assert "come from the bench qcrit_tspc in the signoff run of" in page


def drop_row(number):
    return lambda corner, lines: lines[:number] + lines[number + 1:] if corner == "slow" else lines


def change_row(number, column, value):
    def spoil(corner, lines):
        if corner != "typ":
            return lines
        fields = lines[number].split(",")
        fields[COLUMNS.index(column)] = value
        return lines[:number] + [",".join(fields)] + lines[number + 1:]
    return spoil


@pytest.mark.parametrize("spoil, message", [
    (drop_row(12), "no bracket of qb at slow Q=1 CLK=0 dexp"),
    (change_row(3, "low_fc", "many"), "garbled"),
    (change_row(3, "cell", "bd33_div2_1"), "does not strike"),
    (change_row(9, "clk", "1"), "does not strike"),
    (change_row(5, "corner", "slow"), "does not strike"),
    (change_row(5, "pulse", "square"), "does not strike"),
    (lambda corner, lines: lines[:1] if corner == "typ" else lines, "holds no bracket"),
])
def test_missing_or_garbled_tspc_csv_fails(tmp_path, spoil, message):
    run = write_tspc(write_run(tmp_path), spoil)
    with pytest.raises(report.ReportError, match=message):
        report.read_tspc(run)


def test_report_without_the_tspc_csv_fails(tmp_path, monkeypatch):
    run, config = signoff_run(tmp_path)
    (run / "spec" / report.TSPC_BENCH / "slow" / "qcrit_tspc.csv").unlink()
    out = tmp_path / "qcrit.rst"
    monkeypatch.chdir(ROOT)
    assert report.main(["--run", str(run), "--config", str(config), "--out", str(out)]) == 1
    assert not out.exists()
