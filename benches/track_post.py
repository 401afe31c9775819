import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, pick, rawfile, runlog  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runlog.require_true_operating_point(run_dir / "run.log")
    except MeasureError as error:
        sys.exit(str(error))
    plots = rawfile.read_raw(run_dir / "track.raw")
    if len(plots) != 1:
        sys.exit(f"track.raw holds {len(plots)} plots, one expected")
    plot = plots[0]
    vin = plot["v(inp)"]
    vout = plot["v(out)"]

    # the current into the gp pin of lr_classab, through its pmos and nmos control devices
    control = plot["i(ctrl)"].real * 1e6

    error_mv, _ = pick.worst(np.abs(vout - vin) * 1e3, "max")
    ctrl_min, _ = pick.worst(control, "min")
    ctrl_max, _ = pick.worst(control, "max")

    print(f"error_mv = {error_mv:.5g}")
    print(f"ctrl_min_ua = {ctrl_min:.5g}")
    print(f"ctrl_max_ua = {ctrl_max:.5g}")
    print(f"ctrl_spread_pct = {pick.spread_pct(control):.5g}")


if __name__ == "__main__":
    main()
