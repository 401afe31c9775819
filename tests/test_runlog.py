import pytest

from measure import MeasureError
from measure.runlog import require_true_operating_point

CLEAN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
gm_in_us = 1.2828e+03
"""

FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
gm_in_us = 9.87e+02
"""


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    require_true_operating_point(log)


def test_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(FALLBACK)
    with pytest.raises(MeasureError, match="transient"):
        require_true_operating_point(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no ngspice log"):
        require_true_operating_point(tmp_path / "run.log")


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        require_true_operating_point(log)
