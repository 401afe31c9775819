"""Loop-gain figures from an AC sweep of the loop gain T."""

import numpy as np

from . import MeasureError, _real_scalar, _real_vector

__all__ = ["MeasureError", "loop_figures", "phase_frequency"]


def loop_figures(freq, loop_gain):
    """Return gain, unity-gain frequency, phase margin and gain margin of T.

    T must be positive real at DC, as for a stable negative-feedback loop.
    Crossings are interpolated linearly in log frequency, on dB and on the
    phase unwrapped from the lowest frequency.
    """
    log_freq, gain_db, phase_deg = _response(freq, loop_gain)
    if gain_db[0] < 0:
        raise MeasureError(f"|T| is below 1 at the lowest frequency ({gain_db[0]:.3f} dB)")

    unity = _falling_crossing(gain_db, 0.0)
    if unity is None:
        raise MeasureError(
            f"|T| never falls through 1 (last point {gain_db[-1]:.3f} dB at {10 ** log_freq[-1]:.6g} Hz)")
    ugf_hz = 10 ** _interpolate(log_freq, *unity)
    pm_deg = 180.0 + _interpolate(phase_deg, *unity)

    crossover = _falling_crossing(phase_deg, -180.0)
    if crossover is None:
        crossover_hz = None
        margin_db = None
    else:
        crossover_hz = float(10 ** _interpolate(log_freq, *crossover))
        margin_db = float(-_interpolate(gain_db, *crossover))

    return {
        "gain_db": float(gain_db[0]),
        "ugf_hz": float(ugf_hz),
        "pm_deg": float(pm_deg),
        "phase_crossover_hz": crossover_hz,
        "gain_margin_db": margin_db,
    }


def phase_frequency(freq, loop_gain, phase_deg):
    """Return the first frequency where the unwrapped phase of T falls through phase_deg, or None."""
    target = _real_scalar(phase_deg, "phase_deg")
    log_freq, _, phase = _response(freq, loop_gain)
    crossing = _falling_crossing(phase, target)
    if crossing is None:
        return None
    return float(10 ** _interpolate(log_freq, *crossing))


def _response(freq, loop_gain):
    freq = _frequency_axis(freq)
    gain = np.asarray(loop_gain)
    if gain.ndim != 1 or gain.dtype.kind not in "iufc":
        raise MeasureError("loop_gain must be a one-dimensional array of numbers")
    gain = gain.astype(np.complex128)

    if gain.size != freq.size:
        raise MeasureError(f"freq has {freq.size} points and loop_gain {gain.size}")
    if freq.size < 2:
        raise MeasureError("a sweep needs at least two points")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop_gain contains nan or inf")
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies are not increasing")
    if np.any(gain == 0):
        raise MeasureError("loop_gain is zero at some frequency")

    # a negative real part at the lowest frequency means T has the wrong sign,
    # which would shift every phase figure by 180 degrees
    if gain[0].real <= 0:
        raise MeasureError(
            f"T is not positive at the lowest frequency (phase {np.degrees(np.angle(gain[0])):.1f} deg), "
            "so it is not the loop gain of a negative-feedback loop")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    return np.log10(freq), 20.0 * np.log10(np.abs(gain)), phase


def _frequency_axis(freq):
    array = np.asarray(freq)
    # the scale of a complex AC plot is complex, with a zero or denormal imaginary part
    if array.dtype.kind == "c":
        if not np.all(np.isfinite(array)) or np.any(np.abs(array.imag) > 1e-9 * np.abs(array.real)):
            raise MeasureError("freq has a nonzero imaginary part")
        array = array.real
    return _real_vector(array, "freq")


def _falling_crossing(values, level):
    # first k with values[k] >= level > values[k + 1], and the fraction of that step
    above = values >= level
    steps = np.flatnonzero(above[:-1] & ~above[1:])
    if steps.size == 0:
        return None
    k = int(steps[0])
    return k, (values[k] - level) / (values[k] - values[k + 1])


def _interpolate(values, k, fraction):
    return values[k] + fraction * (values[k + 1] - values[k])
