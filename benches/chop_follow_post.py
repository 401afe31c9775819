import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, chop, rawfile, runlog  # noqa: E402

# the follower sits settled in phase a until the first rising chop edge, so the window starts there
FIRST_EDGE = 0
PERIODS = 2
SOURCE_OHM = 1e3
FOLD_NODES = ("v(xdut.xcore.dnl)", "v(xdut.xcore.dnr)", "v(xdut.xcore.dpl)", "v(xdut.xcore.dpr)")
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


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot, time, rising = chop.chop_record(run_dir / "chop_follow.raw")

    # the transient starts at the operating point
    start_error_mv = abs(plot["v(out)"].real[0] - plot["v(src)"].real[0]) * 1e3
    runlog.require_follower_operating_point(run_dir / "run.log", start_error_mv)
    chop_signal = plot["v(chop)"].real
    falling = chop.chop_edges(time, chop_signal, (np.max(chop_signal) + np.min(chop_signal)) / 2, rising=False)
    out = chop.chop_average(time, plot["v(out)"].real, rising, PERIODS, start=FIRST_EDGE)
    source = chop.chop_average(time, plot["v(src)"].real, rising, PERIODS, start=FIRST_EDGE)
    bias = chop.chop_average(time, (plot["v(src)"].real - plot["v(inp)"].real) / SOURCE_OHM, rising, PERIODS,
                             start=FIRST_EDGE)

    # every edge inside the window, both directions
    edges = [edge for edge in np.concatenate([rising, falling]) if out.begin <= edge < out.end]
    excursion = max(fold_excursion(time, plot[name].real, edges) for name in FOLD_NODES)

    print(f"offset_uv = {(out.average - source.average) * 1e6:.5g}")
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
