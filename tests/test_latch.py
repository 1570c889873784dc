import numpy as np
import pytest

from measure import latch


def test_clean_step_gives_the_midpoint():
    inputs = np.linspace(-10, 10, 41)
    decisions = (inputs < 2.3).astype(int)
    assert latch.trip_point(inputs, decisions) == pytest.approx(2.25)


def test_negative_trip():
    inputs = np.linspace(-10, 10, 41)
    decisions = (inputs < -4.1).astype(int)
    assert latch.trip_point(inputs, decisions) == pytest.approx(-4.25)


def test_dithering_counts_the_high_decisions():
    inputs = np.arange(40.0)
    decisions = np.zeros(40, dtype=int)
    decisions[:15] = 1
    decisions[15:25:2] = 1
    assert latch.trip_point(inputs, decisions) == pytest.approx(19.5)


def test_unresolved_decision_counts_by_its_level():
    inputs = np.arange(20.0)
    decisions = np.zeros(20)
    decisions[:8] = 1
    decisions[8] = 0.5
    assert latch.trip_point(inputs, decisions) == pytest.approx(8.0)


def test_uneven_spacing():
    inputs = [0, 1, 2, 3, 5, 7, 9, 11]
    decisions = [1, 1, 1, 1, 0, 0, 0, 0]
    assert latch.trip_point(inputs, decisions) == pytest.approx(4.0)


@pytest.mark.parametrize("inputs, decisions", [
    (np.arange(10.0), [0, 0, 0, 0, 0, 1, 1, 1, 1, 1]),
    (np.arange(10.0), [1, 1, 1, 1, 1, 1, 1, 1, 0, 0]),
    (np.arange(10.0), [1] * 10),
    (np.arange(10.0)[::-1], [1, 1, 1, 1, 1, 0, 0, 0, 0, 0]),
    (np.arange(10.0), [1, 1, 1, 1, 2, 0, 0, 0, 0, 0]),
    (np.arange(10.0), [1, 1, 1, 1, -0.5, 0, 0, 0, 0, 0]),
    (np.arange(10.0), [1, 1, 0.5, 1, 1, 0, 0, 0, 0, 0]),
    (np.arange(9.0), [1, 1, 1, 1, 1, 0, 0, 0, 0, 0]),
    ([0, 1, 2, np.nan, 4, 5, 6, 7, 8, 9], [1, 1, 1, 1, 1, 0, 0, 0, 0, 0]),
    (np.arange(4.0), [1, 1, 0, 0]),
])
def test_bad_ramps_fail(inputs, decisions):
    with pytest.raises(ValueError):
        latch.trip_point(inputs, decisions)
