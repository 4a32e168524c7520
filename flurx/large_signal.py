"""Gain compression at 1 GHz and PAM4 level mismatch against the input swing, three blocks extracted."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flurx import datasheet_plots as plots
from flurx import eye, pam4, post, spectrum
from flurx.ngspice import SimulatorError
from flurx.trim_bench import BenchError
from flurx.wrdata import DataError, read_wrdata

SINE_BENCH = Path("benches/thd.sp")
PAM4_BENCH = Path("benches/pam4.sp")
STIMULUS = "pam4_stimulus.spice"
RUNS = plots.RUNS / "large_signal"
SUMMARY = plots.PLOTS / "large_signal.rst"

# peak-to-peak differential at the input pins, in V
AMPLITUDES = (0.050, 0.075, 0.100, 0.125, 0.150, 0.200, 0.250, 0.300)
STIMULUS_AMPLITUDE = pam4.LEVELS[-1] - pam4.LEVELS[0]
REFERENCE_AMPLITUDE = 0.150

# fast_wcs has the lowest level ratio at 150 mVppd, and slow the largest gain
CORNERS = {"sine": ("typical", "fast_wcs", "slow"), "pam4": ("typical", "fast_wcs", "slow")}

FREQUENCY = 1e9
PERIODS = post.THD_PERIODS
PIN_TOLERANCE = 0.02
COMPRESSION_DB = -1.0
RLM_LEVEL = 0.95


@dataclass
class Crossing:
    """Where a curve first falls below a level as the swing grows.

    `amplitude` is None when the curve starts below the level or never reaches it.
    """

    level: float
    amplitude: float | None
    first: float
    last: float

    @property
    def below_from_start(self):
        return self.amplitude is None and self.first < self.level

    def describe(self, amplitudes, digits):
        if self.amplitude is not None:
            return f"{self.amplitude * 1e3:.0f} mVppd"
        if self.below_from_start:
            return (f"below {self.level:g} already at {amplitudes[0] * 1e3:g} mVppd "
                    f"({self.first:.{digits}f})")
        return f"not reached, {self.last:.{digits}f} at {amplitudes[-1] * 1e3:g} mVppd"


# measurements

def fundamental(time, signal, frequency=FREQUENCY, periods=PERIODS):
    """Amplitude of the fundamental over the last whole periods of a record."""
    samples = spectrum.last_periods(time, signal, frequency, periods)
    return float(spectrum.harmonic_amplitudes(samples, periods, 1)[0])


def fundamental_gain(time, pins, output, frequency=FREQUENCY, periods=PERIODS):
    """Gain of the fundamental from the pins to the output, and the pins' swing peak to peak."""
    pin = fundamental(time, pins, frequency, periods)
    if pin <= 0:
        raise DataError("no fundamental at the input pins")
    return fundamental(time, output, frequency, periods) / pin, 2 * pin


def relative_db(gain, small_signal):
    if not gain > 0 or not small_signal > 0:
        raise DataError(f"gain {gain:.4g} against small-signal {small_signal:.4g}, "
                        "both must be positive")
    return 20 * math.log10(gain / small_signal)


def check_curve(amplitudes, values):
    amplitudes = np.asarray(amplitudes, dtype=float)
    values = np.asarray(values, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != values.shape or len(amplitudes) < 2:
        raise DataError(f"{len(amplitudes)} amplitudes against {len(values)} values, "
                        "at least two of each and as many of one as of the other expected")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(values))):
        raise DataError("the curve holds a value that is not a number")
    if np.any(np.diff(amplitudes) <= 0):
        raise DataError("amplitudes do not increase")
    return amplitudes, values


def falls_to(amplitudes, values, level):
    """The first fall of the curve through the level, interpolated linearly in amplitude."""
    amplitudes, values = check_curve(amplitudes, values)
    first, last = float(values[0]), float(values[-1])
    if first < level:
        return Crossing(level, None, first, last)
    falls = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if not len(falls):
        return Crossing(level, None, first, last)
    low = falls[0]
    share = (values[low] - level) / (values[low] - values[low + 1])
    amplitude = amplitudes[low] + share * (amplitudes[low + 1] - amplitudes[low])
    return Crossing(level, float(amplitude), first, last)


def value_at(amplitudes, values, amplitude):
    amplitudes, values = check_curve(amplitudes, values)
    index = np.nonzero(np.isclose(amplitudes, amplitude, rtol=0, atol=1e-6))[0]
    if not len(index):
        raise DataError(f"no point at {amplitude * 1e3:g} mVppd")
    return float(values[index[0]])


def lowest_at(curves, amplitude):
    """The corner whose curve is lowest at one amplitude, and its value there."""
    if not curves:
        raise DataError("no curves")
    values = {corner: value_at(*curve, amplitude) for corner, curve in curves.items()}
    corner = min(values, key=values.get)
    return corner, values[corner]


def earliest_crossing(crossings):
    """The corner that crosses first: below from the start, then the smallest amplitude, then
    the lowest value at the largest amplitude among corners that never cross."""
    if not crossings:
        raise DataError("no crossings")

    def rank(corner):
        crossing = crossings[corner]
        if crossing.below_from_start:
            return (0, crossing.first)
        if crossing.amplitude is not None:
            return (1, crossing.amplitude)
        return (2, crossing.last)

    return min(crossings, key=rank)


def linear_range(compression, rlm):
    """The smaller of the two limits, or None when neither is reached inside the sweep."""
    if compression.below_from_start or rlm.below_from_start:
        return 0.0
    ends = [crossing.amplitude for crossing in (compression, rlm) if crossing.amplitude is not None]
    return min(ends) if ends else None


# decks

def sine_control(amplitude):
    # The sources' ac magnitudes are 0.5 and -0.5, so the ratio is per volt of differential
    # source, and each source then swings a quarter of the pin swing over that ratio.
    return (".control\n" + plots.WRDATA
            + f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
            + "let ratio = mag(v(inp)-v(inn))\n"
            + "let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))\n"
            + "wrdata small_signal.dat gain ratio\n"
            + f"let amplitude = {amplitude / 4:g}/ratio\n"
            + f"alter @vsp[sin] = [ 0.8 $&amplitude {FREQUENCY:g} ]\n"
            + "let negative = -amplitude\n"
            + f"alter @vsn[sin] = [ 0.8 $&negative {FREQUENCY:g} ]\n"
            + "save v(outp) v(outn) v(inp) v(inn)\n"
            + "tran 4p 9n 0 4p\n"
            + "wrdata sine.dat v(outp) v(outn) v(inp) v(inn)\n"
            + ".endc\n")


def pam4_control():
    return (".control\n" + plots.WRDATA
            + "save v(outp) v(outn) v(inp) v(inn)\n"
            + f"tran 5p {pam4.stop_time() * 1e9:g}n\n"
            + "wrdata pam4.dat v(outp) v(outn) v(inp) v(inn)\n"
            + ".endc\n")


def scaled_stimulus(amplitude):
    return pam4.stimulus_deck(origin=f"PRBS7 stimulus scaled to {amplitude * 1e3:g} mVppd",
                              scale=amplitude / STIMULUS_AMPLITUDE)


def folder_name(kind, corner, amplitude):
    return f"{kind}_{corner}_{amplitude * 1e3:g}mv"


# readers

def read_sine(folder, amplitude):
    """Fundamental gain relative to the 1 GHz ac gain, and the pins' swing."""
    folder = Path(folder)
    path = folder / "small_signal.dat"
    ac = read_wrdata(path, ("frequency", "gain", "ratio"))
    if next(iter(ac)) != "frequency" or len(ac["frequency"]) != 1 \
            or not math.isclose(ac["frequency"][0], FREQUENCY, rel_tol=1e-6):
        raise DataError(f"{path}: one point at {FREQUENCY:g} Hz expected")
    small_signal = float(ac["gain"][0])
    record = post.read_transient(folder / "sine.dat", ("v(outp)", "v(outn)", "v(inp)", "v(inn)"))
    gain, swing = fundamental_gain(record["time"], record["v(inp)"] - record["v(inn)"],
                                   record["v(outp)"] - record["v(outn)"])
    if abs(swing - amplitude) > PIN_TOLERANCE * amplitude:
        raise DataError(f"{folder}: input pins swing {swing * 1e3:.4g} mVppd, "
                        f"{amplitude * 1e3:g} mVppd wanted")
    return {"relative_db": relative_db(gain, small_signal),
            "small_signal_db": 20 * math.log10(small_signal), "pins": swing}


def pin_levels(time, pins, pattern=pam4.PRBS7):
    """Mean level of each symbol at the pins, half a unit interval after it starts."""
    indices = pam4.measured_symbols(pattern)
    sequence = pam4.symbols(pam4.symbol_count(pattern), pattern)[indices]
    instants = (indices + 0.5) * pam4.UNIT_INTERVAL
    if instants[-1] > time[-1]:
        raise DataError(f"record ends at {time[-1] * 1e9:.4g} ns, before the last symbol")
    return eye.mean_levels(np.interp(instants, time, pins), sequence)


def read_pam4(folder):
    folder = Path(folder)
    figures, _ = post.pam4_eye(folder)
    record = post.read_transient(folder / "pam4.dat", ("v(inp)", "v(inn)"))
    levels = pin_levels(record["time"], record["v(inp)"] - record["v(inn)"])
    return {"rlm": figures["rlm"], "eye_mv": figures["eye_mv"], "pins": levels[3] - levels[0]}


# runs

def sine_job(root, pdk_root, corner, amplitude):
    deck = plots.compose_deck(root, pdk_root, plots.find_corner(root, corner), SINE_BENCH,
                              sine_control(amplitude))
    folder = plots.run_ngspice(deck, Path(root) / RUNS / folder_name("sine", corner, amplitude),
                               root, pdk_root)
    return read_sine(folder, amplitude)


def pam4_job(root, pdk_root, corner, amplitude):
    deck = plots.compose_deck(root, pdk_root, plots.find_corner(root, corner), PAM4_BENCH,
                              pam4_control(), {STIMULUS: scaled_stimulus(amplitude)})
    folder = plots.run_ngspice(deck, Path(root) / RUNS / folder_name("pam4", corner, amplitude),
                               root, pdk_root)
    return read_pam4(folder)


def run_sweep(root, pdk_root, corners=CORNERS, amplitudes=AMPLITUDES):
    """Every point, at most PARALLEL_RUNS simulations at a time, the PAM4 records first.

    Returns the figures of each kind of run by corner and then by amplitude.
    """
    jobs = {"pam4": pam4_job, "sine": sine_job}
    with ThreadPoolExecutor(max_workers=plots.PARALLEL_RUNS) as pool:
        futures = {pool.submit(job, root, pdk_root, corner, amplitude): (kind, corner, amplitude)
                   for kind, job in jobs.items() for corner in corners[kind]
                   for amplitude in amplitudes}
        for future in as_completed(futures):
            if future.exception() is not None:
                for other in futures:
                    other.cancel()
                raise future.exception()
            kind, corner, amplitude = futures[future]
            print(f"# {kind} at {corner}, {amplitude * 1e3:g} mVppd: read", file=sys.stderr)

    points = {kind: {corner: {} for corner in corners[kind]} for kind in jobs}
    for future, (kind, corner, amplitude) in futures.items():
        points[kind][corner][amplitude] = future.result()
    return points


def curves(by_corner, figure):
    """Amplitudes and one figure of each corner's runs."""
    result = {}
    for corner, by_amplitude in by_corner.items():
        amplitudes = sorted(by_amplitude)
        result[corner] = (np.array(amplitudes),
                          np.array([by_amplitude[amplitude][figure] for amplitude in amplitudes]))
    return result


def analyse(points):
    compression = curves(points["sine"], "relative_db")
    rlm = curves(points["pam4"], "rlm")
    limits = {"compression": {corner: falls_to(*curve, COMPRESSION_DB)
                              for corner, curve in compression.items()},
              "rlm": {corner: falls_to(*curve, RLM_LEVEL) for corner, curve in rlm.items()}}
    return {"compression": compression, "rlm": rlm, "limits": limits,
            "worst_rlm": lowest_at(rlm, REFERENCE_AMPLITUDE),
            "worst_compression": earliest_crossing(limits["compression"])}


# summary

def point_rows(points):
    columns = [("sine", corner, "relative_db", "{:.2f}") for corner in points["sine"]]
    columns += [("pam4", corner, "rlm", "{:.3f}") for corner in points["pam4"]]
    amplitudes = sorted({amplitude for kind in points.values() for by_amplitude in kind.values()
                         for amplitude in by_amplitude})
    rows = []
    for amplitude in amplitudes:
        row = [f"{amplitude * 1e3:g}"]
        for kind, corner, figure, form in columns:
            point = points[kind][corner].get(amplitude)
            row.append(form.format(point[figure]) if point else "")
        rows.append(row)
    header = ["mVppd"] + [f"{'dB' if kind == 'sine' else 'RLM'}, {corner}"
                          for kind, corner, _, _ in columns]
    return header, rows


def range_rows(analysis):
    rows = []
    corners = list(analysis["compression"])
    corners += [corner for corner in analysis["rlm"] if corner not in corners]
    for corner in corners:
        compression = analysis["limits"]["compression"].get(corner)
        rlm = analysis["limits"]["rlm"].get(corner)
        texts = []
        for crossing, curve, digits in ((compression, analysis["compression"].get(corner), 2),
                                        (rlm, analysis["rlm"].get(corner), 3)):
            texts.append(crossing.describe(curve[0], digits) if crossing else "not run")
        if compression and rlm:
            span = linear_range(compression, rlm)
            if span is None:
                texts.append(f"beyond {AMPLITUDES[-1] * 1e3:g} mVppd")
            elif span == 0:
                texts.append(f"none from {AMPLITUDES[0] * 1e3:g} mVppd")
            else:
                texts.append(f"up to {span * 1e3:.0f} mVppd")
        else:
            texts.append("")
        rows.append([corner, *texts])
    return rows


def pin_rows(points):
    rows = []
    for kind, by_corner in points.items():
        for corner, by_amplitude in by_corner.items():
            for amplitude in sorted(by_amplitude):
                point = by_amplitude[amplitude]
                if kind == "sine":
                    other = f"ac gain {point['small_signal_db']:.2f} dB"
                else:
                    other = f"eye {point['eye_mv']:.0f} mV"
                rows.append([kind, corner, f"{amplitude * 1e3:g}", f"{point['pins'] * 1e3:.1f}",
                             other])
    return rows


def summary_text(points, analysis, commit):
    worst_corner, worst_value = analysis["worst_rlm"]
    header, rows = point_rows(points)
    return f"""\
Large-signal sweep
==================

This file, gain_compression.png and rlm.png are generated by ``python3 -m flurx.large_signal``
(part of ``make plots``), here at commit {commit}, so change flurx/large_signal.py rather than
these files.

The dB columns give the gain of the 1 GHz fundamental from the pins to the output against the
1 GHz ac gain at the same operating point. The RLM columns give the level separation mismatch
ratio of the 5 GBaud PRBS7 record. Swings are peak to peak and differential at the input pins.

{plots.rst_table(header, rows)}

{plots.rst_table(("corner", "1 dB compression", f"RLM down to {RLM_LEVEL:g}", "linear range"),
                 range_rows(analysis))}

Lowest RLM at {REFERENCE_AMPLITUDE * 1e3:g} mVppd: {worst_corner}, {worst_value:.3f}.
Earliest 1 dB compression: {analysis['worst_compression']}.

The sine's swing at the pins is measured from its fundamental over the last {PERIODS} periods.
The PAM4 stimulus is the committed one scaled without a correction for the termination, and
its swing at the pins is the mean outer level separation at mid-symbol.

{plots.rst_table(("run", "corner", "mVppd", "at the pins", "also"), pin_rows(points))}
"""


# drawing

def legend(corner, what, crossing, amplitudes, digits):
    if crossing.amplitude is None:
        return f"{corner}, {crossing.describe(amplitudes, digits)}"
    return f"{corner}, {what} at {crossing.describe(amplitudes, digits)}"


def draw_curves(plt, curves, crossings, level, what, digits, labels, path):
    """One curve a corner against the swing, with its crossing of `level` marked."""
    xlabel, ylabel, title = labels
    figure, axes = plt.subplots(figsize=plots.FIGURE_SIZE)
    for corner, (amplitudes, values) in curves.items():
        crossing = crossings[corner]
        label = legend(corner, what, crossing, amplitudes, digits)
        line, = axes.plot(amplitudes * 1e3, values, "o-", markersize=4, label=label)
        if crossing.amplitude is not None:
            axes.plot(crossing.amplitude * 1e3, level, "x", markersize=9,
                      color=line.get_color())
    axes.axhline(level, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize="medium")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize="small")
    plots.save(figure, path)
    plt.close(figure)


def draw_compression(plt, analysis, path):
    labels = ("sine swing at the input pins (mVppd)", "1 GHz gain against small signal (dB)",
              "Gain compression at 1 GHz, three blocks extracted")
    draw_curves(plt, analysis["compression"], analysis["limits"]["compression"],
                COMPRESSION_DB, "1 dB down", 2, labels, path)


def draw_rlm(plt, analysis, path):
    labels = ("PAM4 swing at the input pins (mVppd)", "level separation mismatch ratio",
              "RLM, 5 GBaud PRBS7, three blocks extracted")
    draw_curves(plt, analysis["rlm"], analysis["limits"]["rlm"], RLM_LEVEL, f"{RLM_LEVEL:g}", 3,
                labels, path)


def main():
    root = Path.cwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        commit = plots.revision(root)
        plt = plots.pyplot()
        points = run_sweep(root, pdk_root)
        analysis = analyse(points)
        folder = root / plots.PLOTS
        folder.mkdir(parents=True, exist_ok=True)
        draw_compression(plt, analysis, folder / "gain_compression.png")
        draw_rlm(plt, analysis, folder / "rlm.png")
        text = summary_text(points, analysis, commit)
        (root / SUMMARY).write_text(text)
    except (BenchError, SimulatorError, DataError, OSError, KeyError, ValueError) as error:
        print(f"flurx.large_signal: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
