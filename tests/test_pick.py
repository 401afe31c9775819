import math

import numpy as np
import pytest

from measure import MeasureError
from measure.pick import spread_pct, worst


@pytest.mark.parametrize(
    "values, sense, expected",
    [
        ([1, 3, 2], "max", (3, 1)),
        ([3, 1, 2], "max", (3, 0)),
        ([1, 2, 3], "max", (3, 2)),
        ([1, 3, 2], "min", (1, 0)),
        ([3, 1, 2], "min", (1, 1)),
        ([3, 2, 1], "min", (1, 2)),
        ([-1.5, -0.5], "max", (-0.5, 1)),
        ([-0.5, -1.5], "min", (-1.5, 1)),
        ([2, 3, 3], "max", (3, 1)),
        ([2, 1, 1], "min", (1, 1)),
        (np.array([0.2, 0.7, 0.4]), "max", (0.7, 1)),
    ],
)
def test_worst(values, sense, expected):
    assert worst(values, sense) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan, 2.0], [1.0, math.inf], [1.0, None], ["3", "1"], "31"])
def test_worst_bad_values(values):
    with pytest.raises(MeasureError):
        worst(values, "max")


@pytest.mark.parametrize("sense", ["MAX", "largest", None, ""])
def test_worst_bad_sense(sense):
    with pytest.raises(MeasureError):
        worst([1, 2], sense)


@pytest.mark.parametrize("values", [[4.0, 5.0], [5.0, 4.0], [4.5, 5.0, 4.0]])
def test_spread(values):
    assert spread_pct(values) == pytest.approx(25.0, rel=1e-12)


@pytest.mark.parametrize("values", [[], [4.0, 0.0], [-4.0, 5.0], [4.0, math.nan]])
def test_spread_bad_values(values):
    with pytest.raises(MeasureError):
        spread_pct(values)
