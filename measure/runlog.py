"""Checks on the log of an ngspice run."""

import re
from pathlib import Path

from . import MeasureError

__all__ = ["MeasureError", "printed_figure", "require_follower_operating_point",
           "require_true_operating_point"]

# ngspice prints this when gmin and source stepping both failed and it settles the circuit in time instead
FALLBACK = "transient op started"


def _log_text(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no ngspice log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: the ngspice log is empty")
    return text


def require_follower_operating_point(log, error_mv, limit_mv=5.0):
    """Raise unless the follower's error at its operating point, found by any of ngspice's methods, is small.

    The chopped variant's drive leaves gmin and source stepping without an answer at some corners, and ngspice
    then settles the circuit in time. That state is taken only when the transient finished and the follower
    error at the operating point (error_mv, printed by the deck or read from the run) is below limit_mv, which
    a latched or half-settled state is not.
    """
    path = Path(log)
    text = _log_text(path)
    lowered = text.lower()
    if FALLBACK in lowered and "transient op finished successfully" not in lowered:
        raise MeasureError(f"{path.name}: the transient operating point did not finish")
    for line in text.splitlines():
        if "could not be simulated" in line.lower() or "transient op failed" in line.lower():
            raise MeasureError(f"{path.name}: {line.strip()}")
    if error_mv is None or error_mv != error_mv or abs(error_mv) >= limit_mv:
        raise MeasureError(f"{path.name}: the follower error at the operating point is {error_mv} mV, "
                           f"not below {limit_mv} mV, so the state is not the amplifier's own")


def require_true_operating_point(log):
    """Raise unless the ngspice log exists, is not empty and holds no fallback to a transient operating point."""
    path = Path(log)
    text = _log_text(path)
    for line in text.splitlines():
        if FALLBACK in line.lower():
            raise MeasureError(f"{path.name}: the operating point fell back to a transient one ({line.strip()}), "
                               "so no figure is taken from it")


def printed_figure(log, name):
    """The value of the one line 'name = number' that the deck printed into its log."""
    path = Path(log)
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", _log_text(path), re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{path.name}: {len(values)} lines '{name} = number', one expected")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"{path.name}: {name} = {values[0]} is not a number") from None
