"""PAM4 eye openings and level separation mismatch ratio."""

import numpy as np

from flurx import pam4
from flurx.wrdata import DataError


def delays():
    """Latency and phase together, on a grid of 1/32 UI over the first 4 UI."""
    steps = pam4.DELAY_SPAN * pam4.PHASES_PER_UNIT_INTERVAL
    return np.arange(steps) * pam4.UNIT_INTERVAL / pam4.PHASES_PER_UNIT_INTERVAL


def eye_openings(samples, sequence):
    """Lowest sample of level k+1 less the highest of level k, for k = 0, 1, 2."""
    return np.array([samples[sequence == level + 1].min() - samples[sequence == level].max()
                     for level in range(3)])


def mean_levels(samples, sequence):
    return np.array([samples[sequence == level].mean() for level in range(4)])


def level_mismatch_ratio(levels):
    """RLM of IEEE 802.3 clause 120D.3.1.2 from the four mean levels."""
    v0, v1, v2, v3 = levels
    middle = (v0 + v3) / 2
    es1 = (v1 - middle) / (v0 - middle)
    es2 = (v2 - middle) / (v3 - middle)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def best_eye(time, differential, pattern=pam4.PRBS7):
    """Sample once per symbol at every delay and keep the widest smallest eye.

    Returns the delay, the three eyes and the four mean levels there.
    """
    indices = pam4.measured_symbols(pattern)
    sequence = pam4.symbols(pam4.symbol_count(pattern), pattern)[indices]
    starts = indices * pam4.UNIT_INTERVAL
    grid = delays()
    if starts[-1] + grid[-1] > time[-1]:
        raise DataError(f"record ends at {time[-1] * 1e9:.4g} ns, "
                        f"the eye needs {(starts[-1] + grid[-1]) * 1e9:.4g} ns")

    best = None
    for delay in grid:
        samples = np.interp(starts + delay, time, differential)
        eyes = eye_openings(samples, sequence)
        if best is None or eyes.min() > best[1].min():
            best = (delay, eyes, mean_levels(samples, sequence))
    return best
