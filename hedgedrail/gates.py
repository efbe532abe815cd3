# ---------------------------------------------------------------------------
# hedgedrail/gates.py  --  flexcell generators of the logic gates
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
        y_nsd, y_nsd_tie = self._drain(
            name="y_nsd", net=y, nmos=True, neighbours=(size["nmos"],))
        y_psd, y_psd_tie = self._drain(
            name="y_psd", net=y, nmos=False, neighbours=(size["pmos"],))
        y_knot = self.m1knot(name="y_knot", net=y)
        y_strap = self._strap(name="y_strap", elements=(y_nsd_tie, y_knot, y_psd_tie))

        # The Y diffusion can only be pushed right of the A pin, which leaves
        # its strap 0.09 um short of track 2. Y gets its own strip on track 3,
        # tied to the strap along one Metal1 row.
        y_pin_knot = self.m1knot(name="y_pin_knot", net=y)
        y_pin = self.m1pin(
            name="y_pin", elements=y_pin_knot, left=self.on_track(self.PIN_TRACKS["Y"]))

        # Flexcell takes the cell width from the last diffusion's own contact,
        # which a pinned contact does not give.
        if not (y_nsd.with_contact and y_psd.with_contact):
            raise ValueError(
                "y_diffusion: the last column needs contacts of its own;"
                " keep both devices at 'max'"
            )

        activecolumns = (
            self._activecolumn("supply", self.vss_sd(name="vss"), self.vdd_sd(name="vdd")),
            gate_column,
            self.activecolumn(
                name="y_diffusion", connect=False, left=a_pin, elements=(y_nsd, y_psd)),
        )

        # rows
        polyrow = self.multipolyrow(name="polyrow", rows=(
            self.polyrow(name="a_polyrow", elements=(a_pad, gate_knot)),
        ))
        m1row = self.multim1row(name="m1row", rows=(
            self.m1row(name="y_row", elements=(y_knot, y_pin_knot)),
        ))

        # metal1 columns, left to right
        m1columns = (a_pin, y_strap, y_pin)

        return self.constraints(
            activecolumns=activecolumns,
            polyrows=(polyrow,),
            m1rows=(m1row,),
            m1columns=tuple(strap.multim1column for strap in m1columns),
        )
