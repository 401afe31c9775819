import math

import numpy as np
import pytest

from measure import MeasureError
from measure.chop import PERIOD_TOLERANCE, ChopAverage, chop_average, chop_edges, half_periods
from measure.chopnoise import density_at, folded_density

PERIOD = 4e-6
FIRST = 1.3e-6
RAMP = 5e-9
DELAY = 0.37e-6
LOGIC = 1.2
OFFSET = 1.65 + 10e-6
RIPPLE = 1e-3
SPIKE = 100e-9
COUNT = 8
STOP = FIRST + (COUNT + 0.75) * PERIOD
STEP = 12e-9


def corners(first, low, high, overshoot=0.0, undershoot=0.0):
    # a square wave with linear edges of RAMP, rising at first + n PERIOD, and a triangular
    # overshoot and undershoot of SPIKE after each edge
    times, values = [0.0], [low]
    for start in first + PERIOD * np.arange(COUNT + 2):
        for edge, before, after, spike in ((start, low, high, overshoot), (start + PERIOD / 2, high, low, -undershoot)):
            times += [edge, edge + RAMP, edge + RAMP + SPIKE / 2, edge + RAMP + SPIKE]
            values += [before, after, after + spike, after]
    return np.array(times), np.array(values)


def uneven_time(seed=3):
    # steps of 8 ns to 20 ns as in a transient, with every corner of the waveforms as a time point
    rng = np.random.default_rng(seed)
    steps = np.cumsum(rng.uniform(8e-9, 20e-9, int(STOP / 8e-9)))
    wave_corners = np.concatenate([corners(first, 0, 1)[0] for first in (FIRST, FIRST + DELAY)])
    time = np.unique(np.concatenate(([0.0, STOP], steps, wave_corners)))
    return time[time <= STOP]


TIME = uneven_time()
CHOP = np.interp(TIME, *corners(FIRST, 0.0, LOGIC))
RISING = FIRST + PERIOD * np.arange(COUNT + 1) + RAMP / 2
FALLING = RISING + PERIOD / 2


def output(overshoot=0.0, undershoot=0.0):
    return np.interp(TIME, *corners(FIRST + DELAY, OFFSET - RIPPLE / 2, OFFSET + RIPPLE / 2, overshoot, undershoot))


# chop edges

def test_edges():
    assert TIME[-1] == STOP
    assert np.all(np.diff(TIME) <= 20e-9)
    assert chop_edges(TIME, CHOP, LOGIC / 2) == pytest.approx(RISING, abs=1e-15)
    assert chop_edges(TIME, CHOP, LOGIC / 2, rising=False) == pytest.approx(FALLING, abs=1e-15)


def test_edge_on_a_sample():
    # a sample exactly at the threshold is the crossing, and counts once
    assert list(chop_edges([0.0, 1.0, 2.0, 3.0], [0.0, 0.6, 1.2, 0.0], 0.6)) == [1.0]
    assert list(chop_edges([0.0, 1.0, 2.0, 3.0], [0.0, 0.6, 1.2, 0.0], 0.6, rising=False)) == [2.5]


@pytest.mark.parametrize(
    "time, value, threshold, rising",
    [
        (TIME, CHOP, 1.5, True),
        (TIME, np.full(TIME.size, 0.0), 0.6, True),
        (TIME, CHOP, math.nan, True),
        (TIME, CHOP, 0.6, "yes"),
        (TIME[:-1], CHOP, 0.6, True),
        (TIME, np.where(TIME == TIME[50], math.nan, CHOP), 0.6, True),
        (TIME[::-1], CHOP, 0.6, True),
        (None, CHOP, 0.6, True),
    ],
    ids=["never_crosses", "flat", "nan_threshold", "bad_direction", "length", "nan", "decreasing", "missing"],
)
def test_edges_rejected(time, value, threshold, rising):
    with pytest.raises(MeasureError):
        chop_edges(time, value, threshold, rising)


# averages over whole periods

@pytest.mark.parametrize("periods, start", [(1, 0), (4, 1), (8, 0), (3, 5), (1, 7)])
@pytest.mark.parametrize("edges", [RISING, FALLING], ids=["rising", "falling"])
def test_offset_and_ripple(periods, start, edges):
    # the mean of the square wave is its offset over any whole periods, and the trapezoids are exact
    # on straight segments, whereas a 12 ns sample dropped from one period moves the average by 1.5 uV
    result = chop_average(TIME, output(), edges, periods, start)
    assert isinstance(result, ChopAverage)
    assert result.average == pytest.approx(OFFSET, abs=1e-12)
    assert result.peak_to_peak == pytest.approx(RIPPLE, rel=1e-9)
    assert (result.begin, result.end) == (edges[start], edges[start + periods])


def test_window_between_samples():
    # edges found on the chop signal lie between samples, so the ends are interpolated
    edges = chop_edges(TIME, CHOP, LOGIC / 2)
    assert not np.any(np.isin(edges, TIME))
    assert chop_average(TIME, output(), edges, 4, 2).average == pytest.approx(OFFSET, abs=1e-12)


@pytest.mark.parametrize("overshoot, undershoot", [(0.4e-3, 0.1e-3), (0.1e-3, 0.4e-3)])
def test_unequal_spikes(overshoot, undershoot):
    # each triangle adds its area, spike x SPIKE / 2, once a period
    result = chop_average(TIME, output(overshoot, undershoot), RISING, 4, 1)
    assert result.average == pytest.approx(OFFSET + (overshoot - undershoot) * SPIKE / 2 / PERIOD, abs=1e-12)
    assert result.peak_to_peak == pytest.approx(RIPPLE + overshoot + undershoot, rel=1e-9)


def test_record_one_sample_short():
    last = int(np.searchsorted(TIME, RISING[5]))
    assert TIME[last - 1] < RISING[5] <= TIME[last]
    assert chop_average(TIME[:last + 1], output()[:last + 1], RISING, 4, 1).average == pytest.approx(OFFSET, abs=1e-12)
    with pytest.raises(MeasureError, match="runs past"):
        chop_average(TIME[:last], output()[:last], RISING, 4, 1)


def test_record_starting_late():
    first = int(np.searchsorted(TIME, RISING[1]))
    with pytest.raises(MeasureError, match="runs past"):
        chop_average(TIME[first:], output()[first:], RISING, 4, 1)


def test_edge_one_step_late():
    assert STEP / PERIOD > PERIOD_TOLERANCE
    edges = RISING.copy()
    edges[3] += STEP
    with pytest.raises(MeasureError, match="whole periods"):
        chop_average(TIME, output(), edges, 4, 1)
    # the periods outside the window are not judged
    assert chop_average(TIME, output(), edges, 2, 4).average == pytest.approx(OFFSET, abs=1e-12)


def test_missed_edge():
    with pytest.raises(MeasureError, match="whole periods"):
        chop_average(TIME, output(), np.delete(RISING, 3), 4, 1)


@pytest.mark.parametrize(
    "time, value, edges, periods, start",
    [
        (TIME, output(), RISING, 8, 1),
        (TIME, output(), RISING[:1], 1, 0),
        (TIME, output(), [], 1, 0),
        (TIME, output(), RISING, 0, 0),
        (TIME, output(), RISING, 1.5, 0),
        (TIME, output(), RISING, True, 0),
        (TIME, output(), RISING, 2, -1),
        (TIME, output(), RISING[::-1], 2, 0),
        (TIME, output(), np.where(RISING == RISING[2], math.nan, RISING), 2, 0),
        (TIME, np.where(TIME == TIME[900], math.nan, output()), RISING, 2, 0),
        (TIME[:-1], output(), RISING, 2, 0),
        (TIME[::-1], output(), RISING, 2, 0),
        (TIME, None, RISING, 2, 0),
        (TIME, output().astype(str), RISING, 2, 0),
    ],
    ids=["too_few_edges", "one_edge", "no_edges", "no_periods", "fraction", "bool", "negative_start",
         "decreasing_edges", "nan_edge", "nan_value", "length", "decreasing_time", "missing", "text"],
)
def test_average_rejected(time, value, edges, periods, start):
    with pytest.raises(MeasureError):
        chop_average(time, value, edges, periods, start)


# chopped noise estimate

FCHOP = 250e3
FREQ = 10 ** (np.arange(161) / 20)
WHITE = 1e-16
FLICKER = WHITE * FCHOP
ZETA3 = 1.2020569031595942


def flicker(freq):
    return FLICKER / freq + WHITE


def folded_by_hand(at, orders=2_000_001):
    # S = A / f + B folds to B + sum over odd k of 4 / (pi k)^2 x A (1 / |k fc - f| + 1 / (k fc + f))
    k = np.arange(1, orders + 1, 2)
    return WHITE + np.sum(4 / (np.pi * k) ** 2 * FLICKER * (1 / np.abs(k * FCHOP - at) + 1 / (k * FCHOP + at)))


def test_sweep():
    assert FREQ[0] == 1 and FREQ[-1] == pytest.approx(100e6, rel=1e-12, abs=0)


@pytest.mark.parametrize("at", [1.0, 10.0, 1e3, 100e3, 300e3, 1e6, 30e6])
def test_white_stays_white(at):
    assert folded_density(FREQ, np.full(FREQ.size, WHITE), FCHOP, at) == pytest.approx(WHITE, rel=1e-9, abs=0)


def test_flicker_far_below_fchop():
    # for f << fchop the sum over odd k of 8 / (pi k)^2 x A / (k fchop) is 8 / pi^2 x 7 zeta(3) / 8 x A / fchop,
    # so S_ch = B + 0.8526 A / fchop = 1.8526 B
    expected = WHITE + 7 * ZETA3 / np.pi**2 * FLICKER / FCHOP
    assert expected == pytest.approx(1.8526 * WHITE, rel=1e-4, abs=0)
    assert folded_by_hand(10.0) == pytest.approx(expected, rel=1e-8, abs=0)
    # a factor of 2 on either share, or 8 / (pi k)^2 in place of 4 / (pi k)^2, lies far outside 1e-3
    assert folded_density(FREQ, flicker(FREQ), FCHOP, 10.0) == pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("at", [1.0, 1e3, 100e3, 200e3, 300e3])
def test_flicker_series(at):
    assert folded_density(FREQ, flicker(FREQ), FCHOP, at) == pytest.approx(folded_by_hand(at), rel=1e-3, abs=0)


def test_flicker_at_100k():
    # k = 1 gives 4 / pi^2 x A (1 / 150 kHz + 1 / 350 kHz), k = 3 adds 3.05 % of that and the
    # higher orders 1.36 % more
    first = 4 / np.pi**2 * FLICKER * (1 / 150e3 + 1 / 350e3)
    assert folded_by_hand(100e3) == pytest.approx(WHITE + 1.0441 * first, rel=1e-4, abs=0)
    assert folded_density(FREQ, flicker(FREQ), FCHOP, 100e3) == pytest.approx(folded_by_hand(100e3), rel=1e-3, abs=0)


def test_tail_from_the_top():
    # a sweep to 800 kHz keeps k = 1 and 3 at 10 kHz, and the rest of the coefficients take the density at 800 kHz
    freq = np.geomspace(1.0, 800e3, 119)
    at = 10e3
    kept = sum(4 / (np.pi * k) ** 2 * (flicker(k * FCHOP - at) + flicker(k * FCHOP + at)) for k in (1, 3))
    rest = 1 - 8 / np.pi**2 - 8 / (9 * np.pi**2)
    assert rest == pytest.approx(0.0993, abs=1e-4)
    expected = kept + rest * flicker(800e3)
    assert folded_density(freq, flicker(freq), FCHOP, at) == pytest.approx(expected, rel=1e-3, abs=0)


def test_density_at():
    assert density_at(FREQ, flicker(FREQ), 10.0) == pytest.approx(flicker(10.0), rel=1e-3, abs=0)
    assert density_at(FREQ, flicker(FREQ), 12.3e3) == pytest.approx(flicker(12.3e3), rel=1e-3, abs=0)
    # a pure 1/f is a straight line in log-log
    assert density_at(FREQ, 1 / FREQ, 7.7) == pytest.approx(1 / 7.7, rel=1e-12, abs=0)


@pytest.mark.parametrize(
    "freq, density, fchop, at",
    [
        (FREQ[40:], flicker(FREQ[40:]), FCHOP, 249.95e3),
        (FREQ, flicker(FREQ), FCHOP, FCHOP),
        (FREQ[:107], flicker(FREQ[:107]), FCHOP, 10.0),
        (FREQ, flicker(FREQ), 0.0, 10.0),
        (FREQ, flicker(FREQ), -FCHOP, 10.0),
        (FREQ, flicker(FREQ), math.nan, 10.0),
        (FREQ, flicker(FREQ), FCHOP, 0.0),
        (FREQ, np.where(FREQ == FREQ[80], math.nan, flicker(FREQ)), FCHOP, 10.0),
        (FREQ, np.where(FREQ == FREQ[80], -1e-16, flicker(FREQ)), FCHOP, 10.0),
        (FREQ, np.where(FREQ == FREQ[80], 0.0, flicker(FREQ)), FCHOP, 10.0),
        (FREQ[:-1], flicker(FREQ), FCHOP, 10.0),
        (FREQ[::-1], flicker(FREQ), FCHOP, 10.0),
        (FREQ - 1, flicker(FREQ), FCHOP, 10.0),
        (FREQ[:1], flicker(FREQ[:1]), FCHOP, 10.0),
        (None, flicker(FREQ), FCHOP, 10.0),
    ],
    ids=["below_sweep", "at_fchop", "short_sweep", "zero_fchop", "negative_fchop", "nan_fchop", "zero_at", "nan",
         "negative", "zero", "length", "decreasing", "zero_frequency", "one_point", "missing"],
)
def test_folding_rejected(freq, density, fchop, at):
    with pytest.raises(MeasureError):
        folded_density(freq, density, fchop, at)


@pytest.mark.parametrize("at", [0.5, 101e6, math.inf])
def test_density_outside_sweep(at):
    with pytest.raises(MeasureError):
        density_at(FREQ, flicker(FREQ), at)


# half periods: static levels of 20 uV and -60 uV, each reached 20 ns after its edge with a decaying spike of
# known height

HALF = PERIOD / 2
LEVELS = (20e-6, -60e-6)
GUARD = 500e-9
LATE = 20e-9
HALF_EDGES = FIRST + HALF * np.arange(2 * COUNT)
HALF_TIME = np.unique(np.concatenate([uneven_time(), HALF_EDGES + LATE]))


def halves_wave(spikes, tail=20e-9):
    time = HALF_TIME.copy()
    value = np.full(time.size, LEVELS[1])
    for index, (edge, spike) in enumerate(zip(HALF_EDGES, spikes)):
        after = time >= edge + LATE
        value[after] = LEVELS[index % 2] + spike * np.exp(-(time[after] - edge - LATE) / tail)
    return time, value, HALF_EDGES


def test_levels_split_exactly():
    spikes = 4.5e-3 * np.where(np.arange(2 * COUNT) % 2, -1, 1)
    time, value, edges = halves_wave(spikes)
    halves = half_periods(time, value, edges[:5], GUARD, 1e-9)
    assert len(halves) == 4
    for index, half in enumerate(halves):
        assert half.begin == edges[index] and half.end == edges[index + 1]
        assert half.settled == pytest.approx(edges[index] + GUARD)
        assert half.level == pytest.approx(LEVELS[index % 2], abs=1e-12)
        assert half.spread < 1e-9
    assert np.mean([half.level for half in halves]) == pytest.approx(np.mean(LEVELS), abs=1e-12)


def test_departure_on_a_known_glitch():
    # the step from the other level counts, so a half period without a glitch departs by the 80 uV between levels
    spikes = np.zeros(2 * COUNT)
    spikes[2] = 3e-3
    spikes[3] = -1e-3
    time, value, edges = halves_wave(spikes)
    halves = half_periods(time, value, edges[:6], GUARD, 1e-9)
    assert halves[2].departure == pytest.approx(3e-3, rel=1e-6)
    assert halves[3].departure == pytest.approx(1e-3, rel=1e-6)
    assert halves[1].departure == pytest.approx(LEVELS[0] - LEVELS[1], rel=1e-6)
    assert max(half.departure for half in halves) == pytest.approx(3e-3, rel=1e-6)


def test_unsettled_level_fails():
    time, value, edges = halves_wave(4.5e-3 * np.ones(2 * COUNT), tail=200e-9)
    with pytest.raises(MeasureError, match="not settled"):
        half_periods(time, value, edges[:3], GUARD, 1e-6)


def test_drifting_level_fails():
    time, value, edges = halves_wave(np.zeros(2 * COUNT))
    with pytest.raises(MeasureError, match="not settled"):
        half_periods(time, value + 1e-6 * time / 1e-6, edges[:3], GUARD, 1e-6)


@pytest.mark.parametrize("edges, guard, tolerance", [
    ([FIRST], GUARD, 1e-6),
    ([FIRST + HALF, FIRST], GUARD, 1e-6),
    ([FIRST, FIRST + HALF, STOP + 1e-6], GUARD, 1e-6),
    ([FIRST, FIRST + HALF], HALF, 1e-6),
    ([FIRST, FIRST + HALF], -1e-9, 1e-6),
    ([FIRST, FIRST + HALF], GUARD, 0.0),
    ([FIRST, math.nan], GUARD, 1e-6),
    ("edges", GUARD, 1e-6),
])
def test_halves_rejected(edges, guard, tolerance):
    time, value, _ = halves_wave(np.zeros(2 * COUNT))
    with pytest.raises(MeasureError):
        half_periods(time, value, edges, guard, tolerance)


@pytest.mark.parametrize("cut", ["nan", "short", "backwards"])
def test_halves_garbled_waveform(cut):
    time, value, edges = halves_wave(np.zeros(2 * COUNT))
    if cut == "nan":
        value[100] = math.nan
    elif cut == "short":
        value = value[:-1]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        half_periods(time, value, edges[:3], GUARD, 1e-6)
