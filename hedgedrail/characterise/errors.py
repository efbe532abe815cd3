# ---------------------------------------------------------------------------
# hedgedrail/characterise/errors.py  --  failures of the characteriser
# ---------------------------------------------------------------------------


class CharacteriseError(Exception):
    """A failure that stops the run; the message says what and where."""


class MeasurementError(CharacteriseError):
    """A figure that could not be measured, which must never be written."""
