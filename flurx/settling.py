"""Settling after power-up and mean supply power."""

import numpy as np

from flurx.wrdata import DataError


def settle_time(time, signal, target, band):
    """Time after which the signal stays within `band` of `target`.

    The crossing back into the band is interpolated. A signal whose last
    sample lies outside the band has not settled and raises.
    """
    error = np.abs(signal - target)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise DataError(f"not settled: ends {error[-1] * 1e3:.3g} mV from its operating point")

    before, after = error[last], error[last + 1]
    fraction = (before - band) / (before - after)
    return time[last] + fraction * (time[last + 1] - time[last])


def crossing(time, signal, level, rising):
    """First time at which the signal passes `level` upwards (or downwards), interpolated."""
    passed = signal >= level if rising else signal <= level
    indices = np.flatnonzero(~passed[:-1] & passed[1:])
    if indices.size == 0:
        return None
    index = indices[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def mean_power(time, supply_current, supply_voltage, window):
    """Mean of -i(vdd) x vdd over the last `window` seconds of the record."""
    start = time[-1] - window
    if start < time[0]:
        raise DataError(f"record is shorter than the {window * 1e9:.3g} ns power window")
    inside = time > start
    edge = np.interp(start, time, supply_current)
    span = np.concatenate(([start], time[inside]))
    current = np.concatenate(([edge], supply_current[inside]))
    return -np.trapezoid(current, span) / window * supply_voltage


def step_settling(time, signal, edges, end, window, fraction):
    """Step size and settling time after each edge of a stepped signal.

    Each step is the mean over the last `window` before the next edge (or
    `end`) less the mean over the `window` before its own edge. Its settling
    time runs from the edge to the last exit from a band of `fraction` of
    the step around its final value.
    """
    bounds = list(edges) + [end]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise DataError("edges must rise and end after the last")
    if bounds[0] - window < time[0] or end > time[-1]:
        raise DataError(f"record {time[0] * 1e9:.3g} to {time[-1] * 1e9:.3g} ns "
                        f"does not hold the edges and their windows")

    def mean_before(moment):
        inside = (time >= moment - window) & (time < moment)
        if not inside.any():
            raise DataError(f"no samples in the {window * 1e9:.3g} ns before {moment * 1e9:.3g} ns")
        return signal[inside].mean()

    results = []
    for edge, following in zip(bounds, bounds[1:]):
        final = mean_before(following)
        step = final - mean_before(edge)
        inside = (time >= edge) & (time <= following)
        settled = settle_time(time[inside], signal[inside], final, fraction * abs(step))
        results.append((step, settled - edge))
    return results
