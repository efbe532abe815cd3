# ---------------------------------------------------------------------------
# hedgedrail/layout/gates.py  --  flexcell generators of the logic gates
# ---------------------------------------------------------------------------
from .columns import ColumnsCell


class Inverter(ColumnsCell):
    # device sizes, "min" or "max" per group
    SIZES = {
        "nmos": "max",
        "pmos": "max",
    }

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "A": 1,
        "Y": 3,
    }

    def build_generator(self):
        circuit = self.circuit
        size = self.SIZES

        # nets
        a = circuit.new_net(name="A", external=True)
        y = circuit.new_net(name="Y", external=True)

        # input
        gate_column, gate_knot = self._gate_column("a", a, size["nmos"], size["pmos"])
        a_pad = self.polypad(name="a_pad", net=a)
        a_pin = self.m1pin(name="a_pin", elements=a_pad, left=self.on_track(self.PIN_TRACKS["A"]))

        # output
        y_drains = self._drains("y", y, (size["nmos"],), (size["pmos"],))

        # The Y diffusion can only be pushed right of the A pin, which leaves
        # its strap 0.09 um short of track 2. Y gets its own strip on track 3,
        # tied to the strap along one Metal1 row.
        y_pin, y_pin_knot = self._pin_strip("y", y, left=self.on_track(self.PIN_TRACKS["Y"]))

        activecolumns = (
            self._activecolumn("supply", self.vss_sd(name="vss"), self.vdd_sd(name="vdd")),
            gate_column,
            self._last_diffusion("y_diffusion", y_drains, left=a_pin),
        )

        # rows
        polyrow = self.multipolyrow(name="polyrow", rows=(
            self.polyrow(name="a_polyrow", elements=(a_pad, gate_knot)),
        ))
        m1row = self.multim1row(name="m1row", rows=(
            self.m1row(name="y_row", elements=(y_drains.knot, y_pin_knot)),
        ))

        # metal1 columns, left to right
        m1columns = (a_pin, y_drains.strap, y_pin)

        return self._constraints(activecolumns, (polyrow,), (m1row,), m1columns)


class _BufferedGate(ColumnsCell):
    """Inverting first stage on INPUTS into YB, and the output inverter from YB to Y."""

    OUTER = "nmos"      # side of the YB diffusion in the first column
    INPUTS = ()         # first stage gates, left to right

    # device sizes, "min" or "max" per group
    SIZES = {
        "stage": "max",
        "inverter": "max",
    }

    def _signal(self, nmos, name, net, contact=True):
        make = self.signal_nsd if nmos else self.signal_psd
        return make(name=name, net=net, with_contact=contact)

    def _supply(self, nmos, name):
        return self.vss_sd(name=name) if nmos else self.vdd_sd(name=name)

    def build_generator(self):
        circuit = self.circuit
        stage = self.SIZES["stage"]
        inverter = self.SIZES["inverter"]
        track = {pin: self.on_track(k) for pin, k in self.PIN_TRACKS.items()}
        outer_nmos = self.OUTER == "nmos"
        three_inputs = len(self.INPUTS) == 3
        column = self._activecolumn

        def bottom_up(outer_element, inner_element):
            if outer_nmos:
                return outer_element, inner_element
            return inner_element, outer_element

        def beyond(row, outer_side):
            return {"top" if outer_nmos == outer_side else "bottom": row}

        # nets
        inputs = [circuit.new_net(name=pin, external=True) for pin in self.INPUTS]
        names = [pin.lower() for pin in self.INPUTS]
        y = circuit.new_net(name="Y", external=True)
        yb = circuit.new_net(name="YB", external=False)
        outer_mid = circuit.new_net(name="N_MID" if outer_nmos else "P_MID", external=False)

        # input gates
        gate_columns, gate_knots, pads = [], [], []
        for name, net in zip(names, inputs):
            gate_column, gate_knot = self._gate_column(name, net, stage, stage)
            gate_columns.append(gate_column)
            gate_knots.append(gate_knot)
            pads.append(self.polypad(name=f"{name}_pad", net=net))

        # YB across the first gate
        # The outer YB diffusion climbs to the level of the inner one and
        # meets it there. The first pin stays on the outer side of that row.
        yb_outer = self._signal(outer_nmos, "yb_outer", yb)
        yb_inner = self._signal(not outer_nmos, "yb_inner", yb)
        yb_outer_knot = self.m1knot(name="yb_outer_knot", net=yb)
        yb_outer_row = self.m1row(name="yb_outer_row", elements=(yb_outer_knot, yb_inner))
        yb_outer_strap = self._strap(
            name="yb_outer_strap", elements=bottom_up(yb_outer, yb_outer_knot))
        first_pin = self.m1pin(
            name=f"{names[0]}_pin", elements=pads[0], left=track[self.INPUTS[0]],
            **beyond(yb_outer_row, outer_side=True))

        # YB to the inverter
        # The inner YB strap ends on the pad row of the inverter gate. The
        # other input pins stand beyond that row.
        mid_near = self._signal(outer_nmos, "mid_near", outer_mid, contact=three_inputs)
        yb_inner_column = self._activecolumn(
            "yb_inner_diffusion", *bottom_up(mid_near, yb_inner), left=first_pin)
        yb_pad_knot = self.m1knot(name="yb_pad_knot", net=yb)
        yb_inner_strap = self._strap(
            name="yb_inner_strap", elements=bottom_up(yb_pad_knot, yb_inner))

        inverter_column, inverter_knot = self._gate_column("inverter", yb, inverter, inverter)
        yb_pad = self.polypad(name="yb_pad", net=yb, left=gate_columns[-1])
        yb_pad_row = self.m1row(name="yb_pad_row", elements=(yb_pad_knot, yb_pad))

        far_pins = tuple(
            self.m1pin(name=f"{name}_pin", elements=pad, left=track[pin],
                       **beyond(yb_pad_row, outer_side=False))
            for name, pin, pad in zip(names[1:], self.INPUTS[1:], pads[1:])
        )

        # rest of the stage
        supply = column("supply", self.vss_sd(name="vss"), self.vdd_sd(name="vdd"))
        if three_inputs:
            # Every AOI21 or OAI21 order that ends on a column of both
            # supplies puts YB between the two diffusions of the outer mid
            # node, which then need a row between the YB contact and the rail.
            # Flexcell places no row there, so the inverter stands on its own
            # active past a break, one site wider.
            inner_mid = circuit.new_net(name="P_MID" if outer_nmos else "N_MID", external=False)
            mid_far = self._signal(outer_nmos, "mid_far", outer_mid)
            inner_mid_sd = self._signal(not outer_nmos, "mid_inner", inner_mid, contact=False)
            stage_columns = (
                gate_columns[1],
                column("mid_inner_diffusion", *bottom_up(
                    self._supply(outer_nmos, "supply_inner"), inner_mid_sd)),
                gate_columns[2],
                column("mid_far_diffusion", *bottom_up(
                    mid_far, self._supply(not outer_nmos, "supply_far"))),
                column("gap"),
                supply,
            )
            mid_rows = (self.m1row(name="mid_row", elements=(mid_near, mid_far)).multim1row,)
        else:
            stage_columns = (gate_columns[1], supply)
            mid_rows = ()

        # output
        # Y has its own strip, and the Y diffusion is held right of it to
        # keep the strap clear.
        y_drains = self._drains("y", y, (inverter,), (inverter,))
        y_pin, y_pin_knot = self._pin_strip("y", y, left=track["Y"])
        y_row = self.m1row(name="y_row", elements=(y_pin_knot, y_drains.knot))

        activecolumns = (
            column("yb_outer_diffusion", *bottom_up(
                yb_outer, self._supply(not outer_nmos, "supply_outer"))),
            gate_columns[0],
            yb_inner_column,
            *stage_columns,
            inverter_column,
            self._last_diffusion("y_diffusion", y_drains, left=y_pin),
        )

        # poly rows
        outer_polyrow = self.multipolyrow(name="outer_polyrow", rows=(
            self.polyrow(name=f"{names[0]}_polyrow", elements=(gate_knots[0], pads[0])),
            self.polyrow(name="yb_polyrow", elements=(yb_pad, inverter_knot)),
        ))
        inner_polyrow = self.multipolyrow(name="inner_polyrow", rows=tuple(
            self.polyrow(name=f"{name}_polyrow", elements=(knot, pad))
            for name, knot, pad in zip(names[1:], gate_knots[1:], pads[1:])
        ))
        polyrows = bottom_up(outer_polyrow, inner_polyrow)

        # metal1 rows
        pad_m1row = self.multim1row(name="pad_m1row", rows=(yb_pad_row, y_row))
        m1rows = (yb_outer_row.multim1row, pad_m1row, *mid_rows)

        # metal1 columns, left to right
        m1columns = (
            yb_outer_strap, first_pin, yb_inner_strap, *far_pins, y_pin, y_drains.strap,
        )

        return self._constraints(activecolumns, polyrows, m1rows, m1columns)


class And2(_BufferedGate):
    OUTER = "nmos"
    INPUTS = ("A", "B")

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "A": 1,
        "B": 3,
        "Y": 5,
    }


class Or2(_BufferedGate):
    OUTER = "pmos"
    INPUTS = ("A", "B")

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "A": 1,
        "B": 3,
        "Y": 5,
    }


class AndOr21(_BufferedGate):
    OUTER = "pmos"
    INPUTS = ("B", "A1", "A2")

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "B": 1,
        "A1": 3,
        "A2": 5,
        "Y": 8,
    }


class OrAnd21(_BufferedGate):
    OUTER = "nmos"
    INPUTS = ("B", "A1", "A2")

    # Metal2 track of each pin strip, x = (k + 0.5) * 0.48 um
    PIN_TRACKS = {
        "B": 1,
        "A1": 3,
        "A2": 5,
        "Y": 8,
    }
