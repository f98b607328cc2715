"""Private c4m-flexcell names the generator relies on"""

import hashlib
import inspect
import tomllib
from importlib import metadata
from pathlib import Path

import pytest
from c4m.flexcell import activecolumnscell as acc
from c4m.flexcell import factory as flexfactory
from pdkmaster.technology import primitive

from blaze_divider.canvas import bd33
from blaze_divider.cells import divider
from blaze_divider.cells.divider_layout import DividerLayout
from blaze_divider.cells.factory import MIDROW_LIFT, factory
from blaze_divider.generate import divider_widths

# sha256 of c4m-flexcell 0.4.7's _Constraints._size_transistors, of which
# SizedConstraints._size_transistors is a copy. When the library's method
# changes, compare the copy with the new text before taking the new hash.
SIZE_TRANSISTORS_SHA256 = "d7bb3fd3d32e5ebfe5129235e89552433d0640bf68cc00edacf2e5660a86bb17"

# sha256 of c4m-flexcell 0.4.7's _Constraints._place_actcols, which
# SizedConstraints._place_actcols copies with the gap and bare steps added
PLACE_ACTCOLS_SHA256 = "5ecbfb8c9084e424dc2f0595b56b747ea524b47c7524996a627bb280502faf16"

KW = inspect.Parameter.KEYWORD_ONLY


def parameters(function):
    """Names and kinds of a callable's parameters, self left out"""
    return [
        (name, p.kind) for name, p in inspect.signature(function).parameters.items()
        if name != "self"
    ]


@pytest.fixture(scope="module")
def fab():
    return factory(bd33)


@pytest.fixture(scope="module")
def constraints(fab):
    """The constraints of a hardened divider, where every override acts"""
    spec = divider.VARIANTS["bd33_div2h20_1"]
    widths = divider_widths(divider.divider_circuit("bd33_div2h20_1", spec, bd33))
    print("laying out bd33_div2h20_1 for its constraints")
    cell = fab.getcreate_cell(
        name="bd33_div2h20_1_flexcell", cell_class=DividerLayout, widths=widths, spec=spec,
    )
    return cell.layout_constraints


# Packages

def test_pins_match_the_installed_packages():
    pyproject = tomllib.loads((Path(__file__).parents[1] / "pyproject.toml").read_text())
    dependencies = pyproject["project"]["dependencies"]
    unpinned = [dependency for dependency in dependencies if dependency.count("==") != 1]
    assert not unpinned, f"not pinned to one version: {unpinned}"
    pins = dict(dependency.split("==") for dependency in dependencies)
    assert "pdkmaster-io-klayout" in pins
    for name, version in pins.items():
        print(f"{name} pinned at {version}")
        assert metadata.version(name) == version


# Active columns canvas

def test_active_columns_canvas_takes_fab_only():
    assert parameters(acc._ActiveColumnsCanvas) == [("fab", KW)]


def test_factory_keeps_its_lifted_canvas(fab):
    stdcanvas = fab.canvas
    assert isinstance(stdcanvas._ac_canvas, acc._ActiveColumnsCanvas)

    fresh = acc._ActiveColumnsCanvas(fab=fab)
    assert isinstance(fresh._midrow_height, float)
    assert stdcanvas._ac_canvas._midrow_height == pytest.approx(
        fresh._midrow_height + MIDROW_LIFT,
    )


@pytest.mark.parametrize("name", [
    "_min_nact_nwell_space", "_min_pact_nwell_enclosure", "_polyrow_width",
    "_nact_bottom", "_pact_top",
])
def test_active_columns_canvas_numbers(fab, name):
    assert isinstance(getattr(fab.canvas._ac_canvas, name), float)


# Row canvas

def test_row_canvas_numbers(fab):
    stdcanvas = fab.canvas
    assert isinstance(stdcanvas, flexfactory.StdCellCanvas)
    assert stdcanvas._cell_horplacement_grid == pytest.approx(bd33.site_width)
    assert stdcanvas._cell_height == pytest.approx(bd33.cell_height)
    assert stdcanvas._well_edge_height == pytest.approx(bd33.nwell_edge)
    assert isinstance(stdcanvas._min_active_poly_space, float)


def test_row_canvas_layers(fab):
    stdcanvas = fab.canvas
    assert isinstance(stdcanvas._pimplant, primitive.Implant)
    assert stdcanvas._nimplant is None or isinstance(stdcanvas._nimplant, primitive.Implant)
    assert isinstance(stdcanvas._active, primitive.WaferWire)
    assert isinstance(stdcanvas._contact, primitive.Via)


# Constraints

def test_constraints_signature():
    assert parameters(acc._Constraints) == [
        ("cell", KW), ("activecolumns", KW), ("polyrows", KW), ("m1rows", KW),
        ("m1columns", KW),
    ]
    assert parameters(acc._Constraints._size_transistors) == []
    assert parameters(acc._Constraints._size_sd) == []
    assert isinstance(acc._Constraints._poly_bottom, property)
    assert isinstance(acc._Constraints._poly_top, property)


def test_copied_size_transistors_is_unchanged():
    text = inspect.getsource(acc._Constraints._size_transistors)
    assert hashlib.sha256(text.encode()).hexdigest() == SIZE_TRANSISTORS_SHA256


def test_copied_place_actcols_is_unchanged():
    text = inspect.getsource(acc._Constraints._place_actcols)
    assert hashlib.sha256(text.encode()).hexdigest() == PLACE_ACTCOLS_SHA256


def test_column_step_members(fab, constraints):
    ac_canvas = fab.canvas._ac_canvas
    for name in ("_min_actgap_dx", "_min_gate_pitch", "_min_contactedgate_pitch",
                 "_min_actjog_dx", "_firstcol_dx", "_min_m1col_pitch"):
        assert isinstance(getattr(ac_canvas, name), float)
    columns = {column.name: column for column in constraints.activecolumns}
    assert columns["m_fgap"]._is_empty
    assert columns["col_mfsb"]._nsd.with_contact is False
    assert columns["col_mf"]._nsd._unplaced is not None
    assert isinstance(columns["m_vva"]._nsd, acc._VssSD)
    assert isinstance(acc.MultiM1ColumnT, type)


def test_constraints_of_a_built_cell(constraints):
    assert constraints._n_polyrows == 5
    assert constraints._poly_bottom < constraints._poly_top


def test_jogs_still_steer_column_placement():
    text = inspect.getsource(acc._Constraints._place_actcols)
    assert "_leftjog" in text and "_rightjog" in text


# Columns and transistors

def test_active_column_members(constraints):
    columns = {column.name: column for column in constraints.activecolumns}
    column = columns["col_m_up"]
    assert isinstance(column._nmos, acc._NMOS)
    assert isinstance(column._pmos, acc._PMOS)
    assert isinstance(columns["col_my_sd"]._leftjog, bool)
    assert isinstance(columns["col_my_sd"]._rightjog, bool)


def test_transistor_members(constraints):
    assert parameters(acc._MOS._set_w) == [("w", KW)]
    assert isinstance(acc._MOS._unplaced, property)
    assert acc._MOS._y.fset is not None

    pmos = {column.name: column for column in constraints.activecolumns}["col_m_up"]._pmos
    assert pmos._unplaced is not None
    assert isinstance(pmos._y, float)


# PDKMaster

def test_min_space_without_a_rule_raises_attribute_error(fab):
    # SizedConstraints catches exactly this when a kit has no active to contact space
    stdcanvas = fab.canvas
    metal5 = stdcanvas.tech.primitives["Metal5"]
    with pytest.raises(AttributeError, match="not found"):
        stdcanvas.tech.computed.min_space(primitive1=stdcanvas._active, primitive2=metal5)
