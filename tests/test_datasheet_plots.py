import math
import os
import sys

import numpy as np
import pytest

from flurx import datasheet_plots as plots
from flurx import eye, pam4
from flurx.datasheet_plots import TrimSample
from flurx.ngspice import SimulatorError
from flurx.trim_bench import BenchError
from flurx.wrdata import DataError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
UI = pam4.UNIT_INTERVAL
SWEEP = np.logspace(7, math.log10(2e10), 331)


# response

def test_single_pole_corner():
    pole = 3e9
    gain_db = 20 * np.log10(np.abs(2.3 / (1 + 1j * SWEEP / pole)))
    figures = plots.bandwidth(SWEEP, gain_db)
    # -3 dB, not half power: 1 + x^2 = 10^0.3
    assert figures.corner_hz == pytest.approx(pole * math.sqrt(10 ** 0.3 - 1), rel=2e-3)
    assert figures.reference_db == pytest.approx(20 * math.log10(2.3), abs=0.01)
    assert 0 <= figures.peaking_db < 0.01


def test_second_order_peaking_and_corner():
    natural = 3e9
    x = SWEEP / natural
    gain_db = 20 * np.log10(np.abs(1 / (1 - x ** 2 + 1j * x)))
    figures = plots.bandwidth(SWEEP, gain_db, reference=1e7)
    # Q = 1 peaks at 1/sqrt(1 - 1/4), and 1 - x^2 + x^4 = 10^0.3 at the corner
    assert figures.peaking_db == pytest.approx(20 * math.log10(1 / math.sqrt(0.75)), abs=0.01)
    corner = math.sqrt((1 + math.sqrt(1 + 4 * (10 ** 0.3 - 1))) / 2)
    assert figures.corner_hz == pytest.approx(corner * natural, rel=2e-3)


def test_corner_is_the_last_fall():
    frequency = [1e7, 1e8, 1e9, 2e9, 3e9, 4e9, 5e9]
    gain_db = [10, 10, 6, 10, 8, 4, 0]
    figures = plots.bandwidth(frequency, gain_db)
    assert figures.corner_hz == pytest.approx(3.25e9)
    assert figures.peaking_db == pytest.approx(0)


def test_response_that_never_falls_or_misses_the_reference():
    with pytest.raises(DataError, match="never falls"):
        plots.bandwidth(SWEEP, np.full(len(SWEEP), 7.0))
    with pytest.raises(DataError, match="misses the reference"):
        plots.bandwidth(SWEEP[SWEEP > 2e8], np.zeros(np.sum(SWEEP > 2e8)))


# noise

def test_density_is_output_over_gain():
    frequency = np.logspace(7, 9, 101)
    output = np.full(len(frequency), 20e-9)
    gain_frequency = np.logspace(7, 9.1, 97)
    density = plots.input_referred_density(frequency, output, gain_frequency,
                                           np.full(len(gain_frequency), 4.0))
    assert density == pytest.approx(np.full(len(frequency), 5e-9))

    rising = 2 * frequency / 1e8
    density = plots.input_referred_density(frequency, output, frequency, rising)
    assert density[0] == pytest.approx(100e-9) and density[-1] == pytest.approx(1e-9)


def test_density_needs_the_gain_over_the_whole_sweep():
    frequency = np.logspace(7, 9, 11)
    with pytest.raises(DataError, match="misses noise"):
        plots.input_referred_density(frequency, np.ones(11), frequency[:-1], np.ones(10))
    with pytest.raises(DataError, match="not positive"):
        plots.input_referred_density(frequency, np.ones(11), frequency, np.zeros(11))


def test_integrated_noise_over_the_reference_gain():
    frequency = np.linspace(1e6, 1.01e8, 1001)
    output = np.full(len(frequency), 20e-9)
    gain = np.where(frequency < 5e7, 2.0, 1.0)
    # 20 nV/sqrt(Hz) over 100 MHz is 200 uV at the output, over the gain of 1 at 100 MHz
    assert plots.integrated_noise(frequency, output, frequency, gain) == pytest.approx(200e-6)
    assert plots.integrated_noise(frequency, output, frequency, gain, reference=1e7) == \
        pytest.approx(100e-6)


# eye

def test_fold_of_a_sine():
    period = 400e-12
    time = np.arange(0, 10e-9, 1e-12)
    values = np.sin(2 * np.pi * time / period)
    start = 100e-12
    traces = plots.fold(time, values, start, start + 2.5 * period, period)
    assert len(traces) == 3
    assert traces[0][0][-1] == pytest.approx(period)
    assert traces[-1][0][-1] == pytest.approx(period / 2)
    for phase, trace in traces:
        assert phase[0] == 0
        assert trace == pytest.approx(np.sin(2 * np.pi * (phase + start) / period), abs=1e-4)


def test_fold_outside_the_record():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(DataError, match="misses the fold"):
        plots.fold(time, time, 0.5e-9, 1.5e-9, 0.4e-9)
    with pytest.raises(DataError, match="positive period"):
        plots.fold(time, time, 0.1e-9, 0.5e-9, 0)
    with pytest.raises(DataError, match="does not increase"):
        plots.fold(time[::-1], time, 0.1e-9, 0.5e-9, 0.2e-9)


def test_fold_puts_every_measured_symbol_on_a_mark():
    levels = np.array([-0.2, -0.07, 0.06, 0.21])
    latency = 37e-12
    times, values = pam4.waveform()
    time = np.arange(0, pam4.stop_time(), 1e-12)
    output = np.interp(time - latency, times, np.interp(values, pam4.LEVELS, levels))

    delay, eyes, _ = eye.best_eye(time, output)
    start, end = plots.eye_window(delay)
    traces = plots.fold(time, output, start, end, 2 * UI)
    assert len(traces) == 64

    sequence = pam4.symbols(pam4.symbol_count())
    marked = []
    for phase, trace in traces:
        marks = [mark * UI for mark in (0.5, 1.5) if phase[-1] > mark * UI]
        marked += list(np.interp(marks, phase, trace))
    expected = levels[sequence[pam4.measured_symbols()]]
    assert marked == pytest.approx(expected, abs=1e-9)


# trim samples

def write_sample(folder, corner, index, seed=None, log=None):
    run = folder / f"{corner}_sample_{index}"
    run.mkdir(parents=True)
    seed = index if seed is None else seed
    (run / "header.spice").write_text(f"* {corner} sample {index}\n"
                                      f".option seed={seed} reltol=1e-4 method=gear\n.temp 27\n")
    if log is None:
        log = (f"offset_mv = {0.1 * index:g}\nuntrimmed_mv = {-2.5 * index:g}\nspan_mv = 38.9\n"
               "code = 31\n# DC gain 4.58, carry steps 5.8 5.9 mV at the output\n")
    (run / "command.log").write_text(log)


def test_trim_samples_in_seed_order(tmp_path):
    for index in (2, 1):
        write_sample(tmp_path, "slow", index)
    samples = plots.read_trim_samples(tmp_path, "slow", 2)
    assert samples == [TrimSample(1, 0.1, -2.5), TrimSample(2, 0.2, -5.0)]


def test_missing_or_garbled_trim_sample(tmp_path):
    write_sample(tmp_path, "fast", 1)
    with pytest.raises(DataError, match="no such file"):
        plots.read_trim_samples(tmp_path, "fast", 2)

    write_sample(tmp_path, "fast", 2, log="offset_mv = 0.2\nuntrimmed_mv 1.0\n")
    with pytest.raises(DataError, match="unparsed line"):
        plots.read_trim_samples(tmp_path, "fast", 2)


def test_trim_sample_without_a_figure_or_with_another_seed(tmp_path):
    write_sample(tmp_path, "typical", 1, log="offset_mv = 0.2\ncode = 3\n")
    with pytest.raises(DataError, match="no untrimmed_mv"):
        plots.read_trim_samples(tmp_path, "typical", 1)
    write_sample(tmp_path, "fast", 1, seed=7)
    with pytest.raises(DataError, match="seed 7, sample 1"):
        plots.read_trim_samples(tmp_path, "fast", 1)


@pytest.mark.parametrize("text, message", [
    ("offset_mv = 0.2\noffset_mv = 0.3\n", "printed twice"),
    ("offset_mv = abc\n", "not a number"),
    ("offset_mv = nan\n", "is nan"),
])
def test_figures_that_fail(tmp_path, text, message):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(DataError, match=message):
        plots.read_figures(tmp_path / "command.log")


def test_worst_offset_in_either_order():
    low = {"typical": [TrimSample(1, 0.3, 2.0), TrimSample(2, -0.8, 1.0)],
           "fast": [TrimSample(1, 0.7, -3.0)]}
    corner, sample = plots.worst_offset(low)
    assert (corner, sample.seed, sample.offset_mv) == ("typical", 2, -0.8)

    high = {"fast": [TrimSample(1, 0.8, -3.0)],
            "typical": [TrimSample(1, -0.3, 2.0), TrimSample(2, 0.7, 1.0)]}
    corner, sample = plots.worst_offset(high)
    assert (corner, sample.seed, sample.offset_mv) == ("fast", 1, 0.8)

    with pytest.raises(DataError, match="no trimmed samples"):
        plots.worst_offset({"slow": []})


# decks

def test_bench_circuit_reads_includes_and_drops_control(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells/top.spice").write_text(".subckt top a b\n.ends top\n")
    (tmp_path / "benches/fixture.spice").write_text("* fixture\n.include ../cells/top.spice\n"
                                                    "Vdd vdd 0 {vdd}\n")
    (tmp_path / "benches/bench.sp").write_text(
        "bench title\n.include fixture.spice\nVsp sp 0 ac 1\n"
        ".control\nac dec 10 1 10\n.endc\n.end\n")
    lines = plots.deck_text(tmp_path / "benches/bench.sp").splitlines()
    assert lines == ["* fixture", ".subckt top a b", ".ends top", "Vdd vdd 0 {vdd}",
                     "Vsp sp 0 ac 1"]

    (tmp_path / "cells/top.spice").unlink()
    with pytest.raises(BenchError, match="top.spice: no such file"):
        plots.deck_text(tmp_path / "benches/bench.sp")

    (tmp_path / "benches/open.sp").write_text("open\n.control\nop\n.end\n")
    with pytest.raises(BenchError, match="without .endc"):
        plots.deck_text(tmp_path / "benches/open.sp")


def extraction_project(tmp_path, ports="inp inn vss"):
    (tmp_path / "cells").mkdir()
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "cells/preamp.spice").write_text(".subckt preamp\n.ends\n")
    (tmp_path / "cells/bias.spice").write_text(".subckt bias a b\n.ends\n")
    (tmp_path / "cells/stage1.spice").write_text(".subckt stage1 inp inn vss\n* drawn\n.ends\n")
    (tmp_path / "cells/stage2.spice").write_text(".subckt stage2 a b\n* drawn too\n.ends\n")
    (tmp_path / "build/extracted/stage1.spice").write_text(
        f"* stage1, extracted by Magic\n.subckt stage1 {ports}\n.ends stage1\n")
    (tmp_path / "build/extracted/stage2.spice").write_text(
        "* stage2, extracted by Magic\n.subckt stage2 a b\n.ends stage2\n")
    return tmp_path


def test_extracted_blocks_in_place_of_their_schematics(tmp_path):
    netlist = plots.extracted_netlist(extraction_project(tmp_path), ("stage1", "stage2"))
    assert "stage1, extracted by Magic" in netlist and "stage2, extracted by Magic" in netlist
    assert ".subckt bias" in netlist
    assert "* drawn" not in netlist and "preamp" not in netlist


def test_extracted_block_with_other_ports_or_missing(tmp_path):
    project = extraction_project(tmp_path, ports="inn inp vss")
    with pytest.raises(BenchError, match="differ"):
        plots.extracted_netlist(project, ("stage1", "stage2"))
    with pytest.raises(BenchError, match="differ"):
        plots.extracted_netlist(project, ("stage2", "stage1"))
    (project / "build/extracted/stage1.spice").unlink()
    with pytest.raises(BenchError, match="no such file"):
        plots.extracted_netlist(project, ("stage1", "stage2"))
    with pytest.raises(BenchError, match="no such file"):
        plots.extracted_netlist(project)


def test_corners_of_both_files(root):
    assert plots.find_corner(root, "fast_wcs")["res"] == "wcs"
    hot = plots.find_corner(root, "typical", 105)
    assert (hot["process"], hot["temp"], hot["vdd"]) == ("tt", 105, 1.2)
    assert plots.find_corner(root, "typical")["temp"] == 27
    with pytest.raises(BenchError, match="no corner named nocorner"):
        plots.find_corner(root, "nocorner")


# runs

def fake_ngspice(tmp_path, text, code):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(f"import sys\nprint({text!r})\nsys.exit({code})\n")
    return (sys.executable, str(script))


@pytest.mark.parametrize("text, code", [
    ("Error: unknown subckt: stage1", 0),
    ("doAnalyses: TRAN:  Timestep too small", 0),
    ("Note: Simulation executed from .control section", 1),
])
def test_ngspice_run_that_fails(tmp_path, root, text, code):
    command = fake_ngspice(tmp_path, text, code)
    with pytest.raises(SimulatorError, match=f"exit {code}"):
        plots.run_ngspice("title\n.end\n", tmp_path / "run", root, PDK_ROOT, command)


def test_clean_run_without_its_data(tmp_path, root):
    command = fake_ngspice(tmp_path, "Note: Simulation executed from .control section", 0)
    folder = plots.run_ngspice("title\n.end\n", tmp_path / "run", root, PDK_ROOT, command)
    assert (folder / "deck.sp").read_text() == "title\n.end\n"
    assert "num_threads=1" in (folder / ".spiceinit").read_text()
    with pytest.raises(DataError, match="no such file"):
        plots.read_scaled(folder / "response.dat", ("frequency", "gain_db"))
