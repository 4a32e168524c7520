"""Carry steps of the trim DAC from the code currents that benches/dac_carry.sp prints."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from flurx.wrdata import DataError

# lower code of each carry, smallest first
CARRIES = (0, 1, 3, 7, 15, 31)
FULL_SCALE = (0, 63)
LINE = re.compile(r"^code_current\s+(\S+)\s+(\S+)\s*$")


def read_currents(path):
    """{code: differential current in A} from the bench's code_current lines."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("code_current"):
            continue
        match = LINE.match(line)
        if not match:
            raise DataError(f"{path}:{number}: garbled line {line.strip()!r}")
        try:
            code, current = int(match.group(1)), float(match.group(2))
        except ValueError:
            raise DataError(f"{path}:{number}: garbled line {line.strip()!r}") from None
        if not math.isfinite(current):
            raise DataError(f"{path}:{number}: current is {current}")
        if code in currents:
            raise DataError(f"{path}:{number}: code {code} given twice")
        currents[code] = current
    needed = sorted({*FULL_SCALE, *CARRIES, *(code + 1 for code in CARRIES)})
    missing = [code for code in needed if code not in currents]
    if missing:
        raise DataError(f"{path}: no current for code {', '.join(map(str, missing))}")
    return currents


def carry_steps(currents):
    """Each carry step in units, keyed by the upper code.

    The differential current is (2 code - 63) units for an ideal DAC, so a
    unit is the span from code 0 to code 63 over 126, and an ideal carry
    step is 2 units. The half-unit search cell adds the same offset at
    every code and drops out of both.
    """
    unit = (currents[FULL_SCALE[1]] - currents[FULL_SCALE[0]]) / 126
    if not unit > 0:
        raise DataError(f"full-scale span from code 0 to 63 is {unit * 126:.4g} A, not positive")
    return unit, {code + 1: (currents[code + 1] - currents[code]) / unit for code in CARRIES}


def figures(path):
    unit, steps = carry_steps(read_currents(path))
    lines = [f"unit_ua = {unit * 1e6:.6g}"]
    lines += [f"carry{code}_units = {step:.6g}" for code, step in steps.items()]
    smallest = min(steps, key=steps.get)
    lines.append(f"carry_min_units = {steps[smallest]:.6g}")
    lines.append(f"# smallest step is into code {smallest}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flurx.carry")
    parser.add_argument("log", nargs="?", help="the bench's output, default $SIGNOFF_DIR/run.log")
    arguments = parser.parse_args(argv)
    try:
        if arguments.log:
            path = Path(arguments.log)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise DataError("give the log or set SIGNOFF_DIR")
        print(figures(path))
    except DataError as error:
        print(f"flurx.carry: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
