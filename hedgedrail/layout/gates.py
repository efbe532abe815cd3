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
