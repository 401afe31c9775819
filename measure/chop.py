"""Chop edges of a transient, and averages over whole chop periods."""

import numbers
from typing import NamedTuple

import numpy as np

from . import MeasureError, _real_scalar, _real_vector, _waveform, rawfile

__all__ = ["MeasureError", "PERIOD_TOLERANCE", "ChopAverage", "chop_average", "chop_edges", "chop_record"]

# every period of a window must lie this close to the median period of the edges, as a fraction of it
PERIOD_TOLERANCE = 1e-3


class ChopAverage(NamedTuple):
    """Average and peak-to-peak of a value over whole chop periods, in the value's unit, and the window in s."""

    average: float
    peak_to_peak: float
    begin: float
    end: float


def chop_edges(time, value, threshold, rising=True):
    """Return the times at which the value crosses threshold in one direction, interpolated linearly.

    A rising crossing is a step from below the threshold to at or above it, a falling one the reverse.
    A value that never crosses is refused, since the chop signal is then missing.
    """
    time, value = _waveform(time, value)
    threshold = _real_scalar(threshold, "threshold")
    if not isinstance(rising, bool):
        raise MeasureError(f"rising must be True or False, not {rising!r}")

    before = value < threshold if rising else value > threshold
    steps = np.flatnonzero(before[:-1] & ~before[1:])
    if steps.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(
            f"the value never crosses {threshold:g} {direction}, it stays within {value.min():g} to {value.max():g}")
    fraction = (threshold - value[steps]) / (value[steps + 1] - value[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def chop_average(time, value, edges, periods, start=0):
    """Return the average and peak-to-peak of the value over periods whole chop periods.

    edges holds the times of successive chop edges of one direction, as chop_edges gives them, and
    the window runs from edges[start] to edges[start + periods]. The average is the trapezoidal
    integral over the window divided by its length, with the value interpolated linearly at the
    window's ends, so uneven time steps and ends between samples bias nothing. The peak-to-peak is
    taken over the samples inside the window and the two interpolated ends.

    A window is never shortened to fit. A waveform that ends before the window does, even by one
    sample, is refused. So is a window with a period more than PERIOD_TOLERANCE away from the median
    period of all the edges given, which is how a missed edge shows, or an edge placed one time step
    late where that step exceeds the tolerance (4 ns at 250 kHz). Two edges alone cannot be checked.
    """
    time, value = _waveform(time, value)
    edges = _real_vector(edges, "edges")
    periods = _whole(periods, "periods", 1)
    start = _whole(start, "start", 0)
    if edges.size < start + periods + 1:
        raise MeasureError(
            f"{edges.size} edges hold no {periods} periods from edge {start}, {start + periods + 1} edges are needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the edges are not increasing")

    median = float(np.median(np.diff(edges)))
    window = edges[start:start + periods + 1]
    deviation = np.abs(np.diff(window) - median) / median
    if np.any(deviation > PERIOD_TOLERANCE):
        worst = int(np.argmax(deviation))
        raise MeasureError(
            f"period {start + worst} of the window lasts {window[worst + 1] - window[worst]:g} s against a median of "
            f"{median:g} s, so the window does not hold whole periods")

    begin, end = float(window[0]), float(window[-1])
    # a time point written to 15 digits may miss an edge by a rounding error
    slack = 1e-9 * median
    if begin < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(f"the window from {begin:g} s to {end:g} s runs past the waveform, "
                           f"which holds {time[0]:g} s to {time[-1]:g} s")
    begin, end = max(begin, time[0]), min(end, time[-1])

    inside = (time > begin) & (time < end)
    window_time = np.concatenate(([begin], time[inside], [end]))
    window_value = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    area = np.sum((window_value[1:] + window_value[:-1]) * np.diff(window_time)) / 2
    return ChopAverage(float(area / (end - begin)), float(window_value.max() - window_value.min()), begin, end)


def _whole(value, label, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{label} must be a whole number, not {value!r}")
    if value < least:
        raise MeasureError(f"{label} is {value}, at least {least} is needed")
    return int(value)


def chop_record(path):
    """The one plot of a chopped transient, its time and its rising chop edges at half the swing of v(chop)."""
    plots = rawfile.read_raw(path)
    if len(plots) != 1:
        raise MeasureError(f"{path} holds {len(plots)} plots, one expected")
    plot = plots[0]
    time = plot["time"].real
    signal = plot["v(chop)"].real
    return plot, time, chop_edges(time, signal, (np.max(signal) + np.min(signal)) / 2, rising=True)
