# ---------------------------------------------------------------------------
# hedgedrail/layout/columns.py  --  shared flexcell column helpers of the generators
# ---------------------------------------------------------------------------
from c4m.flexcell.activecolumnscell import ActiveColumnsCell, NSDT, PSDT

from .template import SITE_WIDTH

TRACK_PITCH = 0.5*SITE_WIDTH


class _Track:
    """Stand-in left neighbour that holds a Metal1 column on a Metal2 track."""

    def __init__(self, x):
        self.x = x

    async def _wait4x(self):
        return self.x


class Drains:
    """NMOS and PMOS diffusion of one net and the Metal1 strap through them."""

    def __init__(self, nsd, psd, knots, strap):
        self.nsd = nsd
        self.psd = psd
        self.knots = knots
        self.strap = strap

    @property
    def knot(self):
        return self.knots[0]

    @property
    def diffusions(self):
        return self.nsd, self.psd


class Driver:
    """Output inverter of a two-inverter buffer, with the drains of both inverters."""

    def __init__(self, drains, column, knot, inner, pad, pin, pin_knot, rows):
        self.drains = drains        # output drains
        self.column = column        # driver gate column
        self.knot = knot            # driver gate poly knot
        self.inner = inner          # drains of the first inverter
        self.pad = pad              # first inverter's output to the driver gate
        self.pin = pin
        self.pin_knot = pin_knot
        self.rows = rows            # (output row, inner row)


class ColumnsCell(ActiveColumnsCell):
    """ActiveColumnsCell with the drain, strap and gate helpers of the library."""

    def _rail_limit(self, nmos):
        """Closest a signal Metal1 edge may come to the rail."""
        canvas = self.canvas
        if nmos:
            return canvas._m1_vssrail_width + canvas._min_m1vssrail_space
        return canvas._cell_height - canvas._m1_vddrail_width - canvas._min_m1vddrail_space

    def _minimum_holds_contact(self, nmos):
        canvas = self.canvas
        columns = self.ac_canvas
        reach = 0.5*columns._actcont_height + 0.5*columns._m1row_width
        if nmos:
            edge = columns._nact_bottom + canvas._nmos_min_w - reach
            return edge >= self._rail_limit(nmos) - 1e-6
        edge = columns._pact_top - canvas._pmos_min_w + reach
        return edge <= self._rail_limit(nmos) + 1e-6

    def _drain(self, *, name, net, nmos, neighbours):
        """Signal diffusion, and the element that ties it to its Metal1 column."""
        contacted = "max" in neighbours or self._minimum_holds_contact(nmos)
        make = self.signal_nsd if nmos else self.signal_psd
        diffusion = make(name=name, net=net, with_contact=contacted)
        if contacted:
            return diffusion, diffusion

        # On a minimum device too short to hold a contact clear of the rail,
        # flexcell puts the contact closer to the rail than the Metal1 spacing
        # allows. The contact and a Metal1 knot are pinned one row inside the
        # rail spacing instead, and flexcell runs the diffusion out to them.
        half_row = 0.5*self.ac_canvas._m1row_width
        limit = self._rail_limit(nmos)
        y = self.tech.on_grid(limit + half_row if nmos else limit - half_row)
        diffusion.contact._y = y
        knot = self.m1knot(name=f"{name}_knot", net=net)
        knot._y = y
        return diffusion, knot

    def _strap(self, *, name, elements, pin=False):
        """Metal1 column through a diffusion pair, aligned on a contacted one."""
        if not any(isinstance(element, (NSDT, PSDT)) for element in elements):
            raise ValueError(
                f"{name}: both diffusions sit between minimum devices, so no"
                " contacted diffusion is left to align the Metal1 column on"
            )
        make = self.m1pin if pin else self.m1column
        return make(name=name, elements=elements)

    def _drains(self, name, net, nmos_neighbours, pmos_neighbours, knots=("knot",)):
        """Both diffusions of a net, strapped through Metal1 knots named {name}_{knot}."""
        nsd, nsd_tie = self._drain(
            name=f"{name}_nsd", net=net, nmos=True, neighbours=nmos_neighbours)
        psd, psd_tie = self._drain(
            name=f"{name}_psd", net=net, nmos=False, neighbours=pmos_neighbours)
        knot_elements = tuple(self.m1knot(name=f"{name}_{knot}", net=net) for knot in knots)
        strap = self._strap(name=f"{name}_strap", elements=(nsd_tie, *knot_elements, psd_tie))
        return Drains(nsd, psd, knot_elements, strap)

    def _pin_strip(self, name, net, **placement):
        """Metal1 pin strip of its own, reached along a row; (pin, knot)."""
        knot = self.m1knot(name=f"{name}_pin_knot", net=net)
        pin = self.m1pin(name=f"{name}_pin", elements=knot, **placement)
        return pin, knot

    def _left_driver(self, name, output, inner_name, inner, track):
        """Output driver at the cell's left edge, its pin strip above the inner pad."""
        size = self.SIZES
        drains = self._drains(name, output, (size["driver"],), (size["driver"],))
        column, knot = self._gate_column(f"{name}_driver", inner, size["driver"], size["driver"])
        inner_drains = self._drains(inner_name, inner, (size["inverter"],), (size["inverter"],))
        pad = self.polypad(name=f"{inner_name}_pad", net=inner, left=drains.strap)
        pin, pin_knot = self._pin_strip(name, output, left=track, bottom=pad)
        rows = (self.m1row(name=f"{name}_row", elements=(drains.knot, pin_knot)),
                self.m1row(name=f"{inner_name}_row", elements=(pad, inner_drains.knot)))
        return Driver(drains, column, knot, inner_drains, pad, pin, pin_knot, rows)

    def _right_driver(self, name, output, inner_name, inner, track):
        """Output driver at the cell's right edge, its pin strip below the inner pad."""
        size = self.SIZES
        inner_drains = self._drains(inner_name, inner, (size["inverter"],), (size["inverter"],))
        pad = self.polypad(name=f"{inner_name}_pad", net=inner, left=inner_drains.strap)
        column, knot = self._gate_column(f"{name}_driver", inner, size["driver"], size["driver"])
        drains = self._drains(name, output, (size["driver"],), (size["driver"],))
        pin, pin_knot = self._pin_strip(name, output, left=track, top=pad)
        rows = (self.m1row(name=f"{name}_row", elements=(pin_knot, drains.knot)),
                self.m1row(name=f"{inner_name}_row", elements=(inner_drains.knot, pad)))
        return Driver(drains, column, knot, inner_drains, pad, pin, pin_knot, rows)

    def _last_diffusion(self, name, drains, left=()):
        # Flexcell takes the cell width from the last diffusion's own contact,
        # which a pinned contact does not give.
        if not (drains.nsd.with_contact and drains.psd.with_contact):
            raise ValueError(
                f"{name}: the last column needs contacts of its own;"
                " keep its devices at 'max'"
            )
        return self._activecolumn(name, *drains.diffusions, left=left)

    def _activecolumn(self, name, *elements, connect=False, left=()):
        return self.activecolumn(name=name, connect=connect, elements=elements, left=left)

    def _gate_column(self, name, net, nmos_size, pmos_size, left=()):
        """NMOS and PMOS on one gate; (column, poly knot)."""
        nmos = self.nmos(name=f"{name}_nmos", net=net, w_size=nmos_size)
        knot = self.polyknot(name=f"{name}_knot", net=net)
        pmos = self.pmos(name=f"{name}_pmos", net=net, w_size=pmos_size)
        return self._activecolumn(f"{name}_column", nmos, knot, pmos, connect=True, left=left), knot

    def _constraints(self, activecolumns, polyrows, m1rows, m1columns):
        """Flexcell constraints, each Metal1 column in a multi-column of its own."""
        return self.constraints(
            activecolumns=activecolumns,
            polyrows=polyrows,
            m1rows=m1rows,
            m1columns=tuple(column.multim1column for column in m1columns),
        )

    def on_track(self, track):
        """Left neighbour that keeps a Metal1 pin at or right of x = (track + 0.5) * 0.48 um.

        Flexcell takes it as the left= of an m1pin; an active column refuses it.
        """
        # Flexcell has no absolute placement. A Metal1 column only waits for
        # the x of its left neighbours, so a stand-in one column pitch short
        # of the track keeps the strip on the track or right of it.
        x = (track + 0.5)*TRACK_PITCH - self.ac_canvas._min_m1col_pitch
        return _Track(self.tech.on_grid(x))
