import numpy as np


def combine(k1, k2, weight=1.0):
    """y[n] = k1[n-1] - w (k2[n] - k2[n-1]), from the first sample that has a predecessor.

    weight is w, 1 for the plain combiner.
    """
    k1 = np.asarray(k1, dtype=float)
    k2 = np.asarray(k2, dtype=float)
    if k1.shape != k2.shape or k1.ndim != 1 or len(k1) < 2:
        raise ValueError("k1 and k2 must be equal-length code sequences of two or more samples")
    if not np.isfinite(weight) or weight <= 0:
        raise ValueError(f"weight {weight} is not a positive number")
    return k1[:-1] - weight * (k2[1:] - k2[:-1])

