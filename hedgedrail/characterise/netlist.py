# ---------------------------------------------------------------------------
# hedgedrail/characterise/netlist.py  --  reader of the extracted cell netlists
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from .errors import CharacteriseError

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")


@dataclass(frozen=True)
class Netlist:
    path: Path
    name: str
    ports: tuple
    nets: tuple          # inner nets, as named in the netlist
    devices: int


def logical_lines(text):
    """(line number, words) of each logical line, continuations joined."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CharacteriseError(f"line {number}: a continuation with no line before it")
            joined[-1][1].extend(line[1:].split())
            continue
        joined.append((number, line.split()))
    return joined


def _device_nets(number, words):
    """The nets of one device line inside the subcircuit."""
    letter = words[0][0].lower()
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) != 5 or plain[-1].lower() not in DEVICES:
            raise CharacteriseError(f"line {number}: {words[0]} is not a four-terminal {' or '.join(DEVICES)}")
        return plain[:4]
    if letter in "cr":
        if len(words) < 4:
            raise CharacteriseError(f"line {number}: {words[0]} has no value")
        return words[1:3]
    raise CharacteriseError(f"line {number}: cannot read {' '.join(words)[:60]!r}")


def read_netlist(path, cell):
    """The .subckt of cell in path, checked against the catalogue's ports."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no netlist {path} for {cell.name}; run 'signoff extract' first")

    found, body, ended = None, [], False
    for number, words in logical_lines(path.read_text(errors="replace")):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found is not None:
                raise CharacteriseError(f"{path}: line {number}: a second .subckt")
            if len(words) < 2 or words[1] != cell.name:
                raise CharacteriseError(f"{path}: line {number}: .subckt {words[1:2]} is not {cell.name}")
            found = tuple(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            if found is None or ended:
                raise CharacteriseError(f"{path}: line {number}: .ends with no .subckt open")
            ended = True
        elif keyword == ".end":
            break
        elif found is None or ended:
            raise CharacteriseError(f"{path}: line {number}: {' '.join(words)[:60]!r} lies outside the .subckt")
        else:
            body.append((number, words))

    if found is None:
        raise CharacteriseError(f"{path}: no .subckt {cell.name}")
    if not ended:
        raise CharacteriseError(f"{path}: .subckt {cell.name} has no .ends")
    if found != tuple(cell.ports):
        raise CharacteriseError(f"{path}: ports {' '.join(found)} differ from the catalogue's {' '.join(cell.ports)}")

    nets, devices = {}, 0
    for number, words in body:
        try:
            for net in _device_nets(number, words):
                nets.setdefault(net, None)
        except CharacteriseError as error:
            raise CharacteriseError(f"{path}: {error}") from None
        devices += words[0][0].lower() == "x"
    if devices == 0:
        raise CharacteriseError(f"{path}: .subckt {cell.name} holds no transistor")

    inner = tuple(net for net in nets if net not in found and net != "0")
    return Netlist(path, cell.name, found, inner, devices)
