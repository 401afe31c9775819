import pytest

from measure import MeasureError
from measure.runlog import printed_figure, require_follower_operating_point, require_true_operating_point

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


# the chopped variant's operating point: any method, checked by the follower's error

TRANSIENT = FALLBACK.replace("gm_in_us = 9.87e+02\n", "op_error_mv = 1.2e-02\n")
FAILED = """Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
op_error_mv = 1.2e-02
"""


def test_transient_operating_point_with_small_error_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(TRANSIENT)
    require_follower_operating_point(log, printed_figure(log, "op_error_mv"))


def test_large_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    with pytest.raises(MeasureError, match="not the amplifier"):
        require_follower_operating_point(log, 1348.0)
    with pytest.raises(MeasureError, match="not the amplifier"):
        require_follower_operating_point(log, -6.0)
    with pytest.raises(MeasureError, match="not the amplifier"):
        require_follower_operating_point(log, float("nan"))


def test_failed_transient_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(FAILED)
    with pytest.raises(MeasureError, match="did not finish|could not be simulated"):
        require_follower_operating_point(log, 0.01)


def test_unfinished_transient_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Transient op started\nop_error_mv = 1.2e-02\n")
    with pytest.raises(MeasureError, match="did not finish"):
        require_follower_operating_point(log, 0.01)


def test_printed_figure_needs_one_number(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    with pytest.raises(MeasureError, match="0 lines"):
        printed_figure(log, "op_error_mv")
    log.write_text("op_error_mv = 1\nop_error_mv = 2\n")
    with pytest.raises(MeasureError, match="2 lines"):
        printed_figure(log, "op_error_mv")
    log.write_text("op_error_mv = abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        printed_figure(log, "op_error_mv")
    with pytest.raises(MeasureError, match="no ngspice log"):
        printed_figure(tmp_path / "missing.log", "op_error_mv")
