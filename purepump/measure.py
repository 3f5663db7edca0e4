"""Figures of a charge pump run: mean, ripple, efficiency, start-up and charge."""

import numpy as np

from purepump.waveform import MeasurementError


def _window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.interp(window_time, time, values)
    return window_time, window_values


def integral(time, values, start, stop):
    window_time, window_values = _window(time, values, start, stop)
    return float(np.sum(np.diff(window_time) * (window_values[1:] + window_values[:-1])) / 2.0)


def mean(time, values, start, stop):
    """Time-weighted mean over a window."""
    return integral(time, values, start, stop) / (stop - start)


def ripple(time, values, start, stop):
    """Peak-to-peak excursion over a window."""
    _, window_values = _window(time, values, start, stop)
    return float(window_values.max() - window_values.min())


def efficiency(time, load_power, supply_power, start, stop):
    """Load power over supply power, in percent."""
    load = integral(time, load_power, start, stop)
    supply = integral(time, supply_power, start, stop)
    if supply <= 0:
        raise MeasurementError(f"supply delivers no energy ({supply:g} J) in the window")
    if load < 0:
        raise MeasurementError(f"load draws negative energy ({load:g} J) in the window")
    return 100.0 * load / supply


def power_split(time, powers, start, stop):
    """Mean power of each named part over a window, and their sum as "total"."""
    if not powers:
        raise MeasurementError("no supply to split")
    means = {name: mean(time, power, start, stop) for name, power in powers.items()}
    if "total" in means:
        raise MeasurementError("a part may not be named total")
    means["total"] = sum(means.values())
    return means


def crossing_time(time, values, level, start=None):
    """First time from start at which values are at or above level, interpolated."""
    begin = time[0] if start is None else start
    after = np.nonzero((time >= begin) & (values >= level))[0]
    if after.size == 0:
        raise MeasurementError(f"never reaches {level:g} (highest {values.max():g})")
    index = after[0]
    if index == 0 or time[index - 1] < begin:
        return float(time[index])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def rising_edges(time, values, level):
    """Times at which values rise through level, interpolated."""
    below = values < level
    indices = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - values[indices]) / (values[indices + 1] - values[indices])
    return time[indices] + fraction * (time[indices + 1] - time[indices])


def falling_edges(time, values, level):
    """Times at which values fall through level, interpolated."""
    return rising_edges(time, -np.asarray(values), -level)


def charge(time, current, start, stop):
    """Forward and reverse charge of a current over a window, both positive."""
    forward = integral(time, np.clip(current, 0.0, None), start, stop)
    reverse = -integral(time, np.clip(current, None, 0.0), start, stop)
    return forward, reverse


def burst_begins(time, edges, period):
    """Which clock edges begin a burst: those whose edge before them, even
    one before a window, or else the record's first point, lies more than
    1.5 clock periods back."""
    return np.diff(np.concatenate(([time[0]], edges))) > 1.5 * period


def skip_window(time, clock, level, period, start, least=2):
    """Window of whole skip periods after start.

    A skip period runs from the first clock edge of one burst to the first edge
    of the next; a burst begins after an idle gap longer than 1.5 clock periods.
    When the clock never idles, the window is whole clock periods instead.
    """
    every = rising_edges(time, clock, level)
    if every.size == 0:
        raise MeasurementError("no clock edge")
    begins = burst_begins(time, every, period)
    after = every >= start
    edges = every[after]
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} clock edges after {start:g}: no whole period")
    gaps = np.diff(edges)
    bursts = every[after & begins]
    if bursts.size >= least + 1:
        return float(bursts[0]), float(bursts[-1])
    if np.all(gaps < 1.5 * period):
        return float(edges[0]), float(edges[-1])
    raise MeasurementError(f"{bursts.size} bursts after {start:g}: fewer than {least} whole skip periods")
