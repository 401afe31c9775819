"""Estimated input noise of a chopped amplifier, from the .noise analysis of one static phase.

ngspice has no periodic noise analysis, so every figure of this module is an estimate.
"""

import numpy as np

from . import MeasureError, _real_scalar, _real_vector

__all__ = ["MeasureError", "density_at", "folded_density"]

# a frequency written to 15 digits may miss the sweep's end by a rounding error
SLACK = 1e-9


def density_at(freq, density, at):
    """Return the power density at frequency at, interpolated linearly in log-log between the sweep's points.

    density is a power density (V^2/Hz) over the sweep freq, and at must lie within the sweep.
    """
    freq, density = _spectrum(freq, density)
    at = _frequency(at, "at")
    if at < freq[0] * (1 - SLACK) or at > freq[-1] * (1 + SLACK):
        raise MeasureError(f"{at:g} Hz lies outside the sweep, {freq[0]:g} Hz to {freq[-1]:g} Hz")
    return float(_log_interpolate(freq, density, np.array([at]))[0])


def folded_density(freq, density, fchop, at):
    """Return the power density at frequency at of a share that a square wave at fchop modulates.

    density is the share's power density (V^2/Hz) over the sweep freq, taken in a static phase.
    The square wave folds it as

        S_ch(f) = sum over odd k of 4 / (pi k)^2 x (S(k fchop - f) + S(k fchop + f)),

    with S read at |k fchop - f|, since the density of a real process is even in frequency. S is
    interpolated linearly in log-log between the sweep's points. The sum is truncated after the
    last k for which k fchop + f lies within the sweep, and the coefficients left out, which add
    up to 1 less those kept (the sum over odd k of 8 / (pi k)^2 is 1), multiply the density at the
    sweep's top frequency. A white density therefore passes unchanged. A needed frequency below the
    sweep's first point is refused, and so is a sweep that ends below fchop + f.
    """
    freq, density = _spectrum(freq, density)
    fchop = _frequency(fchop, "fchop")
    at = _frequency(at, "at")

    top = freq[-1]
    highest = int(np.floor((top * (1 + SLACK) - at) / fchop))
    if highest < 1:
        raise MeasureError(f"the sweep ends at {top:g} Hz, below fchop + f = {fchop + at:g} Hz")
    orders = np.arange(1, highest + 1, 2)

    lower = np.abs(orders * fchop - at)
    if np.any(lower < freq[0] * (1 - SLACK)):
        needed = float(lower.min())
        raise MeasureError(
            f"folding at {at:g} Hz needs the density at {needed:g} Hz, below the sweep's first point at {freq[0]:g} Hz")
    upper = orders * fchop + at

    weights = 4 / (np.pi * orders) ** 2
    kept = weights @ (_log_interpolate(freq, density, lower) + _log_interpolate(freq, density, upper))
    rest = 1 - 2 * weights.sum()
    return float(kept + rest * density[-1])


def _spectrum(freq, density):
    freq = _real_vector(freq, "freq")
    density = _real_vector(density, "density")
    if freq.size != density.size:
        raise MeasureError(f"freq has {freq.size} points and density {density.size}")
    if freq.size < 2:
        raise MeasureError("a sweep needs at least two points")
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not increasing")
    # log-log interpolation needs a density above zero at every point
    if np.any(density <= 0):
        raise MeasureError(f"the density must be positive, its least value is {density.min():g}")
    return freq, density


def _frequency(value, label):
    value = _real_scalar(value, label)
    if value <= 0:
        raise MeasureError(f"{label} must be a positive frequency, not {value:g}")
    return value


def _log_interpolate(freq, density, at):
    clipped = np.clip(at, freq[0], freq[-1])
    return np.exp(np.interp(np.log(clipped), np.log(freq), np.log(density)))
