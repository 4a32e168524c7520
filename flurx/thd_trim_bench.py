"""Trim and THD bench: one trim, then THD at the trimmed code in the same ngspice process.

signoff's trim bench runs this command, so that the trim rows and the THD row at the
trimmed code read one trim of each sample; make trim runs the trim alone (flurx.trim_bench).
"""

import sys
from contextlib import contextmanager
from pathlib import Path

from flurx import post, spectrum, trim, trim_bench
from flurx.ngspice import SimulatorError
from flurx.wrdata import DataError

FREQUENCY = 1e9
PIN_SWING = 0.150
# The source amplitude is set from the source to pin ratio of a 1 GHz ac run at the trimmed
# code, as in the thd deck, because the termination's rppd moves with the passive corner.
# The transient's pins must then agree with the ac run within 2 percent.
PIN_TOLERANCE = 0.02
PIN_RATIO = "pin_ratio"
# 5 ns to settle and then the last 4 periods, as the thd deck (flurx.post.THD_PERIODS)
PERIODS = post.THD_PERIODS
STEP = 4e-12
STOP = 9e-9
THD_DATA = "thd.dat"
DECK = "thd_trim.sp"


def set_trimmed_code(driver, result):
    """Put the trimmed code on the pins with search low and check the residual again."""
    # every pin is sent again, not only those that the last step of the trim changed
    driver.levels = {}
    output = driver(result.code, False)

    residual = result.offset * result.gain
    if abs(output - residual) > trim.REPEAT_TOLERANCE:
        raise trim.SampleChanged(f"code {result.code} reads {output * 1e3:.6f} mV, "
                                 f"the trim ended on {residual * 1e3:.6f} mV")
    return output


def ratio_commands(frequency=FREQUENCY):
    # the sources' ac magnitudes are 0.5 and -0.5, so the ratio is per volt of differential source
    return [f"ac lin 1 {frequency:g} {frequency:g}", f"let {PIN_RATIO} = abs(v(inp)-v(inn))"]


def source_amplitude(ratio):
    """Amplitude of each source for PIN_SWING peak to peak across the pins."""
    if not 0 < ratio <= 1:
        raise SimulatorError(f"source to pin ratio {ratio:.4g} at {FREQUENCY / 1e9:g} GHz")
    return PIN_SWING / 4 / ratio


def sine_commands(amplitude, frequency=FREQUENCY):
    return [f"alter @vstepp[sin] = [ 0 {amplitude:g} {frequency:g} ]",
            f"alter @vstepn[sin] = [ 0 {-amplitude:g} {frequency:g} ]"]


def tran_command(stop):
    return f"tran {STEP * 1e12:g}p {stop * 1e9:g}n 0 {STEP * 1e12:g}p"


def thd_commands():
    # one transient gives the output's THD and the pins' swing over its last period
    return ["save v(outp) v(outn) v(inp) v(inn)", tran_command(STOP), "set wr_singlescale",
            "set wr_vecnames", f"wrdata {THD_DATA} v(outp) v(outn) v(inp) v(inn)"]


def check_end(path, time, stop):
    if abs(time[-1] - stop) > STEP / 2:
        raise DataError(f"{path}: record ends at {time[-1] * 1e9:.4g} ns, "
                        f"the transient runs to {stop * 1e9:.4g} ns")


def pin_swing(path):
    """Peak-to-peak differential fundamental at the input pins over the last period."""
    record = post.read_transient(path, ("v(inp)", "v(inn)"))
    check_end(path, record["time"], STOP)
    samples = spectrum.last_periods(record["time"], record["v(inp)"] - record["v(inn)"],
                                    FREQUENCY, 1)
    return 2 * spectrum.harmonic_amplitudes(samples, 1, 1)[0]


def check_pins(swing):
    if abs(swing - PIN_SWING) > PIN_TOLERANCE * PIN_SWING:
        raise SimulatorError(f"input pins swing {swing * 1e3:.4g} mVppd, "
                             f"{PIN_SWING * 1e3:g} mVppd wanted")


def output_thd(path):
    time, output = post.differential_output(path)
    check_end(path, time, STOP)
    return spectrum.thd_db(time, output, FREQUENCY, PERIODS)


@contextmanager
def trimmed(deck_text, directory, supply, root, pdk_root, command, deck_name, data):
    """One ngspice process with the sample trimmed and its code on the pins.

    Yields the simulator, the pin driver, the trim's result and the output at the code.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    # remove the data of an earlier run in this folder, so that it cannot stand in for this one
    (directory / data).unlink(missing_ok=True)

    with trim_bench.open_simulator(deck_text, directory, root, pdk_root, command,
                                   deck_name) as simulator:
        driver = trim_bench.PinDriver(simulator, supply)
        result = trim.trim(driver)
        yield simulator, driver, result, set_trimmed_code(driver, result)


def run_thd_trim(deck_text, directory, supply, root, pdk_root, command=("ngspice", "-p")):
    directory = Path(directory)
    with trimmed(deck_text, directory, supply, root, pdk_root, command, DECK,
                 THD_DATA) as (simulator, driver, result, _):
        ratio = simulator.single_point(ratio_commands(), (PIN_RATIO,))[PIN_RATIO]
        simulator.transient(sine_commands(source_amplitude(ratio)) + thd_commands())
        swing = pin_swing(directory / THD_DATA)
        check_pins(swing)
        thd = output_thd(directory / THD_DATA)
    return thd, swing, result, driver.count, simulator.transient_fallbacks


def report(thd, swing, result, count, fallbacks):
    figures = {"thd_db": thd, "offset_mv": result.offset * 1e3,
               "untrimmed_mv": result.untrimmed * 1e3, "span_mv": result.span * 1e3}
    post.check_finite(figures)
    lines = trim_bench.trim_lines(result) + [f"thd_db = {thd:.6g}"]
    lines += [
        f"# input pins {swing * 1e3:.4g} mVppd at {FREQUENCY / 1e9:g} GHz",
        f"# {count} operating points, one ac point and one transient, "
        f"{trim_bench.ngspice_cpu():.2f} s of ngspice CPU",
    ]
    return "\n".join(lines + trim_bench.fallback_lines(fallbacks))


def main(argv=None):
    return trim_bench.run_command(argv, "flurx.thd_trim_bench", "thd_trim",
                                  "flurx thd bench at the trimmed code", run_thd_trim, report)


if __name__ == "__main__":
    sys.exit(main())
