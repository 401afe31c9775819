import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, chop, rawfile, runlog  # noqa: E402

PERIODS = 2


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    runlog.require_true_operating_point(run_dir / "run.log")
    plot, time, rising = chop.chop_record(run_dir / "chop_supply.raw")

    # the last whole periods of the run; a source's current flows into its positive node
    first = len(rising) - 1 - PERIODS
    if first < 0:
        raise MeasureError(f"{len(rising)} rising chop edges, {PERIODS + 1} needed")
    analog = chop.chop_average(time, -plot["i(vdd)"].real, rising, PERIODS, start=first)
    logic = chop.chop_average(time, -plot["i(vdig)"].real, rising, PERIODS, start=first)
    print(f"idd_ma = {analog.average * 1e3:.5g}")
    print(f"idig_ua = {logic.average * 1e6:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, rawfile.RawFileError, KeyError, OSError) as error:
        sys.exit(f"chop_supply: {error}")
