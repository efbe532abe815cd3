# ---------------------------------------------------------------------------
# hedgedrail/characterise/grid.py  --  table indices and measurement thresholds
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from .errors import CharacteriseError

# ---------------------------------------------------------------- index
SLEWS_NS        = (0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0)
LOADS_FF        = (1.0, 2.0, 5.0, 10.0, 20.0, 40.0, 80.0)
SLEW_RANGE_NS   = (0.02, 2.0)
LOAD_RANGE_FF   = (1.0, 80.0)

# ---------------------------------------------------------------- thresholds
DELAY_SHARE     = 0.5
SLEW_LOW_SHARE  = 0.2
SLEW_HIGH_SHARE = 0.8
RAMP_PER_SLEW   = 1 / (SLEW_HIGH_SHARE - SLEW_LOW_SHARE)

# ---------------------------------------------------------------- set-up edges
QUICK_SLEW_NS   = 0.05
SETTLE_NS       = 2.0


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple = SLEWS_NS
    loads_ff: tuple = LOADS_FF

    def __post_init__(self):
        for name, values, (low, high), unit in (("slew", self.slews_ns, SLEW_RANGE_NS, "ns"),
                                                 ("load", self.loads_ff, LOAD_RANGE_FF, "fF")):
            if not values:
                raise CharacteriseError(f"the {name} index is empty")
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise CharacteriseError(f"the {name} index {values} does not rise")
            outside = [value for value in values if not low <= value <= high]
            if outside:
                raise CharacteriseError(f"the {name} index holds {outside[0]:g} {unit}, outside {low:g} to {high:g} {unit}")

    @property
    def points(self):
        """(slew at, load at) in Liberty's row order."""
        return [(row, column) for row in range(len(self.slews_ns)) for column in range(len(self.loads_ff))]

    @property
    def shape(self):
        return len(self.slews_ns), len(self.loads_ff)


def ramp_ns(slew_ns):
    """Length of the whole straight input ramp for a 20-80 % slew."""
    return slew_ns * RAMP_PER_SLEW
