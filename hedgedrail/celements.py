# ---------------------------------------------------------------------------
# hedgedrail/celements.py  --  flexcell generators of the C-elements
# ---------------------------------------------------------------------------
from .columns import ColumnsCell
from .stretch import free_line, stretch
from .template import SITE_WIDTH

METAL1          = (8, 0)
METAL1_THINNING = 0.02      # um off each side of a drawn-out Metal1 row


class DualRailCElement(ColumnsCell):
    # device sizes, "min" or "max" per group
    SIZES = {
        "stack": "max",         # A_T, B_T, A_F, B_F
        "keeper_nmos": "max",
        "keeper_pmos": "min",
        "inverter": "max",      # T -> TB, F -> FB
        "driver": "max",        # TB -> Q_T, FB -> Q_F
    }

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "Q_F": 1,
        "B_T": 5,
        "A_T": 6,
        "A_F": 14,
        "B_F": 16,
        "Q_T": 20,
    }

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES
        track = {pin: self.on_track(k) for pin, k in self.PIN_TRACKS.items()}

        # nets
        a_t = circuit.new_net(name="A_T", external=True)
        a_f = circuit.new_net(name="A_F", external=True)
        b_t = circuit.new_net(name="B_T", external=True)
        b_f = circuit.new_net(name="B_F", external=True)
        q_t = circuit.new_net(name="Q_T", external=True)
        q_f = circuit.new_net(name="Q_F", external=True)
        t = circuit.new_net(name="T", external=False)
        f = circuit.new_net(name="F", external=False)
        tb = circuit.new_net(name="TB", external=False)
        fb = circuit.new_net(name="FB", external=False)
        n_set = circuit.new_net(name="N_SET", external=False)
        n_reset = circuit.new_net(name="N_RESET", external=False)

        # Q_F buffer
        q_f_nsd, q_f_nsd_tie = self._drain(
            name="q_f_nsd", net=q_f, nmos=True, neighbours=(size["driver"],))
        q_f_psd, q_f_psd_tie = self._drain(
            name="q_f_psd", net=q_f, nmos=False, neighbours=(size["driver"],))
        q_f_knot = self.m1knot(name="q_f_knot", net=q_f)
        q_f_strap = self._strap(name="q_f_strap", elements=(q_f_nsd_tie, q_f_knot, q_f_psd_tie))

        fb_driver_column, fb_driver_knot = self._gate_column(
            "fb_driver", fb, size["driver"], size["driver"])
        f_inverter_column, f_inverter_knot = self._gate_column(
            "f_inverter", f, size["inverter"], size["inverter"])

        fb_nsd, fb_nsd_tie = self._drain(
            name="fb_nsd", net=fb, nmos=True, neighbours=(size["inverter"],))
        fb_psd, fb_psd_tie = self._drain(
            name="fb_psd", net=fb, nmos=False, neighbours=(size["inverter"],))
        fb_knot = self.m1knot(name="fb_knot", net=fb)
        fb_strap = self._strap(name="fb_strap", elements=(fb_nsd_tie, fb_knot, fb_psd_tie))
        fb_pad = self.polypad(name="fb_pad", net=fb, left=q_f_strap)

        # The first diffusion keeps half the active space to the cell edge,
        # which holds its strap 0.015 um right of track 0. Q_F gets its own
        # strip on track 1, above the FB row.
        q_f_pin_knot = self.m1knot(name="q_f_pin_knot", net=q_f)
        q_f_pin = self.m1pin(
            name="q_f_pin", elements=q_f_pin_knot, left=track["Q_F"], bottom=fb_pad)

        # set stack
        b_t_nmos = self.nmos(name="b_t_nmos", net=b_t, w_size=size["stack"])
        n_set_nsd = self.signal_nsd(name="n_set_nsd", net=n_set, with_contact=False)
        a_t_nmos = self.nmos(name="a_t_nmos", net=a_t, w_size=size["stack"])
        b_t_column = self._activecolumn("b_t_column", b_t_nmos)

        b_t_pad = self.polypad(name="b_t_pad", net=b_t)
        b_t_pin = self.m1pin(name="b_t_pin", elements=b_t_pad, left=track["B_T"])

        # Poly space to the B_T gate holds the A_T pad 0.115 um right of
        # track 7, and track 8 would crowd the F strap. The A_T pin stands on
        # track 6 and reaches its pad along the low row.
        a_t_pad = self.polypad(name="a_t_pad", net=a_t, left=b_t_column)
        a_t_pin_knot = self.m1knot(name="a_t_pin_knot", net=a_t)
        a_t_pin = self.m1pin(name="a_t_pin", elements=a_t_pin_knot, left=track["A_T"])

        # keepers
        f_nsd, f_nsd_tie = self._drain(
            name="f_nsd", net=f, nmos=True, neighbours=(size["stack"], size["keeper_nmos"]))
        f_psd, f_psd_tie = self._drain(
            name="f_psd", net=f, nmos=False, neighbours=(size["keeper_pmos"],))
        f_knot = self.m1knot(name="f_knot", net=f)
        f_strap = self._strap(name="f_strap", elements=(f_nsd_tie, f_knot, f_psd_tie))

        f_keeper_column, f_keeper_knot = self._gate_column(
            "f_keeper", t, size["keeper_nmos"], size["keeper_pmos"])
        t_keeper_column, t_keeper_knot = self._gate_column(
            "t_keeper", f, size["keeper_nmos"], size["keeper_pmos"])

        t_nsd, t_nsd_tie = self._drain(
            name="t_nsd", net=t, nmos=True, neighbours=(size["stack"], size["keeper_nmos"]))
        t_psd, t_psd_tie = self._drain(
            name="t_psd", net=t, nmos=False, neighbours=(size["keeper_pmos"],))
        t_low_knot = self.m1knot(name="t_low_knot", net=t)
        t_high_knot = self.m1knot(name="t_high_knot", net=t)
        t_strap = self._strap(
            name="t_strap", elements=(t_nsd_tie, t_low_knot, t_high_knot, t_psd_tie))

        # F meets its keeper gate on the high pad row and T on the low one, so
        # the cross-coupling straps pass each other without crossing. The far
        # pads carry F and T to the buffers in poly on the high row, over the
        # stack gates, which end on the low row.
        f_near_pad = self.polypad(name="f_near_pad", net=f, left=f_keeper_column)
        f_far_pad = self.polypad(name="f_far_pad", net=f, left=a_t_pin)
        t_near_pad = self.polypad(name="t_near_pad", net=t, left=f_strap)
        t_far_pad = self.polypad(name="t_far_pad", net=t, left=t_keeper_column)
        t_high_row = self.m1row(name="t_high_row", elements=(t_high_knot, t_far_pad))

        # reset stack
        a_f_nmos = self.nmos(name="a_f_nmos", net=a_f, w_size=size["stack"])
        n_reset_nsd = self.signal_nsd(name="n_reset_nsd", net=n_reset, with_contact=False)
        b_f_nmos = self.nmos(name="b_f_nmos", net=b_f, w_size=size["stack"])
        b_f_column = self._activecolumn("b_f_column", b_f_nmos)

        # Track 13 would put the A_F pad exactly on its gate, where flexcell
        # draws a poly row of zero length and fails. The pad stays beside the
        # T strap and the A_F pin stands on track 14, reached along the low
        # row. The B_F pad sits right of its gate, on track 16.
        a_f_pad = self.polypad(name="a_f_pad", net=a_f, left=t_strap)
        a_f_pin_knot = self.m1knot(name="a_f_pin_knot", net=a_f)
        a_f_pin = self.m1pin(name="a_f_pin", elements=a_f_pin_knot, left=track["A_F"])
        b_f_pad = self.polypad(name="b_f_pad", net=b_f, left=b_f_column)
        b_f_pin = self.m1pin(name="b_f_pin", elements=b_f_pad, left=track["B_F"])

        # Q_T buffer
        tb_nsd, tb_nsd_tie = self._drain(
            name="tb_nsd", net=tb, nmos=True, neighbours=(size["inverter"],))
        tb_psd, tb_psd_tie = self._drain(
            name="tb_psd", net=tb, nmos=False, neighbours=(size["inverter"],))
        tb_knot = self.m1knot(name="tb_knot", net=tb)
        tb_strap = self._strap(name="tb_strap", elements=(tb_nsd_tie, tb_knot, tb_psd_tie))

        t_inverter_column, t_inverter_knot = self._gate_column(
            "t_inverter", t, size["inverter"], size["inverter"])
        tb_pad = self.polypad(name="tb_pad", net=tb, left=t_inverter_column)

        tb_driver_column, tb_driver_knot = self._gate_column(
            "tb_driver", tb, size["driver"], size["driver"])

        q_t_nsd, q_t_nsd_tie = self._drain(
            name="q_t_nsd", net=q_t, nmos=True, neighbours=(size["driver"],))
        q_t_psd, q_t_psd_tie = self._drain(
            name="q_t_psd", net=q_t, nmos=False, neighbours=(size["driver"],))
        q_t_knot = self.m1knot(name="q_t_knot", net=q_t)
        q_t_strap = self._strap(name="q_t_strap", elements=(q_t_nsd_tie, q_t_knot, q_t_psd_tie))

        # The last diffusion cannot reach track 21 without a wider cell, so
        # Q_T gets its own strip on track 20, above the TB row. The Q_T
        # diffusion is pushed right to keep its strap clear of that strip.
        q_t_pin_knot = self.m1knot(name="q_t_pin_knot", net=q_t)
        q_t_pin = self.m1pin(
            name="q_t_pin", elements=q_t_pin_knot, left=track["Q_T"], bottom=tb_pad)

        # Flexcell takes the cell width from the last diffusion's own contact,
        # which a pinned contact does not give.
        if not (q_t_nsd.with_contact and q_t_psd.with_contact):
            raise ValueError(
                "q_t_diffusion: the last column needs contacts of its own;"
                " keep the driver group at 'max'"
            )

        # The stack columns hold no PMOS, which leaves their input pins free
        # to run the full cell height. The buffers are separate strips.
        column = self._activecolumn
        activecolumns = (
            column("q_f_diffusion", q_f_nsd, q_f_psd),
            fb_driver_column,
            column("supply_left", self.vss_sd(name="vss_left"), self.vdd_sd(name="vdd_left")),
            f_inverter_column,
            column("fb_diffusion", fb_nsd, fb_psd),
            column("gap_left"),
            column("vss_set", self.vss_sd(name="vss_set")),
            b_t_column,
            column("n_set_diffusion", n_set_nsd),
            column("a_t_column", a_t_nmos),
            column("f_diffusion", f_nsd, f_psd),
            f_keeper_column,
            column("supply_keeper", self.vss_sd(name="vss_keeper"),
                   self.vdd_sd(name="vdd_keeper")),
            t_keeper_column,
            column("t_diffusion", t_nsd, t_psd),
            column("a_f_column", a_f_nmos),
            column("n_reset_diffusion", n_reset_nsd),
            b_f_column,
            column("vss_reset", self.vss_sd(name="vss_reset")),
            column("gap_right"),
            column("tb_diffusion", tb_nsd, tb_psd),
            t_inverter_column,
            column("supply_right", self.vss_sd(name="vss_right"),
                   self.vdd_sd(name="vdd_right")),
            tb_driver_column,
            self.activecolumn(name="q_t_diffusion", connect=False, left=q_t_pin,
                              elements=(q_t_nsd, q_t_psd)),
        )

        # poly rows
        low_polyrow = self.multipolyrow(name="low_polyrow", rows=(
            self.polyrow(name="fb_polyrow", elements=(fb_pad, fb_driver_knot)),
            self.polyrow(name="b_t_polyrow", elements=(b_t_pad, b_t_nmos)),
            self.polyrow(name="a_t_polyrow", elements=(a_t_nmos, a_t_pad)),
            self.polyrow(name="t_near_polyrow", elements=(f_keeper_knot, t_near_pad)),
            self.polyrow(name="a_f_polyrow", elements=(a_f_nmos, a_f_pad)),
            self.polyrow(name="b_f_polyrow", elements=(b_f_nmos, b_f_pad)),
            self.polyrow(name="tb_polyrow", elements=(tb_pad, tb_driver_knot)),
        ))
        high_polyrow = self.multipolyrow(name="high_polyrow", rows=(
            self.polyrow(name="f_far_polyrow", elements=(f_inverter_knot, f_far_pad)),
            self.polyrow(name="f_near_polyrow", elements=(f_near_pad, t_keeper_knot)),
            self.polyrow(name="t_far_polyrow", elements=(t_far_pad, t_inverter_knot)),
        ))

        # metal1 rows
        low_m1row = self.multim1row(name="low_m1row", rows=(
            self.m1row(name="fb_row", elements=(fb_pad, fb_knot)),
            self.m1row(name="a_t_row", elements=(a_t_pin_knot, a_t_pad)),
            self.m1row(name="t_low_row", elements=(t_near_pad, t_low_knot)),
            self.m1row(name="a_f_row", elements=(a_f_pad, a_f_pin_knot)),
            self.m1row(name="tb_row", elements=(tb_knot, tb_pad)),
        ))
        high_m1row = self.multim1row(name="high_m1row", rows=(
            self.m1row(name="q_f_row", elements=(q_f_knot, q_f_pin_knot)),
            self.m1row(name="f_row", elements=(f_far_pad, f_knot, f_near_pad)),
            t_high_row,
            self.m1row(name="q_t_row", elements=(q_t_pin_knot, q_t_knot)),
        ))

        # metal1 columns, left to right
        m1columns = (
            q_f_strap, q_f_pin, fb_strap, b_t_pin, a_t_pin, f_strap,
            t_strap, a_f_pin, b_f_pin, tb_strap, q_t_pin, q_t_strap,
        )

        return self.constraints(
            activecolumns=activecolumns,
            polyrows=(low_polyrow, high_polyrow),
            m1rows=(low_m1row, high_m1row),
            m1columns=tuple(strap.multim1column for strap in m1columns),
        )


class DualRailRepeater(ColumnsCell):
    # device sizes, "min" or "max" per group
    SIZES = {
        "write": "max",         # A_T, A_F
        "keeper_nmos": "max",
        "keeper_pmos": "min",
        "inverter": "max",      # T -> TB, F -> FB
        "driver": "max",        # TB -> Q_T, FB -> Q_F
    }

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "Q_F": 1,
        "A_T": 5,
        "A_F": 12,
        "Q_T": 17,
    }

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES
        track = {pin: self.on_track(k) for pin, k in self.PIN_TRACKS.items()}

        # nets
        a_t = circuit.new_net(name="A_T", external=True)
        a_f = circuit.new_net(name="A_F", external=True)
        q_t = circuit.new_net(name="Q_T", external=True)
        q_f = circuit.new_net(name="Q_F", external=True)
        t = circuit.new_net(name="T", external=False)
        f = circuit.new_net(name="F", external=False)
        tb = circuit.new_net(name="TB", external=False)
        fb = circuit.new_net(name="FB", external=False)

        # Q_F buffer
        q_f_nsd, q_f_nsd_tie = self._drain(
            name="q_f_nsd", net=q_f, nmos=True, neighbours=(size["driver"],))
        q_f_psd, q_f_psd_tie = self._drain(
            name="q_f_psd", net=q_f, nmos=False, neighbours=(size["driver"],))
        q_f_knot = self.m1knot(name="q_f_knot", net=q_f)
        q_f_strap = self._strap(name="q_f_strap", elements=(q_f_nsd_tie, q_f_knot, q_f_psd_tie))

        fb_driver_column, fb_driver_knot = self._gate_column(
            "fb_driver", fb, size["driver"], size["driver"])
        f_inverter_column, f_inverter_knot = self._gate_column(
            "f_inverter", f, size["inverter"], size["inverter"])

        fb_nsd, fb_nsd_tie = self._drain(
            name="fb_nsd", net=fb, nmos=True, neighbours=(size["inverter"],))
        fb_psd, fb_psd_tie = self._drain(
            name="fb_psd", net=fb, nmos=False, neighbours=(size["inverter"],))
        fb_knot = self.m1knot(name="fb_knot", net=fb)
        fb_strap = self._strap(name="fb_strap", elements=(fb_nsd_tie, fb_knot, fb_psd_tie))
        fb_pad = self.polypad(name="fb_pad", net=fb, left=q_f_strap)

        # The first diffusion keeps half the active space to the cell edge,
        # which holds its strap 0.015 um right of track 0. Q_F gets its own
        # strip on track 1, above the FB row.
        q_f_pin_knot = self.m1knot(name="q_f_pin_knot", net=q_f)
        q_f_pin = self.m1pin(
            name="q_f_pin", elements=q_f_pin_knot, left=track["Q_F"], bottom=fb_pad)

        # set
        a_t_nmos = self.nmos(name="a_t_nmos", net=a_t, w_size=size["write"])
        a_t_pad = self.polypad(name="a_t_pad", net=a_t)
        a_t_pin = self.m1pin(
            name="a_t_pin", elements=a_t_pad, left=track["A_T"])

        # The A_T gate is held one poly space right of its pad, which moves
        # the columns right of it 0.035 um.
        a_t_column = self.activecolumn(
            name="a_t_column", connect=False, elements=a_t_nmos, left=a_t_pad)

        # keepers
        f_nsd, f_nsd_tie = self._drain(
            name="f_nsd", net=f, nmos=True, neighbours=(size["write"], size["keeper_nmos"]))
        f_psd, f_psd_tie = self._drain(
            name="f_psd", net=f, nmos=False, neighbours=(size["keeper_pmos"],))
        f_knot = self.m1knot(name="f_knot", net=f)
        f_strap = self._strap(name="f_strap", elements=(f_nsd_tie, f_knot, f_psd_tie))

        f_keeper_column, f_keeper_knot = self._gate_column(
            "f_keeper", t, size["keeper_nmos"], size["keeper_pmos"])
        t_keeper_column, t_keeper_knot = self._gate_column(
            "t_keeper", f, size["keeper_nmos"], size["keeper_pmos"])

        t_nsd, t_nsd_tie = self._drain(
            name="t_nsd", net=t, nmos=True, neighbours=(size["write"], size["keeper_nmos"]))
        t_psd, t_psd_tie = self._drain(
            name="t_psd", net=t, nmos=False, neighbours=(size["keeper_pmos"],))
        t_low_knot = self.m1knot(name="t_low_knot", net=t)
        t_high_knot = self.m1knot(name="t_high_knot", net=t)
        t_strap = self._strap(
            name="t_strap", elements=(t_nsd_tie, t_low_knot, t_high_knot, t_psd_tie))

        # F meets its keeper gate on the high pad row and T on the low one, so
        # the cross-coupling straps pass each other without crossing. The far
        # pads carry F and T to the inverters in poly on the high row, over
        # the write gates, which end on the low row.
        f_near_pad = self.polypad(name="f_near_pad", net=f, left=f_keeper_column)
        f_far_pad = self.polypad(name="f_far_pad", net=f, left=a_t_pin)
        t_near_pad = self.polypad(name="t_near_pad", net=t, left=f_strap)
        t_far_pad = self.polypad(name="t_far_pad", net=t, left=t_keeper_column)
        t_high_row = self.m1row(name="t_high_row", elements=(t_high_knot, t_far_pad))

        # reset
        a_f_nmos = self.nmos(name="a_f_nmos", net=a_f, w_size=size["write"])
        a_f_column = self._activecolumn("a_f_column", a_f_nmos)
        a_f_pad = self.polypad(name="a_f_pad", net=a_f)
        a_f_pin = self.m1pin(
            name="a_f_pin", elements=a_f_pad, left=track["A_F"])

        # Q_T buffer
        tb_nsd, tb_nsd_tie = self._drain(
            name="tb_nsd", net=tb, nmos=True, neighbours=(size["inverter"],))
        tb_psd, tb_psd_tie = self._drain(
            name="tb_psd", net=tb, nmos=False, neighbours=(size["inverter"],))
        tb_knot = self.m1knot(name="tb_knot", net=tb)
        tb_strap = self._strap(name="tb_strap", elements=(tb_nsd_tie, tb_knot, tb_psd_tie))

        t_inverter_column, t_inverter_knot = self._gate_column(
            "t_inverter", t, size["inverter"], size["inverter"])
        tb_pad = self.polypad(name="tb_pad", net=tb, left=t_inverter_column)

        # The TB driver gate is held one poly space right of the TB pad. This
        # moves the Q_T strap 0.28 um right, clear of the Q_T strip.
        tb_driver_column, tb_driver_knot = self._gate_column(
            "tb_driver", tb, size["driver"], size["driver"], left=tb_pad)

        q_t_nsd, q_t_nsd_tie = self._drain(
            name="q_t_nsd", net=q_t, nmos=True, neighbours=(size["driver"],))
        q_t_psd, q_t_psd_tie = self._drain(
            name="q_t_psd", net=q_t, nmos=False, neighbours=(size["driver"],))
        q_t_knot = self.m1knot(name="q_t_knot", net=q_t)
        q_t_strap = self._strap(name="q_t_strap", elements=(q_t_nsd_tie, q_t_knot, q_t_psd_tie))

        # The Q_T strap lands 0.01 um left of track 18. Q_T gets its own strip
        # on track 17, above the TB row and over the driver gate, and the Q_T
        # diffusion is held right of it to keep the strap clear.
        q_t_pin_knot = self.m1knot(name="q_t_pin_knot", net=q_t)
        q_t_pin = self.m1pin(
            name="q_t_pin", elements=q_t_pin_knot, left=track["Q_T"], bottom=tb_pad)

        # Flexcell takes the cell width from the last diffusion's own contact,
        # which a pinned contact does not give.
        if not (q_t_nsd.with_contact and q_t_psd.with_contact):
            raise ValueError(
                "q_t_diffusion: the last column needs contacts of its own;"
                " keep the driver group at 'max'"
            )

        column = self._activecolumn
        activecolumns = (
            column("q_f_diffusion", q_f_nsd, q_f_psd),
            fb_driver_column,
            column("supply_left", self.vss_sd(name="vss_left"), self.vdd_sd(name="vdd_left")),
            f_inverter_column,
            column("fb_diffusion", fb_nsd, fb_psd),
            column("gap_left"),
            column("vss_set", self.vss_sd(name="vss_set")),
            a_t_column,
            column("f_diffusion", f_nsd, f_psd),
            f_keeper_column,
            column("supply_keeper", self.vss_sd(name="vss_keeper"),
                   self.vdd_sd(name="vdd_keeper")),
            t_keeper_column,
            column("t_diffusion", t_nsd, t_psd),
            a_f_column,
            column("vss_reset", self.vss_sd(name="vss_reset")),
            column("gap_right"),
            column("tb_diffusion", tb_nsd, tb_psd),
            t_inverter_column,
            column("supply_right", self.vss_sd(name="vss_right"),
                   self.vdd_sd(name="vdd_right")),
            tb_driver_column,
            self.activecolumn(name="q_t_diffusion", connect=False, left=q_t_pin,
                              elements=(q_t_nsd, q_t_psd)),
        )

        # poly rows
        low_polyrow = self.multipolyrow(name="low_polyrow", rows=(
            self.polyrow(name="fb_polyrow", elements=(fb_pad, fb_driver_knot)),
            self.polyrow(name="a_t_polyrow", elements=(a_t_pad, a_t_nmos)),
            self.polyrow(name="t_near_polyrow", elements=(f_keeper_knot, t_near_pad)),
            self.polyrow(name="a_f_polyrow", elements=(a_f_nmos, a_f_pad)),
            self.polyrow(name="tb_polyrow", elements=(tb_pad, tb_driver_knot)),
        ))
        high_polyrow = self.multipolyrow(name="high_polyrow", rows=(
            self.polyrow(name="f_far_polyrow", elements=(f_inverter_knot, f_far_pad)),
            self.polyrow(name="f_near_polyrow", elements=(f_near_pad, t_keeper_knot)),
            self.polyrow(name="t_far_polyrow", elements=(t_far_pad, t_inverter_knot)),
        ))

        # metal1 rows
        low_m1row = self.multim1row(name="low_m1row", rows=(
            self.m1row(name="fb_row", elements=(fb_pad, fb_knot)),
            self.m1row(name="t_low_row", elements=(t_near_pad, t_low_knot)),
            self.m1row(name="tb_row", elements=(tb_knot, tb_pad)),
        ))
        high_m1row = self.multim1row(name="high_m1row", rows=(
            self.m1row(name="q_f_row", elements=(q_f_knot, q_f_pin_knot)),
            self.m1row(name="f_row", elements=(f_far_pad, f_knot, f_near_pad)),
            t_high_row,
            self.m1row(name="q_t_row", elements=(q_t_pin_knot, q_t_knot)),
        ))

        # metal1 columns, left to right
        m1columns = (
            q_f_strap, q_f_pin, fb_strap, a_t_pin, f_strap,
            t_strap, a_f_pin, tb_strap, q_t_pin, q_t_strap,
        )

        return self.constraints(
            activecolumns=activecolumns,
            polyrows=(low_polyrow, high_polyrow),
            m1rows=(low_m1row, high_m1row),
            m1columns=tuple(strap.multim1column for strap in m1columns),
        )


class SingleRailCElement(ColumnsCell):
    # device sizes, "min" or "max" per group
    SIZES = {
        "stack":       "max",   # A, B in both stacks
        "inverter":    "max",   # X -> Q
        "keeper_nmos": "min",   # Q -> X
        "keeper_pmos": "min",
    }
    KEEPER_LENGTH = 3.33          # um, drawn by klayout.db

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "B": 1,
        "A": 3,
        "Q": 6,
    }

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES

        # Flexcell draws every gate at the canvas length and spaces its columns
        # for it, so the keeper is drawn at that length here and lengthened
        # afterwards in klayout.db by whole sites (finish_layout).
        stretch_um = self.KEEPER_LENGTH - self.canvas.l
        sites = stretch_um / SITE_WIDTH
        if stretch_um < 0 or abs(sites - round(sites)) > 1e-6:
            raise ValueError(
                f"keeper: l={self.KEEPER_LENGTH}um is not the canvas length"
                f" {self.canvas.l}um plus whole sites of {SITE_WIDTH}um"
            )

        # nets
        a = circuit.new_net(name="A", external=True)
        b = circuit.new_net(name="B", external=True)
        q = circuit.new_net(name="Q", external=True)
        x = circuit.new_net(name="X", external=False)
        n_mid = circuit.new_net(name="N_MID", external=False)
        p_mid = circuit.new_net(name="P_MID", external=False)

        # stacks
        b_column, b_knot = self._gate_column("b", b, size["stack"], size["stack"])
        a_column, a_knot = self._gate_column("a", a, size["stack"], size["stack"])
        n_mid_nsd = self.signal_nsd(name="n_mid_nsd", net=n_mid, with_contact=False)
        p_mid_psd = self.signal_psd(name="p_mid_psd", net=p_mid, with_contact=False)

        # The B pad sits on its own gate and the A pad between the gates, over
        # the series nodes, so both pins run the full cell height.
        b_pad = self.polypad(name="b_pad", net=b)
        b_pin = self.m1pin(name="b_pin", elements=b_pad, left=self.on_track(self.PIN_TRACKS["B"]))
        a_pad = self.polypad(name="a_pad", net=a, left=b_column)
        a_pin = self.m1pin(name="a_pin", elements=a_pad, left=self.on_track(self.PIN_TRACKS["A"]))

        # storage node
        x_nsd, x_nsd_tie = self._drain(
            name="x_nsd", net=x, nmos=True, neighbours=(size["stack"], size["keeper_nmos"]))
        x_psd, x_psd_tie = self._drain(
            name="x_psd", net=x, nmos=False, neighbours=(size["stack"], size["keeper_pmos"]))
        x_knot = self.m1knot(name="x_knot", net=x)
        x_strap = self._strap(name="x_strap", elements=(x_nsd_tie, x_knot, x_psd_tie))

        # On its track the A pin pushes the X diffusion right and runs beside
        # the X strap at minimum Metal1 space, which couples A onto the
        # storage node. Track 0 leaves the A pin where flexcell compacts it.
        x_column = self.activecolumn(
            name="x_diffusion", connect=False, left=a_pin, elements=(x_nsd, x_psd))

        # keeper and output inverter
        keeper_column, keeper_knot = self._gate_column(
            "keeper", q, size["keeper_nmos"], size["keeper_pmos"])
        self._keeper_column = keeper_column

        # X runs to the inverter gate on the low row and Q lands on the keeper
        # gate on the high row. The Q pin stands on the Q row, above the X
        # row, because the strap of the Q diffusion is off the track grid.
        x_pad = self.polypad(name="x_pad", net=x, left=keeper_column)
        q_pad = self.polypad(name="q_pad", net=q, left=x_strap)
        q_pin_knot = self.m1knot(name="q_pin_knot", net=q)
        q_pin = self.m1pin(
            name="q_pin", elements=q_pin_knot, left=self.on_track(self.PIN_TRACKS["Q"]), bottom=x_pad)

        inverter_column, inverter_knot = self._gate_column(
            "inverter", x, size["inverter"], size["inverter"], left=q_pad)

        q_nsd, q_nsd_tie = self._drain(
            name="q_nsd", net=q, nmos=True, neighbours=(size["inverter"],))
        q_psd, q_psd_tie = self._drain(
            name="q_psd", net=q, nmos=False, neighbours=(size["inverter"],))
        q_knot = self.m1knot(name="q_knot", net=q)
        q_strap = self._strap(name="q_strap", elements=(q_nsd_tie, q_knot, q_psd_tie))

        # Flexcell takes the cell width from the last diffusion's own contact,
        # which a pinned contact does not give.
        if not (q_nsd.with_contact and q_psd.with_contact):
            raise ValueError(
                "q_diffusion: the last column needs contacts of its own;"
                " keep the inverter group at 'max'"
            )

        column = self._activecolumn
        activecolumns = (
            column("supply_left", self.vss_sd(name="vss_left"), self.vdd_sd(name="vdd_left")),
            b_column,
            column("mid_diffusion", n_mid_nsd, p_mid_psd),
            a_column,
            x_column,
            keeper_column,
            column("supply_right", self.vss_sd(name="vss_right"),
                   self.vdd_sd(name="vdd_right")),
            inverter_column,
            column("q_diffusion", q_nsd, q_psd),
        )

        # poly rows
        low_polyrow = self.multipolyrow(name="low_polyrow", rows=(
            self.polyrow(name="b_polyrow", elements=(b_pad, b_knot)),
            self.polyrow(name="a_polyrow", elements=(a_pad, a_knot)),
            self.polyrow(name="x_polyrow", elements=(x_pad, inverter_knot)),
        ))
        high_polyrow = self.multipolyrow(name="high_polyrow", rows=(
            self.polyrow(name="q_polyrow", elements=(keeper_knot, q_pad)),
        ))

        # metal1 rows
        low_m1row = self.multim1row(name="low_m1row", rows=(
            self.m1row(name="x_row", elements=(x_knot, x_pad)),
        ))
        high_m1row = self.multim1row(name="high_m1row", rows=(
            self.m1row(name="q_row", elements=(q_pad, q_pin_knot, q_knot)),
        ))

        # metal1 columns, left to right
        m1columns = (b_pin, a_pin, x_strap, q_pin, q_strap)

        return self.constraints(
            activecolumns=activecolumns,
            polyrows=(low_polyrow, high_polyrow),
            m1rows=(low_m1row, high_m1row),
            m1columns=tuple(strap.multim1column for strap in m1columns),
        )

    def finish_layout(self, layout, top):
        """Lengthen both keeper gates to KEEPER_LENGTH by stretching the flat cell across them."""
        top.flatten(True)
        centre, half = self._keeper_column._x, 0.5*self.canvas.l
        line = free_line(layout, top, centre - half, centre + half)

        # Drawn out, Metal1 rows run parallel for more than 1 um, where M1.e
        # asks 0.22 um of space instead of 0.18, so each row is thinned there.
        stretch(layout, top, line, round((self.KEEPER_LENGTH - self.canvas.l) / layout.dbu),
                narrow={METAL1: round(METAL1_THINNING / layout.dbu)})
