"""TSPC divider layout on c4m-flexcell's active columns"""

from c4m.flexcell import activecolumnscell as acc

from .columns import SizedCell


class TspcLayout(SizedCell):
    """TSPC divide-by-2 laid out as one row of active columns.

    The stages form a ring (a feeds b, b feeds qb, qb feeds a), so the row
    runs Q, the first stage, the second, the third and then the clock
    buffer, and qb, the one net that comes back, runs along the middle poly
    row from the third stage to the output and first stage gates. The
    columns that this row crosses keep their NMOS gates on the two lower
    poly rows and their PMOS gates on the two upper ones. Each stage's
    diffusion ends where the next one's begins in the other well, so the
    diffusion of one stage's output shares a column with the next stage's.
    """

    def __init__(self, *, name, fab, widths):
        self.widths = widths
        super().__init__(name=name, fab=fab)

    def build_generator(self):
        ckt = self.circuit

        def net(name, external=False):
            return ckt.new_net(name=name, external=external)

        def mos(name, gate, kind):
            make = self.nmos if kind == "n" else self.pmos
            return make(name=name, net=gate, w_size="min")

        def column(name, *elements, connect=False, left=()):
            return self.activecolumn(name=name, connect=connect, elements=elements, left=left)

        def supply(name):
            return column(name, self.vss_sd(name=f"{name}_vss"), self.vdd_sd(name=f"{name}_vdd"))

        def multi(m1column):
            if isinstance(m1column, acc.MultiM1ColumnT):
                return m1column
            return m1column.multim1column

        pad, knot, pknot = self.polypad, self.m1knot, self.polyknot
        prow, mrow, mcol = self.polyrow, self.m1row, self.m1column
        nsd, psd = self.signal_nsd, self.signal_psd

        clk, q = net("CLK", True), net("Q", True)
        clkb, clkp = net("clkb"), net("clkp")
        a, a_p, b, b_n, qb, qb_n = (net(name) for name in ("a", "a_p", "b", "b_n", "qb", "qb_n"))

        # transistors
        q_n, q_p = mos("q_n", qb, "n"), mos("q_p", qb, "p")
        a_n, a_pd, a_pc = mos("a_n", qb, "n"), mos("a_pd", qb, "p"), mos("a_pc", clkp, "p")
        b_nd, b_nc, b_p = mos("b_nd", a, "n"), mos("b_nc", clkp, "n"), mos("b_p", clkp, "p")
        qb_nd, qb_nc, qb_p = mos("qb_nd", b, "n"), mos("qb_nc", clkp, "n"), mos("qb_p", b, "p")
        clkp_n, clkp_p = mos("clkp_n", clkb, "n"), mos("clkp_p", clkb, "p")
        clkb_n, clkb_p = mos("clkb_n", clk, "n"), mos("clkb_p", clk, "p")

        # source/drain regions
        q_nsd, q_psd = nsd(name="q_nsd", net=q, with_contact=True), psd(name="q_psd", net=q, with_contact=True)
        a_nsd = nsd(name="a_nsd", net=a, with_contact=True)
        ap_psd = psd(name="ap_psd", net=a_p, with_contact=False)
        b_nsd = nsd(name="b_nsd", net=b, with_contact=True)
        a_psd = psd(name="a_psd", net=a, with_contact=True)
        bn_nsd = nsd(name="bn_nsd", net=b_n, with_contact=False)
        b_psd = psd(name="b_psd", net=b, with_contact=True)
        qbn_nsd = nsd(name="qbn_nsd", net=qb_n, with_contact=False)
        qb_psd = psd(name="qb_psd", net=qb, with_contact=True)
        qb_nsd = nsd(name="qb_nsd", net=qb, with_contact=True)
        clkp_nsd = nsd(name="clkp_nsd", net=clkp, with_contact=True)
        clkp_psd = psd(name="clkp_psd", net=clkp, with_contact=True)
        clkb_nsd = nsd(name="clkb_nsd", net=clkb, with_contact=True)
        clkb_psd = psd(name="clkb_psd", net=clkb, with_contact=True)

        # output inverter, gate qb from the middle row
        col_q_sd = column("col_q_sd", q_nsd, q_psd)
        q_pin = self.m1pin(name="q_pin", elements=(q_nsd, q_psd))
        qb_knot_q = pknot(name="qb_knot_q", net=qb)
        col_q = column("col_q", q_n, qb_knot_q, q_p, connect=True)

        # first stage: a from qb while clkp is low
        qb_knot_a = pknot(name="qb_knot_a", net=qb)
        col_a_d = column("col_a_d", a_n, qb_knot_a, a_pd, connect=True)
        col_a = column("col_a", a_nsd, ap_psd)
        col_a_pc = column("col_a_pc", a_pc)
        a_knot = knot(name="a_knot", net=a)
        a_m1col = mcol(name="a_m1col", elements=(a_nsd, a_knot))

        # a's drain on the PMOS side shares its column with b's on the NMOS
        # side; a comes down to the second stage's gate on the lower clkp row
        col_ba = column("col_ba", b_nsd, a_psd)
        a_pad = pad(name="a_pad", net=a, left=(col_a_pc,))
        a_knot_p = knot(name="a_knot_p", net=a)
        a_padcol = mcol(name="a_padcol", elements=(a_knot_p, a_psd))
        a_m1row = mrow(name="a_m1row", elements=(a_knot, a_pad, a_knot_p))
        col_b_nd = column("col_b_nd", b_nd)
        a_nrow = prow(name="a_nrow", elements=(a_pad, b_nd))

        # second stage
        col_bn = column("col_bn", bn_nsd, b_psd)
        col_b_c = column("col_b_c", b_nc, b_p)

        # b reaches the third stage's gates through a Metal1 column over the
        # supply column, with a pad on the lowest and on the highest poly row
        b_npad = pad(name="b_npad", net=b, left=(col_b_c,))
        b_ppad = pad(name="b_ppad", net=b, left=(col_b_c,))
        b_knot_n, b_knot_p = knot(name="b_knot_n", net=b), knot(name="b_knot_p", net=b)
        b_m1col = mcol(name="b_m1col", elements=(b_knot_n, b_npad, b_ppad, b_knot_p))
        b_nsdrow = mrow(name="b_nsdrow", elements=(b_nsd, b_knot_n))
        b_psdrow = mrow(name="b_psdrow", elements=(b_psd, b_knot_p))
        vv1 = supply("vv1")

        # third stage
        col_qb_d = column("col_qb_d", qb_nd, qb_p, left=(b_npad, b_ppad))
        b_nrow = prow(name="b_nrow", elements=(b_npad, qb_nd))
        b_prow = prow(name="b_prow", elements=(b_ppad, qb_p))
        col_qbn = column("col_qbn", qbn_nsd, qb_psd)
        col_qb_nc = column("col_qb_nc", qb_nc)
        col_qb = column("col_qb", qb_nsd)

        # qb runs back along the middle poly row
        qb_pad = pad(name="qb_pad", net=qb, left=(col_qb_d,))
        qb_knot_p, qb_knot = knot(name="qb_knot_p", net=qb), knot(name="qb_knot", net=qb)
        qb_padcol = mcol(name="qb_padcol", elements=(qb_knot_p, qb_psd))
        qb_m1col = mcol(name="qb_m1col", elements=(qb_nsd, qb_knot))
        qb_m1row = mrow(name="qb_m1row", elements=(qb_knot_p, qb_pad, qb_knot))
        qb_row = prow(name="qb_row", elements=(qb_knot_q, qb_knot_a, qb_pad))

        # clkp reaches the NMOS gates on the lower row and the PMOS gates on
        # the upper one, from two pads beside its drain column
        clkp_lpad = pad(name="clkp_lpad", net=clkp, left=(col_qb,))
        clkp_hpad = pad(name="clkp_hpad", net=clkp, left=(col_qb,))
        clkp_lknot, clkp_hknot = knot(name="clkp_lknot", net=clkp), knot(name="clkp_hknot", net=clkp)
        clkp_m1col = mcol(name="clkp_m1col", elements=(clkp_nsd, clkp_lknot, clkp_hknot, clkp_psd))
        clkp_lm1row = mrow(name="clkp_lm1row", elements=(clkp_lpad, clkp_lknot))
        clkp_hm1row = mrow(name="clkp_hm1row", elements=(clkp_hpad, clkp_hknot))
        clkp_lrow = prow(name="clkp_lrow", elements=(b_nc, qb_nc, clkp_lpad))
        clkp_hrow = prow(name="clkp_hrow", elements=(a_pc, b_p, clkp_hpad))

        # clock buffer, mirrored from the static dividers'
        gap = column("gap")
        col_clkp_sd = column("col_clkp_sd", clkp_nsd, clkp_psd, left=(clkp_lpad, clkp_hpad))
        clkb_knot = pknot(name="clkb_knot", net=clkb)
        col_clkp = column("col_clkp", clkp_n, clkb_knot, clkp_p, connect=True)
        clk_npad = pad(name="clk_npad", net=clk, left=(col_clkp,))
        clk_ppad = pad(name="clk_ppad", net=clk, left=(col_clkp,))
        clk_pin = self.m1pin(name="clk_pin", elements=(clk_npad, clk_ppad))
        vv2 = supply("vv2")
        col_clkb = column("col_clkb", clkb_n, clkb_p, left=(clk_npad, clk_ppad))
        clk_nrow = prow(name="clk_nrow", elements=(clk_npad, clkb_n))
        clk_prow = prow(name="clk_prow", elements=(clk_ppad, clkb_p))
        col_clkb_sd = column("col_clkb_sd", clkb_nsd, clkb_psd)
        clkb_pad = pad(name="clkb_pad", net=clkb)
        clkb_m1col = mcol(name="clkb_m1col", elements=(clkb_nsd, clkb_pad, clkb_psd))
        clkb_row = prow(name="clkb_row", elements=(clkb_knot, clkb_pad))

        return self.constraints(
            activecolumns=(
                col_q_sd, col_q, supply("vv0"), col_a_d, col_a, col_a_pc, col_ba, col_b_nd,
                col_bn, col_b_c, vv1, col_qb_d, col_qbn, col_qb_nc, col_qb, gap,
                col_clkp_sd, col_clkp, vv2, col_clkb, col_clkb_sd,
            ),
            polyrows=(
                self.multipolyrow(name="prow0", rows=(b_nrow, clk_nrow)),
                self.multipolyrow(name="prow1", rows=(a_nrow, clkp_lrow)),
                self.multipolyrow(name="prow2", rows=(qb_row,)),
                self.multipolyrow(name="prow3", rows=(clkp_hrow, clkb_row)),
                self.multipolyrow(name="prow4", rows=(b_prow, clk_prow)),
            ),
            m1rows=(
                self.multim1row(name="nsdrow", rows=(b_nsdrow,)),
                self.multim1row(name="m1row1", rows=(a_m1row, clkp_lm1row)),
                self.multim1row(name="m1row2", rows=(qb_m1row,)),
                self.multim1row(name="m1row3", rows=(clkp_hm1row,)),
                self.multim1row(name="psdrow", rows=(b_psdrow,)),
            ),
            m1columns=tuple(multi(c) for c in (
                q_pin, a_m1col, a_padcol, b_m1col, qb_padcol, qb_m1col, clkp_m1col, clk_pin, clkb_m1col,
            )),
        )
