"""ActiveColumnsCell with set transistor widths"""

import math

from c4m.flexcell import activecolumnscell as acc

# Widths closer than this in um are taken as equal
WIDTH_TOLERANCE = 1e-6


def tech_grid(tech, value: float) -> float:
    """A step rounded up to the kit's grid"""
    return tech.on_grid(value, rounding="ceiling")


class WidthError(ValueError):
    """A transistor has no usable width or does not fit the row"""


def jogs(left_width: float, right_width: float) -> tuple:
    """Left and right jog of a source/drain column between two transistors.

    The column's diffusion takes the wider transistor's height, so it steps
    down on the side of the narrower one. Equal widths need no step.
    """
    if right_width > left_width + WIDTH_TOLERANCE:
        return (True, False)
    if left_width > right_width + WIDTH_TOLERANCE:
        return (False, True)
    return (False, False)


def check_width(cell_name: str, name: str, widths: dict, w_max: float) -> float:
    """A transistor's width from the table, refused unless it fits the row"""
    if name not in widths:
        raise WidthError(f"{cell_name}: {name} has no width")
    w = widths[name]
    if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w) or w <= 0:
        raise WidthError(f"{cell_name}: {name} has width {w!r}, not a positive number of um")
    if w > w_max + WIDTH_TOLERANCE:
        raise WidthError(f"{cell_name}: {name} is {w} um wide, the row leaves {w_max:.3f} um")
    return w


def gap_step(columns, index: int, active, space: float):
    """The step into and out of the empty column at index, or None.

    An empty column between two source/drain columns only parts their
    diffusions, so Act.b and the two diffusions' widths set its step, not the
    contacted gate pitch. None leaves the column to c4m-flexcell's step.
    """
    if index <= 0 or index >= len(columns) - 1 or not columns[index]._is_empty:
        return None
    left, right = columns[index - 1], columns[index + 1]
    if left._rightjog or right._leftjog:
        return None
    halves = []
    for column in (left, right):
        sds = [sd for sd in (column._nsd, column._psd) if sd is not None]
        if column._nmos is not None or column._pmos is not None or not sds:
            return None
        if any(sd._unplaced is None for sd in sds):
            return None
        halves.append(max(0.5 * sd._unplaced.bounds(mask=active.mask).width for sd in sds))
    return 0.5 * (halves[0] + space + halves[1])


def row_parts(column):
    """What the column holds in the NMOS and the PMOS row: gate, contact, bare or None"""
    parts = []
    for mos, sd in ((column._nmos, column._nsd), (column._pmos, column._psd)):
        if mos is not None:
            parts.append("gate")
        elif sd is None:
            parts.append(None)
        elif not sd.with_contact:
            parts.append("bare")
        else:
            parts.append("contact")
    return parts


def bare_step(left, right) -> bool:
    """Whether two neighbouring columns may sit half an uncontacted gate pitch apart.

    Only a gate beside a source/drain without a contact, or a row with nothing
    in one of the two, allows it: Gat.b1 then parts the gates, and no contact
    needs Cnt.f. At least one row must hold such a gate.
    """
    if left._rightjog or right._leftjog:
        return False
    pairs = list(zip(row_parts(left), row_parts(right)))
    allowed = {("gate", "bare"), ("bare", "gate")}
    gated = False
    for pair in pairs:
        if None in pair:
            continue
        if pair not in allowed:
            return False
        gated = True
    return gated


class SizedConstraints(acc._Constraints):
    """Constraints that size each transistor from the cell's width table.

    c4m-flexcell sizes a transistor only to its least or greatest width, so
    the divider's ratios need the sizing override. Its column placement
    steps every column by half the contacted gate pitch, so the placement
    override takes the kit's smaller steps where a gap or a bare
    source/drain allows them.
    """

    def _size_transistors(self) -> None:
        cell = self.cell
        tech = cell.tech
        canvas = cell.canvas
        ac_canvas = cell.ac_canvas
        active = canvas._active

        # Bound the diffusion by the well edge and the poly rows
        nact_top = canvas._well_edge_height - ac_canvas._min_nact_nwell_space
        pact_bottom = canvas._well_edge_height + ac_canvas._min_pact_nwell_enclosure
        if self._n_polyrows > 0:
            contact = canvas._contact
            space = canvas._min_active_poly_space

            # PDKMaster raises AttributeError when the kit has no active to
            # contact space, so only the active to poly space applies then
            try:
                contact_space = tech.computed.min_space(primitive1=active, primitive2=contact)
            except AttributeError:
                pass
            else:
                space = max(
                    space, contact_space - 0.5 * (ac_canvas._polyrow_width - contact.width),
                )
            nact_top = min(nact_top, self._poly_bottom - space)
            pact_bottom = max(pact_bottom, self._poly_top + space)
        w_nmos_max = nact_top - ac_canvas._nact_bottom
        w_pmos_max = ac_canvas._pact_top - pact_bottom
        self.width_limits = (w_nmos_max, w_pmos_max)

        # Size and place each transistor
        widths = cell.widths
        sized = set()
        for actcol in self.activecolumns:
            for mos, w_max, place in (
                (actcol._nmos, w_nmos_max, "bottom"),
                (actcol._pmos, w_pmos_max, "top"),
            ):
                if mos is None:
                    continue
                w = check_width(cell.name, mos.name, widths, w_max)
                sized.add(mos.name)
                mos._set_w(w=w)
                act_bb = mos._unplaced.bounds(mask=active.mask)
                if place == "bottom":
                    mos._y = ac_canvas._nact_bottom - act_bb.bottom
                else:
                    mos._y = ac_canvas._pact_top - act_bb.top

        # Refuse widths that name no transistor of the cell
        unused = sorted(set(widths) - sized)
        if unused:
            raise WidthError(f"{cell.name}: no transistor named {', '.join(unused)}")

    def _size_sd(self) -> None:
        super()._size_sd()

        # Give room for a step in the diffusion between unequal transistors
        widths = self.cell.widths
        columns = self.activecolumns
        for i in range(1, len(columns) - 1):
            left, right = columns[i - 1], columns[i + 1]
            for left_mos, right_mos in (
                (left._nmos, right._nmos), (left._pmos, right._pmos),
            ):
                if left_mos is None or right_mos is None:
                    continue
                left_jog, right_jog = jogs(widths[left_mos.name], widths[right_mos.name])
                columns[i]._leftjog = columns[i]._leftjog or left_jog
                columns[i]._rightjog = columns[i]._rightjog or right_jog


    async def _place_actcols(self) -> None:
        """c4m-flexcell's column placement, with narrow gaps and bare steps"""
        cell = self.cell
        canvas = cell.canvas
        ac_canvas = cell.ac_canvas
        poly = canvas._poly
        columns = self.activecolumns

        active = canvas._active
        space = active.min_space

        x = None
        prev_rightjog = False
        prev_gap = False
        prev_step = None
        for index, actcol in enumerate(columns):
            step = gap_step(columns, index, active, space)
            if x is None:
                x = ac_canvas._firstcol_dx
            elif step is not None or prev_step is not None:
                x += tech_grid(cell.tech, step if step is not None else prev_step)
            elif bare_step(columns[index - 1], actcol):
                x += 0.5 * ac_canvas._min_gate_pitch
            else:
                dxs = [0.5 * ac_canvas._min_contactedgate_pitch]
                if actcol._leftjog or prev_rightjog:
                    dxs.append(ac_canvas._min_actjog_dx)
                is_gap = (
                    (actcol._nsd is None and actcol._nmos is None)
                    or (actcol._psd is None and actcol._pmos is None)
                )
                if prev_gap or is_gap:
                    dxs.append(ac_canvas._min_actgap_dx)
                x += max(dxs)
            prev_gap = actcol._is_empty or (
                (actcol._nsd is None and actcol._nmos is None)
                or (actcol._psd is None and actcol._pmos is None)
            )
            prev_step = step
            prev_rightjog = actcol._rightjog

            # Keep clear of the poly pads and Metal1 columns placed to the left
            left_vals = []
            for elem in actcol._left:
                elem_x = await elem._wait4x()
                v = None
                if isinstance(elem, acc._PolyContact):
                    if actcol._nmos is not None or actcol._pmos is not None:
                        bb = elem._placed.bounds(mask=poly.mask)
                        v = bb.right + poly.min_space + 0.5 * canvas.l
                    if (
                        (actcol._nsd is not None and actcol._nsd.with_contact)
                        or (actcol._psd is not None and actcol._psd.with_contact)
                    ):
                        v2 = elem_x + ac_canvas._min_m1col_pitch
                        v = v2 if v is None else max(v, v2)
                elif isinstance(elem, (acc.M1ColumnT, acc.MultiM1ColumnT)):
                    v = elem_x + ac_canvas._min_m1col_pitch
                else:
                    raise RuntimeError(f"{cell.name}: column {actcol.name} is left of a {type(elem)}")
                left_vals.append(v)
            actcol._x = x = max((x, *left_vals))


class SizedCell(acc.ActiveColumnsCell):
    """An ActiveColumnsCell whose transistors take widths from `widths`.

    The constraints that laid the cell out stay in `layout_constraints`.
    """

    widths: dict = {}
    layout_constraints = None

    def constraints(self, *, activecolumns, polyrows, m1rows, m1columns):
        self.layout_constraints = SizedConstraints(
            cell=self, activecolumns=activecolumns, polyrows=polyrows,
            m1rows=m1rows, m1columns=m1columns,
        )
        return self.layout_constraints
