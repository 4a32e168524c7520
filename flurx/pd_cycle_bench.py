"""Power-down cycle bench: one trim, then the offset again after pd has been high and fallen."""

import sys
from pathlib import Path

import numpy as np

from flurx import post, thd_trim_bench, trim, trim_bench
from flurx.settling import crossing
from flurx.wrdata import DataError

# pd schedule from the trimmed operating point, edges as in the pd deck. 100 ns of power-down
# takes every line to within a millivolt of its rail at slow. midp and midn drift on for
# microseconds, which moved the shift by 8 uV between 100 ns and 1 us (slow, sample 1, schematic).
RISE = 1e-9
EDGE = 100e-12
HIGH = 100e-9
FALL = RISE + EDGE + HIGH
# The offset after the cycle is read at the wake-up limit, 20 ns after pd's fall through half
# its swing. Every node must be back by then, so this is the first moment at which the slicers
# may rely on the trim again, and any part of the wake-up that is still moving shows in the shift.
WAKE_LIMIT = 20e-9
READ = FALL + EDGE / 2 + WAKE_LIMIT
# A second read twice as late tells a lasting shift from a wake-up still moving at the limit.
LATE = FALL + EDGE / 2 + 2 * WAKE_LIMIT
STOP = LATE + 1e-9
# A 100 ps maximum step moved the shift by 0.3 uV against 20 ps (the same run with 1 us high).
STEP = 20e-12
MAXIMUM_STEP = 100e-12
# the record just before pd rises must repeat the trimmed operating point
START_TOLERANCE = trim.REPEAT_TOLERANCE
# lines that pd collapses, and the rail that each must reach before pd falls
LOW_LINES = ("nb1", "nb2", "nbd", "vsw")
HIGH_LINES = ("pb1",)
COLLAPSED = 0.02
CYCLE_DATA = "pd_cycle.dat"
DECK = "pd_cycle.sp"


def line_vectors():
    return [f"v(xdut.{line})" for line in LOW_LINES + HIGH_LINES]


def vectors():
    return ["v(pd)", "v(outp)", "v(outn)", *line_vectors()]


def pd_pwl(supply):
    # the last two corners change nothing but make ngspice land on the read moments
    corners = [(0, 0), (RISE, 0), (RISE + EDGE, supply), (FALL, supply), (FALL + EDGE, 0),
               (READ, 0), (LATE, 0)]
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in corners)


def cycle_commands(supply):
    names = " ".join(vectors())
    return [f"alter @vpd[pwl] = [ {pd_pwl(supply)} ]", f"save {names}",
            f"tran {STEP * 1e12:g}p {STOP * 1e9:g}n 0 {MAXIMUM_STEP * 1e12:g}p",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {CYCLE_DATA} {names}"]


def pd_edges(time, pd, supply):
    """Times of pd's rise and fall through half of the supply, checked against the schedule."""
    if pd[0] > 0.1 * supply or pd[-1] > 0.1 * supply:
        raise DataError("pd does not start and end low")
    half = supply / 2
    rise = crossing(time, pd, half, True)
    fall = crossing(time, pd, half, False)
    if rise is None or fall is None:
        raise DataError(f"pd does not rise through {half:.4g} V and fall back")
    for name, found, wanted in (("rises", rise, RISE + EDGE / 2), ("falls", fall, FALL + EDGE / 2)):
        if abs(found - wanted) > STEP:
            raise DataError(f"pd {name} at {found * 1e9:.5g} ns, {wanted * 1e9:.5g} ns wanted")
    return rise, fall


def check_collapsed(record, moment, supply):
    """Each line's distance from its rail when pd starts to fall, which must be small, so
    that the cycle was a whole power-down."""
    levels = {}
    for line in LOW_LINES + HIGH_LINES:
        level = float(np.interp(moment, record["time"], record[f"v(xdut.{line})"]))
        distance = level if line in LOW_LINES else supply - level
        if distance > COLLAPSED:
            rail = "vss" if line in LOW_LINES else "vdd"
            raise DataError(f"{line} is {distance * 1e3:.4g} mV from {rail} when pd falls, "
                            f"more than {COLLAPSED * 1e3:g} mV")
        levels[line] = distance
    return levels


def read_cycle(path, supply, before):
    """Differential output at the wake-up limit after pd's fall, and twice as late.

    `before` is v(outp) - v(outn) at the trimmed code from the operating point, which the
    record must hold until pd rises.
    """
    record = post.read_transient(path, vectors())
    time = record["time"]
    if abs(time[-1] - STOP) > STEP / 2:
        raise DataError(f"{path}: record ends at {time[-1] * 1e9:.5g} ns, "
                        f"the transient runs to {STOP * 1e9:.5g} ns")
    rise, fall = pd_edges(time, record["v(pd)"], supply)
    output = record["v(outp)"] - record["v(outn)"]

    start = float(np.interp(RISE, time, output))
    if abs(start - before) > START_TOLERANCE:
        raise DataError(f"output is {start * 1e3:.6f} mV before pd rises, the operating point "
                        f"at the trimmed code {before * 1e3:.6f} mV")

    levels = check_collapsed(record, FALL, supply)
    after = float(np.interp(fall + WAKE_LIMIT, time, output))
    late = float(np.interp(fall + 2 * WAKE_LIMIT, time, output))
    return {"after": after, "late": late, "rise": rise, "fall": fall, "levels": levels}


def shift_mv(before, after, gain):
    """Input-referred shift of the offset, after less before, in mV."""
    if not gain > 0:
        raise trim.TrimError(f"DC gain {gain:.4g}")
    return (after - before) / gain * 1e3


def run_pd_cycle(deck_text, directory, supply, root, pdk_root, command=("ngspice", "-p")):
    directory = Path(directory)
    with thd_trim_bench.trimmed(deck_text, directory, supply, root, pdk_root, command, DECK,
                                CYCLE_DATA) as (simulator, driver, result, before):
        simulator.transient(cycle_commands(supply))
        cycle = read_cycle(directory / CYCLE_DATA, supply, before)
    return result, before, cycle, driver.count, simulator.transient_fallbacks


def report(result, before, cycle, count, fallbacks):
    shift = shift_mv(before, cycle["after"], result.gain)
    post.check_finite({"pd_offset_shift_mv": shift})
    levels = ", ".join(f"{line} {distance * 1e3:.3g}"
                       for line, distance in cycle["levels"].items())
    lines = [
        f"pd_offset_shift_mv = {shift:.6g}",
        f"# offset at code {result.code} {before / result.gain * 1e3:.6g} mV before pd rises, "
        f"{cycle['after'] / result.gain * 1e3:.6g} mV {WAKE_LIMIT * 1e9:g} ns after pd falls",
        f"# shift {shift_mv(before, cycle['late'], result.gain):.4g} mV "
        f"{2 * WAKE_LIMIT * 1e9:g} ns after pd falls",
        f"# DC gain {result.gain:.5g}, trim offset {result.offset * 1e3:.6g} mV, "
        f"untrimmed {result.untrimmed * 1e3:.6g} mV",
        f"# pd high from {cycle['rise'] * 1e9:.5g} to {cycle['fall'] * 1e9:.5g} ns, "
        f"lines from their rails when pd falls (mV): {levels}",
        f"# {count} operating points and one transient, "
        f"{trim_bench.ngspice_cpu():.2f} s of ngspice CPU",
    ]
    return "\n".join(lines + trim_bench.fallback_lines(fallbacks))


def main(argv=None):
    return trim_bench.run_command(argv, "flurx.pd_cycle_bench", "pd_cycle",
                                  "flurx power-down cycle bench", run_pd_cycle, report)


if __name__ == "__main__":
    sys.exit(main())
