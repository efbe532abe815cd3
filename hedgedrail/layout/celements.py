# ---------------------------------------------------------------------------
# hedgedrail/layout/celements.py  --  flexcell generators of the C-elements
# ---------------------------------------------------------------------------
from types import SimpleNamespace

from .columns import ColumnsCell
from .stretch import free_line, stretch
from .template import SITE_WIDTH

METAL1          = (8, 0)
METAL1_THINNING = 0.02      # um off each side of a drawn-out Metal1 row


class _DualRailCell(ColumnsCell):
    """Q_F buffer, keeper pair and Q_T buffer around the write devices of a subclass."""

    WRITE_GROUP = "write"       # SIZES group of the write NMOS beside the keepers
    SPACED_DRIVER = False       # TB driver gate one poly space right of the TB pad

    def _input_nets(self):
        """Input nets and write stack nodes, by name."""
        raise NotImplementedError

    def _set_network(self, nets, track):
        """Devices that pull F low; columns, rows and Metal1 columns, left to right."""
        raise NotImplementedError

    def _reset_network(self, nets, track, t_strap):
        """Devices that pull T low; columns, rows and Metal1 columns, left to right."""
        raise NotImplementedError

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES
        track = {pin: self.on_track(k) for pin, k in self.PIN_TRACKS.items()}
        driver = (size["driver"],)
        inverter = (size["inverter"],)

        # nets
        nets = self._input_nets()
        q_t = circuit.new_net(name="Q_T", external=True)
        q_f = circuit.new_net(name="Q_F", external=True)
        t = circuit.new_net(name="T", external=False)
        f = circuit.new_net(name="F", external=False)
        tb = circuit.new_net(name="TB", external=False)
        fb = circuit.new_net(name="FB", external=False)

        # Q_F buffer
        # The first diffusion keeps half the active space to the cell edge,
        # which holds its strap 0.015 um right of track 0. Q_F gets its own
        # strip on track 1, above the FB row.
        q_f_driver = self._left_driver("q_f", q_f, "fb", fb, track["Q_F"])
        f_inverter_column, f_inverter_knot = self._gate_column(
            "f_inverter", f, size["inverter"], size["inverter"])

        # set network
        set_network = self._set_network(nets, track)

        # keepers
        keeper_nmos = (size[self.WRITE_GROUP], size["keeper_nmos"])
        keeper_pmos = (size["keeper_pmos"],)
        f_drains = self._drains("f", f, keeper_nmos, keeper_pmos)
        f_keeper_column, f_keeper_knot = self._gate_column(
            "f_keeper", t, size["keeper_nmos"], size["keeper_pmos"])
        t_keeper_column, t_keeper_knot = self._gate_column(
            "t_keeper", f, size["keeper_nmos"], size["keeper_pmos"])
        t_drains = self._drains("t", t, keeper_nmos, keeper_pmos, knots=("low_knot", "high_knot"))
        t_low_knot, t_high_knot = t_drains.knots

        # F meets its keeper gate on the high pad row and T on the low one, so
        # the cross-coupling straps pass each other without crossing. The far
        # pads carry F and T to the inverters in poly on the high row, over
        # the write gates, which end on the low row.
        f_near_pad = self.polypad(name="f_near_pad", net=f, left=f_keeper_column)
        f_far_pad = self.polypad(name="f_far_pad", net=f, left=set_network.m1columns[-1])
        t_near_pad = self.polypad(name="t_near_pad", net=t, left=f_drains.strap)
        t_far_pad = self.polypad(name="t_far_pad", net=t, left=t_keeper_column)
        t_high_row = self.m1row(name="t_high_row", elements=(t_high_knot, t_far_pad))

        # reset network
        reset_network = self._reset_network(nets, track, t_drains.strap)

        # Q_T buffer
        tb_drains = self._drains("tb", tb, inverter, inverter)
        t_inverter_column, t_inverter_knot = self._gate_column(
            "t_inverter", t, size["inverter"], size["inverter"])
        tb_pad = self.polypad(name="tb_pad", net=tb, left=t_inverter_column)
        tb_driver_column, tb_driver_knot = self._gate_column(
            "tb_driver", tb, size["driver"], size["driver"],
            left=tb_pad if self.SPACED_DRIVER else ())
        q_t_drains = self._drains("q_t", q_t, driver, driver)

        # Q_T has its own strip above the TB row, and the Q_T diffusion is
        # held right of it to keep the strap clear.
        q_t_pin, q_t_pin_knot = self._pin_strip("q_t", q_t, left=track["Q_T"], bottom=tb_pad)

        column = self._activecolumn
        activecolumns = (
            column("q_f_diffusion", *q_f_driver.drains.diffusions),
            q_f_driver.column,
            column("supply_left", self.vss_sd(name="vss_left"), self.vdd_sd(name="vdd_left")),
            f_inverter_column,
            column("fb_diffusion", *q_f_driver.inner.diffusions),
            column("gap_left"),
            column("vss_set", self.vss_sd(name="vss_set")),
            *set_network.columns,
            column("f_diffusion", *f_drains.diffusions),
            f_keeper_column,
            column("supply_keeper", self.vss_sd(name="vss_keeper"),
                   self.vdd_sd(name="vdd_keeper")),
            t_keeper_column,
            column("t_diffusion", *t_drains.diffusions),
            *reset_network.columns,
            column("vss_reset", self.vss_sd(name="vss_reset")),
            column("gap_right"),
            column("tb_diffusion", *tb_drains.diffusions),
            t_inverter_column,
            column("supply_right", self.vss_sd(name="vss_right"),
                   self.vdd_sd(name="vdd_right")),
            tb_driver_column,
            self._last_diffusion("q_t_diffusion", q_t_drains, left=q_t_pin),
        )

        # poly rows
        low_polyrow = self.multipolyrow(name="low_polyrow", rows=(
            self.polyrow(name="fb_polyrow", elements=(q_f_driver.pad, q_f_driver.knot)),
            *set_network.polyrows,
            self.polyrow(name="t_near_polyrow", elements=(f_keeper_knot, t_near_pad)),
            *reset_network.polyrows,
            self.polyrow(name="tb_polyrow", elements=(tb_pad, tb_driver_knot)),
        ))
        high_polyrow = self.multipolyrow(name="high_polyrow", rows=(
            self.polyrow(name="f_far_polyrow", elements=(f_inverter_knot, f_far_pad)),
            self.polyrow(name="f_near_polyrow", elements=(f_near_pad, t_keeper_knot)),
            self.polyrow(name="t_far_polyrow", elements=(t_far_pad, t_inverter_knot)),
        ))

        # metal1 rows
        low_m1row = self.multim1row(name="low_m1row", rows=(
            q_f_driver.rows[1],
            *set_network.m1rows,
            self.m1row(name="t_low_row", elements=(t_near_pad, t_low_knot)),
            *reset_network.m1rows,
            self.m1row(name="tb_row", elements=(tb_drains.knot, tb_pad)),
        ))
        high_m1row = self.multim1row(name="high_m1row", rows=(
            q_f_driver.rows[0],
            self.m1row(name="f_row", elements=(f_far_pad, f_drains.knot, f_near_pad)),
            t_high_row,
            self.m1row(name="q_t_row", elements=(q_t_pin_knot, q_t_drains.knot)),
        ))

        # metal1 columns, left to right
        m1columns = (
            q_f_driver.drains.strap, q_f_driver.pin, q_f_driver.inner.strap,
            *set_network.m1columns,
            f_drains.strap, t_drains.strap,
            *reset_network.m1columns,
            tb_drains.strap, q_t_pin, q_t_drains.strap,
        )

        return self._constraints(
            activecolumns, (low_polyrow, high_polyrow), (low_m1row, high_m1row), m1columns)


class DualRailCElement(_DualRailCell):
    # device sizes, "min" or "max" per group
    SIZES = {
        "stack": "max",         # A_T, B_T, A_F, B_F
        "keeper_nmos": "max",
        "keeper_pmos": "min",
        "inverter": "max",      # T -> TB, F -> FB
        "driver": "max",        # TB -> Q_T, FB -> Q_F
    }
    WRITE_GROUP = "stack"

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um. The last
    # diffusion cannot reach track 21 without a wider cell, so Q_T has its
    # own strip on track 20.
    PIN_TRACKS = {
        "Q_F": 1,
        "B_T": 5,
        "A_T": 6,
        "A_F": 14,
        "B_F": 16,
        "Q_T": 20,
    }

    def _input_nets(self):
        circuit = self.circuit
        a_t = circuit.new_net(name="A_T", external=True)
        a_f = circuit.new_net(name="A_F", external=True)
        b_t = circuit.new_net(name="B_T", external=True)
        b_f = circuit.new_net(name="B_F", external=True)
        n_set = circuit.new_net(name="N_SET", external=False)
        n_reset = circuit.new_net(name="N_RESET", external=False)

        return SimpleNamespace(
            a_t=a_t, a_f=a_f, b_t=b_t, b_f=b_f, n_set=n_set, n_reset=n_reset)

    def _set_network(self, nets, track):
        size = self.SIZES

        # The stack columns hold no PMOS, which leaves their input pins free
        # to run the full cell height. The buffers are separate strips.
        b_t_nmos = self.nmos(name="b_t_nmos", net=nets.b_t, w_size=size["stack"])
        n_set_nsd = self.signal_nsd(name="n_set_nsd", net=nets.n_set, with_contact=False)
        a_t_nmos = self.nmos(name="a_t_nmos", net=nets.a_t, w_size=size["stack"])
        b_t_column = self._activecolumn("b_t_column", b_t_nmos)

        b_t_pad = self.polypad(name="b_t_pad", net=nets.b_t)
        b_t_pin = self.m1pin(name="b_t_pin", elements=b_t_pad, left=track["B_T"])

        # Poly space to the B_T gate holds the A_T pad 0.115 um right of
        # track 7, and track 8 would crowd the F strap. The A_T pin stands on
        # track 6 and reaches its pad along the low row.
        a_t_pad = self.polypad(name="a_t_pad", net=nets.a_t, left=b_t_column)
        a_t_pin, a_t_pin_knot = self._pin_strip("a_t", nets.a_t, left=track["A_T"])

        return SimpleNamespace(
            columns=(
                b_t_column,
                self._activecolumn("n_set_diffusion", n_set_nsd),
                self._activecolumn("a_t_column", a_t_nmos),
            ),
            polyrows=(
                self.polyrow(name="b_t_polyrow", elements=(b_t_pad, b_t_nmos)),
                self.polyrow(name="a_t_polyrow", elements=(a_t_nmos, a_t_pad)),
            ),
            m1rows=(self.m1row(name="a_t_row", elements=(a_t_pin_knot, a_t_pad)),),
            m1columns=(b_t_pin, a_t_pin),
        )

    def _reset_network(self, nets, track, t_strap):
        size = self.SIZES

        a_f_nmos = self.nmos(name="a_f_nmos", net=nets.a_f, w_size=size["stack"])
        n_reset_nsd = self.signal_nsd(name="n_reset_nsd", net=nets.n_reset, with_contact=False)
        b_f_nmos = self.nmos(name="b_f_nmos", net=nets.b_f, w_size=size["stack"])
        b_f_column = self._activecolumn("b_f_column", b_f_nmos)

        # Track 13 would put the A_F pad exactly on its gate, where flexcell
        # draws a poly row of zero length and fails. The pad stays beside the
        # T strap and the A_F pin stands on track 14, reached along the low
        # row. The B_F pad sits right of its gate, on track 16.
        a_f_pad = self.polypad(name="a_f_pad", net=nets.a_f, left=t_strap)
        a_f_pin, a_f_pin_knot = self._pin_strip("a_f", nets.a_f, left=track["A_F"])
        b_f_pad = self.polypad(name="b_f_pad", net=nets.b_f, left=b_f_column)
        b_f_pin = self.m1pin(name="b_f_pin", elements=b_f_pad, left=track["B_F"])

        return SimpleNamespace(
            columns=(
                self._activecolumn("a_f_column", a_f_nmos),
                self._activecolumn("n_reset_diffusion", n_reset_nsd),
                b_f_column,
            ),
            polyrows=(
                self.polyrow(name="a_f_polyrow", elements=(a_f_nmos, a_f_pad)),
                self.polyrow(name="b_f_polyrow", elements=(b_f_nmos, b_f_pad)),
            ),
            m1rows=(self.m1row(name="a_f_row", elements=(a_f_pad, a_f_pin_knot)),),
            m1columns=(a_f_pin, b_f_pin),
        )


class DualRailRepeater(_DualRailCell):
    # device sizes, "min" or "max" per group
    SIZES = {
        "write": "max",         # A_T, A_F
        "keeper_nmos": "max",
        "keeper_pmos": "min",
        "inverter": "max",      # T -> TB, F -> FB
        "driver": "max",        # TB -> Q_T, FB -> Q_F
    }

    # The TB driver gate is held one poly space right of the TB pad. This
    # moves the Q_T strap 0.28 um right, clear of the Q_T strip.
    SPACED_DRIVER = True

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um. The Q_T strap
    # lands 0.01 um left of track 18, so Q_T has its own strip on track 17,
    # over the driver gate.
    PIN_TRACKS = {
        "Q_F": 1,
        "A_T": 5,
        "A_F": 12,
        "Q_T": 17,
    }

    def _input_nets(self):
        circuit = self.circuit
        a_t = circuit.new_net(name="A_T", external=True)
        a_f = circuit.new_net(name="A_F", external=True)

        return SimpleNamespace(a_t=a_t, a_f=a_f)

    def _set_network(self, nets, track):
        a_t_nmos = self.nmos(name="a_t_nmos", net=nets.a_t, w_size=self.SIZES["write"])
        a_t_pad = self.polypad(name="a_t_pad", net=nets.a_t)
        a_t_pin = self.m1pin(name="a_t_pin", elements=a_t_pad, left=track["A_T"])

        # The A_T gate is held one poly space right of its pad, which moves
        # the columns right of it 0.035 um.
        a_t_column = self._activecolumn("a_t_column", a_t_nmos, left=a_t_pad)

        return SimpleNamespace(
            columns=(a_t_column,),
            polyrows=(self.polyrow(name="a_t_polyrow", elements=(a_t_pad, a_t_nmos)),),
            m1rows=(),
            m1columns=(a_t_pin,),
        )

    def _reset_network(self, nets, track, t_strap):
        a_f_nmos = self.nmos(name="a_f_nmos", net=nets.a_f, w_size=self.SIZES["write"])
        a_f_column = self._activecolumn("a_f_column", a_f_nmos)
        a_f_pad = self.polypad(name="a_f_pad", net=nets.a_f)
        a_f_pin = self.m1pin(name="a_f_pin", elements=a_f_pad, left=track["A_F"])

        return SimpleNamespace(
            columns=(a_f_column,),
            polyrows=(self.polyrow(name="a_f_polyrow", elements=(a_f_nmos, a_f_pad)),),
            m1rows=(),
            m1columns=(a_f_pin,),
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
        x_drains = self._drains(
            "x", x, (size["stack"], size["keeper_nmos"]), (size["stack"], size["keeper_pmos"]))

        # On its track the A pin pushes the X diffusion right and runs beside
        # the X strap at minimum Metal1 space, which couples A onto the
        # storage node. Track 0 leaves the A pin where flexcell compacts it.
        x_column = self._activecolumn("x_diffusion", *x_drains.diffusions, left=a_pin)

        # keeper and output inverter
        keeper_column, keeper_knot = self._gate_column(
            "keeper", q, size["keeper_nmos"], size["keeper_pmos"])
        self._keeper_column = keeper_column

        # X runs to the inverter gate on the low row and Q lands on the keeper
        # gate on the high row. The Q pin stands on the Q row, above the X
        # row, because the strap of the Q diffusion is off the track grid.
        x_pad = self.polypad(name="x_pad", net=x, left=keeper_column)
        q_pad = self.polypad(name="q_pad", net=q, left=x_drains.strap)
        q_pin, q_pin_knot = self._pin_strip(
            "q", q, left=self.on_track(self.PIN_TRACKS["Q"]), bottom=x_pad)

        inverter_column, inverter_knot = self._gate_column(
            "inverter", x, size["inverter"], size["inverter"], left=q_pad)

        q_drains = self._drains("q", q, (size["inverter"],), (size["inverter"],))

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
            self._last_diffusion("q_diffusion", q_drains),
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
            self.m1row(name="x_row", elements=(x_drains.knot, x_pad)),
        ))
        high_m1row = self.multim1row(name="high_m1row", rows=(
            self.m1row(name="q_row", elements=(q_pad, q_pin_knot, q_drains.knot)),
        ))

        # metal1 columns, left to right
        m1columns = (b_pin, a_pin, x_drains.strap, q_pin, q_drains.strap)

        return self._constraints(
            activecolumns, (low_polyrow, high_polyrow), (low_m1row, high_m1row), m1columns)

    def finish_layout(self, layout, top):
        """Lengthen both keeper gates to KEEPER_LENGTH by stretching the flat cell across them."""
        top.flatten(True)
        centre, half = self._keeper_column._x, 0.5*self.canvas.l
        line = free_line(layout, top, centre - half, centre + half)

        # Drawn out, Metal1 rows run parallel for more than 1 um, where M1.e
        # asks 0.22 um of space instead of 0.18, so each row is thinned there.
        stretch(layout, top, line, round((self.KEEPER_LENGTH - self.canvas.l) / layout.dbu),
                narrow={METAL1: round(METAL1_THINNING / layout.dbu)})
