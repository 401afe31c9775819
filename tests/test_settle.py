import math

import numpy as np
import pytest

from measure import MeasureError
from measure.settle import settling_time, slew_rate

TAU = 1e-6
EDGE = 2e-6
TIME = np.linspace(0, 20e-6, 4001)
AFTER = np.clip(TIME - EDGE, 0, None)


def underdamped(time, damping, natural):
    damped = natural * math.sqrt(1 - damping**2)
    decay = np.exp(-damping * natural * time)
    return 1 - decay * (np.cos(damped * time) + damping / math.sqrt(1 - damping**2) * np.sin(damped * time))


def test_first_order_rising():
    value = 1 - np.exp(-AFTER / TAU)
    expected = TAU * math.log(1000)
    assert settling_time(TIME, value, EDGE, 1e-3, final=1.0) == pytest.approx(expected, rel=0.005)
    assert settling_time(TIME, value, EDGE, 1e-3) == pytest.approx(expected, rel=0.005)


def test_first_order_falling():
    value = np.exp(-AFTER / TAU)
    expected = TAU * math.log(1000)
    assert settling_time(TIME, value, EDGE, 1e-3, final=0.0) == pytest.approx(expected, rel=0.005)
    assert settling_time(TIME, value, EDGE, 1e-3) == pytest.approx(expected, rel=0.005)


def test_edge_between_samples():
    edge = EDGE + 1.3e-9
    value = 1 - np.exp(-np.clip(TIME - edge, 0, None) / TAU)
    assert settling_time(TIME, value, edge, 1e-3, final=1.0) == pytest.approx(TAU * math.log(1000), rel=0.005)


def test_overshoot_exit():
    # 16 % overshoot leaves a 5 % band after the first entry, the next undershoot of 2.7 % does not
    damping, natural, band = 0.5, 2 * math.pi * 1e6, 0.05
    time = np.linspace(0, 10e-6, 5001)
    value = underdamped(time, damping, natural)

    fine = np.linspace(0, 10e-6, 2_000_001)
    outside = np.flatnonzero(np.abs(underdamped(fine, damping, natural) - 1) > band)
    first_entry = fine[outside[0] + 1]
    low, high = fine[outside[-1]], fine[outside[-1] + 1]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(underdamped(middle, damping, natural) - 1) > band else (low, middle)
    last_exit = (low + high) / 2
    peak = math.pi / (natural * math.sqrt(1 - damping**2))
    assert first_entry < peak < last_exit

    found = settling_time(time, value, 0.0, band, final=1.0)
    assert found == pytest.approx(last_exit, rel=0.005)
    assert found > 1.5 * first_entry


def test_flat_waveform():
    with pytest.raises(MeasureError, match="edge is missing"):
        settling_time(TIME, np.full_like(TIME, 1.0), EDGE, 1e-3)


def test_outside_at_end():
    value = 0.9 * (1 - np.exp(-AFTER / TAU))
    with pytest.raises(MeasureError, match="last sample"):
        settling_time(TIME, value, EDGE, 1e-3, final=1.0)


def test_still_moving_at_end():
    # 1 V/us moves 5 mV per sample, so only the last sample lies in the band around itself
    with pytest.raises(MeasureError, match="last sample"):
        settling_time(TIME, AFTER * 1e6, EDGE, 1e-3)


@pytest.mark.parametrize("edge", [-1e-9, 20.1e-6])
def test_edge_outside(edge):
    value = 1 - np.exp(-AFTER / TAU)
    with pytest.raises(MeasureError, match="outside"):
        settling_time(TIME, value, edge, 1e-3)
    with pytest.raises(MeasureError, match="outside"):
        slew_rate(TIME, value, edge)


@pytest.mark.parametrize(
    "time, value, band",
    [
        (TIME[:-1], 1 - np.exp(-AFTER / TAU), 1e-3),
        (TIME, np.where(TIME == TIME[100], np.nan, 1 - np.exp(-AFTER / TAU)), 1e-3),
        (TIME[::-1], 1 - np.exp(-AFTER / TAU), 1e-3),
        (TIME, 1 - np.exp(-AFTER / TAU), 0.0),
        (TIME, 1 - np.exp(-AFTER / TAU), -1e-3),
    ],
    ids=["length", "nan", "decreasing", "zero_band", "negative_band"],
)
def test_bad_input(time, value, band):
    with pytest.raises(MeasureError):
        settling_time(time, value, EDGE, band)


@pytest.mark.parametrize("start, stop", [(0.5, 2.5), (2.5, 0.5)])
def test_slew_rate_ramp(start, stop):
    # 2 V/us from 3 us to 4 us
    value = start + (stop - start) * np.clip((TIME - 3e-6) / 1e-6, 0, 1)
    assert slew_rate(TIME, value, EDGE) == pytest.approx(2e6, rel=1e-9)
    assert slew_rate(TIME, value, EDGE, 0.2, 0.8) == pytest.approx(2e6, rel=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_slew_rate_first_order(rising):
    value = 1 - np.exp(-AFTER / TAU) if rising else np.exp(-AFTER / TAU)
    assert slew_rate(TIME, value, EDGE) == pytest.approx(0.8 / (TAU * math.log(9)), rel=0.005)
    assert slew_rate(TIME, value, EDGE, 0.2, 0.8) == pytest.approx(0.6 / (TAU * math.log(4)), rel=0.005)


def test_slew_rate_without_edge():
    with pytest.raises(MeasureError, match="no edge"):
        slew_rate(TIME, np.full_like(TIME, 1.0), EDGE)


@pytest.mark.parametrize("low, high", [(0.9, 0.1), (0.0, 0.9), (0.1, 1.0)])
def test_slew_rate_bad_fractions(low, high):
    with pytest.raises(MeasureError):
        slew_rate(TIME, 1 - np.exp(-AFTER / TAU), EDGE, low, high)
