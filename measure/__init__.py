"""Measurement library for the laurel-rail benches."""

import numbers

import numpy as np


class MeasureError(Exception):
    """A figure cannot be measured from the given waveform or response."""


def _real_vector(values, label):
    array = np.asarray(values)
    if array.ndim != 1 or array.dtype.kind not in "iuf":
        raise MeasureError(f"{label} must be a one-dimensional array of real numbers")
    array = array.astype(np.float64)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label} contains nan or inf")
    return array


def _real_scalar(value, label):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{label} must be a real number, not {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{label} must be finite, not {value}")
    return value


def _waveform(time, value):
    time = _real_vector(time, "time")
    value = _real_vector(value, "value")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points and value {value.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, value


from . import chop, chopnoise, loop, pick, rawfile, settle  # noqa: E402

__all__ = ["MeasureError", "chop", "chopnoise", "loop", "pick", "rawfile", "settle"]
