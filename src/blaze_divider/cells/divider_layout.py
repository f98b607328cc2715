"""Divider layout on c4m-flexcell's active columns"""

from c4m.flexcell import activecolumnscell as acc

from .columns import SizedCell


class DividerLayout(SizedCell):
    """Static divide-by-2 laid out as one row of active columns.

    The layout follows the two switches of LatchSpec that change the circuit's
    nets. With split_feedback, the feedback node PREFIX_f joins its NMOS and
    PMOS drains, and m_x hops over that join in poly; without it the two
    nodes stay apart as PREFIX_fn and PREFIX_fp. With stacked_nmos, a second
    NMOS PREFIX_fb_n2 sits under the feedback NMOS, and the stack's second
    finger, PREFIX_fb_nb over PREFIX_fb_n2b, meets the feedback node on the
    NMOS side, so the width table must hold both fingers. The other two
    steps change widths only: the parallel PMOS is drawn as extra width of
    the upper inverter's PMOS, which LVS merges with the schematic's two
    parallel devices, and lower_pmos_ratio widens the feedback PMOS.
    """

    def __init__(self, *, name, fab, widths, spec):
        self.widths = widths
        self.spec = spec
        super().__init__(name=name, fab=fab)

    def _finger(self, prefix, gate_net, f_net, knot_f):
        """The stack's second finger: columns after the VSS column and a Metal1 join.

        Return the two gates, the columns (second stack, a second feedback
        diffusion, a diffusion break and a supply column for the upper
        inverter), the Metal1 row that joins the feedback node at knot_f, and
        the Metal1 column of the second feedback diffusion.
        """
        ckt = self.circuit
        fsb = ckt.new_net(name=f"{prefix}_fsb", external=False)
        n2b = self.nmos(name=f"{prefix}_fb_n2b", net=gate_net, w_size="min")
        nb = self.nmos(name=f"{prefix}_fb_nb", net=gate_net, w_size="min")
        f2_nsd = self.signal_nsd(name=f"{prefix}f2_nsd", net=f_net, with_contact=True)
        columns = [
            self.activecolumn(name=f"col_{prefix}_fb2b", connect=False, elements=(n2b,), left=()),
            self.activecolumn(name=f"col_{prefix}fsb", connect=False, elements=(
                self.signal_nsd(name=f"{prefix}fsb_nsd", net=fsb, with_contact=False),
            ), left=()),
            self.activecolumn(name=f"col_{prefix}_fbb", connect=False, elements=(nb,), left=()),
            self.activecolumn(name=f"col_{prefix}f2", connect=False,
                              elements=(f2_nsd,), left=()),
            self.activecolumn(name=f"{prefix}_fgap", connect=False, elements=(), left=()),
            self.activecolumn(name=f"{prefix}_fvv", connect=False, elements=(
                self.vss_sd(name=f"{prefix}_fvv_vss"), self.vdd_sd(name=f"{prefix}_fvv_vdd"),
            ), left=()),
        ]
        knot_f2 = self.m1knot(name=f"{prefix}f2_knot", net=f_net)
        column = self.m1column(name=f"{prefix}f2_m1col", elements=(f2_nsd, knot_f2))
        row = self.m1row(name=f"{prefix}f_frow", elements=(knot_f, knot_f2))
        return [n2b, nb], columns, row, column

    def build_generator(self):
        ckt = self.circuit
        split, stacked = self.spec.split_feedback, self.spec.stacked_nmos

        def net(name, external=False):
            return ckt.new_net(name=name, external=external)

        def mos(name, gate, kind):
            make = self.nmos if kind == "n" else self.pmos
            return make(name=name, net=gate, w_size="min")

        def sds(name, node, contact=True):
            return (
                self.signal_nsd(name=f"{name}_nsd", net=node, with_contact=contact),
                self.signal_psd(name=f"{name}_psd", net=node, with_contact=contact),
            )

        def column(name, *elements, connect=False, left=()):
            return self.activecolumn(name=name, connect=connect, elements=elements, left=left)

        # Pass Metal1 columns at one x as one multi-column
        def multi(m1column):
            if isinstance(m1column, acc.MultiM1ColumnT):
                return m1column
            return m1column.multim1column

        def supply(name):
            return column(name, self.vss_sd(name=f"{name}_vss"), self.vdd_sd(name=f"{name}_vdd"))

        # The slave stacks' VSS column has no PMOS beside it, so it takes no VDD contact
        def stack_supply(name):
            if not stacked:
                return supply(name)
            return column(name, self.vss_sd(name=f"{name}_vss"))

        pad, knot, pknot = self.polypad, self.m1knot, self.polyknot
        prow, mrow, mcol = self.polyrow, self.m1row, self.m1column

        clk, q, qm = net("CLK", True), net("Q", True), net("qm")
        clkb, clkp = net("clkb"), net("clkp")
        m_x, m_y, s_x, s_y = net("m_x"), net("m_y"), net("s_x"), net("s_y")

        # transistors
        clkb_n, clkb_p = mos("clkb_n", clk, "n"), mos("clkb_p", clk, "p")
        clkp_n, clkp_p = mos("clkp_n", clkb, "n"), mos("clkp_p", clkb, "p")
        q_n, q_p = mos("q_n", s_y, "n"), mos("q_p", s_y, "p")
        qm_n, qm_p = mos("qm_n", s_y, "n"), mos("qm_p", s_y, "p")
        m_in_n, m_in_p = mos("m_in_n", clkb, "n"), mos("m_in_p", clkp, "p")
        m_fc_n, m_fc_p = mos("m_fc_n", clkp, "n"), mos("m_fc_p", clkb, "p")
        m_fb_n, m_fb_p = mos("m_fb_n", m_y, "n"), mos("m_fb_p", m_y, "p")
        m_up_n, m_up_p = mos("m_up_n", m_x, "n"), mos("m_up_p", m_x, "p")
        s_in_n, s_in_p = mos("s_in_n", clkp, "n"), mos("s_in_p", clkb, "p")
        s_fc_n, s_fc_p = mos("s_fc_n", clkb, "n"), mos("s_fc_p", clkp, "p")
        s_fb_n, s_fb_p = mos("s_fb_n", s_y, "n"), mos("s_fb_p", s_y, "p")
        s_up_n, s_up_p = mos("s_up_n", s_x, "n"), mos("s_up_p", s_x, "p")

        # source/drain regions
        clkb_nsd, clkb_psd = sds("clkb", clkb)
        clkp_nsd, clkp_psd = sds("clkp", clkp)
        q_nsd, q_psd = sds("q", q)
        qm_nsd, qm_psd = sds("qm", qm)
        mx_nsd, mx_psd = sds("mx", m_x)
        my_nsd, my_psd = sds("my", m_y)
        sx_nsd, sx_psd = sds("sx", s_x)
        sy_nsd, sy_psd = sds("sy", s_y)
        # Contact the feedback node where Metal1 joins it. Either switch
        # contacts both of the master's sides and the slave's NMOS side, where
        # the slave's stack meets the node; the slave's PMOS side takes a
        # contact only with split_feedback.
        if split:
            m_fn = m_fp = net("m_f")
            s_fn = s_fp = net("s_f")
        else:
            m_fn, m_fp, s_fn, s_fp = net("m_fn"), net("m_fp"), net("s_fn"), net("s_fp")
        joined = split or stacked
        mf_nsd = self.signal_nsd(name="mf_nsd", net=m_fn, with_contact=joined)
        mf_psd = self.signal_psd(name="mf_psd", net=m_fp, with_contact=joined)
        sf_nsd = self.signal_nsd(name="sf_nsd", net=s_fn, with_contact=joined)
        sf_psd = self.signal_psd(name="sf_psd", net=s_fp, with_contact=split)

        # CLK input and the clkb inverter
        clk_npad, clk_ppad = pad(name="clk_npad", net=clk), pad(name="clk_ppad", net=clk)
        col_clkb_sd = column("col_clkb_sd", clkb_nsd, clkb_psd)
        col_clkb = column("col_clkb", clkb_n, clkb_p)
        clk_nrow = prow(name="clk_nrow", elements=(clkb_n, clk_npad))
        clk_prow = prow(name="clk_prow", elements=(clkb_p, clk_ppad))
        clk_pin = self.m1pin(name="clk_pin", elements=(clk_npad, clk_ppad))

        # clkp inverter
        clkb_pad0 = pad(name="clkb_pad0", net=clkb)
        clkb_knot = pknot(name="clkb_knot", net=clkb)
        col_clkp = column("col_clkp", clkp_n, clkb_knot, clkp_p, connect=True,
                          left=(clk_npad, clk_ppad))
        clkb_m1col0 = mcol(name="clkb_m1col0", elements=(clkb_nsd, clkb_pad0, clkb_psd))
        clkp_knot = knot(name="clkp_knot", net=clkp)
        clkp_pad0 = pad(name="clkp_pad0", net=clkp, left=col_clkp)
        col_clkp_sd = column("col_clkp_sd", clkp_nsd, clkp_psd)
        clkp_sdm1col = mcol(name="clkp_sdm1col", elements=(clkp_nsd, clkp_knot, clkp_psd))
        clkp_m1row = mrow(name="clkp_m1row", elements=(clkp_knot, clkp_pad0))

        gap = column("gap")

        # Q's diffusion ends at the gap, so that only q_n and q_p reach Q, and
        # qm's diffusion is the one that the master's input gate shares
        col_q_sd = column("col_q_sd", q_nsd, q_psd, left=(clkp_pad0,))
        col_q = column("col_q", q_n, q_p)
        col_qm = column("col_qm", qm_n, qm_p)
        col_qm_sd = column("col_qm_sd", qm_nsd, qm_psd)
        q_pin = self.m1pin(name="q_pin", elements=(q_nsd, q_psd))
        qm_m1col = mcol(name="qm_m1col", elements=(qm_nsd, qm_psd))

        # Join the output inverter's and the master's own inverter's gates
        # between them, above their VSS and VDD column, whose contacts lie
        # under the rails; the gap then only parts two diffusions
        qg_npad = pad(name="qg_npad", net=s_y, left=(col_q,))
        qg_ppad = pad(name="qg_ppad", net=s_y, left=(col_q,))
        sy_lpad = pad(name="sy_lpad", net=s_y, left=(col_q,))
        q_nrow = prow(name="q_nrow", elements=(q_n, qg_npad, qm_n))
        q_prow = prow(name="q_prow", elements=(q_p, qg_ppad, qm_p))
        qg_m1col = mcol(name="qg_m1col", elements=(qg_npad, sy_lpad, qg_ppad))

        # master input gate; its gate pads sit over qm's diffusion, one Metal1
        # pitch apart, so that the clocked pair beside it keeps the contacted pitch
        col_m_in = column("col_m_in", m_in_n, m_in_p)
        col_mx_sd = column("col_mx_sd", mx_nsd, mx_psd)
        clkb_npad1 = pad(name="clkb_npad1", net=clkb, left=(col_qm,))
        clkb_pad1 = pad(name="clkb_pad1", net=clkb)
        m_in_nrow = prow(name="m_in_nrow", elements=(clkb_npad1, m_in_n))
        clkb_m1col1 = mcol(name="clkb_m1col1", elements=(clkb_npad1, clkb_pad1))
        clkp_pad1 = pad(name="clkp_pad1", net=clkp)
        clkp_ppad0 = pad(name="clkp_ppad0", net=clkp, left=(col_qm,))
        m_in_prow = prow(name="m_in_prow", elements=(m_in_p, clkp_ppad0))
        clkp_pm1col0 = mcol(name="clkp_pm1col0", elements=(clkp_pad1, clkp_ppad0))

        # master feedback clocked pair
        col_m_fc = column("col_m_fc", m_fc_n, m_fc_p, left=(clkp_ppad0,))

        # m_x leaves its column on the PMOS row. A stacked latch takes it on
        # to the upper inverter on the Metal1 row between the feedback node's
        # NMOS and PMOS joins, and a split latch takes it under the node's
        # drains in poly, because they are joined there
        mx_knot0, mx_knot1, mx_knot2 = (knot(name=f"mx_knot{i}", net=m_x) for i in range(3))
        mx_nsdrow = mrow(name="mx_nsdrow", elements=(mx_nsd, mx_knot0))
        hop_rows, hop_cols, mx_psdrows, mf_nrows, mf_prows, f_rows = [], [], [], [], [], []
        if stacked and not split:
            mx_knot3 = knot(name="mx_knot3", net=m_x)
            mx_m1col0 = mcol(name="mx_m1col0", elements=(mx_knot0, mx_knot3, mx_knot1))
            f_rows.append(mrow(name="mx_frow", elements=(mx_knot3, mx_knot2)))
        else:
            mx_m1col0 = mcol(name="mx_m1col0", elements=(mx_knot0, mx_knot1))
        if split:
            # The master's feedback node joins its drains beside the clocked
            # pair, and m_x hops over it in poly
            mx_knota, mx_knotb = knot(name="mx_knota", net=m_x), knot(name="mx_knotb", net=m_x)
            mx_hopl = pad(name="mx_hopl", net=m_x, left=col_m_fc)
            mx_hopcol_l = mcol(name="mx_hopcol_l", elements=(mx_hopl, mx_knota))
            col_mf = column("col_mf", mf_nsd, mf_psd, left=(mx_hopcol_l,))
            if stacked:
                mf_nknot, mf_pknot = knot(name="mf_nknot", net=m_fn), knot(name="mf_pknot", net=m_fp)
                mf_m1col = mcol(name="mf_m1col", elements=(mf_nsd, mf_nknot, mf_pknot, mf_psd))
            else:
                mf_m1col = mcol(name="mf_m1col", elements=(mf_nsd, mf_psd))
            mx_hopr = pad(name="mx_hopr", net=m_x, left=(mf_m1col,))
            hop_rows.append(prow(name="mx_hop", elements=(mx_hopl, mx_hopr)))
            mx_psdrows.append(mrow(name="mx_psdrow", elements=(mx_psd, mx_knot1, mx_knota)))

            # Come back up to the Metal1 row that the stack leaves free, or to the PMOS row
            if stacked:
                mx_hopcol_r = mcol(name="mx_hopcol_r", elements=(mx_knotb, mx_hopr))
                f_rows.append(mrow(name="mx_frow", elements=(mx_knotb, mx_knot2)))
            else:
                mx_hopcol_r = mcol(name="mx_hopcol_r", elements=(mx_hopr, mx_knotb))
                mx_psdrows.append(mrow(name="mx_psdrow_r", elements=(mx_knotb, mx_knot2)))
            hop_cols += [mx_hopcol_l, mf_m1col, mx_hopcol_r]
        elif stacked:
            # Keep the NMOS and PMOS joins apart, so that m_x passes between them
            col_mf = column("col_mf", mf_nsd, mf_psd, left=(mx_m1col0,))
            mf_nknot, mf_pknot = knot(name="mf_nknot", net=m_fn), knot(name="mf_pknot", net=m_fp)
            hop_cols.append(self.multim1column(name="mf_m1cols", columns=(
                mcol(name="mf_ncol", elements=(mf_nsd, mf_nknot)),
                mcol(name="mf_pcol", elements=(mf_pknot, mf_psd)),
            )))
            mx_psdrows.append(mrow(name="mx_psdrow", elements=(mx_psd, mx_knot1)))
        else:
            col_mf = column("col_mf", mf_nsd, mf_psd)
            mx_psdrows.append(mrow(name="mx_psdrow", elements=(mx_psd, mx_knot1, mx_knot2)))

        if stacked:
            # The master's feedback node is drawn twice: beside the clocked pair,
            # and between the two stacks, which meet there. The second one joins
            # the first in Metal1 below and above the row that takes m_x on, so
            # the two stacks need no diffusion break of their own.
            # Run the stacks from VSS to the feedback node and back to VSS
            m_fb_n2, m_fb_nb, m_fb_n2b = (mos(f"m_fb_{tail}", m_y, "n") for tail in ("n2", "nb", "n2b"))
            m_fs, m_fsb = net("m_fs"), net("m_fsb")
            mfm_nsd = self.signal_nsd(name="mfm_nsd", net=m_fn, with_contact=True)
            mfm_psd = self.signal_psd(name="mfm_psd", net=m_fp, with_contact=True)
            col_m_fb = column("col_m_fb", m_fb_n, m_fb_p)
            master_cols = [
                col_mf,
                column("m_fgap"),
                column("m_vva", self.vss_sd(name="m_vva_vss")),
                column("col_m_fb2", m_fb_n2),
                column("col_mfs", self.signal_nsd(name="mfs_nsd", net=m_fs, with_contact=False),
                       self.vdd_sd(name="mfs_vdd")),
                col_m_fb,
                column("col_mfm", mfm_nsd, mfm_psd),
                column("col_m_fbb", m_fb_nb),
                column("col_mfsb", self.signal_nsd(name="mfsb_nsd", net=m_fsb, with_contact=False)),
                column("col_m_fb2b", m_fb_n2b),
                supply("vv2"),
            ]
            m_last = master_cols[-2]
            mfm_nknot, mfm_pknot = knot(name="mfm_nknot", net=m_fn), knot(name="mfm_pknot", net=m_fp)
            mfm_m1cols = self.multim1column(name="mfm_m1cols", columns=(
                mcol(name="mfm_ncol", elements=(mfm_nsd, mfm_nknot)),
                mcol(name="mfm_pcol", elements=(mfm_pknot, mfm_psd)),
            ))
            mf_nrows.append(mrow(name="mf_nrow", elements=(mf_nknot, mfm_nknot)))
            mf_prows.append(mrow(name="mf_prow", elements=(mf_pknot, mfm_pknot)))
            hop_cols.append(mfm_m1cols)

            my_npad = pad(name="my_npad", net=m_y, left=(m_last,))
            my_ppad = pad(name="my_ppad", net=m_y, left=(m_last,))
            m_fb_nrow = prow(name="m_fb_nrow", elements=(
                m_fb_n2, m_fb_n, m_fb_nb, m_fb_n2b, my_npad,
            ))
        else:
            # master feedback inverter, gate m_y. Its PMOS gate runs to its pad
            # on the poly row of m_x's hop, so it keeps clear of the hop's pad.
            col_m_fb = column("col_m_fb", m_fb_n, m_fb_p, left=(mx_hopr,) if split else ())
            master_cols = [col_mf, col_m_fb, supply("vv2")]
            m_last = col_m_fb
            my_npad = pad(name="my_npad", net=m_y, left=col_m_fb)
            my_ppad = pad(name="my_ppad", net=m_y, left=col_m_fb)
            m_fb_nrow = prow(name="m_fb_nrow", elements=(m_fb_n, my_npad))
        m_fb_prow = prow(name="m_fb_prow", elements=(m_fb_p, my_ppad))

        # master upper inverter, gate m_x
        mx_npad = pad(name="mx_npad", net=m_x, left=(m_last, my_npad))
        mx_ppad = pad(name="mx_ppad", net=m_x, left=(m_last, my_ppad))
        # List the column's members from the bottom up; a stacked latch brings
        # m_x in between the pads
        mx_members = (mx_npad, mx_knot2, mx_ppad) if stacked else (mx_npad, mx_ppad, mx_knot2)
        mx_m1col1 = mcol(name="mx_m1col1", elements=mx_members)
        m_up_nrow = prow(name="m_up_nrow", elements=(mx_npad, m_up_n))
        m_up_prow = prow(name="m_up_prow", elements=(mx_ppad, m_up_p))
        col_m_up = column("col_m_up", m_up_n, m_up_p, left=(my_npad, my_ppad))

        # m_y; in a stacked latch m_x passes between its two pads, so the
        # PMOS pad reaches m_y's diffusion over the top
        my_knot0 = knot(name="my_knot0", net=m_y)
        col_my_sd = column("col_my_sd", my_nsd, my_psd, left=(mx_npad, mx_ppad))
        my_nsdrow = mrow(name="my_nsdrow", elements=(my_knot0, my_nsd))
        my_m1col1 = mcol(name="my_m1col1", elements=(my_nsd, my_psd))
        my_psdrows = []
        if stacked:
            my_pknot = knot(name="my_pknot", net=m_y)
            my_m1col0 = self.multim1column(name="my_m1cols", columns=(
                mcol(name="my_ncol", elements=(my_knot0, my_npad)),
                mcol(name="my_pcol", elements=(my_ppad, my_pknot)),
            ))
            my_psdrows.append(mrow(name="my_psdrow", elements=(my_pknot, my_psd)))
        else:
            my_m1col0 = mcol(name="my_m1col0", elements=(my_knot0, my_npad, my_ppad))

        # slave input gate
        col_s_in = column("col_s_in", s_in_n, s_in_p, left=(clkb_pad1,))
        col_sx_sd = column("col_sx_sd", sx_nsd, sx_psd)

        # clkp to the slave's feedback PMOS
        clkp_pad2 = pad(name="clkp_pad2", net=clkp, left=my_m1col1)
        clkp_ppad1 = pad(name="clkp_ppad1", net=clkp, left=col_s_in)
        clkp_pknot1 = knot(name="clkp_pknot1", net=clkp)
        clkp_pm1row1 = mrow(name="clkp_pm1row1", elements=(clkp_pknot1, clkp_ppad1))
        clkp_pm1col1 = mcol(name="clkp_pm1col1", elements=(clkp_pad2, clkp_pknot1))
        clkp_row = prow(name="clkp_row", elements=(clkp_pad0, clkp_pad1, m_fc_n, s_in_n, clkp_pad2))

        # clkb to the slave's feedback NMOS
        clkb_pad2 = pad(name="clkb_pad2", net=clkb)
        clkb_npad2 = pad(name="clkb_npad2", net=clkb, left=col_s_in)
        col_s_fc = column("col_s_fc", s_fc_n, s_fc_p)
        s_fc_nrow = prow(name="s_fc_nrow", elements=(s_fc_n, clkb_npad2))
        s_fc_prow = prow(name="s_fc_prow", elements=(clkp_ppad1, s_fc_p))
        clkb_m1col2 = mcol(name="clkb_m1col2", elements=(clkb_npad2, clkb_pad2))
        clkb_row = prow(name="clkb_row", elements=(
            clkb_pad0, clkb_knot, clkb_pad1, m_fc_p, s_in_p, clkb_pad2,
        ))

        # s_x runs to the slave's upper inverter in poly
        sx_knot0, sx_knot1 = knot(name="sx_knot0", net=s_x), knot(name="sx_knot1", net=s_x)
        sx_knot = pknot(name="sx_knot", net=s_x)
        # The pad keeps a Metal1 pitch from clkb_m1col2, whose pads sit on other poly rows
        sx_pad = pad(name="sx_pad", net=s_x)
        sx_prow = prow(name="sx_prow", elements=(sx_pad, sx_knot))
        sx_nsdrow = mrow(name="sx_nsdrow", elements=(sx_nsd, sx_knot0))
        sx_psdrow = mrow(name="sx_psdrow", elements=(sx_psd, sx_knot1))
        sx_m1col = mcol(name="sx_m1col", elements=(sx_knot0, sx_pad, sx_knot1))

        # slave feedback
        slave_cols = []
        if joined:
            col_sf = column("col_sf", sf_nsd, sf_psd, left=(sx_m1col,))
            sf_knot = knot(name="sf_knot", net=s_fn) if stacked else None
            members = (sf_nsd, sf_knot, sf_psd if split else None)
            sf_m1col = mcol(name="sf_m1col", elements=tuple(m for m in members if m is not None))
            hop_cols_s = [sf_m1col]
        else:
            col_sf = column("col_sf", sf_nsd, sf_psd)
            hop_cols_s = []
        col_s_fb = column("col_s_fb", s_fb_n, s_fb_p, left=(clkb_pad2,) + tuple(hop_cols_s))
        slave_cols.append(col_s_fb)

        # s_y
        sy_knot0, sy_knot1 = knot(name="sy_knot0", net=s_y), knot(name="sy_knot1", net=s_y)
        after_vv3 = []
        if stacked:
            s_fb_n2 = mos("s_fb_n2", s_y, "n")
            s_fs = net("s_fs")
            col_sfs = column("col_sfs", self.signal_nsd(name="sfs_nsd", net=s_fs, with_contact=False),
                             self.vdd_sd(name="sfs_vdd"))
            col_s_fb2 = column("col_s_fb2", s_fb_n2)
            slave_cols += [col_sfs, col_s_fb2]
            extra, after_vv3, sf2_row, sf2_m1col = self._finger("s", s_y, s_fn, sf_knot)
            f_rows.append(sf2_row)
            hop_cols_s.append(sf2_m1col)
            last = (after_vv3[2], sf2_m1col)
            sy_npad = pad(name="sy_npad", net=s_y, left=(sx_m1col, clkb_npad2, *last))
            s_fb_nrow = prow(name="s_fb_nrow", elements=(s_fb_n, s_fb_n2, *extra, sy_npad))
            sy_ppad = pad(name="sy_ppad", net=s_y, left=(sx_m1col, clkb_pad2, *last))
            sy_rpad = pad(name="sy_rpad", net=s_y, left=(sx_m1col, *last))
        else:
            sy_npad = pad(name="sy_npad", net=s_y, left=(sx_m1col, clkb_npad2, col_s_fc))
            sy_ppad = pad(name="sy_ppad", net=s_y, left=(sx_m1col, clkb_pad2, col_s_fc))
            sy_rpad = pad(name="sy_rpad", net=s_y, left=(sx_m1col, col_s_fc))
            s_fb_nrow = prow(name="s_fb_nrow", elements=(sy_npad, s_fb_n))
        s_fb_prow = prow(name="s_fb_prow", elements=(sy_ppad, s_fb_p))
        col_sy_sd = column("col_sy_sd", sy_nsd, sy_psd, left=sx_pad)
        sy_nsdrow = mrow(name="sy_nsdrow", elements=(sy_knot0, sy_nsd))
        sy_psdrow = mrow(name="sy_psdrow", elements=(sy_knot1, sy_psd))
        sy_m1col = mcol(name="sy_m1col", elements=(sy_knot0, sy_npad, sy_rpad, sy_ppad, sy_knot1))
        sy_row = prow(name="sy_row", elements=(sy_lpad, sy_rpad))

        # slave upper inverter, gate s_x
        col_s_up = column("col_s_up", s_up_n, sx_knot, s_up_p, connect=True,
                          left=(sy_npad, sy_ppad))

        return self.constraints(
            activecolumns=(
                col_clkb_sd, col_clkb, supply("vv0"), col_clkp, col_clkp_sd, gap,
                col_q_sd, col_q, supply("vv1"), col_qm, col_qm_sd, col_m_in, col_mx_sd,
                col_m_fc, *master_cols, col_m_up,
                col_my_sd, col_s_in, col_sx_sd, col_s_fc, col_sf, *slave_cols, stack_supply("vv3"),
                *after_vv3, col_s_up, col_sy_sd,
            ),
            polyrows=(
                self.multipolyrow(name="prow0", rows=(
                    q_nrow, m_in_nrow, m_fb_nrow, m_up_nrow, s_fc_nrow, s_fb_nrow, clk_nrow,
                )),
                self.multipolyrow(name="prow1", rows=(clkp_row, sx_prow)),
                self.multipolyrow(name="prow2", rows=(sy_row,)),
                self.multipolyrow(name="prow3", rows=(clkb_row,)),
                self.multipolyrow(name="prow4", rows=(
                    clk_prow, q_prow, m_in_prow, *hop_rows, m_fb_prow, m_up_prow, s_fc_prow,
                    s_fb_prow,
                )),
            ),
            m1rows=(
                self.multim1row(name="nsdrow", rows=(mx_nsdrow, *mf_nrows, my_nsdrow, sx_nsdrow)),
                self.multim1row(name="nsdrowmax", rows=sy_nsdrow),
                clkp_m1row.multim1row,
                *([self.multim1row(name="fm1row", rows=tuple(f_rows))] if f_rows else []),
                self.multim1row(name="pm1row", rows=(clkp_pm1row1,)),
                self.multim1row(name="psdrow", rows=(*mx_psdrows, *mf_prows, sx_psdrow)),
                self.multim1row(name="psdrowmax", rows=(*my_psdrows, sy_psdrow)),
            ),
            m1columns=tuple(multi(c) for c in (
                clkb_m1col0, clk_pin, clkp_sdm1col, q_pin, qg_m1col, qm_m1col,
                clkb_m1col1, clkp_pm1col0, mx_m1col0, *hop_cols, my_m1col0,
                mx_m1col1, my_m1col1, clkp_pm1col1, clkb_m1col2,
                sx_m1col, *hop_cols_s, sy_m1col,
            )),
        )
