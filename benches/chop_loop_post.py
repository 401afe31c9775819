import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from loop_post import report  # noqa: E402
from measure import MeasureError, runlog  # noqa: E402


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = run_dir / "run.log"
    try:
        runlog.require_follower_operating_point(log, runlog.printed_figure(log, "op_error_mv"))
    except MeasureError as error:
        sys.exit(str(error))
    report(run_dir)


if __name__ == "__main__":
    main()
