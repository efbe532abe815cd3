# ---------------------------------------------------------------------------
# hedgedrail/characterise/measure.py  --  delays, slews and charges from waveforms
# ---------------------------------------------------------------------------
import numpy as np

from .errors import MeasurementError
from .grid import DELAY_SHARE, SLEW_HIGH_SHARE, SLEW_LOW_SHARE

SETTLED_SHARE = 0.02     # of the swing, at the end of a run


def crossings(time, volts, level, rising):
    """Times at which volts passes level in the given direction, interpolated."""
    over = (np.asarray(volts) - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def output_edge(time, volts, vdd, rising, what):
    """(time at the delay threshold, 20-80 % slew) of the last such edge."""
    final = volts[-1] / vdd
    if abs(final - (1.0 if rising else 0.0)) > SETTLED_SHARE:
        raise MeasurementError(f"{what}: the output ends at {100 * final:.1f} % of the supply, not settled at "
                               f"{'the top' if rising else 'the bottom'}")
    marks = {}
    for name, share in (("delay", DELAY_SHARE), ("low", SLEW_LOW_SHARE), ("high", SLEW_HIGH_SHARE)):
        found = crossings(time, volts, share * vdd, rising)
        if not len(found):
            raise MeasurementError(f"{what}: the output never crosses {100 * share:g} % of the supply")
        marks[name] = found[-1]
    return marks["delay"], abs(marks["high"] - marks["low"])


def level_at(time, volts, at):
    return float(np.interp(at, time, volts))


def charge(time, amperes):
    """What a source delivered over the run, less its standing current at the end."""
    standing = np.asarray(amperes) - amperes[-1]
    return float(np.sum((standing[1:] + standing[:-1]) / 2 * np.diff(time)))
