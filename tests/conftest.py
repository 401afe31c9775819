import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    # raw files are waveforms, so they are written by ngspice for each session and never committed
    folder = tmp_path_factory.mktemp("cases")
    shutil.copy(CASES / "rc_lowpass.cir", folder)
    result = subprocess.run(["ngspice", "-b", "rc_lowpass.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice could not write the reader's test files:\n{result.stdout}\n{result.stderr}")
    return folder
