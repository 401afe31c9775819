import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, loop, rawfile, runlog  # noqa: E402


def report(run_dir):
    plots = rawfile.read_raw(run_dir / "loop.raw")
    response = [plot for plot in plots if "loop_gain" in plot]
    if len(response) != 1:
        sys.exit(f"loop.raw holds {len(response)} loop-gain plots, one expected")
    plot = response[0]
    freq = plot["frequency"].real
    loop_gain = plot["loop_gain"]

    figures = loop.loop_figures(freq, loop_gain)
    ugf = figures["ugf_hz"]
    pole = loop.phase_frequency(freq, loop_gain, -135.0)
    if pole is None:
        sys.exit("the loop-gain phase never reaches -135 deg, so pole_ratio is undefined")

    print(f"gain_db = {figures['gain_db']:.5g}")
    print(f"ugf_mhz = {ugf / 1e6:.5g}")
    print(f"pm_deg = {figures['pm_deg']:.5g}")
    print(f"pole_ratio = {pole / ugf:.5g}")

    # a two-pole loop never reaches -180 deg; the amplifier always does within the sweep, and a row on a
    # missing figure fails
    if figures["gain_margin_db"] is not None:
        print(f"gain_margin_db = {figures['gain_margin_db']:.5g}")


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runlog.require_true_operating_point(run_dir / "run.log")
    except MeasureError as error:
        sys.exit(str(error))
    report(run_dir)


if __name__ == "__main__":
    main()
