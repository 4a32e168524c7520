"""Tail currents from an operating-point dump, found by their connections in the netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

from flurx.wrdata import DataError

TAIL = re.compile(r"^\*\s*tail current:\s*(.*)$", re.IGNORECASE)
REFERENCE = re.compile(r"^\*\s*tail reference:\s*(.*)$", re.IGNORECASE)


@dataclass(frozen=True)
class Tail:
    figure: str
    path: str
    subcircuit: str
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class Reference:
    path: str
    current: float


def _lines(deck, expression):
    deck = Path(deck)
    if not deck.is_file():
        raise DataError(f"{deck}: no such file")
    for number, line in enumerate(deck.read_text().splitlines(), start=1):
        match = expression.match(line.strip())
        if match:
            yield number, match.group(1).lower().split()


def read_tails(deck):
    """`* tail current: FIGURE PATH SUBCIRCUIT DRAIN GATE SOURCE` lines of a deck."""
    tails = []
    for number, fields in _lines(deck, TAIL):
        if len(fields) != 6:
            raise DataError(f"{deck}:{number}: a tail line needs figure, path, subcircuit, "
                            "drain, gate and source")
        tails.append(Tail(*fields))
    return tails


def read_reference(deck):
    """The `* tail reference: PATH CURRENT` line, the device whose current the tails are scaled to."""
    found = list(_lines(deck, REFERENCE))
    if len(found) != 1 or len(found[0][1]) != 2:
        raise DataError(f"{deck}: needs one line '* tail reference: PATH CURRENT'")
    number, (path, current) = found[0]
    try:
        return Reference(path, float(current))
    except ValueError:
        raise DataError(f"{deck}:{number}: not a current: {current!r}") from None


def subcircuit_devices(netlist, subcircuit):
    """{instance name: nodes} of the X lines inside one subcircuit, continuation lines joined."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DataError(f"{netlist}: no such file")
    lines = []
    for raw in netlist.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    devices, inside, found = {}, False, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == subcircuit
            found = found or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            devices[words[0]] = [word for word in words[1:] if "=" not in word][:-1]
    if not found:
        raise DataError(f"{netlist}: no subcircuit {subcircuit}")
    return devices


def device_current(devices, path):
    """ids of the one MOS in the dump under an instance path such as xdut.xbias.xmref."""
    prefix = f"n.{path}."
    matches = [name for name in devices if name.startswith(prefix) and name.count(".") == path.count(".") + 2]
    if len(matches) != 1:
        raise DataError(f"{len(matches)} devices under {path} in the dump, not one")
    return devices[matches[0]]["ids"]


def tail_current(devices, netlist, tail):
    """Drain current summed over the MOS of the tail's subcircuit on its drain, gate and source nets.

    An extracted cell has one device a finger under renumbered names, so
    the tail is every such finger. An extractor may name a finger's drain
    and source either way round, and the kit's OSDI model reports ids in
    its own forward direction whichever way it is named, so each finger
    adds its magnitude.
    """
    total, count = 0.0, 0
    for name, nodes in subcircuit_devices(netlist, tail.subcircuit).items():
        if nodes[1] == tail.gate and {nodes[0], nodes[2]} == {tail.drain, tail.source}:
            total += abs(device_current(devices, f"{tail.path}.{name}"))
            count += 1
    if not count:
        raise DataError(f"no device of {tail.subcircuit} on {tail.drain}, {tail.gate}, {tail.source}")
    return total, count
