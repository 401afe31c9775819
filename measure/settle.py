"""Settling time and slew rate of a step response."""

import numpy as np

from . import MeasureError, _real_scalar, _real_vector, _waveform

__all__ = ["MeasureError", "settling_time", "slew_rate"]


def settling_time(time, value, t_edge, band, final=None):
    """Return the time from t_edge until the value last enters |value - final| <= band.

    The last exit from the band is interpolated linearly between samples.
    final defaults to the value of the last sample.
    """
    time, value = _waveform(time, value)
    t_edge = _edge_time(time, t_edge)
    band = _real_scalar(band, "band")
    if band <= 0:
        raise MeasureError(f"band must be positive, not {band}")
    final = value[-1] if final is None else _real_scalar(final, "final")

    time, value = _after_edge(time, value, t_edge)
    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        raise MeasureError(
            f"the value never leaves the band of {band:g} around {final:g} after t_edge, so the edge is missing")
    last = int(outside[-1])
    if last == time.size - 1:
        raise MeasureError(f"the value is still outside the band of {band:g} around {final:g} at the last sample")

    # an entry on the final step cannot be shown to last
    if last == time.size - 2:
        raise MeasureError("the value enters the band only at the last sample, so the run is too short")

    boundary = final + band if value[last] > final else final - band
    fraction = (boundary - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - t_edge)


def slew_rate(time, value, t_edge, low_frac=0.1, high_frac=0.9):
    """Return the slew rate in V/s of the edge after t_edge, positive for both edges.

    The swing runs from the value at t_edge to the last sample, and the rate is
    taken between the first crossings of low_frac and high_frac of it.
    """
    time, value = _waveform(time, value)
    t_edge = _edge_time(time, t_edge)
    low_frac = _real_scalar(low_frac, "low_frac")
    high_frac = _real_scalar(high_frac, "high_frac")
    if not 0 < low_frac < high_frac < 1:
        raise MeasureError(f"need 0 < low_frac < high_frac < 1, not {low_frac} and {high_frac}")

    time, value = _after_edge(time, value, t_edge)
    swing = value[-1] - value[0]
    if swing == 0:
        raise MeasureError("the value at t_edge equals the final value, so there is no edge")
    level = (value - value[0]) / swing

    low_time, low_step = _first_rise(time, level, low_frac, 0)
    high_time, _ = _first_rise(time, level, high_frac, low_step)
    return float((high_frac - low_frac) * abs(swing) / (high_time - low_time))



def _edge_time(time, t_edge):
    t_edge = _real_scalar(t_edge, "t_edge")
    if not time[0] <= t_edge <= time[-1]:
        raise MeasureError(f"t_edge {t_edge:g} lies outside the waveform, {time[0]:g} to {time[-1]:g}")
    return t_edge


def _after_edge(time, value, t_edge):
    start = int(np.searchsorted(time, t_edge, side="right"))
    edge_value = np.interp(t_edge, time, value)
    return np.concatenate(([t_edge], time[start:])), np.concatenate(([edge_value], value[start:]))


def _first_rise(time, level, target, start):
    # level[0] lies below every target, and level[-1] is 1
    above = level[start:] >= target
    k = start + int(np.argmax(above)) - 1
    fraction = (target - level[k]) / (level[k + 1] - level[k])
    return time[k] + fraction * (time[k + 1] - time[k]), k
