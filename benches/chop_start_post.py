import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, chop, rawfile, runlog  # noqa: E402

# the deck's events: supply back after the dip at 8 us, chop_en low at 20 us and high again at 25.5 us
AFTER_DIP = 10e-6
DISABLED = (22.5e-6, 25.5e-6)
ENABLED = 25.5e-6


def first_edge_after(edges, time):
    later = [index for index, edge in enumerate(edges) if edge > time]
    if not later:
        raise MeasureError(f"no rising chop edge after {time * 1e6:.4g} us")
    return later[0]


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    runlog.require_true_operating_point(run_dir / "run.log")
    plot, time, rising = chop.chop_record(run_dir / "chop_start.raw")
    error = plot["v(out)"].real - plot["v(src)"].real

    # chopping after the dip, two whole periods
    start = chop.chop_average(time, error, rising, 2, start=first_edge_after(rising, AFTER_DIP))

    # held in phase a: no chop edge may fall inside the span
    if any(DISABLED[0] <= edge <= DISABLED[1] for edge in rising):
        raise MeasureError("a chop edge falls inside the span in which chop_en holds phase a")
    held = chop.chop_average(time, error, list(DISABLED), 1)

    # chopping again, one whole period after the first one
    enabled = chop.chop_average(time, error, rising, 1, start=first_edge_after(rising, ENABLED) + 1)

    print(f"start_error_mv = {abs(start.average) * 1e3:.5g}")
    print(f"held_error_mv = {abs(held.average) * 1e3:.5g}")
    print(f"enabled_error_mv = {abs(enabled.average) * 1e3:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, rawfile.RawFileError, KeyError, OSError) as error:
        sys.exit(f"chop_start: {error}")
