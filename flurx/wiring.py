"""Wiring capacitance of each net in an extracted netlist."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from flurx.wrdata import DataError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu]?)f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def read_wiring(path, prefix="Cw"):
    """Capacitors whose names start with `prefix`, as {(net, net): farads}.

    signoff writes the wiring of an extracted netlist as Cw elements, one
    for each pair of nets that couple.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    pairs = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].startswith(prefix):
            continue
        if len(fields) != 4:
            raise DataError(f"{path}:{number}: unparsed capacitor {line.strip()!r}")
        try:
            value = farads(fields[3])
        except ValueError:
            raise DataError(f"{path}:{number}: not a capacitance: {fields[3]!r}") from None
        if value < 0:
            raise DataError(f"{path}:{number}: negative capacitance {fields[3]}")
        key = tuple(sorted(fields[1:3]))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise DataError(f"{path}: no {prefix} capacitors")
    return pairs


def net_totals(pairs):
    """Everything a net sees, each coupling counted on both of its nets."""
    totals = defaultdict(float)
    for (first, second), value in pairs.items():
        totals[first] += value
        totals[second] += value
    return dict(totals)


def partners(pairs, net):
    found = {(second if first == net else first): value
             for (first, second), value in pairs.items() if net in (first, second)}
    return sorted(found.items(), key=lambda item: -item[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flurx.wiring")
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/stage1.spice")
    parser.add_argument("nets", nargs="*", help="nets to print, default every net")
    parser.add_argument("--partners", type=int, default=3, help="largest couplings shown a net")
    arguments = parser.parse_args(argv)
    try:
        pairs = read_wiring(arguments.netlist)
        totals = net_totals(pairs)
        missing = [net for net in arguments.nets if net not in totals]
        if missing:
            raise DataError(f"{arguments.netlist}: no wiring on {', '.join(missing)}")
    except DataError as error:
        print(f"flurx.wiring: {error}", file=sys.stderr)
        return 1

    print(f"wiring_fF = {sum(pairs.values()) * 1e15:.6g}")
    for net in arguments.nets or sorted(totals, key=lambda net: -totals[net]):
        couplings = ", ".join(f"{other} {value * 1e15:.3g}"
                              for other, value in partners(pairs, net)[:arguments.partners])
        print(f"{net}_fF = {totals[net] * 1e15:.6g}")
        print(f"# {net}: {couplings}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
