import contextlib
import io
import os
import runpy
import sys
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

from measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from chop_follow_post import STATIC_GUARD, fold_excursion, settled_error, static_halves  # noqa: E402

# a fold node at 3.05 V with a spike of known height after each edge, on uneven steps
EDGES = [2e-6, 4e-6, 6e-6]


def node(heights, rest=3.05):
    time = np.unique(np.concatenate([np.linspace(0, 8e-6, 3001), np.linspace(1.9e-6, 6.5e-6, 1777), np.array(EDGES) + 10e-9]))
    value = np.full(time.size, rest)
    for edge, height in zip(EDGES, heights):
        # a triangle 20 ns wide that peaks 10 ns after the edge
        value += height * np.clip(1 - np.abs(time - edge - 10e-9) / 10e-9, 0, None)
    return time, value


def test_largest_spike_either_sign():
    time, value = node([0.03, -0.06, 0.02])
    assert fold_excursion(time, value, EDGES) == pytest.approx(0.06, rel=0.02)
    time, value = node([0.02, 0.03, -0.045])
    assert fold_excursion(time, value, EDGES) == pytest.approx(0.045, rel=0.02)


def test_step_between_phases_counts_from_rest_before_edge():
    time, value = node([0.0, 0.0, 0.0])
    value = np.where(time > 4e-6 + 5e-9, value + 0.08, value)
    assert fold_excursion(time, value, [4e-6]) == pytest.approx(0.08, rel=1e-6)


def test_spike_outside_span_is_ignored():
    time, value = node([0.0, 0.0, 0.0])
    value = value + 0.1 * ((time > 5e-6) & (time < 5.1e-6))
    assert fold_excursion(time, value, EDGES) == pytest.approx(0.0, abs=1e-12)


def test_edge_past_the_record_fails():
    time, value = node([0.01, 0.01, 0.01])
    with pytest.raises(MeasureError):
        fold_excursion(time, value, [20e-6])


def test_first_edge_after():
    from chop_start_post import first_edge_after

    edges = [1.75e-6, 5.75e-6, 9.75e-6, 13.75e-6]
    assert first_edge_after(edges, 10e-6) == 3
    assert first_edge_after(edges, 1e-6) == 0
    assert first_edge_after(edges, 5.75e-6) == 2
    with pytest.raises(MeasureError):
        first_edge_after(edges, 14e-6)


# a follower left by a transient operating point: error towards -12 uV and input current towards 1 nA, settling
# from 1 us on, first rising edge at 2.43 us
FIRST_EDGE = 2.43e-6


def follower(settle_time):
    time = np.unique(np.concatenate([np.linspace(0, 10e-6, 2001), np.linspace(0.9e-6, 1.3e-6, 401)]))
    tail = np.exp(-np.clip(time - 1e-6, 0, None) / settle_time)
    return time, -12e-6 + 0.5 * tail, 1e-9 + 1e-6 * tail


def test_settled_follower_gives_error_before_edge():
    time, error, current = follower(15e-9)
    assert settled_error(time, error, current, FIRST_EDGE) == pytest.approx(-12e-6, abs=1e-12)


def test_settled_state_holds_its_constant_input_current():
    time, error, current = follower(15e-9)
    assert settled_error(time, error, current + 5e-9, FIRST_EDGE) == pytest.approx(-12e-6, abs=1e-12)


def test_drifting_error_fails():
    time, error, current = follower(15e-9)
    error = error + 200e-9 * time / 10e-6
    with pytest.raises(MeasureError, match="not settled"):
        settled_error(time, error, current, FIRST_EDGE)


def test_drifting_input_current_fails():
    time, error, current = follower(15e-9)
    current = current + 0.3e-9 * np.exp(-time / 20e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_error(time, error, current, FIRST_EDGE)


def test_follower_still_settling_fails():
    time, error, current = follower(150e-9)
    with pytest.raises(MeasureError, match="not settled"):
        settled_error(time, error, current, FIRST_EDGE)


def test_edge_too_early_to_settle_fails():
    time, error, current = follower(15e-9)
    with pytest.raises(MeasureError, match="no 1 us"):
        settled_error(time, error, current, 0.8e-6)


# a follower error with static levels of -30 uV in phase a and 10 uV in phase b, reached 15 ns after each
# chop edge through a spike of 4.5 mV that decays in 25 ns, rising edges every 4 us from 2.43 us
PHASE_A, PHASE_B = -30e-6, 10e-6
RISING = 2.43e-6 + 4e-6 * np.arange(4)
FALLING = RISING[:3] + 2e-6


def chopped_error(spike=4.5e-3, tail=25e-9, time=None):
    edges = np.sort(np.concatenate([RISING, FALLING]))
    if time is None:
        time = np.unique(np.concatenate([np.arange(0, 15e-6, 5e-9), edges + 15e-9]))
    error = np.full(time.size, PHASE_A)
    for edge in edges:
        after = time >= edge + 15e-9
        level = PHASE_B if edge in RISING else PHASE_A
        error[after] = level + spike * np.exp(-(time[after] - edge - 15e-9) / tail)
    return time, error


def test_static_levels_by_phase():
    time, error = chopped_error()
    phase_a, phase_b = static_halves(time, error, RISING, FALLING, RISING[0], RISING[2])
    assert len(phase_a) == len(phase_b) == 2
    assert all(half.level == pytest.approx(PHASE_A, abs=1e-12) for half in phase_a)
    assert all(half.level == pytest.approx(PHASE_B, abs=1e-12) for half in phase_b)
    assert all(half.settled - half.begin == pytest.approx(STATIC_GUARD) for half in phase_a + phase_b)
    assert max(half.departure for half in phase_a + phase_b) == pytest.approx(4.5e-3, rel=1e-6)


def test_missing_falling_edge_fails():
    time, error = chopped_error()
    with pytest.raises(MeasureError, match="alternating"):
        static_halves(time, error, RISING, FALLING[[0, 2]], RISING[0], RISING[2])


def test_window_without_edges_fails():
    time, error = chopped_error()
    with pytest.raises(MeasureError, match="alternating"):
        static_halves(time, error, RISING, FALLING, 14e-6, 15e-6)


def test_slow_follower_fails():
    time, error = chopped_error(tail=150e-9)
    with pytest.raises(MeasureError, match="not settled"):
        static_halves(time, error, RISING, FALLING, RISING[0], RISING[2])


# a whole chop_follow run: chop from 2.43 us every 2 us, the follower error of chopped_error around 1.65 V, a
# constant 2 nA through the 1 kOhm source and fold nodes at rest

def write_raw(path, vectors):
    names = list(vectors)
    lines = ["Title: stand-in for chop_follow", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


def follow_run(folder):
    time, _ = chopped_error()
    edges = np.sort(np.concatenate([RISING, FALLING]))
    time = np.unique(np.concatenate([time, edges - 0.5e-9, edges + 0.5e-9]))
    _, error = chopped_error(time=time)
    chop = np.zeros(time.size)
    for edge in edges:
        ramp = np.clip((time - edge + 0.5e-9) / 1e-9, 0, 1)
        chop = np.where(time >= edge - 0.5e-9, 1.2 * (ramp if edge in RISING else 1 - ramp), chop)
    source = np.full(time.size, 1.65)
    vectors = {"time": time, "v(out)": source + error, "v(src)": source, "v(inp)": source - 2e-6, "v(chop)": chop,
               "i(vin)": np.full(time.size, -2e-9)}
    for node, rest in (("dnl", 3.05), ("dnr", 3.05), ("dpl", 0.3), ("dpr", 0.3)):
        vectors[f"v(xdut.xcore.{node})"] = np.full(time.size, rest)
    write_raw(folder / "chop_follow.raw", vectors)
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 1\n")
    return folder


def run_follow_post(folder):
    stdout = io.StringIO()
    path = list(sys.path)
    try:
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}), contextlib.redirect_stdout(stdout), \
                contextlib.redirect_stderr(io.StringIO()):
            runpy.run_path(str(Path(__file__).resolve().parent.parent / "benches" / "chop_follow_post.py"),
                           run_name="__main__")
        code = 0
    except SystemExit as stop:
        code = stop.code
    finally:
        sys.path[:] = path
    return code, dict(line.split(" = ") for line in stdout.getvalue().splitlines() if " = " in line)


def test_follow_post_prints_the_static_parts(tmp_path):
    code, figures = run_follow_post(follow_run(tmp_path))
    assert not code, code
    assert float(figures["static_offset_uv"]) == pytest.approx((PHASE_A + PHASE_B) / 2 * 1e6, abs=1e-4)
    assert float(figures["departure_mv"]) == pytest.approx(4.5, rel=1e-4)
    assert float(figures["bias_na"]) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_chop"])
def test_follow_post_rejects(tmp_path, case):
    folder = follow_run(tmp_path)
    raw = folder / "chop_follow.raw"
    if case == "missing":
        raw.unlink()
    elif case == "garbled":
        raw.write_bytes(raw.read_bytes()[:-100])
    else:
        raw.write_bytes(raw.read_bytes().replace(b"v(chop)", b"v(chip)"))
    code, figures = run_follow_post(folder)
    assert code and "static_offset_uv" not in figures
