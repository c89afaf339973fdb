import math

import pytest

from measure.drift import drift_figures
from measure.spectrum import MeasureError


def record(steps, samples=4, instants=3):
    """Held values: sample k moves by steps[k] at every instant after the first."""
    held = []
    for k in range(samples):
        for instant in range(instants):
            held.append(1.0 + 0.1 * k + instant * steps[k])
    return held


def test_a_common_step_is_no_drift():
    figures = drift_figures(record([2e-3] * 4), 3)
    assert figures["rms"] == pytest.approx(0.0, abs=1e-15)


def test_known_drift_rms_and_its_instant():
    # drifts of +d and -d about the mean at the second instant, +2d and -2d at the third
    d = 1e-4
    figures = drift_figures(record([d, -d, d, -d]), 3)
    assert figures["rms"] == pytest.approx(math.sqrt((4 * d * d + 4 * 4 * d * d) / 8))
    assert figures["peak"] == pytest.approx(2 * d)
    assert figures["peak_instant"] == 3


def test_the_larger_drift_is_found_in_either_order():
    first = drift_figures(record([1e-4, -1e-4, 3e-4, -3e-4], instants=2), 2)
    second = drift_figures(record([3e-4, -3e-4, 1e-4, -1e-4], instants=2), 2)
    assert first["peak"] == pytest.approx(3e-4) == second["peak"]


def test_a_record_that_does_not_divide_fails():
    with pytest.raises(MeasureError):
        drift_figures([1.0] * 11, 10)


def test_an_empty_record_fails():
    with pytest.raises(MeasureError):
        drift_figures([], 10)
