# ---------------------------------------------------------------------------
# hedgedrail/layout/latches.py  --  flexcell generators of the RS latches
# ---------------------------------------------------------------------------
from .columns import ColumnsCell


class NorLatch(ColumnsCell):
    # device sizes, "min" or "max" per group
    SIZES = {
        "nor": "max",           # S, R and the cross-coupled gates
        "inverter": "max",      # QI -> QB, QNI -> QNB
        "driver": "max",        # QB -> Q, QNB -> QN
    }

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "QN": 1,
        "S": 6,
        "R": 14,
        "Q": 19,
    }

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES
        track = {pin: self.on_track(k) for pin, k in self.PIN_TRACKS.items()}

        # nets
        s = circuit.new_net(name="S", external=True)
        r = circuit.new_net(name="R", external=True)
        q = circuit.new_net(name="Q", external=True)
        qn = circuit.new_net(name="QN", external=True)
        qi = circuit.new_net(name="QI", external=False)
        qni = circuit.new_net(name="QNI", external=False)
        qb = circuit.new_net(name="QB", external=False)
        qnb = circuit.new_net(name="QNB", external=False)
        p_set = circuit.new_net(name="P_SET", external=False)
        p_reset = circuit.new_net(name="P_RESET", external=False)

        # QN driver and QNB inverter
        # QNB returns to the driver gate on the low row, over the supply and
        # the active break. QNI reaches the inverter gate on the high row.
        # The first diffusion keeps half the active space to the cell edge,
        # which holds its strap 0.015 um right of track 0. QN gets its own
        # strip on track 1, above the QNB row.
        qn_driver = self._left_driver("qn", qn, "qnb", qnb, track["QN"])
        qnb_column = self._activecolumn("qnb_diffusion", *qn_driver.inner.diffusions)

        qnb_inverter_column, qnb_inverter_knot = self._gate_column(
            "qnb_inverter", qni, size["inverter"], size["inverter"])
        qnb_inverter_pad = self.polypad(name="qnb_inverter_pad", net=qni, left=qnb_column)

        # set NOR
        s_column, s_knot = self._gate_column("s_gate", s, size["nor"], size["nor"])

        qni_nsd, qni_nsd_tie = self._drain(
            name="qni_nsd", net=qni, nmos=True, neighbours=(size["nor"],))
        p_set_psd = self.signal_psd(name="p_set_psd", net=p_set, with_contact=False)

        set_feedback_column, set_feedback_knot = self._gate_column(
            "set_feedback", qi, size["nor"], size["nor"])

        qni_psd, qni_psd_tie = self._drain(
            name="qni_psd", net=qni, nmos=False, neighbours=(size["nor"],))

        # reset NOR
        qi_psd, qi_psd_tie = self._drain(
            name="qi_psd", net=qi, nmos=False, neighbours=(size["nor"],))
        reset_output_column = self._activecolumn(
            "reset_output", self.vss_sd(name="vss_reset_inner"), qi_psd)

        reset_feedback_column, reset_feedback_knot = self._gate_column(
            "reset_feedback", qni, size["nor"], size["nor"])

        # The QNI pad keeps one poly space from the QI PMOS drain, and the QI
        # NMOS drain one Metal1 pitch from the pad.
        reset_feedback_pad = self.polypad(
            name="reset_feedback_pad", net=qni, left=reset_output_column)

        qi_nsd, qi_nsd_tie = self._drain(
            name="qi_nsd", net=qi, nmos=True, neighbours=(size["nor"],))
        p_reset_psd = self.signal_psd(name="p_reset_psd", net=p_reset, with_contact=False)
        reset_diffusion_column = self.activecolumn(
            name="reset_diffusion", connect=False,
            elements=(qi_nsd, p_reset_psd), left=reset_feedback_pad)

        r_column, r_knot = self._gate_column("r_gate", r, size["nor"], size["nor"])

        # QB inverter
        # The QI pad keeps one poly space from the R gate and the inverter
        # gate one more from the pad.
        qb_inverter_pad = self.polypad(name="qb_inverter_pad", net=qi, left=r_column)
        qb_inverter_column, qb_inverter_knot = self._gate_column(
            "qb_inverter", qi, size["inverter"], size["inverter"], left=qb_inverter_pad)

        # Q driver
        # The Q strap lands 0.06 um left of track 20. Q gets its own strip on
        # track 19, below the QB row and over the driver gate, and the Q
        # diffusion is held right of it to keep the strap clear.
        q_driver = self._right_driver("q", q, "qb", qb, track["Q"])

        # QNI crossing
        # QNI climbs from its NMOS drain to the high row and meets its PMOS
        # drain there, so the high row carries it over the S pin to the QNB
        # inverter and under the QI PMOS drain to the reset pad.
        qni_low_knot = self.m1knot(name="qni_low_knot", net=qni)
        qni_high_knot = self.m1knot(name="qni_high_knot", net=qni)
        qni_low_strap = self._strap(name="qni_low_strap", elements=(qni_nsd_tie, qni_low_knot))
        qni_high_strap = self._strap(name="qni_high_strap", elements=(qni_high_knot, qni_psd_tie))
        qni_row = self.m1row(name="qni_row", elements=(
            qnb_inverter_pad, qni_low_knot, qni_high_knot, reset_feedback_pad))

        # QI crossing
        # QI runs on the low row, under QNI, from the set gate to the QB
        # inverter, and reaches its PMOS drain over the reset gate on the
        # PMOS contact row.
        qi_low_knot = self.m1knot(name="qi_low_knot", net=qi)
        qi_high_knot = self.m1knot(name="qi_high_knot", net=qi)
        set_feedback_pad = self.polypad(
            name="set_feedback_pad", net=qi, left=qni_low_strap)
        qi_strap = self._strap(
            name="qi_strap", elements=(qi_nsd_tie, qi_low_knot, qi_high_knot))
        qi_row = self.m1row(name="qi_row", elements=(
            set_feedback_pad, qi_low_knot, qb_inverter_pad))
        qi_top_row = self.m1row(name="qi_top_row", elements=(qi_psd_tie, qi_high_knot))

        # input pins
        # Both pins are strips of their own, joined to their pads on a row.
        # S stops below the QNI row and R starts above the QI row.
        s_pad = self.polypad(name="s_pad", net=s, left=qnb_inverter_column)
        s_pin, s_pin_knot = self._pin_strip(
            "s", s, top=qni_row, left=(qnb_inverter_pad, track["S"]))
        s_row = self.m1row(name="s_row", elements=(s_pin_knot, s_pad))

        r_pad = self.polypad(name="r_pad", net=r, left=(reset_feedback_pad, qi_strap))
        r_pin, r_pin_knot = self._pin_strip(
            "r", r, bottom=qi_row, left=(r_pad, track["R"]))
        r_row = self.m1row(name="r_row", elements=(r_pad, r_pin_knot))

        # The active is broken inside each buffer and once between the NOR
        # gates, whose PMOS stacks share no drain.
        column = self._activecolumn
        activecolumns = (
            column("qn_diffusion", *qn_driver.drains.diffusions),
            qn_driver.column,
            column("supply_left", self.vss_sd(name="vss_left"), self.vdd_sd(name="vdd_left")),
            column("gap_left"),
            qnb_column,
            qnb_inverter_column,
            column("supply_set", self.vss_sd(name="vss_set_outer"),
                   self.vdd_sd(name="vdd_set")),
            s_column,
            column("set_diffusion", qni_nsd, p_set_psd),
            set_feedback_column,
            column("set_output", self.vss_sd(name="vss_set_inner"), qni_psd),
            column("gap"),
            reset_output_column,
            reset_feedback_column,
            reset_diffusion_column,
            r_column,
            column("supply_reset", self.vss_sd(name="vss_reset_outer"),
                   self.vdd_sd(name="vdd_reset")),
            qb_inverter_column,
            column("qb_diffusion", *q_driver.inner.diffusions),
            column("gap_right"),
            column("supply_right", self.vss_sd(name="vss_right"),
                   self.vdd_sd(name="vdd_right")),
            q_driver.column,
            self._last_diffusion("q_diffusion", q_driver.drains, left=q_driver.pin),
        )

        # poly rows
        low_polyrow = self.multipolyrow(name="low_polyrow", rows=(
            self.polyrow(name="qnb_polyrow", elements=(qn_driver.knot, qn_driver.pad)),
            self.polyrow(name="s_polyrow", elements=(s_pad, s_knot)),
            self.polyrow(name="set_feedback_polyrow",
                         elements=(set_feedback_pad, set_feedback_knot)),
            self.polyrow(name="qb_inverter_polyrow",
                         elements=(qb_inverter_pad, qb_inverter_knot)),
        ))
        high_polyrow = self.multipolyrow(name="high_polyrow", rows=(
            self.polyrow(name="qnb_inverter_polyrow",
                         elements=(qnb_inverter_knot, qnb_inverter_pad)),
            self.polyrow(name="reset_feedback_polyrow",
                         elements=(reset_feedback_pad, reset_feedback_knot)),
            self.polyrow(name="r_polyrow", elements=(r_pad, r_knot)),
            self.polyrow(name="qb_polyrow", elements=(q_driver.pad, q_driver.knot)),
        ))

        # metal1 rows
        low_m1row = self.multim1row(name="low_m1row", rows=(
            qn_driver.rows[1], s_row, qi_row, q_driver.rows[0]))
        high_m1row = self.multim1row(name="high_m1row", rows=(
            qn_driver.rows[0], qni_row, r_row, q_driver.rows[1]))
        m1rows = (low_m1row, high_m1row, qi_top_row.multim1row)

        # metal1 columns, left to right
        m1columns = (
            qn_driver.drains.strap, qn_driver.pin, qn_driver.inner.strap, s_pin,
            qni_low_strap, qni_high_strap, qi_strap, r_pin,
            q_driver.inner.strap, q_driver.pin, q_driver.drains.strap,
        )

        return self._constraints(
            activecolumns, (low_polyrow, high_polyrow), m1rows, m1columns)


class NorConverter(ColumnsCell):
    """Single-rail to dual-rail converter: NOR latch with S = A and R = !A.

    The gate order is Y_F buffer, set NOR, input inverter, reset NOR, Y_T
    buffer. The set gate and the inverter share a supply column and one low
    poly row for A, and the inverter's drain meets the reset gate on the low
    row. QNI and QI cross the inverter on the middle and high rows, and pass
    under the inverter's drain strap in poly.
    """

    # device sizes, "min" or "max" per group
    SIZES = {
        "nor": "max",           # A, AN and the cross-coupled gates
        "input": "max",         # A -> AN
        "inverter": "max",      # QI -> QB, QNI -> QNB
        "driver": "max",        # QB -> Y_T, QNB -> Y_F
    }

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "Y_F": 1,
        "A": 11,
        "Y_T": 24,
    }

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES
        track = {pin: self.on_track(k) for pin, k in self.PIN_TRACKS.items()}
        column = self._activecolumn

        # nets
        a = circuit.new_net(name="A", external=True)
        y_t = circuit.new_net(name="Y_T", external=True)
        y_f = circuit.new_net(name="Y_F", external=True)
        an = circuit.new_net(name="AN", external=False)
        qi = circuit.new_net(name="QI", external=False)
        qni = circuit.new_net(name="QNI", external=False)
        qb = circuit.new_net(name="QB", external=False)
        qnb = circuit.new_net(name="QNB", external=False)
        p_set = circuit.new_net(name="P_SET", external=False)
        p_reset = circuit.new_net(name="P_RESET", external=False)

        # Y_F driver and QNB inverter
        yf_driver = self._left_driver("yf", y_f, "qnb", qnb, track["Y_F"])
        qnb_inverter_column, qnb_inverter_knot = self._gate_column(
            "qnb_inverter", qni, size["inverter"], size["inverter"])
        qnb_inverter_pad = self.polypad(
            name="qnb_inverter_pad", net=qni, left=yf_driver.inner.strap)

        # set NOR, QNI = !(A | QI), feedback gate outer
        qni_psd, qni_psd_tie = self._drain(
            name="qni_psd", net=qni, nmos=False, neighbours=(size["nor"],))
        set_output_column = column("set_output", self.vss_sd(name="vss_set_outer"), qni_psd)
        set_feedback_column, set_feedback_knot = self._gate_column(
            "set_feedback", qi, size["nor"], size["nor"])
        set_feedback_pad = self.polypad(
            name="set_feedback_pad", net=qi, left=set_feedback_column)
        qni_nsd, qni_nsd_tie = self._drain(
            name="qni_nsd", net=qni, nmos=True, neighbours=(size["nor"],))
        p_set_psd = self.signal_psd(name="p_set_psd", net=p_set, with_contact=False)
        set_diffusion_column = column(
            "set_diffusion", qni_nsd, p_set_psd, left=set_feedback_pad)
        s_column, s_knot = self._gate_column("s_gate", a, size["nor"], size["nor"])

        # input inverter, AN = !A, on the set gate's supply column
        a_column, a_knot = self._gate_column("a_gate", a, size["input"], size["input"])
        a_pad = self.polypad(name="a_pad", net=a)

        # QNI and QI reach the far side in poly under the AN strap
        qni_left_pad = self.polypad(name="qni_left_pad", net=qni, left=a_column)
        qi_left_pad = self.polypad(name="qi_left_pad", net=qi, left=a_column)
        an_drains = self._drains("an", an, (size["input"],), (size["input"],))
        an_column = column("an_diffusion", *an_drains.diffusions,
                           left=(qni_left_pad, qi_left_pad))
        qni_right_pad = self.polypad(name="qni_right_pad", net=qni, left=an_drains.strap)
        qi_right_pad = self.polypad(name="qi_right_pad", net=qi, left=an_drains.strap)
        r_pad = self.polypad(name="r_pad", net=an, left=an_drains.strap)

        # reset NOR, QI = !(AN | QNI), feedback gate outer
        qi_psd, qi_psd_tie = self._drain(
            name="qi_psd", net=qi, nmos=False, neighbours=(size["nor"],))
        reset_output_column = column(
            "reset_output", self.vss_sd(name="vss_reset_inner"), qi_psd,
            left=(qni_right_pad, qi_right_pad, r_pad))
        r_column, r_knot = self._gate_column("r_gate", an, size["nor"], size["nor"])
        qi_nsd, qi_nsd_tie = self._drain(
            name="qi_nsd", net=qi, nmos=True, neighbours=(size["nor"],))
        p_reset_psd = self.signal_psd(name="p_reset_psd", net=p_reset, with_contact=False)
        reset_diffusion_column = column("reset_diffusion", qi_nsd, p_reset_psd)
        reset_feedback_column, reset_feedback_knot = self._gate_column(
            "reset_feedback", qni, size["nor"], size["nor"])
        reset_feedback_pad = self.polypad(
            name="reset_feedback_pad", net=qni, left=reset_diffusion_column)

        # QB inverter and Y_T driver
        qi_riser_low = self.m1knot(name="qi_riser_low", net=qi)
        qi_riser_high = self.m1knot(name="qi_riser_high", net=qi)
        qi_riser = self.m1column(
            name="qi_riser", elements=(qi_riser_low, qi_riser_high), left=reset_feedback_pad)
        qb_inverter_pad = self.polypad(name="qb_inverter_pad", net=qi, left=qi_riser)
        qb_inverter_column, qb_inverter_knot = self._gate_column(
            "qb_inverter", qi, size["inverter"], size["inverter"], left=qb_inverter_pad)
        yt_driver = self._right_driver("yt", y_t, "qb", qb, track["Y_T"])

        # QNI: both drains on the middle row, out to the QNB inverter and
        # through the jumper to the reset feedback gate
        qni_psd_knot = self.m1knot(name="qni_psd_knot", net=qni)
        qni_nsd_knot = self.m1knot(name="qni_nsd_knot", net=qni)
        qni_psd_strap = self._strap(name="qni_psd_strap", elements=(qni_psd_knot, qni_psd_tie))
        qni_nsd_strap = self._strap(name="qni_nsd_strap", elements=(qni_nsd_tie, qni_nsd_knot))
        qni_left_row = self.m1row(name="qni_left_row", elements=(
            qnb_inverter_pad, qni_psd_knot, qni_nsd_knot, qni_left_pad))
        qni_right_row = self.m1row(name="qni_right_row", elements=(
            qni_right_pad, reset_feedback_pad))

        # QI: PMOS drain on the high row, NMOS drain on the low row, joined
        # by the riser right of the reset feedback gate
        qi_psd_knot = self.m1knot(name="qi_psd_knot", net=qi)
        qi_nsd_knot = self.m1knot(name="qi_nsd_knot", net=qi)
        qi_psd_strap = self._strap(name="qi_psd_strap", elements=(qi_psd_knot, qi_psd_tie))
        qi_nsd_strap = self._strap(name="qi_nsd_strap", elements=(qi_nsd_tie, qi_nsd_knot))
        qi_left_row = self.m1row(name="qi_left_row", elements=(set_feedback_pad, qi_left_pad))
        qi_right_row = self.m1row(name="qi_right_row", elements=(
            qi_right_pad, qi_psd_knot, qi_riser_high, qb_inverter_pad))
        qi_low_row = self.m1row(name="qi_low_row", elements=(qi_nsd_knot, qi_riser_low))

        # A pin strip through its pad, below the middle row; AN to the reset gate
        a_pin = self.m1pin(name="a_pin", elements=a_pad, left=(set_diffusion_column, track["A"]),
                           top=qni_left_row)
        an_row = self.m1row(name="an_row", elements=(an_drains.knot, r_pad))

        activecolumns = (
            column("yf_diffusion", *yf_driver.drains.diffusions),
            yf_driver.column,
            column("supply_left", self.vss_sd(name="vss_left"), self.vdd_sd(name="vdd_left")),
            column("gap_left"),
            column("qnb_diffusion", *yf_driver.inner.diffusions),
            qnb_inverter_column,
            column("supply_qnb", self.vss_sd(name="vss_qnb"), self.vdd_sd(name="vdd_qnb")),
            column("gap_set"),
            set_output_column,
            set_feedback_column,
            set_diffusion_column,
            s_column,
            column("supply_a", self.vss_sd(name="vss_a"), self.vdd_sd(name="vdd_a")),
            a_column,
            an_column,
            column("gap_reset"),
            reset_output_column,
            r_column,
            reset_diffusion_column,
            reset_feedback_column,
            column("supply_reset", self.vss_sd(name="vss_reset_outer"),
                   self.vdd_sd(name="vdd_reset")),
            qb_inverter_column,
            column("qb_diffusion", *yt_driver.inner.diffusions),
            column("gap_right"),
            column("supply_right", self.vss_sd(name="vss_right"), self.vdd_sd(name="vdd_right")),
            yt_driver.column,
            self._last_diffusion("yt_diffusion", yt_driver.drains, left=yt_driver.pin),
        )

        # poly rows
        low_polyrow = self.multipolyrow(name="low_polyrow", rows=(
            self.polyrow(name="qnb_polyrow", elements=(yf_driver.knot, yf_driver.pad)),
            self.polyrow(name="a_polyrow", elements=(s_knot, a_pad, a_knot)),
            self.polyrow(name="r_polyrow", elements=(r_pad, r_knot)),
        ))
        mid_polyrow = self.multipolyrow(name="mid_polyrow", rows=(
            self.polyrow(name="qnb_inverter_polyrow",
                         elements=(qnb_inverter_pad, qnb_inverter_knot)),
            self.polyrow(name="qni_jumper", elements=(qni_left_pad, qni_right_pad)),
            self.polyrow(name="reset_feedback_polyrow",
                         elements=(reset_feedback_pad, reset_feedback_knot)),
        ))
        high_polyrow = self.multipolyrow(name="high_polyrow", rows=(
            self.polyrow(name="set_feedback_polyrow",
                         elements=(set_feedback_knot, set_feedback_pad)),
            self.polyrow(name="qi_jumper", elements=(qi_left_pad, qi_right_pad)),
            self.polyrow(name="qb_inverter_polyrow",
                         elements=(qb_inverter_pad, qb_inverter_knot)),
            self.polyrow(name="qb_polyrow", elements=(yt_driver.pad, yt_driver.knot)),
        ))

        # metal1 rows
        low_m1row = self.multim1row(name="low_m1row", rows=(
            yf_driver.rows[1], an_row, qi_low_row, yt_driver.rows[0]))
        mid_m1row = self.multim1row(name="mid_m1row", rows=(qni_left_row, qni_right_row))
        high_m1row = self.multim1row(name="high_m1row", rows=(
            yf_driver.rows[0], qi_left_row, qi_right_row, yt_driver.rows[1]))

        # metal1 columns, left to right
        m1columns = (
            yf_driver.drains.strap, yf_driver.pin, yf_driver.inner.strap, qni_psd_strap, qni_nsd_strap, a_pin,
            an_drains.strap, qi_psd_strap, qi_nsd_strap, qi_riser, yt_driver.inner.strap,
            yt_driver.pin, yt_driver.drains.strap,
        )

        return self._constraints(
            activecolumns, (low_polyrow, mid_polyrow, high_polyrow),
            (low_m1row, mid_m1row, high_m1row), m1columns)
