"""Saturation margin over the MOS devices of an operating point."""

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from flurx.wrdata import DataError

LEAST_BIAS_CURRENT = 1e-6
SHORTED_VOLTAGE = 1e-6
EXCLUDE = re.compile(r"^\*\s*saturation (exclude|idle):\s*(\S+)\s*(.*)$", re.IGNORECASE)
CELL = re.compile(r"^\*\s*saturation (cell):\s*(\S+)\s*(.*)$", re.IGNORECASE)


@dataclass(frozen=True)
class Exclusion:
    """Devices left out of the margin; with idle, only while they carry under 1 uA.

    An extracted block renumbers its devices, so its switches and static
    drivers cannot be named. They are matched by the block instead and left
    out only while idle, and any device of the block that conducts is checked.
    """
    pattern: str
    reason: str
    idle: bool = False


@dataclass(frozen=True)
class Margin:
    instance: str
    margin: float
    vds: float
    vdss: float


class DeviceOff(DataError):
    """A bias device that is not excluded carries almost no current."""


def _read_patterns(deck, expression, what):
    deck = Path(deck)
    if not deck.is_file():
        raise DataError(f"{deck}: no such file")
    found = []
    for number, line in enumerate(deck.read_text().splitlines(), start=1):
        match = expression.match(line.strip())
        if not match:
            continue
        kind, pattern, reason = match.group(1).lower(), match.group(2).lower(), match.group(3).strip()
        if not reason:
            raise DataError(f"{deck}:{number}: {what} {pattern} gives no reason")
        found.append(Exclusion(pattern, reason, kind == "idle"))
    return found


def read_exclusions(deck):
    """Patterns from `* saturation exclude: PATTERN  reason` and `* saturation idle: ...` lines."""
    return _read_patterns(deck, EXCLUDE, "exclusion of")


def read_cells(deck):
    """Patterns from `* saturation cell: PATTERN  reason` lines, the devices a margin must cover."""
    return _read_patterns(deck, CELL, "cell")


def instance_paths(instance):
    """The OSDI name (n.xdut.xm1.nsg13_lv_nmos) and the netlist path (xdut.xm1.nsg13_lv_nmos)."""
    return (instance, instance[2:]) if instance.startswith("n.") else (instance,)


def matches(instance, pattern):
    return any(fnmatch.fnmatchcase(path, pattern) for path in instance_paths(instance))


def is_excluded(instance, exclusions, values=None):
    """Matched by an exclusion, or by an idle one while `values` carry under 1 uA."""
    for item in exclusions:
        if not matches(instance, item.pattern):
            continue
        if not item.idle or (values is not None and abs(values["ids"]) < LEAST_BIAS_CURRENT):
            return True
    return False


def idle_devices(devices, exclusions):
    """Devices left out by an idle pattern alone."""
    idle = [item for item in exclusions if item.idle]
    fixed = [item for item in exclusions if not item.idle]
    return sorted(name for name, values in devices.items()
                  if not is_excluded(name, fixed) and is_excluded(name, idle, values))


def is_shorted(values):
    """Drain, gate and source on one node, as a layout dummy is; only where the dump has vgs."""
    return ("vgs" in values and abs(values["vds"]) < SHORTED_VOLTAGE
            and abs(values["vgs"]) < SHORTED_VOLTAGE)


def shorted_devices(devices):
    return sorted(name for name, values in devices.items() if is_shorted(values))


def checked_devices(devices, exclusions, cells=()):
    """The devices a margin is taken over: not excluded and not shorted.

    With cell patterns, every such device must belong to one of the cells,
    and at least one must.
    """
    checked = {name: values for name, values in devices.items()
               if not is_excluded(name, exclusions, values) and not is_shorted(values)}
    if cells:
        outside = sorted(name for name in checked if not is_excluded(name, cells))
        if outside:
            raise DataError("outside " + ", ".join(item.pattern for item in cells)
                            + " and not excluded: " + ", ".join(outside))
        if not checked:
            raise DataError("no device of " + ", ".join(item.pattern for item in cells) + " to check")
    return checked


def smallest_margin(devices, exclusions, cells=()):
    """Smallest |vds| - |vdss| over every biased MOS that is not excluded.

    `devices` maps an instance to its ids, vds and vdss, and vgs where the
    dump has it. A device whose drain, gate and source sit on one node is a
    shorted dummy and is left out. A device that is not excluded and
    carries under 1 uA raises DeviceOff.
    """
    checked = checked_devices(devices, exclusions, cells)
    off = sorted(name for name, values in checked.items()
                 if abs(values["ids"]) < LEAST_BIAS_CURRENT)
    if off:
        raise DeviceOff("under 1 uA and not excluded: " + ", ".join(off))
    if not checked:
        raise DataError("every device is excluded")

    margins = [Margin(name, abs(values["vds"]) - abs(values["vdss"]),
                      abs(values["vds"]), abs(values["vdss"]))
               for name, values in checked.items()]
    return min(margins, key=lambda item: item.margin)


def unused_exclusions(devices, exclusions):
    return [item for item in exclusions if not any(matches(name, item.pattern) for name in devices)]
