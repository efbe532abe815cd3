# ---------------------------------------------------------------------------
# hedgedrail/characterise/corners.py  --  corners and kit paths of the characteriser
# ---------------------------------------------------------------------------
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import CharacteriseError

# ---------------------------------------------------------------- limits
KIT         = "ihp-sg13g2"
PROCESSES   = ("tt", "ss", "ff", "sf", "fs")
VDD_RANGE   = (2.7, 3.6)        # V, thick-oxide rating of sg13_hv devices
TEMP_RANGE  = (-40.0, 125.0)    # C, range of the kit's HV models

MODEL_LIB   = "libs.tech/ngspice/models/cornerMOShv.lib"
OSDI_DIR    = "libs.tech/ngspice/osdi"
OSDI_FILES  = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


def kit_root():
    """The kit folder under PDK_ROOT, checked for the model library."""
    base = os.environ.get("PDK_ROOT", "").strip()
    if not base:
        raise CharacteriseError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    root = Path(base) / KIT
    if not (root / MODEL_LIB).is_file():
        raise CharacteriseError(f"no HV model library at {root / MODEL_LIB}; set PDK_ROOT")
    return root


def read_corners(path):
    """[Corner] of a limits file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None

    kit = data.get("kit")
    if kit != KIT:
        raise CharacteriseError(f"{path}: kit is {kit!r}; the characteriser knows only {KIT}")

    corners = []
    for entry in data.get("corner", []):
        corners.append(make_corner(entry, path))
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CharacteriseError(f"{path}: a corner name is given twice")
    return corners


def make_corner(entry, where="corner"):
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise CharacteriseError(f"{where}: [[corner]] lacks {', '.join(missing)}")
    name, process = str(entry["name"]), str(entry["process"])
    try:
        vdd, temp = float(entry["vdd"]), float(entry["temp"])
    except (TypeError, ValueError):
        raise CharacteriseError(f"{where}: corner {name} has a vdd or temp that is no number") from None

    if process not in PROCESSES:
        raise CharacteriseError(f"{where}: corner {name} has process {process!r}, not one of {', '.join(PROCESSES)}")
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise CharacteriseError(f"{where}: corner {name} has vdd {vdd:g} V, outside {VDD_RANGE[0]:g} to {VDD_RANGE[1]:g} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise CharacteriseError(f"{where}: corner {name} has temp {temp:g} C, outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    return Corner(name, process, vdd, temp)
