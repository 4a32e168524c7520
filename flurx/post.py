"""Figures from the data files of the system decks, printed for signoff."""

import argparse
import math
import os
import sys
from pathlib import Path

from flurx import eye, pam4, saturation, settling, spectrum
from flurx.wrdata import DataError, check_scale, read_show, read_wrdata

SETTLING_BAND = 5e-3
POWER_WINDOW = 5e-9
LONGEST_EYE_STEP = pam4.UNIT_INTERVAL / 16
CODE_STEP_WINDOW = 1e-9
# the pd deck holds pd high for 2 ns; its current is read over the last 1 ns of that
PD_HELD = 1e-9
PD_FLAT = 0.01
PD_FLAT_FLOOR = 1e-6
CODE_STEP_BAND = 0.1
# the thd deck runs 5 ns to settle and then 4 periods of 1 GHz; THD over the last 4 periods
# moved by 0.003 dB against the last 8 of a 13 ns run at fast_wcs and 1.14 V (README, Benches)
THD_PERIODS = 4


def read_transient(path, columns):
    record = read_wrdata(path, columns)
    scale = next(iter(record))
    if scale != "time":
        raise DataError(f"{path}: first column is {scale}, not time")
    check_scale(path, record["time"])
    return record


def differential_output(path):
    record = read_transient(path, ("v(outp)", "v(outn)"))
    return record["time"], record["v(outp)"] - record["v(outn)"]


def thd(directory, frequency=1e9, periods=THD_PERIODS):
    time, output = differential_output(Path(directory) / "thd.dat")
    return {"thd_db": spectrum.thd_db(time, output, frequency, periods)}, []


def pam4_eye(directory):
    path = Path(directory) / "pam4.dat"
    time, output = differential_output(path)
    longest = (time[1:] - time[:-1]).max()
    if longest > LONGEST_EYE_STEP:
        raise DataError(f"{path}: time step of {longest * 1e12:.3g} ps is too coarse for the eye")

    delay, eyes, levels = eye.best_eye(time, output)
    figures = {"eye_mv": eyes.min() * 1e3, "rlm": eye.level_mismatch_ratio(levels)}
    notes = [f"sampled {delay / pam4.UNIT_INTERVAL:.5g} UI after each symbol starts, "
             f"eyes {', '.join(f'{value * 1e3:.4g}' for value in eyes)} mV"]
    return figures, notes


def last_settled(directory, record, transient, after=slice(None), skip=()):
    """The node of a record that settles last into its band about op.dat, and when.

    Only the samples that `after` selects are searched.
    """
    nodes = [name for name in transient if name.startswith("v(") and name not in skip]
    if not nodes:
        raise DataError(f"{directory / record}: no node voltages")
    operating_point = read_wrdata(directory / "op.dat", nodes)

    time = transient["time"][after]
    settled = {}
    for node in nodes:
        target = operating_point[node][0]
        try:
            settled[node] = settling.settle_time(time, transient[node][after], target, SETTLING_BAND)
        except DataError as error:
            raise DataError(f"{node}: {error}") from None
    slowest = max(settled, key=settled.get)
    return slowest, settled[slowest]


def powerup(directory, supply_voltage, supply="vdd"):
    directory = Path(directory)
    current = f"i({supply})"
    transient = read_transient(directory / "powerup.dat", (current,))
    time = transient["time"]
    slowest, settled = last_settled(directory, "powerup.dat", transient)

    power = settling.mean_power(time, transient[current], supply_voltage, POWER_WINDOW)
    figures = {"settle_ns": settled * 1e9, "power_mw": power * 1e3}
    return figures, [f"{slowest} settles last"]


def power_down(directory, supply="vdd", held=PD_HELD):
    """Supply current while pd is high, and the wake-up after it falls.

    The record starts from the operating point with pd high. The current is
    -i(vdd) over the last `held` before pd falls, and must be flat there.
    Wake-up runs from pd's fall through half of its swing to the last exit of
    any node from its band around the operating point with pd low.
    """
    directory = Path(directory)
    current = f"i({supply})"
    transient = read_transient(directory / "pd.dat", ("v(pd)", current))
    time, pd = transient["time"], transient["v(pd)"]

    high = pd.max()
    if high <= 0 or pd[0] < 0.9 * high or pd[-1] > 0.1 * high:
        raise DataError(f"{directory / 'pd.dat'}: pd does not start high and end low")
    falls = settling.crossing(time, pd, high / 2, rising=False)
    if falls - held < time[0]:
        raise DataError(f"pd falls at {falls * 1e9:.3g} ns, before {held * 1e9:.3g} ns of power-down")

    window = (time >= falls - held) & (time < falls - held / 10)
    drawn = -transient[current][window]
    if drawn.size < 2:
        raise DataError(f"no samples of {current} in power-down")
    if drawn.max() - drawn.min() > PD_FLAT * max(abs(drawn.mean()), PD_FLAT_FLOOR):
        raise DataError(f"{current} is not settled in power-down: "
                        f"{drawn.min() * 1e6:.4g} to {drawn.max() * 1e6:.4g} uA")

    slowest, settled = last_settled(directory, "pd.dat", transient, time >= falls, skip=("v(pd)",))
    figures = {"pd_current_ua": drawn.mean() * 1e6, "wake_ns": (settled - falls) * 1e9}
    return figures, [f"{slowest} settles last after pd falls"]


def code_step(directory, edges=(5e-9, 25e-9), end=45e-9):
    """Output step of one LSB across the MSB and its settling to a tenth of it."""
    time, output = differential_output(Path(directory) / "code_step.dat")
    (up, up_time), (down, down_time) = settling.step_settling(
        time, output, edges, end, CODE_STEP_WINDOW, CODE_STEP_BAND)
    if up <= 0 or down >= 0:
        raise DataError(f"code 31 to 32 moved the output by {up * 1e3:.4g} mV and back by "
                        f"{down * 1e3:.4g} mV, a rise then a fall expected")
    figures = {"lsb_out_mv": [up * 1e3, -down * 1e3],
               "code_settle_ns": [up_time * 1e9, down_time * 1e9]}
    return figures, ["code 31 to 32, then 32 to 31; settling to a tenth of the step"]


def op(directory, deck, dumps=("op_cm075.txt", "op_cm085.txt")):
    directory = Path(directory)
    exclusions = saturation.read_exclusions(deck)
    cells = saturation.read_cells(deck)
    margins = []
    notes = []
    for dump in dumps:
        devices = read_show(directory / dump, ("ids", "vds", "vdss", "vgs"))
        try:
            smallest = saturation.smallest_margin(devices, exclusions, cells)
        except DataError as error:
            raise DataError(f"{dump}: {error}") from None
        margins.append(smallest.margin * 1e3)
        notes.append(f"{dump}: {smallest.instance} sets the margin, "
                     f"vds {smallest.vds:.4f} V, vdss {smallest.vdss:.4f} V")
        checked = saturation.checked_devices(devices, exclusions, cells)
        shorted = saturation.shorted_devices(devices)
        idle = saturation.idle_devices(devices, exclusions)
        scope = f" of {', '.join(item.pattern for item in cells)}" if cells else ""
        notes.append(f"{dump}: {len(checked)} devices{scope} checked, "
                     f"{len(shorted)} shorted left out ({', '.join(shorted) or 'none'}), "
                     f"{len(idle)} idle left out")
        for item in saturation.unused_exclusions(devices, exclusions):
            notes.append(f"{dump}: exclusion {item.pattern} matches no device")
    return {"sat_margin_mv": margins}, notes


def check_finite(figures):
    for name, value in figures.items():
        for number in value if isinstance(value, list) else [value]:
            if not math.isfinite(number):
                raise DataError(f"{name} is {number}")


def format_figures(figures, notes):
    lines = []
    for name, value in figures.items():
        for number in value if isinstance(value, list) else [value]:
            lines.append(f"{name} = {number:.6g}")
    lines += [f"# {note}" for note in notes]
    return "\n".join(lines)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m flurx.post")
    parser.add_argument("bench", choices=("thd", "pam4", "powerup", "pd", "op", "code_step"))
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, default=1e9, help="thd: fundamental in Hz")
    parser.add_argument("--periods", type=int, default=THD_PERIODS, help="thd: whole periods at the end")
    parser.add_argument("--supply", default="vdd", help="powerup and pd: supply source name")
    parser.add_argument("--dumps", nargs="+", default=["op_cm075.txt", "op_cm085.txt"],
                        help="op: show dumps, one per operating point")
    parser.add_argument("--deck", help="op: the bench deck in the project, for its exclusions")
    return parser.parse_args(argv)


def run(arguments):
    directory = Path(arguments.dir or environment("SIGNOFF_DIR"))
    if arguments.bench == "thd":
        if arguments.freq <= 0 or arguments.periods < 1:
            raise DataError("--freq and --periods must be positive")
        return thd(directory, arguments.freq, arguments.periods)
    if arguments.bench == "pam4":
        return pam4_eye(directory)
    if arguments.bench == "code_step":
        return code_step(directory)
    if arguments.bench == "pd":
        return power_down(directory, arguments.supply)
    if arguments.bench == "powerup":
        return powerup(directory, float(environment("SIGNOFF_VDD")), arguments.supply)
    if not arguments.deck:
        raise DataError("op needs --deck, because run.sp keeps none of the deck's comments")
    return op(directory, arguments.deck, arguments.dumps)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures, notes = run(arguments)
        check_finite(figures)
    except (DataError, ValueError) as error:
        print(f"flurx.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures, notes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
