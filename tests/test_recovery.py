import numpy as np
import pytest

from benches import converter

START = 1.8e-6


def trace(back, points=2001, stop=6e-6):
    """A rail at 1.84 V after the start, falling to vcm with a small ripple at time back."""
    time = np.linspace(0, stop, points)
    values = np.where(time < back, 1.84, 0.9 + 0.05 * np.sin(2 * np.pi * 1e6 * time))
    values[time < START] = 0.9
    return time, values


def test_recovery_is_the_return_into_range():
    time, values = trace(back=4.5e-6)
    assert converter.recovery(time, values, 0.9, 0.3, START) == pytest.approx(4.5e-6, abs=4e-9)


def test_the_last_excursion_counts():
    time, values = trace(back=3.0e-6)
    values[(time > 4.0e-6) & (time < 4.2e-6)] = 0.4
    assert converter.recovery(time, values, 0.9, 0.3, START) == pytest.approx(4.2e-6, abs=4e-9)
    values[(time > 4.0e-6) & (time < 4.2e-6)] = 1.4
    assert converter.recovery(time, values, 0.9, 0.3, START) == pytest.approx(4.2e-6, abs=4e-9)


def test_a_trace_in_range_recovers_at_the_start():
    time, values = trace(back=0)
    assert converter.recovery(time, values, 0.9, 0.3, START) == START


def test_no_return_or_no_trace_fails():
    time, values = trace(back=7e-6)
    with pytest.raises(converter.RunFailed):
        converter.recovery(time, values, 0.9, 0.3, START)
    with pytest.raises(converter.RunFailed):
        converter.recovery(time[:10], values[:10], 0.9, 0.3, START)
    values[1500] = np.nan
    with pytest.raises(converter.RunFailed):
        converter.recovery(time, values, 0.9, 0.3, START)
