import numpy as np
import pytest

from measure.weight import reference_weight

COUNT = 65536


def cascade(a1, seed=1):
    """k1 = x + (1 - z^-1) e1, and k2 stepping by a1 (1 - z^-1) e1 one sample later plus noise of
    its own, so that w_ref = 1/a1."""
    generator = np.random.default_rng(seed)
    error = generator.uniform(-0.5, 0.5, COUNT)
    signal = 0.8 * np.sin(2 * np.pi * 511 * np.arange(COUNT) / COUNT)
    shaped = error - np.concatenate([[0.0], error[:-1]])
    k1 = signal + shaped
    u1 = k1 + error
    steps = a1 * shaped[:-1] + 0.25 * np.diff(generator.uniform(-0.5, 0.5, COUNT))
    k2 = np.concatenate([[0.0], np.cumsum(steps)])
    return k1, k2, u1


@pytest.mark.parametrize("a1", [0.8, 1.03, 1.3])
def test_the_weight_is_the_reciprocal_loop_gain(a1):
    k1, k2, u1 = cascade(a1)
    assert reference_weight(k1, k2, u1, tone_hz=511 / COUNT * 6.144e6) == pytest.approx(1 / a1, rel=3e-3)


def test_a_reversed_difference_gives_a_negative_weight():
    k1, k2, u1 = cascade(1.03)
    assert reference_weight(k1, -k2, u1, tone_hz=511 / COUNT * 6.144e6) == pytest.approx(-1 / 1.03, rel=3e-3)


def test_unequal_or_short_inputs_fail():
    k1, k2, u1 = cascade(1.03)
    with pytest.raises(ValueError):
        reference_weight(k1, k2[:-1], u1)
    with pytest.raises(ValueError):
        reference_weight(k1[:1000], k2[:1000], u1[:1000])
    u1[5] = np.nan
    with pytest.raises(ValueError):
        reference_weight(k1, k2, u1)
