# ---------------------------------------------------------------------------
# hedgedrail/celements.py  --  flexcell generators of the C-elements
# ---------------------------------------------------------------------------
from .columns import ColumnsCell


class DualRailCElement(ColumnsCell):
    # device sizes, "min" or "max" per group
    SIZES = {
        "stack": "max",         # A_T, B_T, A_F, B_F
        "keeper_nmos": "max",
        "keeper_pmos": "min",
        "inverter": "max",      # T -> TB, F -> FB
        "driver": "max",        # TB -> Q_T, FB -> Q_F
    }

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES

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
        q_f_pin = self._strap(name="q_f_pin", elements=(q_f_nsd_tie, q_f_psd_tie), pin=True)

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
        fb_pad = self.polypad(name="fb_pad", net=fb, left=q_f_pin)

        # set stack
        b_t_nmos = self.nmos(name="b_t_nmos", net=b_t, w_size=size["stack"])
        n_set_nsd = self.signal_nsd(name="n_set_nsd", net=n_set, with_contact=False)
        a_t_nmos = self.nmos(name="a_t_nmos", net=a_t, w_size=size["stack"])
        b_t_column = self._activecolumn("b_t_column", b_t_nmos)

        b_t_pad = self.polypad(name="b_t_pad", net=b_t)
        b_t_pin = self.m1pin(name="b_t_pin", elements=b_t_pad)
        a_t_pad = self.polypad(name="a_t_pad", net=a_t, left=b_t_column)
        a_t_pin = self.m1pin(name="a_t_pin", elements=a_t_pad)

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

        # The A_F pin stops below the high row, where the T far pad sits too
        # close for a full-height strip. The B_F pad sits right of its gate,
        # which brings its pin closer to a Metal2 track.
        a_f_pad = self.polypad(name="a_f_pad", net=a_f)
        a_f_pin = self.m1pin(name="a_f_pin", elements=a_f_pad, top=t_high_row)
        b_f_pad = self.polypad(name="b_f_pad", net=b_f, left=b_f_column)
        b_f_pin = self.m1pin(name="b_f_pin", elements=b_f_pad)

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
        q_t_pin = self._strap(name="q_t_pin", elements=(q_t_nsd_tie, q_t_psd_tie), pin=True)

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
            column("q_t_diffusion", q_t_nsd, q_t_psd),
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
            self.m1row(name="t_low_row", elements=(t_near_pad, t_low_knot)),
            self.m1row(name="tb_row", elements=(tb_knot, tb_pad)),
        ))
        high_m1row = self.multim1row(name="high_m1row", rows=(
            self.m1row(name="f_row", elements=(f_far_pad, f_knot, f_near_pad)),
            t_high_row,
        ))

        # metal1 columns, left to right
        m1columns = (
            q_f_pin, fb_strap, b_t_pin, a_t_pin, f_strap,
            t_strap, a_f_pin, b_f_pin, tb_strap, q_t_pin,
        )

        return self.constraints(
            activecolumns=activecolumns,
            polyrows=(low_polyrow, high_polyrow),
            m1rows=(low_m1row, high_m1row),
            m1columns=tuple(strap.multim1column for strap in m1columns),
        )
