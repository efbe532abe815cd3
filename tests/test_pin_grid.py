# ---------------------------------------------------------------------------
# tests/test_pin_grid.py  --  signal pins of every cell on the Metal2 tracks
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from hedgedrail.catalogue import CELLS

ROOT        = Path(__file__).resolve().parents[1]
TRACK_PITCH = 0.48
TRACK_START = 0.24
STRIP_WIDTH = 0.21
SNAP        = 0.0005       # um

PIN  = re.compile(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", re.M | re.S)
RECT = re.compile(r"^\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", re.M)


def off_track(text, signals):
    """{pin: reason} of each signal pin that is not one Metal1 strip centred on a track."""
    found = {name: body for name, body in PIN.findall(text)}
    faults = {}
    for pin in signals:
        if pin not in found:
            faults[pin] = "no PIN"
            continue
        rects = [tuple(map(float, rect)) for rect in RECT.findall(found[pin])]
        if len(rects) != 1:
            faults[pin] = f"{len(rects)} rectangles"
            continue
        left, _, right, _ = rects[0]
        centre = (left + right) / 2
        track = round((centre - TRACK_START) / TRACK_PITCH)
        if abs(right - left - STRIP_WIDTH) > SNAP or abs(centre - TRACK_START - track * TRACK_PITCH) > SNAP:
            faults[pin] = f"strip {left:.3f} to {right:.3f} um"
    return faults


@pytest.mark.parametrize("cell", [name for name, cell in CELLS.items() if cell.signal_pins])
def test_every_signal_pin_is_on_a_track(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    assert off_track(text, CELLS[cell].signal_pins) == {}


@pytest.mark.parametrize("rect, reason", [
    ("0.630 1.440 0.840 3.530", "strip 0.630 to 0.840 um"),
    ("0.615 1.440 0.835 3.530", "strip 0.615 to 0.835 um"),
])
def test_strip_off_its_track_is_found(rect, reason):
    text = f"PIN A\n  PORT\n    LAYER Metal1 ;\n      RECT {rect} ;\n  END\nEND A\n"
    assert off_track(text, ("A",)) == {"A": reason}


def test_missing_pin_is_found():
    assert off_track("PIN B\nEND B\n", ("A",)) == {"A": "no PIN"}
