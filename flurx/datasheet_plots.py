"""Datasheet plots of the whole amplifier from fresh runs, with the drawn blocks extracted."""

import io
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from flurx import eye, pam4, post, trim_bench
from flurx.ngspice import FAILURE, SimulatorError, spiceinit
from flurx.trim_bench import BenchError, read_file
from flurx.wrdata import DataError, check_scale, read_wrdata

CONFIG = Path("signoff/flurx.toml")
DRAWN = ("stage1", "stage2", "trim_dac")
AC_BENCH = Path("benches/ac.sp")
NOISE_BENCH = Path("benches/noise.sp")
PAM4_BENCH = Path("benches/pam4.sp")
RUNS = Path("build/plots")
PLOTS = Path("doc/plots")

RESPONSE_CORNERS = ("typical", "slow", "fast")
EYE_CORNER = "fast_wcs"
TRIM_CORNERS = ("typical", "slow", "fast")
NOISE_CORNER = "typical"
NOISE_TEMPERATURES = (27, 105)
SAMPLES = 20
REFERENCE_FREQUENCY = 1e8
NOISE_FREQUENCY = 1e9
PARALLEL_RUNS = 2

FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100
LARGEST_PNG = 80_000
PALETTE = 64

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SEED_LINE = re.compile(r"^\.option\s+seed=(\d+)\b", re.IGNORECASE)
WRDATA = "set wr_singlescale\nset wr_vecnames\n"


@dataclass
class Bandwidth:
    reference_db: float
    corner_hz: float
    peaking_db: float


@dataclass
class TrimSample:
    seed: int
    offset_mv: float
    untrimmed_mv: float


# deck parts

def deck_text(path, title=True, includes=None):
    """A deck with its includes read in, and without its title, control sections or .end.

    `includes` maps the name of an included file to text that stands in for it.
    """
    includes = includes or {}
    path = Path(path)
    lines = read_file(path).splitlines()
    first = 1
    if title:
        lines, first = lines[1:], 2
    kept = []
    control = False
    for number, line in enumerate(lines, start=first):
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            if not control:
                raise BenchError(f"{path}:{number}: .endc without .control")
            control = False
        elif control or word == ".end":
            continue
        elif word in (".include", ".inc"):
            if len(fields) != 2:
                raise BenchError(f"{path}:{number}: unparsed include {line.strip()!r}")
            name = fields[1].strip("'\"")
            if name in includes:
                kept.append(includes[name].rstrip("\n"))
            else:
                kept.append(deck_text(path.parent / name, False, includes).rstrip("\n"))
        else:
            kept.append(line)
    if control:
        raise BenchError(f"{path}: .control without .endc")
    return "\n".join(kept) + "\n"


def subcircuit_ports(text, name, path):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise BenchError(f"{path}: no subcircuit {name}")


def extracted_netlist(root, drawn=DRAWN):
    """The leaf cells, each drawn block from its extraction in place of its schematic."""
    root = Path(root)
    parts = []
    for block in drawn:
        schematic, extracted = Path("cells") / f"{block}.spice", Path("build/extracted") / f"{block}.spice"
        text = read_file(root / extracted)
        ports = subcircuit_ports(text, block, extracted)
        if ports != subcircuit_ports(read_file(root / schematic), block, schematic):
            raise BenchError(f"{extracted}: ports {' '.join(ports)} differ from {schematic}")
        parts.append(text)
    skipped = {trim_bench.TOP.name, *(f"{block}.spice" for block in drawn)}
    cells = sorted(path for path in (root / "cells").glob("*.spice") if path.name not in skipped)
    return "".join(read_file(path) for path in cells) + "".join(parts)


def spice_options(root):
    table = tomllib.loads(read_file(Path(root) / CONFIG))
    options = table.get("spice", {}).get("options")
    if not options:
        raise BenchError(f"{CONFIG}: no [spice] options")
    return f".option {options}\n"


def find_corner(root, name, temperature=None):
    """A corner of the specification, or one of those that the project adds."""
    for path in (trim_bench.LIMITS, CONFIG):
        table = tomllib.loads(read_file(Path(root) / path))
        for corner in table.get("corner", []):
            if corner.get("name") == name:
                if temperature is None:
                    return corner
                return dict(corner, name=f"{name} at {temperature:g} C", temp=temperature)
    raise BenchError(f"no corner named {name} in {trim_bench.LIMITS} or {CONFIG}")


def compose_deck(root, pdk_root, corner, bench, control, includes=None):
    root = Path(root)
    title = f"flurx datasheet plot: {bench.stem} at {corner['name']}, drawn blocks extracted"
    parts = [title, trim_bench.corner_header(corner, None, pdk_root), spice_options(root),
             extracted_netlist(root), deck_text(root / bench, includes=includes), control, ".end"]
    return "\n".join(part.rstrip("\n") + "\n" for part in parts)


# control sections

def response_control():
    return (".control\n" + WRDATA
            + "ac dec 100 1e7 2e10\n"
            + "let gain_db = db((v(outp)-v(outn))/(v(sp)-v(sn)))\n"
            + "wrdata response.dat gain_db\n"
            + ".endc\n")


def noise_control():
    sweep = "lin 500 1e7 5e9"
    return (".control\n" + WRDATA
            + f"ac {sweep}\n"
            + "let gain = mag((v(outp)-v(outn))/(v(inp)-v(inn)))\n"
            + "wrdata gain.dat gain\n"
            + f"noise v(outp,outn) Vsp {sweep}\n"
            + "setplot noise1\n"
            + "wrdata noise.dat onoise_spectrum\n"
            + ".endc\n")


def eye_control():
    return (".control\n" + WRDATA
            + "save v(outp) v(outn)\n"
            + f"tran 1p {pam4.stop_time() * 1e9:g}n\n"
            + "wrdata pam4.dat v(outp) v(outn)\n"
            + ".endc\n")


# runs

def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_ngspice(deck, folder, root, pdk_root, command=("ngspice", "-b")):
    """Run one deck in batch mode in its own folder, and fail on any error it reports."""
    folder = fresh_folder(folder)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root, root))
    (folder / "deck.sp").write_text(deck)
    log = folder / "ngspice.log"
    with log.open("w") as output:
        result = subprocess.run([*command, "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    failures = [line.strip() for line in log.read_text().splitlines() if FAILURE.search(line)]
    if result.returncode or failures:
        raise SimulatorError(f"{log}: exit {result.returncode}"
                             + (": " + " | ".join(failures[:5]) if failures else ""))
    return folder


def run_signoff_trim(root, corner, folder, samples=SAMPLES):
    """The specification's trim runs at one corner: signoff sim, one ngspice at a time."""
    folder = fresh_folder(Path(root) / folder)
    command = ["signoff", "sim", str(CONFIG), "trim", "--corner", corner,
               "--samples", str(samples), "-j", "1", "--out", str(folder / "signoff")]
    log = folder / "signoff.log"
    with log.open("w") as output:
        result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        raise SimulatorError(f"{log}: signoff sim exit {result.returncode}")
    return read_trim_samples(folder / "signoff" / "spec" / "trim", corner, samples)


# readers and figures

def read_figures(path):
    """The "name = number" lines that a command bench prints, with # lines as notes."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = FIGURE_LINE.match(text)
        if not match:
            raise DataError(f"{path}:{number}: unparsed line {text!r}")
        name, value = match.groups()
        if name in figures:
            raise DataError(f"{path}:{number}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise DataError(f"{path}:{number}: {name} is {value}")
    return figures


def header_seed(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    seeds = [int(match.group(1)) for match in map(SEED_LINE.match, path.read_text().splitlines())
             if match]
    if len(seeds) != 1:
        raise DataError(f"{path}: {len(seeds)} seed options, one expected")
    return seeds[0]


def read_trim_samples(folder, corner, count):
    """Offsets before and after trim of samples 1 to count, from signoff's run folders."""
    samples = []
    for index in range(1, count + 1):
        run = Path(folder) / f"{corner}_sample_{index}"
        seed = header_seed(run / "header.spice")
        if seed != index:
            raise DataError(f"{run}: seed {seed}, sample {index} expected")
        figures = read_figures(run / "command.log")
        missing = [name for name in ("offset_mv", "untrimmed_mv") if name not in figures]
        if missing:
            raise DataError(f"{run / 'command.log'}: no {', '.join(missing)}")
        samples.append(TrimSample(seed, figures["offset_mv"], figures["untrimmed_mv"]))
    return samples


def worst_offset(offsets):
    """The corner and sample of the largest trimmed offset either side of zero."""
    worst = None
    for corner, samples in offsets.items():
        for sample in samples:
            if worst is None or abs(sample.offset_mv) > abs(worst[1].offset_mv):
                worst = (corner, sample)
    if worst is None:
        raise DataError("no trimmed samples")
    return worst


def read_scaled(path, columns):
    record = read_wrdata(path, columns)
    scale = next(iter(record))
    if scale != columns[0]:
        raise DataError(f"{path}: first column is {scale}, not {columns[0]}")
    check_scale(path, record[scale])
    return [record[name] for name in columns]


def bandwidth(frequency, gain_db, reference=REFERENCE_FREQUENCY):
    """Gain at the reference, -3 dB frequency and peaking, as the ac bench measures them.

    The -3 dB frequency is the last fall through 3 dB below the gain at the
    reference, interpolated linearly in frequency as ngspice's meas does.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if not frequency[0] <= reference <= frequency[-1]:
        raise DataError(f"sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                        f"misses the reference {reference:.3g} Hz")
    at_reference = float(np.interp(reference, frequency, gain_db))
    relative = gain_db - at_reference
    falls = np.nonzero((relative[:-1] >= -3) & (relative[1:] < -3))[0]
    if not len(falls):
        raise DataError("the response never falls 3 dB below its reference")
    low = falls[-1]
    share = (-3 - relative[low]) / (relative[low + 1] - relative[low])
    corner = frequency[low] + share * (frequency[low + 1] - frequency[low])
    return Bandwidth(at_reference, float(corner), float(relative.max()))


def input_referred_density(frequency, output_density, gain_frequency, gain):
    """Output noise density over the gain from the input pins at each frequency.

    ngspice may spread the ac and noise points of one sweep differently,
    so the gain is interpolated on log frequency at the noise points.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_frequency = np.asarray(gain_frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    low, high = gain_frequency[0] * (1 - 1e-9), gain_frequency[-1] * (1 + 1e-9)
    if frequency[0] < low or frequency[-1] > high:
        raise DataError(f"gain from {gain_frequency[0]:.4g} to {gain_frequency[-1]:.4g} Hz "
                        f"misses noise from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(gain <= 0):
        raise DataError("gain is not positive everywhere")
    gain_there = np.interp(np.log(frequency), np.log(gain_frequency), gain)
    return np.asarray(output_density, dtype=float) / gain_there


def integrated_noise(frequency, output_density, gain_frequency, gain,
                     reference=REFERENCE_FREQUENCY):
    """rms output noise over the sweep (trapezoid in power) over the gain at the reference."""
    if not gain_frequency[0] <= reference <= gain_frequency[-1]:
        raise DataError(f"gain sweep misses the reference {reference:.3g} Hz")
    power = np.trapezoid(np.asarray(output_density, dtype=float) ** 2, frequency)
    return math.sqrt(power) / float(np.interp(reference, gain_frequency, gain))


def eye_window(delay):
    """Half a unit interval either side of the sampling instant of every measured symbol."""
    indices = pam4.measured_symbols()
    start = indices[0] * pam4.UNIT_INTERVAL + delay - pam4.UNIT_INTERVAL / 2
    return start, start + len(indices) * pam4.UNIT_INTERVAL


def fold(time, values, start, end, period):
    """Cut the record from start to end into traces one period long, each on its own phase."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    check_scale("record", time)
    if period <= 0 or end <= start:
        raise DataError("the fold needs a positive period and an end after its start")
    if start < time[0] or end > time[-1]:
        raise DataError(f"record from {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns "
                        f"misses the fold from {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    traces = []
    opening = start
    while opening < end - period * 1e-9:
        closing = min(opening + period, end)
        inside = (time > opening) & (time < closing)
        trace_time = np.concatenate(([opening], time[inside], [closing]))
        traces.append((trace_time - opening, np.interp(trace_time, time, values)))
        opening += period
    return traces


# jobs

def response_job(root, pdk_root, corner):
    deck = compose_deck(root, pdk_root, find_corner(root, corner), AC_BENCH, response_control())
    folder = run_ngspice(deck, Path(root) / RUNS / f"ac_{corner}", root, pdk_root)
    frequency, gain_db = read_scaled(folder / "response.dat", ("frequency", "gain_db"))
    return {"frequency": frequency, "gain_db": gain_db,
            "bandwidth": bandwidth(frequency, gain_db)}


def noise_job(root, pdk_root, temperature):
    corner = find_corner(root, NOISE_CORNER, temperature)
    deck = compose_deck(root, pdk_root, corner, NOISE_BENCH, noise_control())
    folder = run_ngspice(deck, Path(root) / RUNS / f"noise_{temperature:g}", root, pdk_root)
    gain_frequency, gain = read_scaled(folder / "gain.dat", ("frequency", "gain"))
    frequency, output = read_scaled(folder / "noise.dat", ("frequency", "onoise_spectrum"))
    density = input_referred_density(frequency, output, gain_frequency, gain)
    return {"frequency": frequency, "density": density,
            "at_1ghz": float(np.interp(NOISE_FREQUENCY, frequency, density)),
            "rms": integrated_noise(frequency, output, gain_frequency, gain)}


def eye_job(root, pdk_root):
    deck = compose_deck(root, pdk_root, find_corner(root, EYE_CORNER), PAM4_BENCH, eye_control())
    folder = run_ngspice(deck, Path(root) / RUNS / f"pam4_{EYE_CORNER}", root, pdk_root)
    figures, _ = post.pam4_eye(folder)
    time, differential = post.differential_output(folder / "pam4.dat")
    delay, eyes, _ = eye.best_eye(time, differential)
    start, end = eye_window(delay)
    return {"traces": fold(time, differential, start, end, 2 * pam4.UNIT_INTERVAL),
            "delay": delay, "eyes": eyes, "rlm": figures["rlm"], "eye_mv": figures["eye_mv"]}


def trim_job(root, corner):
    return run_signoff_trim(root, corner, RUNS / f"trim_{corner}")


def run_all(root, pdk_root):
    """Every run, at most PARALLEL_RUNS simulations at a time, longest first."""
    jobs = {("eye", EYE_CORNER): lambda: eye_job(root, pdk_root)}
    for corner in TRIM_CORNERS:
        jobs["trim", corner] = lambda corner=corner: trim_job(root, corner)
    for corner in RESPONSE_CORNERS:
        jobs["response", corner] = lambda corner=corner: response_job(root, pdk_root, corner)
    for temperature in NOISE_TEMPERATURES:
        jobs["noise", temperature] = lambda temperature=temperature: noise_job(root, pdk_root,
                                                                              temperature)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {pool.submit(job): key for key, job in jobs.items()}
        for future in as_completed(futures):
            if future.exception() is not None:
                for other in futures:
                    other.cancel()
                raise future.exception()
            print("# {} at {}: read".format(*futures[future]), file=sys.stderr)

    results = {"eye": {}, "trim": {}, "response": {}, "noise": {}}
    for future, (kind, where) in futures.items():
        results[kind][where] = future.result()
    return results


# summary

def summary_rows(results):
    """Figure, where and value of every figure that the summary gives."""
    rows = []
    for corner, response in results["response"].items():
        figures = response["bandwidth"]
        rows += [("gain from the 50 ohm sources at 100 MHz", corner,
                  f"{figures.reference_db:.2f} dB"),
                 ("-3 dB frequency", corner, f"{figures.corner_hz / 1e9:.2f} GHz"),
                 ("peaking", corner, f"{figures.peaking_db:.2f} dB")]

    for corner, record in results["eye"].items():
        phase = record["delay"] / pam4.UNIT_INTERVAL
        rows += [("smallest PAM4 eye", corner, f"{record['eye_mv']:.1f} mV"),
                 ("three eyes, low to high", corner,
                  ", ".join(f"{value * 1e3:.1f}" for value in record["eyes"]) + " mV"),
                 ("level separation mismatch ratio", corner, f"{record['rlm']:.3f}"),
                 ("sampling delay after each symbol starts", corner, f"{phase:.3f} UI")]

    for corner, samples in results["trim"].items():
        trimmed = [sample.offset_mv for sample in samples]
        untrimmed = [sample.untrimmed_mv for sample in samples]
        rows += [(f"offset after trim, {len(samples)} samples", corner,
                  f"{min(trimmed):.2f} to {max(trimmed):.2f} mV"),
                 ("offset before trim, one sigma", corner, f"{np.std(untrimmed, ddof=1):.2f} mV")]
    corner, sample = worst_offset(results["trim"])
    rows.append(("largest offset after trim", f"{corner}, seed {sample.seed}",
                 f"{sample.offset_mv:.2f} mV"))

    for temperature, record in results["noise"].items():
        where = f"{NOISE_CORNER}, {temperature:g} C"
        rows += [("input-referred noise density at 1 GHz", where,
                  f"{record['at_1ghz'] * 1e9:.2f} nV/sqrt(Hz)"),
                 ("input-referred noise, 10 MHz to 5 GHz", where,
                  f"{record['rms'] * 1e6:.0f} uVrms")]
    return rows


def summary_text(rows):
    width = max(len(row[0]) for row in rows)
    where = max(len(row[1]) for row in rows)
    return "\n".join(f"{name:<{width}}  {place:<{where}}  {value}" for name, place, value in rows)


def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(items):
        return "  ".join(f"{item:<{width}}" for item, width in zip(items, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def revision(root):
    """Short commit hash of the checkout, marked when files outside doc/plots have changed."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if result.returncode:
            raise BenchError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", ".", f":!{PLOTS}")
    return commit + (" with uncommitted changes" if changed else "")


def readme_text(rows, commit):
    return f"""\
Datasheet plots
===============

This file and the PNG files beside it are generated by ``make plots``, here at
commit {commit}, so change flurx/datasheet_plots.py rather than these files.

Every run simulates stage1 from its extracted layout and the other blocks from
their schematics with the estimated route loads. Each run is one single-threaded
ngspice process with a fixed seed, in its own folder under build/plots/.

{rst_table(("figure", "where", "value"), rows)}

frequency_response.png
   Differential gain from the 50 ohm sources, as the ac bench drives them, at
   typical, slow and fast. The 100 ohm termination halves the source voltage, so
   the curves sit about 6 dB below the gain from the input pins. The -3 dB
   frequency is taken 3 dB below the 100 MHz gain, as in the bandwidth row.

eye.png
   Differential output of the pam4 bench's PRBS7 record at fast with wcs passives
   (ff, 1.26 V, 105 C), where the eye is smallest. The record after the warm-up is
   folded over two unit intervals, and the dashed lines mark the sampling phase
   that gives the widest smallest eye.

offset_trim.png
   Input-referred offset before and after trim of the 20 mismatch samples at
   typical, slow and fast. These are the runs of the offset row,
   ``signoff sim signoff/flurx.toml trim --corner CORNER --samples 20`` with seeds
   1 to 20, and the limit is 1.5 mV either side.

noise_density.png
   Input-referred noise density at typical, 27 C and 105 C, from .noise on the
   whole amplifier. The output noise is divided by the gain from the input pins at
   each frequency. The rms figures in the table divide the output noise over the
   band by the 100 MHz gain instead, as the noise row does.

The drawn blocks' layouts are in doc/layout_BLOCK.png, which ``make plot`` draws from the GDS and
``make plots`` redraws first. The drawing needs matplotlib, which
``python3 -m pip install matplotlib`` installs.
"""


# drawing

def pyplot():
    # Imported here, so that the tests of the figures run without matplotlib.
    try:
        import matplotlib
    except ImportError:
        raise BenchError("matplotlib is missing (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, path):
    # Overlapping antialiased traces give the PNG thousands of colours, so the
    # picture is cut to a small palette to keep it small.
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    picture.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise BenchError(f"{path}: {size} bytes, more than {LARGEST_PNG}")


def draw_response(plt, responses, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, response in responses.items():
        figures = response["bandwidth"]
        line, = axes.semilogx(response["frequency"], response["gain_db"],
                              label=f"{corner}, -3 dB at {figures.corner_hz / 1e9:.2f} GHz")
        axes.plot(figures.corner_hz, figures.reference_db - 3, "o", color=line.get_color())
    axes.set_xlim(1e7, 2e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain from the 50 ohm sources (dB)")
    axes.set_title("Differential response, three blocks extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    save(figure, path)
    plt.close(figure)


def draw_eye(plt, record, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for phase, values in record["traces"]:
        axes.plot(phase * 1e12, values * 1e3, color="tab:blue", linewidth=0.5, alpha=0.35)
    for mark, label in ((0.5, "best sampling phase"), (1.5, None)):
        axes.axvline(mark * pam4.UNIT_INTERVAL * 1e12, color="tab:red", linestyle="--",
                     linewidth=1, label=label)
    axes.set_xlim(0, 2 * pam4.UNIT_INTERVAL * 1e12)
    axes.set_xlabel("time over two unit intervals (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"PAM4 eye at {EYE_CORNER}, PRBS7, smallest eye {record['eye_mv']:.0f} mV",
                   fontsize="medium")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize="small", framealpha=0.9)
    save(figure, path)
    plt.close(figure)


def draw_offsets(plt, offsets, limit_mv, path):
    figure, (before, after) = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharex=True)
    for (corner, samples), marker in zip(offsets.items(), "osd"):
        seeds = [sample.seed for sample in samples]
        before.plot(seeds, [sample.untrimmed_mv for sample in samples], marker,
                    label=corner, markersize=4)
        after.plot(seeds, [sample.offset_mv for sample in samples], marker, label=corner,
                   markersize=4)
    for level in (-limit_mv, limit_mv):
        after.axhline(level, color="tab:red", linestyle="--", linewidth=1)
    after.set_ylim(-1.3 * limit_mv, 1.3 * limit_mv)
    before.set_title("before trim")
    after.set_title(f"after trim, limit {limit_mv:g} mV")
    before.set_ylabel("input-referred offset (mV)")
    for axes in (before, after):
        axes.set_xlabel("mismatch seed")
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(True, alpha=0.3)
    before.legend(loc="best", fontsize="small")
    figure.suptitle("signoff sim trim, 20 samples, three blocks extracted", fontsize="medium")
    save(figure, path)
    plt.close(figure)


def draw_noise(plt, noise, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for temperature, record in noise.items():
        axes.semilogx(record["frequency"], record["density"] * 1e9,
                      label=f"{NOISE_CORNER}, {temperature:g} C, "
                            f"{record['at_1ghz'] * 1e9:.2f} nV/sqrt(Hz) at 1 GHz")
    axes.set_xlim(1e7, 5e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    axes.set_title("Output noise over the gain from the input pins at each frequency",
                   fontsize="medium")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right")
    save(figure, path)
    plt.close(figure)


def offset_limit(root):
    table = tomllib.loads(read_file(Path(root) / trim_bench.LIMITS))
    for row in table.get("spec", []):
        if row.get("name") == "offset":
            if -row["min"] != row["max"]:
                raise BenchError(f"{trim_bench.LIMITS}: offset limits are not symmetric")
            return row["max"]
    raise BenchError(f"{trim_bench.LIMITS}: no offset row")


def draw_all(results, root):
    plt = pyplot()
    folder = Path(root) / PLOTS
    folder.mkdir(parents=True, exist_ok=True)
    draw_response(plt, results["response"], folder / "frequency_response.png")
    draw_eye(plt, results["eye"][EYE_CORNER], folder / "eye.png")
    draw_offsets(plt, results["trim"], offset_limit(root), folder / "offset_trim.png")
    draw_noise(plt, results["noise"], folder / "noise_density.png")


def main():
    root = Path.cwd()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        commit = revision(root)
        offset_limit(root)
        pyplot()
        results = run_all(root, pdk_root)
        rows = summary_rows(results)
        draw_all(results, root)
        (root / PLOTS / "README.rst").write_text(readme_text(rows, commit))
    except (BenchError, SimulatorError, DataError, OSError, KeyError, ValueError) as error:
        print(f"flurx.datasheet_plots: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"datasheet plots at {commit}, in {PLOTS}")
    print(summary_text(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
