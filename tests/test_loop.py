import math

import numpy as np
import pytest

from closed_form import two_pole_ugf_pm
from measure import MeasureError
from measure.loop import loop_figures, phase_frequency

SWEEP = np.logspace(0, 9, 9 * 20 + 1)


def two_pole(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def three_pole(freq, gain, pole1, pole2, pole3):
    return two_pole(freq, gain, pole1, pole2) / (1 + 1j * freq / pole3)


@pytest.mark.parametrize(
    "gain, pole1, pole2, pm_near",
    [
        (1e4, 1e3, 7.1e6, 45),
        (1e4, 1e3, 4e7, 76),
        (1e5, 100.0, 2e7, 66),
        (3e3, 2e3, 3e6, 39),
        (31.6, 1e5, 1e6, 35),
    ],
)
def test_two_pole(gain, pole1, pole2, pm_near):
    ugf, pm = two_pole_ugf_pm(gain, pole1, pole2)
    assert pm == pytest.approx(pm_near, abs=1)

    figures = loop_figures(SWEEP, two_pole(SWEEP, gain, pole1, pole2))
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(two_pole(SWEEP[0], gain, pole1, pole2))), abs=1e-9)
    assert figures["phase_crossover_hz"] is None
    assert figures["gain_margin_db"] is None


def test_complex_frequency_scale():
    response = two_pole(SWEEP, 1e4, 1e3, 4e7)
    assert loop_figures(SWEEP.astype(complex), response) == loop_figures(SWEEP, response)


@pytest.mark.parametrize("pole1, pole2", [(1e3, 7.1e6), (100.0, 2e7), (1e5, 1e6)])
def test_non_dominant_pole(pole1, pole2):
    # tan(a + b) = -1 for the two pole angles
    expected = ((pole1 + pole2) + math.sqrt((pole1 + pole2) ** 2 + 4 * pole1 * pole2)) / 2
    found = phase_frequency(SWEEP, two_pole(SWEEP, 1e4, pole1, pole2), -135)
    assert found == pytest.approx(expected, rel=0.005)
    assert phase_frequency(SWEEP, two_pole(SWEEP, 1e4, pole1, pole2), -180) is None


def test_three_pole_gain_margin():
    gain, poles = 1e4, (1e3, 2e7, 5e7)

    def phase(freq):
        return -sum(math.degrees(math.atan(freq / pole)) for pole in poles)

    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if phase(middle) > -180 else (low, middle)
    crossover = math.sqrt(low * high)
    margin = -20 * math.log10(abs(three_pole(crossover, gain, *poles)))
    assert 10 < margin < 20

    figures = loop_figures(SWEEP, three_pole(SWEEP, gain, *poles))
    assert figures["phase_crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert figures["gain_margin_db"] == pytest.approx(margin, abs=0.05)
    assert figures["ugf_hz"] < figures["phase_crossover_hz"]


def test_unstable_loop_has_negative_margins():
    figures = loop_figures(SWEEP, three_pole(SWEEP, 1e5, 1e3, 2e6, 5e6))
    assert figures["pm_deg"] < 0
    assert figures["gain_margin_db"] < 0


def test_never_crosses_unity():
    sweep = np.logspace(0, 5, 101)
    with pytest.raises(MeasureError, match="never falls through 1"):
        loop_figures(sweep, two_pole(sweep, 1e4, 1e3, 4e7))


def test_below_unity_at_lowest_frequency():
    with pytest.raises(MeasureError, match="below 1"):
        loop_figures(SWEEP, two_pole(SWEEP, 0.5, 1e3, 4e7))


def test_swapped_sign():
    with pytest.raises(MeasureError, match="not positive"):
        loop_figures(SWEEP, -two_pole(SWEEP, 1e4, 1e3, 4e7))


@pytest.mark.parametrize(
    "freq, response",
    [
        (SWEEP[:-1], two_pole(SWEEP, 1e4, 1e3, 4e7)),
        (SWEEP, np.where(SWEEP == SWEEP[50], np.nan, two_pole(SWEEP, 1e4, 1e3, 4e7))),
        (np.where(SWEEP == SWEEP[50], np.inf, SWEEP), two_pole(SWEEP, 1e4, 1e3, 4e7)),
        (SWEEP[::-1], two_pole(SWEEP, 1e4, 1e3, 4e7)),
        (np.concatenate(([SWEEP[0]], SWEEP[:-1])), two_pole(SWEEP, 1e4, 1e3, 4e7)),
        (SWEEP - 1, two_pole(SWEEP, 1e4, 1e3, 4e7)),
        ([], []),
    ],
    ids=["length", "nan", "inf", "decreasing", "repeated", "zero", "empty"],
)
def test_bad_arrays(freq, response):
    with pytest.raises(MeasureError):
        loop_figures(freq, response)
    with pytest.raises(MeasureError):
        phase_frequency(freq, response, -135)
