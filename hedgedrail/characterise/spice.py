# ---------------------------------------------------------------------------
# hedgedrail/characterise/spice.py  --  ngspice decks and runs
# ---------------------------------------------------------------------------
import math
import os
import re
import selectors
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from .corners import MODEL_LIB, OSDI_DIR, OSDI_FILES, kit_root
from .errors import CharacteriseError, MeasurementError

TIMEOUT_S = 900
NUMBER    = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILURE   = re.compile(r"^.*(error|aborted|timestep too small|singular matrix|iteration limit).*$", re.I | re.M)

# ---------------------------------------------------------------- solver
# Gear integration, because the trapezoidal rule rings on the fast input
# ramps and put the switching energy of hdr_cdr_1 off by 3.5 %. The charge
# tolerance is about 1 % of the charge of the smallest load (1 fF at 3.3 V), so
# that the relative tolerance sets the step on every node. With the default
# of 1e-14 C the fastest slew of hdr_cdr_1 read 8 % high. Each tran line sets
# its own step limit.
RELTOL    = 1e-4
CHGTOL    = 1e-17


def solver_options(reltol=RELTOL):
    return f".option method=gear reltol={reltol:g} chgtol={CHGTOL:g}"


OPTIONS   = solver_options()


def spiceinit():
    """One thread per run, and the kit's compiled device models."""
    osdi = kit_root() / OSDI_DIR
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_FILES]
    return "\n".join(lines) + "\n"


def header(title, corner, netlist, supplies=True):
    """Models, temperature, cell and supplies of one deck."""
    lines = [
        f"* {title} at {corner.name}",
        f".lib {kit_root() / MODEL_LIB} {corner.section}",
        f".temp {corner.temp:g}",
        f".include \"{Path(netlist).resolve()}\"",
    ]
    if supplies:
        lines += [f"vvdd vdd 0 {corner.vdd:.9g}", "vvss vss 0 0"]
    return lines


def node(port):
    return re.sub(r"\W", "_", port.lower())


def pwl(times, volts):
    pairs = " ".join(f"{time:.12g} {value:.9g}" for time, value in zip(times, volts))
    return f"[ {pairs} ]"


def write_deck(folder, stem, deck):
    """stem.sp and its .spiceinit in folder, made if missing; the folder."""
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{stem}.sp").write_text(deck if deck.endswith("\n") else deck + "\n")
    return folder


def run(folder, stem, deck):
    """Write and run stem.sp in folder; the log text, or an error."""
    folder = write_deck(folder, stem, deck)
    log = folder / f"{stem}.log"
    try:
        with log.open("w") as out:
            done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran past {TIMEOUT_S} s; see {log}") from None
    text = log.read_text(errors="replace")
    said = failure(text)
    if done.returncode != 0 or said:
        raise CharacteriseError(f"ngspice failed (exit {done.returncode}"
                                + (f", '{said}'" if said else "") + f"); see {log}")
    return text


def failure(text):
    """The first line of an ngspice log that tells of a failed run, or None."""
    said = FAILURE.search(text)
    return said[0].strip()[:80] if said else None


class Session:
    """One interactive ngspice process that loads a circuit once and serves many runs of it."""

    MARKER = "@@hedgedrail end of batch@@"

    def __init__(self, folder, stem, circuit):
        self.folder = write_deck(folder, stem, circuit)
        self.log = self.folder / f"{stem}.log"
        self.log.write_text("")
        # An interactive ngspice keeps a command history in HOME, so each
        # session gets its run folder as HOME to keep parallel runs apart.
        self.process = subprocess.Popen(["ngspice", "-p", f"{stem}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        env={**os.environ, "HOME": str(self.folder.resolve())})
        self.pending = b""
        try:
            self.command([])
        except BaseException:
            self.close()
            raise

    def command(self, lines):
        """Output of the command lines; an error when ngspice reports a failure, ends or runs past TIMEOUT_S."""
        text = "".join(f"{line}\n" for line in lines) + f"echo {self.MARKER}\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise CharacteriseError(f"ngspice ended before its commands; see {self.log}") from None
        output = self._answer()
        with self.log.open("a") as out:
            out.write(output)
        said = failure(output)
        if said:
            raise CharacteriseError(f"ngspice failed ('{said}'); see {self.log}")
        return output

    def _answer(self):
        """Output up to the marker line, read as it comes."""
        deadline = time.monotonic() + TIMEOUT_S
        marker = f"\n{self.MARKER}\n".encode()
        selector = selectors.DefaultSelector()
        selector.register(self.process.stdout, selectors.EVENT_READ)
        try:
            while marker not in b"\n" + self.pending:
                left = deadline - time.monotonic()
                if left <= 0 or not selector.select(left):
                    raise CharacteriseError(f"ngspice ran past {TIMEOUT_S} s; see {self.log}")
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    with self.log.open("a") as out:
                        out.write(self.pending.decode(errors="replace"))
                    raise CharacteriseError(f"ngspice ended (exit {self.process.wait()}); see {self.log}")
                self.pending += chunk
        finally:
            selector.close()
        output, self.pending = (b"\n" + self.pending).split(marker, 1)
        return output[1:].decode(errors="replace") + "\n"

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.process.stdout.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def read_table(path, columns, until=None):
    """Columns of a wrdata file written with wr_singlescale; time first."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"ngspice wrote no {path}")
    try:
        data = np.array(path.read_text().split(), dtype=float)
    except ValueError:
        raise CharacteriseError(f"{path} holds text that is no number") from None
    if data.size == 0 or data.size % columns:
        raise CharacteriseError(f"{path} holds {data.size} numbers, not rows of {columns}")
    data = data.reshape(-1, columns).T
    if not np.isfinite(data).all():
        raise CharacteriseError(f"{path} holds a value that is not finite")
    if until is not None and data[0, -1] < until * (1 - 1e-6):
        raise CharacteriseError(f"{path} ends at {data[0, -1]:.7g} s, short of {until:.7g} s")
    return data


def input_wave(level, edges, vdd):
    """PWL points of an input that starts at level and turns over at each (centre, ramp) edge."""
    times, volts = [0.0], [level * vdd]
    for centre, ramp in sorted(edges):
        if centre - ramp / 2 <= times[-1]:
            raise CharacteriseError(f"input edges at {times[-1]:.4g} s and {centre:.4g} s overlap")
        times += [centre - ramp / 2, centre + ramp / 2]
        volts += [level * vdd, (1 - level) * vdd]
        level = 1 - level
    return times, volts


# ---------------------------------------------------------------- project benches
def bench_deck(bench, corner, netlist, loads_ff=None):
    """A bench of benches/ at one corner, each named load line set to its value in fF."""
    bench = Path(bench)
    if not bench.is_file():
        raise CharacteriseError(f"no bench {bench}")
    lines = bench.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CharacteriseError(f"{bench} does not begin with a title line")

    body = lines[1:]
    for name, value in (loads_ff or {}).items():
        found = [index for index, line in enumerate(body) if line.split()[:1] == [name]]
        if len(found) != 1:
            raise CharacteriseError(f"{bench.name} holds {len(found)} lines of load {name}, not 1")
        words = body[found[0]].split()
        body[found[0]] = " ".join([*words[:-1], f"{value:g}f"])

    return "\n".join([*header(lines[0].lstrip("* "), corner, netlist, supplies=False),
                      f".param vdd={corner.vdd:.9g}", OPTIONS, *body])


def printed(log, names, where):
    """{name: value} of the `name = value` lines of an ngspice log, each printed once as a finite number."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S*)", log, flags=re.M | re.I)
        if len(values) != 1:
            raise MeasurementError(f"{where}: ngspice printed {name} {len(values)} times, not once")
        if not NUMBER.fullmatch(values[0]):
            raise MeasurementError(f"{where}: ngspice printed {name} = {values[0]!r}, which is no number")
        value = float(values[0])
        if not math.isfinite(value):
            raise MeasurementError(f"{where}: ngspice printed {name} = {values[0]}, which is not finite")
        found[name] = value
    return found
