import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, loop, pick, rawfile, runlog  # noqa: E402

POINTS = 57


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runlog.require_true_operating_point(run_dir / "run.log")
    except MeasureError as error:
        sys.exit(str(error))
    plots = [plot for plot in rawfile.read_raw(run_dir / "ugf_range.raw") if "loop_gain" in plot]
    if len(plots) != POINTS:
        sys.exit(f"ugf_range.raw holds {len(plots)} loop-gain sweeps, {POINTS} expected")

    ugf = [loop.loop_figures(plot["frequency"].real, plot["loop_gain"])["ugf_hz"] / 1e6 for plot in plots]

    print(f"ugf_min_mhz = {min(ugf):.5g}")
    print(f"ugf_max_mhz = {max(ugf):.5g}")
    print(f"spread_pct = {pick.spread_pct(ugf):.4g}")


if __name__ == "__main__":
    main()
