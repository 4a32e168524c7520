import numpy as np
import pytest

from flurx import eye, pam4
from flurx.wrdata import DataError

UI = pam4.UNIT_INTERVAL
PIN_LEVELS = [-0.075, -0.025, 0.025, 0.075]


def output_record(levels, delay, glitches=(), step=1e-12):
    """The stimulus with each pin level moved to `levels`, delayed by `delay`.

    `glitches` holds (symbol index, volts) added over that whole symbol.
    """
    times, values = pam4.waveform()
    moved = np.interp(values, PIN_LEVELS, levels)
    time = np.arange(0, pam4.stop_time() + delay, step)
    output = np.interp(time - delay, times, moved)
    for index, shift in glitches:
        start = index * UI + delay
        output[(time >= start) & (time < start + UI)] += shift
    return time, output


def test_ideal_levels_give_equal_eyes_and_unit_ratio():
    time, output = output_record(PIN_LEVELS, 0.0)
    delay, eyes, levels = eye.best_eye(time, output)
    assert eyes == pytest.approx([0.05, 0.05, 0.05])
    assert eye.level_mismatch_ratio(levels) == pytest.approx(1.0)


def test_known_uneven_levels():
    time, output = output_record([-0.080, -0.020, 0.030, 0.075], 0.0)
    delay, eyes, levels = eye.best_eye(time, output)
    assert eyes == pytest.approx([0.060, 0.050, 0.045])
    assert levels == pytest.approx([-0.080, -0.020, 0.030, 0.075])
    # Vmid -2.5 mV, ES1 = 17.5 / 77.5, so RLM is 3 ES1
    assert eye.level_mismatch_ratio(levels) == pytest.approx(3 * 17.5 / 77.5)


@pytest.mark.parametrize("levels, smallest", [
    ([-0.080, -0.020, 0.030, 0.075], 0.045),
    ([-0.075, -0.030, 0.020, 0.080], 0.045),
    ([-0.090, -0.020, 0.020, 0.070], 0.040),
    ([-0.070, -0.020, 0.020, 0.090], 0.040),
])
def test_smallest_eye_in_either_order(levels, smallest):
    time, output = output_record(levels, 0.0)
    assert eye.best_eye(time, output)[1].min() == pytest.approx(smallest)


def test_ratio_picks_the_worst_term_in_either_order():
    low_heavy = eye.level_mismatch_ratio([-3.0, -1.4, 1.0, 3.0])
    high_heavy = eye.level_mismatch_ratio([-3.0, -1.0, 1.4, 3.0])
    assert low_heavy == pytest.approx(2 - 3 * 1.4 / 3)
    assert high_heavy == pytest.approx(low_heavy)
    assert eye.level_mismatch_ratio([-3.0, -0.6, 1.0, 3.0]) == pytest.approx(3 * 0.6 / 3)


def test_finds_latency_and_phase():
    delay = 2.37 * UI
    time, output = output_record(PIN_LEVELS, delay)
    best, eyes, _ = eye.best_eye(time, output)
    assert eyes.min() == pytest.approx(0.05)
    assert delay + pam4.EDGE <= best <= delay + UI


def test_worst_sample_sets_the_eye():
    middle = pam4.WARMUP_SYMBOLS + 60
    sequence = pam4.symbols(pam4.symbol_count())
    high = next(index for index in range(middle, middle + 20) if sequence[index] == 2)
    low = next(index for index in range(middle, middle + 20) if sequence[index] == 1)

    time, output = output_record(PIN_LEVELS, 0.3 * UI, glitches=[(high, -0.020)])
    assert eye.best_eye(time, output)[1] == pytest.approx([0.05, 0.03, 0.05])
    time, output = output_record(PIN_LEVELS, 0.3 * UI, glitches=[(low, 0.012)])
    assert eye.best_eye(time, output)[1] == pytest.approx([0.05, 0.038, 0.05])


def test_warm_up_and_tail_do_not_count():
    tail = pam4.WARMUP_SYMBOLS + pam4.PRBS7.period
    glitches = [(2, 0.2), (pam4.WARMUP_SYMBOLS - 1, -0.2), (tail, 0.2)]
    time, output = output_record(PIN_LEVELS, 0.0, glitches=glitches)
    assert eye.best_eye(time, output)[1] == pytest.approx([0.05, 0.05, 0.05])


def test_inverted_output_is_a_closed_eye():
    time, output = output_record(PIN_LEVELS, 0.5 * UI)
    assert eye.best_eye(time, -output)[1].min() <= -0.05


def test_record_too_short_for_the_latest_sample():
    time, output = output_record(PIN_LEVELS, 0.0)
    latest = (pam4.WARMUP_SYMBOLS + pam4.PRBS7.period - 1) * UI + eye.delays()[-1]
    keep = time < latest - 1e-12
    assert eye.best_eye(time[time < latest + 2e-12], output[time < latest + 2e-12])
    with pytest.raises(DataError, match="record ends"):
        eye.best_eye(time[keep], output[keep])


def test_delay_grid():
    grid = eye.delays()
    assert len(grid) == 128
    assert grid[1] == pytest.approx(UI / 32)
    assert grid[-1] == pytest.approx(4 * UI - UI / 32)
