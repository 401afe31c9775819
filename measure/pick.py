"""Worst case and spread over corners or samples."""

import numbers

import numpy as np

from . import MeasureError

__all__ = ["MeasureError", "spread_pct", "worst"]


def worst(values, sense):
    """Return (value, index) of the worst value, the largest for 'max' and the smallest for 'min'.

    Ties go to the first.
    """
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")
    array = _numbers(values)
    index = int(np.argmax(array) if sense == "max" else np.argmin(array))
    return float(array[index]), index


def spread_pct(values):
    """Return (max - min) / min in percent of positive values."""
    array = _numbers(values)
    if np.any(array <= 0):
        raise MeasureError(f"spread needs positive values, got {array.min():g}")
    return float((array.max() - array.min()) / array.min() * 100.0)


def _numbers(values):
    if isinstance(values, (str, bytes)):
        raise MeasureError(f"expected a list of numbers, not {values!r}")
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    for index, value in enumerate(values):
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
            raise MeasureError(f"value {index} is not a real number: {value!r}")
        if not np.isfinite(value):
            raise MeasureError(f"value {index} is {value}")
    return np.array(values, dtype=np.float64)
