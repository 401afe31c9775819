"""Checks on the log of an ngspice run."""

from pathlib import Path

from . import MeasureError

__all__ = ["MeasureError", "require_true_operating_point"]

# ngspice prints this when gmin and source stepping both failed and it settles the circuit in time instead
FALLBACK = "transient op started"


def require_true_operating_point(log):
    """Raise unless the ngspice log exists, is not empty and holds no fallback to a transient operating point."""
    path = Path(log)
    if not path.is_file():
        raise MeasureError(f"{path}: no ngspice log")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: the ngspice log is empty")
    for line in text.splitlines():
        if FALLBACK in line.lower():
            raise MeasureError(f"{path.name}: the operating point fell back to a transient one ({line.strip()}), "
                               "so no figure is taken from it")
