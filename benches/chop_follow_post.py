import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, chop, rawfile, runlog  # noqa: E402

# the window starts at the first rising chop edge, once the follower error and its input current have held still
# over SETTLE_SPAN before it: a state left by a transient operating point may still drift there, with a fraction
# of a nA moving through the source
FIRST_EDGE = 0
SETTLE_SPAN = 1e-6
SETTLE_ERROR = 10e-9
SETTLE_CURRENT = 1e-12
PERIODS = 2
FOLD_NODES = ("v(xdut.xcore.dnl)", "v(xdut.xcore.dnr)", "v(xdut.xcore.dpl)", "v(xdut.xcore.dpr)")
# each half period is static from STATIC_GUARD after its starting edge, where the follower error must have settled
# to within STATIC_SPREAD peak to peak (it took under 300 ns at every corner and common mode in the first cut);
# the departure after an edge is taken against the static level of the half period that the edge starts
STATIC_GUARD = 500e-9
STATIC_SPREAD = 1e-6
# a fold node's rest voltage is read this long before a chop edge, and its excursion for this long after
REST_LEAD = 50e-9
EXCURSION_SPAN = 300e-9


def fold_excursion(time, node, edges):
    """Largest distance of a node from its rest voltage over the spans after the given edges."""
    worst = 0.0
    for edge in edges:
        rest = np.interp(edge - REST_LEAD, time, node)
        span = (time >= edge - REST_LEAD) & (time <= edge + EXCURSION_SPAN)
        if not np.any(span):
            raise MeasureError(f"no time point within {EXCURSION_SPAN * 1e9:.0f} ns of the edge at {edge:.4g} s")
        worst = max(worst, float(np.max(np.abs(node[span] - rest))))
    return worst


def span_before(time, value, edge):
    """Peak-to-peak of the value over SETTLE_SPAN up to REST_LEAD before the edge, and its value at the end."""
    end = edge - REST_LEAD
    begin = end - SETTLE_SPAN
    if begin < time[0]:
        raise MeasureError(f"the edge at {edge:.4g} s leaves no {SETTLE_SPAN * 1e6:g} us to settle before it")
    inside = (time > begin) & (time < end)
    values = np.concatenate(([np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(values.max() - values.min()), float(values[-1])


def settled_error(time, error, current, edge):
    """The follower error just before the edge, once it and the input current have held still before it."""
    error_move, start_error = span_before(time, error, edge)
    current_move, _ = span_before(time, current, edge)
    if not (error_move < SETTLE_ERROR and current_move < SETTLE_CURRENT):
        raise MeasureError(f"over the {SETTLE_SPAN * 1e6:g} us before the edge at {edge:.4g} s the follower error moves "
                           f"by {error_move * 1e9:.3g} nV and the input current by {current_move * 1e12:.3g} pA, "
                           "so the follower has not settled")
    return start_error


def static_halves(time, error, rising, falling, begin, end):
    """Half periods of the follower error in the window, phase a (chop low) first, then phase b."""
    edges = sorted([(edge, True) for edge in rising if begin <= edge <= end] +
                   [(edge, False) for edge in falling if begin <= edge <= end])
    directions = [rising_edge for _, rising_edge in edges]
    if len(edges) < 3 or any(first == second for first, second in zip(directions, directions[1:])):
        raise MeasureError(f"the window from {begin:.6g} s to {end:.6g} s holds no alternating chop edges")
    halves = chop.half_periods(time, error, [edge for edge, _ in edges], STATIC_GUARD, STATIC_SPREAD)
    phase_a = [half for half, (_, rising_edge) in zip(halves, edges) if not rising_edge]
    phase_b = [half for half, (_, rising_edge) in zip(halves, edges) if rising_edge]
    return phase_a, phase_b


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot, time, rising = chop.chop_record(run_dir / "chop_follow.raw")

    # settled follower before the window
    error = plot["v(out)"].real - plot["v(src)"].real
    # ngspice gives a source's current into its positive node, so the current into inp is its negative
    current = -plot["i(vin)"].real
    start_error_mv = settled_error(time, error, current, rising[FIRST_EDGE]) * 1e3
    runlog.require_follower_operating_point(run_dir / "run.log", start_error_mv)
    chop_signal = plot["v(chop)"].real
    falling = chop.chop_edges(time, chop_signal, (np.max(chop_signal) + np.min(chop_signal)) / 2, rising=False)
    out = chop.chop_average(time, plot["v(out)"].real, rising, PERIODS, start=FIRST_EDGE)
    source = chop.chop_average(time, plot["v(src)"].real, rising, PERIODS, start=FIRST_EDGE)
    bias = chop.chop_average(time, current, rising, PERIODS, start=FIRST_EDGE)

    # every edge inside the window, both directions
    edges = [edge for edge in np.concatenate([rising, falling]) if out.begin <= edge < out.end]
    excursion = max(fold_excursion(time, plot[name].real, edges) for name in FOLD_NODES)

    # unchopped offset, the mean of the static levels of the two phases
    phase_a, phase_b = static_halves(time, error, rising, falling, out.begin, out.end)
    static = (np.mean([half.level for half in phase_a]) + np.mean([half.level for half in phase_b])) / 2
    departure = max(half.departure for half in phase_a + phase_b)

    print(f"offset_uv = {(out.average - source.average) * 1e6:.5g}")
    print(f"static_offset_uv = {static * 1e6:.5g}")
    print(f"departure_mv = {departure * 1e3:.5g}")
    print(f"ripple_mv = {out.peak_to_peak * 1e3:.5g}")
    print(f"bias_na = {bias.average * 1e9:.5g}")
    print(f"fold_excursion_mv = {excursion * 1e3:.5g}")
    print(f"window_begin_us = {out.begin * 1e6:.5g}")
    print(f"window_end_us = {out.end * 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, rawfile.RawFileError, KeyError, OSError) as error:
        sys.exit(f"chop_follow: {error}")
