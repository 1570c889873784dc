import numpy as np
import pytest

from benches import converter
from benches.sine import weight_range
from model import run as model

STEP = 1 / model.FRACTION


def test_single_steps_pass_with_their_range():
    weights = np.array([4225, 4225, 4226, 4226, 4225]) * STEP
    assert weight_range(weights, "model") == (4225 * STEP, 4226 * STEP)


def test_still_weight():
    assert weight_range(np.full(8, 1.03), "transistor") == (1.03, 1.03)


def test_two_steps_at_once_are_refused():
    weights = np.array([4225, 4227]) * STEP
    with pytest.raises(converter.RunFailed, match="more than 1/4096"):
        weight_range(weights, "transistor")
