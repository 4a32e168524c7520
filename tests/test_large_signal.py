import math

import numpy as np
import pytest

from conftest import write_wrdata
from flurx import datasheet_plots as plots
from flurx import large_signal as ls
from flurx import pam4
from flurx.large_signal import Crossing
from flurx.wrdata import DataError

AMPLITUDES = np.array([0.05, 0.1, 0.15, 0.2, 0.3])
STEP = 4e-12


def cubic_record(amplitude, gain=4.5, cubic=-10.0, delay=37e-12, stop=9e-9):
    """Pins amplitude sin(wt) and output gain (x + cubic x^3), late by a delay."""
    time = np.arange(0, stop + STEP / 2, STEP)
    pins = amplitude * np.sin(2 * np.pi * 1e9 * time)
    late = amplitude * np.sin(2 * np.pi * 1e9 * (time - delay))
    return time, pins, gain * (late + cubic * late ** 3)


# fundamental gain

def test_fundamental_gain_of_a_cubic():
    amplitude = 0.075
    time, pins, output = cubic_record(amplitude)
    gain, swing = ls.fundamental_gain(time, pins, output)
    # the cubic term adds 3/4 cubic A^2 to the fundamental
    assert gain == pytest.approx(4.5 * (1 - 10 * 0.75 * amplitude ** 2), rel=1e-4)
    assert swing == pytest.approx(2 * amplitude, rel=1e-4)
    expected = 20 * math.log10(1 - 7.5 * amplitude ** 2)
    assert ls.relative_db(gain, 4.5) == pytest.approx(expected, abs=1e-3)


def test_fundamental_gain_of_a_linear_stage_is_its_gain():
    time, pins, output = cubic_record(0.3, gain=2.0, cubic=0.0)
    gain, swing = ls.fundamental_gain(time, pins, output)
    assert gain == pytest.approx(2.0, rel=1e-4)
    assert swing == pytest.approx(0.6, rel=1e-4)
    assert ls.relative_db(gain, 4.0) == pytest.approx(-6.0206, abs=1e-3)


def test_fundamental_gain_without_a_signal_or_record():
    time, pins, output = cubic_record(0.1)
    with pytest.raises(DataError, match="no fundamental"):
        ls.fundamental_gain(time, np.zeros(len(time)), output)
    with pytest.raises(DataError, match="periods need"):
        ls.fundamental_gain(time[time < 2e-9], pins[time < 2e-9], output[time < 2e-9])
    for gain, small_signal in ((0.0, 4.0), (4.0, -1.0), (float("nan"), 4.0)):
        with pytest.raises(DataError, match="must be positive"):
            ls.relative_db(gain, small_signal)


# crossings

def test_fall_interpolated_in_amplitude():
    crossing = ls.falls_to(AMPLITUDES, [-0.05, -0.2, -0.5, -1.5, -3.0], -1.0)
    assert crossing.amplitude == pytest.approx(0.175)
    assert crossing.describe(AMPLITUDES, 2) == "175 mVppd"

    crossing = ls.falls_to(AMPLITUDES, [0.99, 0.97, 0.96, 0.94, 0.9], 0.95)
    assert crossing.amplitude == pytest.approx(0.175)


def test_first_fall_counts_and_a_rise_does_not():
    crossing = ls.falls_to(AMPLITUDES, [0.96, 0.94, 0.97, 0.93, 0.90], 0.95)
    assert crossing.amplitude == pytest.approx(0.075)
    crossing = ls.falls_to(AMPLITUDES, [0.96, 0.97, 0.98, 0.99, 1.0], 0.95)
    assert crossing.amplitude is None and not crossing.below_from_start


def test_below_from_the_start_or_never_reached():
    below = ls.falls_to(AMPLITUDES, [0.93, 0.96, 0.94, 0.92, 0.9], 0.95)
    assert below.amplitude is None and below.below_from_start
    assert below.describe(AMPLITUDES, 3) == "below 0.95 already at 50 mVppd (0.930)"

    never = ls.falls_to(AMPLITUDES, [-0.01, -0.1, -0.2, -0.4, -0.7], -1.0)
    assert never.amplitude is None and not never.below_from_start
    assert never.describe(AMPLITUDES, 2) == "not reached, -0.70 at 300 mVppd"


@pytest.mark.parametrize("amplitudes, values, message", [
    ([0.05, 0.1], [0.9, float("nan")], "not a number"),
    ([0.05, 0.1, 0.15], [0.9, 0.8], "as many"),
    ([0.05], [0.9], "at least two"),
    ([0.1, 0.05, 0.15], [0.9, 0.8, 0.7], "do not increase"),
])
def test_garbled_curve(amplitudes, values, message):
    with pytest.raises(DataError, match=message):
        ls.falls_to(amplitudes, values, 0.95)


def test_lowest_at_the_reference_in_either_order():
    low = {"slow": (AMPLITUDES, [0.98, 0.96, 0.921, 0.9, 0.85]),
           "fast_wcs": (AMPLITUDES, [0.97, 0.95, 0.892, 0.8, 0.7])}
    assert ls.lowest_at(low, 0.15) == ("fast_wcs", pytest.approx(0.892))
    high = {"fast_wcs": (AMPLITUDES, [0.97, 0.95, 0.941, 0.8, 0.7]),
            "slow": (AMPLITUDES, [0.98, 0.96, 0.921, 0.95, 0.96])}
    assert ls.lowest_at(high, 0.15) == ("slow", pytest.approx(0.921))
    with pytest.raises(DataError, match="no point at 125 mVppd"):
        ls.lowest_at(high, 0.125)
    with pytest.raises(DataError, match="no curves"):
        ls.lowest_at({}, 0.15)


def test_earliest_crossing_in_either_order():
    early = Crossing(-1.0, 0.18, -0.1, -2.0)
    late = Crossing(-1.0, 0.25, -0.05, -1.4)
    assert ls.earliest_crossing({"typical": late, "slow": early}) == "slow"
    assert ls.earliest_crossing({"slow": late, "typical": early}) == "typical"

    deep = Crossing(-1.0, None, -0.1, -0.9)
    shallow = Crossing(-1.0, None, -0.1, -0.4)
    assert ls.earliest_crossing({"fast": shallow, "slow": deep}) == "slow"
    assert ls.earliest_crossing({"slow": deep, "fast": late}) == "fast"

    below = Crossing(0.95, None, 0.93, 0.9)
    assert ls.earliest_crossing({"typical": early, "fast_wcs": below}) == "fast_wcs"
    with pytest.raises(DataError, match="no crossings"):
        ls.earliest_crossing({})


def test_linear_range_is_the_smaller_limit():
    compression = Crossing(-1.0, 0.22, -0.1, -2.0)
    rlm = Crossing(0.95, 0.12, 0.98, 0.8)
    assert ls.linear_range(compression, rlm) == pytest.approx(0.12)
    assert ls.linear_range(rlm, compression) == pytest.approx(0.12)
    never = Crossing(0.95, None, 0.99, 0.96)
    assert ls.linear_range(compression, never) == pytest.approx(0.22)
    assert ls.linear_range(Crossing(-1.0, None, -0.1, -0.5), never) is None
    assert ls.linear_range(compression, Crossing(0.95, None, 0.93, 0.9)) == 0


# records

def write_sine(folder, amplitude, swing=None, gain=4.5, small_signal=4.5, frequency=1e9):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "small_signal.dat",
                 {"frequency": [frequency], "gain": [small_signal], "ratio": [0.5]})
    time, pins, output = cubic_record((swing or amplitude) / 2, gain=gain)
    write_wrdata(folder / "sine.dat", {"time": time, "v(outp)": 0.7 + output / 2,
                                       "v(outn)": 0.7 - output / 2, "v(inp)": 0.8 + pins / 2,
                                       "v(inn)": 0.8 - pins / 2})


def test_sine_run_against_its_ac_gain(tmp_path):
    write_sine(tmp_path, 0.15, small_signal=4.5)
    point = ls.read_sine(tmp_path, 0.15)
    assert point["relative_db"] == pytest.approx(20 * math.log10(1 - 7.5 * 0.075 ** 2), abs=1e-3)
    assert point["pins"] == pytest.approx(0.15, rel=1e-4)
    assert point["small_signal_db"] == pytest.approx(20 * math.log10(4.5))

    write_sine(tmp_path, 0.15, small_signal=9.0)
    assert ls.read_sine(tmp_path, 0.15)["relative_db"] == pytest.approx(
        20 * math.log10(0.5 * (1 - 7.5 * 0.075 ** 2)), abs=1e-3)


def test_sine_run_with_the_wrong_swing_or_frequency(tmp_path):
    write_sine(tmp_path / "half", 0.3, swing=0.15)
    with pytest.raises(DataError, match="swing 150 mVppd, 300 mVppd wanted"):
        ls.read_sine(tmp_path / "half", 0.3)
    write_sine(tmp_path / "other", 0.15, frequency=1e8)
    with pytest.raises(DataError, match="one point at 1e"):
        ls.read_sine(tmp_path / "other", 0.15)


def test_sine_run_missing_or_garbled(tmp_path):
    write_sine(tmp_path, 0.15)
    (tmp_path / "sine.dat").unlink()
    with pytest.raises(DataError, match="no such file"):
        ls.read_sine(tmp_path, 0.15)
    write_sine(tmp_path, 0.15)
    (tmp_path / "small_signal.dat").write_text("frequency gain ratio\n1e9 4.5\n")
    with pytest.raises(DataError, match="2 fields"):
        ls.read_sine(tmp_path, 0.15)


def pam4_record(scale, levels=(-0.3, -0.1, 0.1, 0.3), latency=37e-12):
    times, values = pam4.waveform()
    time = np.arange(0, pam4.stop_time() + 2.5e-12, 5e-12)
    pins = scale * np.interp(time, times, values)
    output = np.interp(time - latency, times, np.interp(values, pam4.LEVELS, levels))
    return time, pins, output


def test_pin_levels_of_a_scaled_record():
    time, pins, _ = pam4_record(2.0)
    levels = ls.pin_levels(time, pins)
    assert levels == pytest.approx([-0.15, -0.05, 0.05, 0.15], abs=1e-9)
    with pytest.raises(DataError, match="before the last symbol"):
        ls.pin_levels(time[time < 20e-9], pins[time < 20e-9])


def test_pam4_run_of_a_squeezed_top_level(tmp_path):
    # the top level 60 mV short of its place
    levels = (-0.3, -0.1, 0.1, 0.24)
    time, pins, output = pam4_record(2.0, levels)
    write_wrdata(tmp_path / "pam4.dat", {"time": time, "v(outp)": 0.7 + output / 2,
                                         "v(outn)": 0.7 - output / 2, "v(inp)": 0.8 + pins / 2,
                                         "v(inn)": 0.8 - pins / 2})
    point = ls.read_pam4(tmp_path)
    # middle -30 mV, es2 = 130 / 270, and RLM = 2 - 3 es2
    assert point["rlm"] == pytest.approx(2 - 3 * 13 / 27, abs=1e-6)
    assert point["pins"] == pytest.approx(0.3, abs=1e-9)
    assert point["eye_mv"] == pytest.approx(140, abs=0.1)

    write_wrdata(tmp_path / "pam4.dat", {"time": time, "v(outp)": 0.7 + output / 2,
                                         "v(outn)": 0.7 - output / 2})
    with pytest.raises(DataError, match="missing column v\\(inp\\)"):
        ls.read_pam4(tmp_path)


# decks

def test_sine_amplitude_as_the_thd_bench_sets_it(root):
    bench = (root / ls.SINE_BENCH).read_text()
    assert "let amplitude = 0.0375/ratio" in bench
    assert "let amplitude = 0.0375/ratio" in ls.sine_control(0.150)
    assert "let amplitude = 0.075/ratio" in ls.sine_control(0.300)


def test_scaled_stimulus(root):
    assert ls.STIMULUS_AMPLITUDE == pytest.approx(0.150)
    text = ls.scaled_stimulus(0.300)
    assert "levels at the pins -150, -50, +50, +150 mV" in text
    voltages = [float(item) for line in text.splitlines() if line.startswith("+ ")
                for item in line[2:].split()[1::2]]
    # each source swings the pin level, so the pins see half of the 300 mV between the sources
    assert max(voltages) == pytest.approx(0.95) and min(voltages) == pytest.approx(0.65)
    unscaled = pam4.stimulus_deck(origin=pam4.STIMULUS_ORIGIN, scale=1.0)
    assert unscaled == (root / "benches/pam4_stimulus.spice").read_text()
    with pytest.raises(ValueError, match="not positive"):
        pam4.stimulus_deck(scale=0)


def test_stimulus_stands_in_for_its_include(tmp_path):
    (tmp_path / "stimulus.spice").write_text("* committed\n")
    (tmp_path / "bench.sp").write_text("bench\n.include stimulus.spice\nR1 a b 1\n.end\n")
    assert plots.deck_text(tmp_path / "bench.sp").splitlines() == ["* committed", "R1 a b 1"]
    lines = plots.deck_text(tmp_path / "bench.sp", includes={"stimulus.spice": "* scaled\n"})
    assert lines.splitlines() == ["* scaled", "R1 a b 1"]


def test_folders_of_every_point_differ():
    names = {ls.folder_name(kind, corner, amplitude) for kind, corners in ls.CORNERS.items()
             for corner in corners for amplitude in ls.AMPLITUDES}
    assert len(names) == sum(map(len, ls.CORNERS.values())) * len(ls.AMPLITUDES)
    assert ls.folder_name("sine", "slow", 0.075) == "sine_slow_75mv"


# summary

def fake_points():
    def sine(values):
        return {amplitude: {"relative_db": value, "pins": amplitude, "small_signal_db": 13.1}
                for amplitude, value in zip(ls.AMPLITUDES, values)}

    def prbs(values):
        return {amplitude: {"rlm": value, "pins": amplitude, "eye_mv": 200.0}
                for amplitude, value in zip(ls.AMPLITUDES, values)}

    return {"sine": {"typical": sine([-0.05, -0.1, -0.2, -0.3, -0.45, -0.8, -1.2, -1.8]),
                     "fast_wcs": sine([-0.06, -0.1, -0.2, -0.3, -0.45, -0.75, -1.1, -1.6]),
                     "slow": sine([-0.05, -0.1, -0.15, -0.2, -0.3, -0.5, -0.7, -0.9])},
            "pam4": {"typical": prbs([0.99, 0.98, 0.97, 0.96, 0.955, 0.94, 0.92, 0.9]),
                     "fast_wcs": prbs([0.94, 0.93, 0.92, 0.9, 0.892, 0.85, 0.8, 0.75])}}


def test_summary_of_a_sweep():
    points = fake_points()
    analysis = ls.analyse(points)
    assert analysis["worst_rlm"] == ("fast_wcs", pytest.approx(0.892))
    assert analysis["worst_compression"] == "typical"
    assert analysis["limits"]["compression"]["typical"].amplitude == pytest.approx(0.225)
    assert analysis["limits"]["rlm"]["typical"].amplitude == pytest.approx(0.5 / 3)

    rows = {row[0]: row[1:] for row in ls.range_rows(analysis)}
    assert rows["typical"] == ["225 mVppd", "167 mVppd", "up to 167 mVppd"]
    assert rows["fast_wcs"] == ["236 mVppd", "below 0.95 already at 50 mVppd (0.940)",
                                "none from 50 mVppd"]
    assert rows["slow"] == ["not reached, -0.90 at 300 mVppd", "not run", ""]

    header, table = ls.point_rows(points)
    assert header == ["mVppd", "dB, typical", "dB, fast_wcs", "dB, slow", "RLM, typical",
                      "RLM, fast_wcs"]
    assert table[4] == ["150", "-0.45", "-0.45", "-0.30", "0.955", "0.892"]
    text = ls.summary_text(points, analysis, "abc1234")
    assert "Lowest RLM at 150 mVppd: fast_wcs, 0.892." in text


def test_sweep_without_its_reference_point():
    points = fake_points()
    del points["pam4"]["typical"][0.15]
    with pytest.raises(DataError, match="no point at 150 mVppd"):
        ls.analyse(points)
