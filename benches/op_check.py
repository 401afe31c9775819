import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, runlog  # noqa: E402


def main():
    try:
        runlog.require_true_operating_point(Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    except MeasureError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
