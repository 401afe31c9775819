import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, rawfile, runlog, settle  # noqa: E402

BAND = 1e-3


def edge_starts(time, source):
    # the pwl corners are time points, so an edge starts at the last sample still on the old level
    low, high = source.min(), source.max()
    if high - low < 0.5:
        raise MeasureError(f"the input moves by {high - low:.3g} V, not by a 1 V step")
    above = source > (low + high) / 2
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size != 2 or above[crossings[0]] or not above[crossings[1]]:
        raise MeasureError(f"the input crosses mid-step {crossings.size} times, one rising and one falling edge expected")
    starts = []
    for index in crossings:
        level = low if not above[index] else high
        while index > 0 and abs(source[index] - level) > 1e-6:
            index -= 1
        starts.append(index)
    return starts


def edge(time, value, first, last):
    window_time, window_value = time[first:last + 1], value[first:last + 1]
    if window_time.size < 10:
        raise MeasureError(f"{window_time.size} points between {time[first]:g} s and {time[last]:g} s")
    return (settle.settling_time(window_time, window_value, window_time[0], BAND),
            settle.slew_rate(window_time, window_value, window_time[0]))


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runlog.require_true_operating_point(run_dir / "run.log")
    except MeasureError as error:
        sys.exit(str(error))
    plots = rawfile.read_raw(run_dir / "step.raw")
    if len(plots) != 1:
        sys.exit(f"step.raw holds {len(plots)} plots, one expected")
    plot = plots[0]
    time = plot["time"].real
    out = plot["v(out)"].real

    rise, fall = edge_starts(time, plot["v(src)"].real)
    settle_rise, slew_rise = edge(time, out, rise, fall)
    settle_fall, slew_fall = edge(time, out, fall, time.size - 1)

    print(f"settle_us = {max(settle_rise, settle_fall) * 1e6:.5g}")
    print(f"settle_rise_us = {settle_rise * 1e6:.5g}")
    print(f"settle_fall_us = {settle_fall * 1e6:.5g}")
    print(f"slew_v_us = {min(slew_rise, slew_fall) / 1e6:.5g}")


if __name__ == "__main__":
    main()
