import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from measure import MeasureError
from measure.rawfile import read_raw
from measure.thd import Distortion, distortion, harmonic_change, resample

F0 = 1e3
W0 = 2 * math.pi * F0
MID, PEAK, SECOND, THIRD = 1.65, 1.45, 1e-3, 3e-4
THD = math.hypot(SECOND, THIRD) / PEAK


def uneven_time(stop=3e-3, count=12000, seed=7):
    # steps from about 25 ns to 0.5 us, bunched as a transient's are
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1, 2.0, count) * rng.choice([0.1, 1.0], count, p=[0.2, 0.8])
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * stop


TIME = uneven_time()


def tones(time, second=SECOND, third=THIRD, phase2=0.3, phase3=1.1):
    return (MID + PEAK * np.sin(W0 * time) + second * np.sin(2 * W0 * time + phase2)
            + third * np.sin(3 * W0 * time + phase3))


def test_known_harmonics_on_uneven_time():
    result = distortion(TIME, tones(TIME), F0, 2)
    assert isinstance(result, Distortion)
    assert result.fundamental == pytest.approx(PEAK, rel=1e-7)
    # a swapped pair, a factor of 2 or an rms for a peak are all far outside 1e-4
    assert result.harmonic(2) == pytest.approx(SECOND, rel=1e-4)
    assert result.harmonic(3) == pytest.approx(THIRD, rel=1e-4)
    assert result.harmonics.size == 9
    assert np.all(result.harmonics[2:] < 1e-9)
    assert result.thd == pytest.approx(THD, rel=1e-4)
    assert result.thd_db == pytest.approx(20 * math.log10(THD), abs=1e-3)
    assert result.harmonic(1) == result.fundamental


def test_phasors_of_a_cosine_at_the_start():
    # the 2nd harmonic is a cosine at the start of the window and the 3rd a sine
    value = PEAK * np.cos(W0 * TIME) + SECOND * np.cos(2 * W0 * TIME) + THIRD * np.sin(3 * W0 * TIME)
    result = distortion(TIME, value, F0, 2, start=1e-3)
    assert result.phasors[0] == pytest.approx(PEAK, abs=1e-9)
    assert result.phasors[1] == pytest.approx(SECOND, abs=1e-9)
    assert result.phasors[2] == pytest.approx(-1j * THIRD, abs=1e-9)


@pytest.mark.parametrize("periods, start", [(1, None), (2, None), (3, None), (1, 0.0), (2, 0.4e-3), (1, 1.7e-3)])
def test_any_whole_window(periods, start):
    result = distortion(TIME, tones(TIME), F0, periods, start=start)
    assert result.harmonic(2) == pytest.approx(SECOND, rel=1e-4)
    assert result.harmonic(3) == pytest.approx(THIRD, rel=1e-4)


def test_start_up_left_out():
    # a decaying start-up in the first period changes nothing in the two after it
    value = tones(TIME) + 0.3 * np.exp(-TIME / 50e-6) * np.sin(2 * math.pi * 37e3 * TIME)
    result = distortion(TIME, value, F0, 2, start=1e-3)
    assert result.thd == pytest.approx(THD, rel=1e-4)
    with_start_up = distortion(TIME, value, F0, 3, start=0.0)
    assert abs(with_start_up.thd - THD) > 0.01 * THD


def test_pure_sine_floor():
    # the resampling floor on steps of up to 0.5 us is far below any figure of the record
    result = distortion(TIME, MID + PEAK * np.sin(W0 * TIME), F0, 2)
    assert result.thd < 1e-9


def test_highest_order():
    value = PEAK * np.sin(W0 * TIME) + 1e-4 * np.sin(10 * W0 * TIME) + 1e-2 * np.sin(11 * W0 * TIME)
    result = distortion(TIME, value, F0, 2)
    assert result.harmonic(10) == pytest.approx(1e-4, rel=1e-3)
    assert result.thd == pytest.approx(1e-4 / PEAK, rel=1e-3)
    wider = distortion(TIME, value, F0, 2, highest=11)
    assert wider.harmonic(11) == pytest.approx(1e-2, rel=1e-3)
    with pytest.raises(MeasureError, match="not measured"):
        result.harmonic(11)


def test_triangle_closed_form():
    # odd harmonics of 8 A / (pi^2 k^2), so THD to the 10th is sqrt(sum of k^-4 over k = 3, 5, 7, 9)
    time = np.linspace(0, 2e-3, 40001)
    phase = (time * F0) % 1
    value = np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase)
    result = distortion(time, value, F0, 2)
    assert result.fundamental == pytest.approx(8 / math.pi**2, rel=1e-5)
    assert result.harmonic(3) == pytest.approx(8 / (9 * math.pi**2), rel=1e-4)
    assert result.harmonic(2) < 1e-8
    assert result.thd == pytest.approx(math.sqrt(sum(k**-4 for k in (3, 5, 7, 9))), rel=1e-4)


def test_harmonic_change():
    first = distortion(TIME, tones(TIME), F0, 2)
    assert harmonic_change(first, first) == 0
    # the 2nd harmonic inverted moves by twice its amplitude
    flipped = distortion(TIME, tones(TIME, phase2=0.3 + math.pi), F0, 2)
    assert flipped.thd == pytest.approx(first.thd, rel=1e-6)
    assert harmonic_change(first, flipped) == pytest.approx(2 * SECOND / PEAK, rel=1e-4)


def test_resample_cubic_exact():
    time = np.sort(np.random.default_rng(3).uniform(0, 1, 50))
    cubic = 2 - time + 3 * time**2 - 0.5 * time**3
    grid = np.linspace(time[0], time[-1], 301)
    assert resample(time, cubic, grid) == pytest.approx(2 - grid + 3 * grid**2 - 0.5 * grid**3, abs=1e-12)


@pytest.fixture(scope="module")
def tones_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thd")
    shutil.copy(CASES / "thd_tones.cir", folder)
    result = subprocess.run(["ngspice", "-b", "thd_tones.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice could not write thd_tones.raw:\n{result.stdout}\n{result.stderr}")
    return read_raw(folder / "thd_tones.raw")[0]


def test_ngspice_time_points(tones_raw):
    time, value = tones_raw["time"], tones_raw["v(out)"]
    steps = np.diff(time)
    assert steps.min() < 1e-9 and steps.max() > 1e-6
    result = distortion(time, value, F0, 2, start=1e-3)
    assert result.fundamental == pytest.approx(PEAK, rel=1e-6)
    assert result.harmonic(2) == pytest.approx(SECOND, rel=1e-4)
    assert result.harmonic(3) == pytest.approx(THIRD, rel=1e-4)
    assert result.thd == pytest.approx(THD, rel=1e-4)
    # sin(2 kHz, 30 deg) is a cosine at -60 deg and sin(3 kHz, 70 deg) one at -20 deg, whole periods on
    assert np.degrees(np.angle(result.phasors[1])) == pytest.approx(-60, abs=0.01)
    assert np.degrees(np.angle(result.phasors[2])) == pytest.approx(-20, abs=0.01)


def garbled(case):
    time, value, kwargs = TIME.copy(), tones(TIME), {}
    if case == "decreasing":
        time = time[::-1].copy()
    elif case == "repeated":
        time[500] = time[499]
    elif case == "nan_value":
        value[700] = np.nan
    elif case == "nan_time":
        time[700] = np.nan
    elif case == "inf_value":
        value[700] = np.inf
    elif case == "length":
        value = value[:-1]
    elif case == "too_short":
        kwargs = {"periods": 4}
    elif case == "start_late":
        kwargs = {"start": 1.5e-3}
    elif case == "start_early":
        kwargs = {"start": -0.1e-3}
    elif case == "zero_periods":
        kwargs = {"periods": 0}
    elif case == "fractional_periods":
        kwargs = {"periods": 1.5}
    elif case == "one_point":
        time, value = time[:1], value[:1]
    elif case == "coarse":
        time = np.linspace(0, 3e-3, 81)
        value = tones(time)
    elif case == "flat":
        value = np.full_like(time, MID)
    elif case == "octave":
        value = MID + PEAK * np.sin(2 * W0 * time)
    elif case == "off_frequency":
        value = MID + PEAK * np.sin(2 * math.pi * 1.5e3 * time)
    elif case == "noise":
        value = MID + np.random.default_rng(1).normal(0, 0.1, time.size)
    elif case == "zero_frequency":
        kwargs = {"frequency": 0.0}
    elif case == "few_samples_per_period":
        kwargs = {"samples_per_period": 20}
    elif case == "two_dimensional":
        value = np.stack([value, value])
    return time, value, kwargs


@pytest.mark.parametrize("case, message", [
    ("decreasing", "not increasing"),
    ("repeated", "not increasing"),
    ("nan_value", "nan"),
    ("nan_time", "nan"),
    ("inf_value", "inf"),
    ("length", "points"),
    ("too_short", "longer than the waveform"),
    ("start_late", "longer than the waveform"),
    ("start_early", "longer than the waveform"),
    ("zero_periods", "too few periods"),
    ("fractional_periods", "whole number"),
    ("one_point", "two points"),
    ("coarse", "too few samples"),
    ("flat", "absent"),
    ("octave", "absent"),
    ("off_frequency", "absent"),
    ("noise", "absent"),
    ("zero_frequency", "positive"),
    ("few_samples_per_period", "cannot hold harmonic 10"),
    ("two_dimensional", "one-dimensional"),
])
def test_garbled(case, message):
    time, value, kwargs = garbled(case)
    arguments = {"frequency": F0, "periods": 2, **kwargs}
    with pytest.raises(MeasureError, match=message):
        distortion(time, value, **arguments)


def test_bad_harmonic_order():
    result = distortion(TIME, tones(TIME), F0, 2)
    for order in (0, -1, 2.0, True):
        with pytest.raises(MeasureError):
            result.harmonic(order)


def test_resample_outside():
    with pytest.raises(MeasureError, match="leaves"):
        resample(TIME, tones(TIME), [TIME[-1] + 1e-9])
