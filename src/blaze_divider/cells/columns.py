"""ActiveColumnsCell with set transistor widths"""

import math

from c4m.flexcell import activecolumnscell as acc

# Widths closer than this in um are taken as equal
WIDTH_TOLERANCE = 1e-6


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


class SizedConstraints(acc._Constraints):
    """Constraints that size each transistor from the cell's width table.

    c4m-flexcell sizes a transistor only to its least or greatest width, so
    the divider's ratios need this one override.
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
