"""Harmonic distortion of a periodic waveform from the non-uniform time points of a transient."""

import numbers
from typing import NamedTuple

import numpy as np

from . import MeasureError, _real_scalar, _real_vector, _waveform

__all__ = ["MeasureError", "Distortion", "distortion", "harmonic_change", "resample"]

# the fundamental must hold this share of the power of the waveform's varying part in the window
FUNDAMENTAL_SHARE = 0.5
# the largest time step inside the window, as a fraction of the period of the highest harmonic
STEP_FRACTION = 0.25


class Distortion(NamedTuple):
    """Peak amplitudes in the waveform's unit, harmonics[0] being the 2nd; thd is a ratio, thd_db 20 log10 of it.

    phasors holds the complex peak amplitudes of the orders 1 to highest, a cosine at the window's start being
    real and positive, so that two runs of one window can be compared harmonic by harmonic.
    """

    fundamental: float
    harmonics: np.ndarray
    thd: float
    thd_db: float
    phasors: np.ndarray

    def harmonic(self, order):
        """Peak amplitude of one harmonic, order 1 being the fundamental."""
        if isinstance(order, bool) or not isinstance(order, numbers.Integral):
            raise MeasureError(f"a harmonic order must be an integer, not {order!r}")
        if order == 1:
            return self.fundamental
        if not 2 <= order <= self.harmonics.size + 1:
            raise MeasureError(f"harmonic {order} was not measured, only 1 to {self.harmonics.size + 1}")
        return float(self.harmonics[order - 2])


def distortion(time, value, frequency, periods, start=None, highest=10, samples_per_period=1024):
    """Return the fundamental, the harmonics 2 to highest and the THD of a waveform.

    The window holds periods whole periods of the fundamental frequency from start, and ends at the last
    sample when start is None. The waveform is resampled onto a uniform grid of samples_per_period points a
    period by cubic interpolation through the four nearest samples, and the harmonics are read from the
    DFT bins of that grid. The DC part is left out. THD is sqrt(sum of squared harmonics) / fundamental.
    """
    time, value = _waveform(time, value)
    frequency = _real_scalar(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, not {frequency}")
    periods = _count(periods, "periods", 1)
    highest = _count(highest, "highest", 2)
    samples_per_period = _count(samples_per_period, "samples_per_period", 4)
    if samples_per_period <= 2 * highest:
        raise MeasureError(
            f"samples_per_period {samples_per_period} cannot hold harmonic {highest}; "
            f"it needs more than {2 * highest}")

    period = 1 / frequency
    span = periods * period
    if start is None:
        start = time[-1] - span
    else:
        start = _real_scalar(start, "start")
    stop = start + span
    # a time point written to 15 digits may miss the window's edge by a rounding error
    slack = 1e-9 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        held = (time[-1] - time[0]) / period
        raise MeasureError(
            f"the window of {periods} periods from {start:g} s to {stop:g} s is longer than the waveform, "
            f"which holds {held:.4g} periods from {time[0]:g} s to {time[-1]:g} s")

    # the samples that the interpolation reads inside the window
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    largest = float(np.max(np.diff(time[first:last + 1])))
    limit = STEP_FRACTION * period / highest
    if largest > limit:
        raise MeasureError(
            f"the waveform has too few samples: a step of {largest:g} s inside the window, and harmonic {highest} "
            f"needs steps of at most {limit:g} s")

    count = periods * samples_per_period
    grid = start + span * np.arange(count) / count
    grid = np.clip(grid, time[0], time[-1])
    spectrum = np.fft.rfft(resample(time, value, grid)) / count

    phasors = 2 * spectrum[periods * np.arange(1, highest + 1)]
    amplitudes = np.abs(phasors)
    fundamental, harmonics = float(amplitudes[0]), amplitudes[1:]
    # the power of the varying part, each bin but DC and Nyquist standing for two of the two-sided DFT
    power = np.abs(spectrum) ** 2
    varying = float(2 * np.sum(power[1:]) - (power[-1] if count % 2 == 0 else 0))
    if varying == 0 or fundamental**2 / 2 < FUNDAMENTAL_SHARE * varying:
        raise MeasureError(
            f"the fundamental of {frequency:g} Hz is absent: it holds {_share(fundamental, varying):.3g} of the "
            f"varying part's power in the window, and at least {FUNDAMENTAL_SHARE:g} is needed")
    if np.any(harmonics >= fundamental):
        order = int(np.argmax(harmonics)) + 2
        raise MeasureError(f"the fundamental of {frequency:g} Hz is absent: harmonic {order} is larger than it")

    ratio = float(np.sqrt(np.sum(harmonics**2)) / fundamental)
    thd_db = 20 * np.log10(ratio) if ratio > 0 else -np.inf
    return Distortion(fundamental, harmonics, ratio, float(thd_db), phasors)


def harmonic_change(first, second):
    """Root sum of squares of the change of the harmonics 2 and up from one Distortion to another.

    A ratio to first's fundamental, as thd. The phasors are compared, so both must be of the same window.
    """
    if not isinstance(first, Distortion) or not isinstance(second, Distortion):
        raise MeasureError("harmonic_change compares two Distortion results")
    if first.phasors.size != second.phasors.size:
        raise MeasureError(f"the results hold {first.phasors.size} and {second.phasors.size} orders")
    return float(np.sqrt(np.sum(np.abs(first.phasors[1:] - second.phasors[1:]) ** 2)) / first.fundamental)


def resample(time, value, grid):
    """Interpolate a waveform at the grid times by the cubic through the four nearest samples.

    Near the ends the four samples are the first or the last four. The grid must lie inside the waveform.
    """
    time, value = _waveform(time, value)
    grid = _real_vector(grid, "grid")
    if time.size < 4:
        raise MeasureError("cubic interpolation needs at least four points")
    if grid.size and (grid.min() < time[0] or grid.max() > time[-1]):
        raise MeasureError(f"the grid leaves the waveform, {time[0]:g} s to {time[-1]:g} s")

    # samples k-1 to k+2 about the interval k that holds each grid time
    interval = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    first = np.clip(interval - 1, 0, time.size - 4)
    nodes = first[:, None] + np.arange(4)
    t, v = time[nodes], value[nodes]

    # Lagrange form, relative to the grid time so that the products stay small
    offset = grid[:, None] - t
    result = np.zeros(grid.size)
    for j in range(4):
        weight = np.ones(grid.size)
        for m in range(4):
            if m != j:
                weight *= offset[:, m] / (t[:, j] - t[:, m])
        result += weight * v[:, j]
    return result



def _count(value, label, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{label} must be a whole number, not {value!r}")
    if value < least:
        raise MeasureError(f"too few {label}: {value}, at least {least} needed")
    return int(value)


def _share(fundamental, varying):
    return fundamental**2 / 2 / varying if varying else 0.0
