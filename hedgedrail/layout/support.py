# ---------------------------------------------------------------------------
# hedgedrail/layout/support.py  --  flexcell generators of the buffers and ties
# ---------------------------------------------------------------------------
from .columns import ColumnsCell


class _Tie(ColumnsCell):
    """NMOS and PMOS in a loop holding ONE and ZERO, one of which is Y."""

    OUTPUT = "ONE"

    # device sizes, "min" or "max" per group
    SIZES = {
        "nmos": "max",          # ZERO to VSS, gate on ONE
        "pmos": "max",          # ONE to VDD, gate on ZERO
    }

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "Y": 3,
    }

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES
        high = self.OUTPUT == "ONE"

        # nets
        one = circuit.new_net(name="Y" if high else "ONE", external=high)
        zero = circuit.new_net(name="ZERO" if high else "Y", external=not high)
        y = one if high else zero

        # loop
        nmos = self.nmos(name="zero_nmos", net=one, w_size=size["nmos"])
        pmos = self.pmos(name="one_pmos", net=zero, w_size=size["pmos"])
        loop_column = self._activecolumn("loop", nmos, pmos)
        one_pad = self.polypad(name="one_pad", net=one)
        zero_pad = self.polypad(name="zero_pad", net=zero)

        zero_nsd, zero_tie = self._drain(
            name="zero_nsd", net=zero, nmos=True, neighbours=(size["nmos"],))
        one_psd, one_tie = self._drain(
            name="one_psd", net=one, nmos=False, neighbours=(size["pmos"],))

        # The output diffusion is the last column, and its strap lands
        # 0.115 um left of track 2. Y gets its own strip on track 3, tied to
        # the strap along one row.
        y_knot = self.m1knot(name="y_knot", net=y)
        y_pin, y_pin_knot = self._pin_strip("y", y, left=self.on_track(self.PIN_TRACKS["Y"]))
        y_row = self.m1row(name="y_row", elements=(y_knot, y_pin_knot))
        one_strap = self._strap(
            name="one_strap", elements=(one_pad, y_knot, one_tie) if high else (one_pad, one_tie))
        zero_strap = self._strap(
            name="zero_strap", elements=(zero_tie, zero_pad) if high else (zero_tie, y_knot, zero_pad))

        # columns and rows, output diffusion last
        column = self._activecolumn
        if high:
            activecolumns = (
                column("zero_diffusion", zero_nsd, self.vdd_sd(name="vdd")),
                loop_column,
                column("one_diffusion", self.vss_sd(name="vss"), one_psd),
            )
            polyrows = (
                self.polyrow(name="one_polyrow", elements=(nmos, one_pad)),
                self.polyrow(name="zero_polyrow", elements=(zero_pad, pmos)),
            )
            m1columns = (zero_strap, one_strap, y_pin)
        else:
            activecolumns = (
                column("one_diffusion", self.vss_sd(name="vss"), one_psd),
                loop_column,
                column("zero_diffusion", zero_nsd, self.vdd_sd(name="vdd")),
            )
            polyrows = (
                self.polyrow(name="one_polyrow", elements=(one_pad, nmos)),
                self.polyrow(name="zero_polyrow", elements=(pmos, zero_pad)),
            )
            m1columns = (one_strap, zero_strap, y_pin)

        return self._constraints(
            activecolumns, tuple(row.multipolyrow for row in polyrows),
            (y_row.multim1row,), m1columns)


class TieHigh(_Tie):
    OUTPUT = "ONE"


class TieLow(_Tie):
    OUTPUT = "ZERO"


class _Buffer(ColumnsCell):
    """Input inverter driving an output inverter of FINGERS parallel gates."""

    FINGERS = 1

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES
        track = {pin: self.on_track(k) for pin, k in self.PIN_TRACKS.items()}
        column = self._activecolumn

        # nets
        a = circuit.new_net(name="A", external=True)
        y = circuit.new_net(name="Y", external=True)
        an = circuit.new_net(name="AN", external=False)

        # input inverter
        an_nsd, an_nsd_tie = self._drain(
            name="an_nsd", net=an, nmos=True, neighbours=(size["input"],))
        an_psd, an_psd_tie = self._drain(
            name="an_psd", net=an, nmos=False, neighbours=(size["input"],))
        an_knot = self.m1knot(name="an_knot", net=an)
        an_strap = self._strap(name="an_strap", elements=(an_nsd_tie, an_knot, an_psd_tie))
        a_column, a_knot = self._gate_column("a", a, size["input"], size["input"])

        # AN crosses the A gate in Metal1 on the high row, to a pad right of
        # the gate, and the A pin stops below that row. A split A gate with AN
        # in poly between its halves needs a third poly row, which takes the
        # "max" width down from 1.33 to 1.25 um.
        an_pad = self.polypad(name="an_pad", net=an, left=a_column)
        an_row = self.m1row(name="an_row", elements=(an_knot, an_pad))
        a_pad = self.polypad(name="a_pad", net=a)
        a_pin = self.m1pin(name="a_pin", elements=a_pad, left=track["A"], top=an_row)

        activecolumns = [
            column("an_diffusion", an_nsd, an_psd),
            a_column,
            column("supply_0", self.vss_sd(name="vss_0"), self.vdd_sd(name="vdd_0")),
        ]
        an_knots = []
        y_drains = []

        # output fingers, each Y diffusion shared by two gates
        # The AN pad may overlap the first gate, which is on the same net, so
        # the gate is not held clear of it. The first Y diffusion keeps one
        # Metal1 pitch from the pad.
        output = (size["output"],)
        for finger in range(self.FINGERS):
            gate_column, gate_knot = self._gate_column(
                f"y_gate_{finger}", an, size["output"], size["output"])
            activecolumns.append(gate_column)
            an_knots.append(gate_knot)

            if finger % 2 == 1:
                activecolumns.append(column(
                    f"supply_{finger}", self.vss_sd(name=f"vss_{finger}"),
                    self.vdd_sd(name=f"vdd_{finger}")))
                continue
            drains = self._drains(f"y_{finger}", y, output, output)
            y_drains.append(drains)
            left = an_pad if finger == 0 else ()
            if finger == self.FINGERS - 1:
                activecolumns.append(self._last_diffusion(f"y_diffusion_{finger}", drains, left))
            else:
                activecolumns.append(column(f"y_diffusion_{finger}", *drains.diffusions, left=left))

        # Every Y strap lands off the track grid. Y gets its own strip right
        # of the first one, tied to all of them along one row.
        first, *others = y_drains
        y_pin, y_pin_knot = self._pin_strip("y", y, left=track["Y"])
        y_row = self.m1row(name="y_row", elements=(
            first.knot, y_pin_knot, *(drains.knot for drains in others)))

        # rows
        polyrows = (
            self.polyrow(name="a_polyrow", elements=(a_knot, a_pad)),
            self.polyrow(name="an_polyrow", elements=(an_pad, *an_knots)),
        )
        m1rows = (y_row, an_row)

        # metal1 columns, left to right
        m1columns = (
            an_strap, a_pin, first.strap, y_pin, *(drains.strap for drains in others))

        return self._constraints(
            activecolumns, tuple(row.multipolyrow for row in polyrows),
            tuple(row.multim1row for row in m1rows), m1columns)


class BufferOne(_Buffer):
    # device sizes, "min" or "max" per group
    SIZES = {
        "input": "min",         # A -> AN
        "output": "max",        # AN -> Y
    }

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "A": 1,
        "Y": 5,
    }


class BufferFour(_Buffer):
    FINGERS = 4

    # device sizes, "min" or "max" per group
    SIZES = {
        "input": "max",         # A -> AN
        "output": "max",        # AN -> Y, each finger
    }

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "A": 1,
        "Y": 5,
    }
