"""Ideal discrete-time equivalent of the two-stage swing-suppression modulator."""

import numpy as np

FULL_SCALE = 0.4 * 1.07 / 0.3


def quantize(u):
    return (u > 0.5).astype(float) + (u > 1.5) + (u > 2.5)


def run(x, a1, a2, a1_nominal=None):
    """Codes k1, k2 of the cascade for the input x in code units (midscale 1.5).

    x may be 2-D (records by row); each row runs as its own converter.  With a1_nominal
    given, stage 2 also sees the residue (a1_nominal - a1) (x - k1) / 2 that the adder
    leaves when the stage-1 slope differs from the one its resistors were sized for.
    """
    x = np.atleast_2d(np.asarray(x, dtype=float))
    a1_nominal = a1 if a1_nominal is None else a1_nominal
    u1 = np.full(x.shape[0], 1.5)
    u2 = np.full(x.shape[0], 1.5)
    k1 = np.empty_like(x)
    k2 = np.empty_like(x)
    for n in range(x.shape[1]):
        k1[:, n] = quantize(u1)
        k2[:, n] = quantize(u2)
        e1 = k1[:, n] - u1
        residue = (a1_nominal - a1) * (x[:, n] - k1[:, n]) / 2
        u2 = u2 + a2 * (1.5 + e1 - k2[:, n] + residue)
        u1 = u1 + a1 * (x[:, n] - k1[:, n])
    return k1, k2


def sine(amplitude_dbfs, count, cycles, length=None):
    """Input rows in code units, one row for each amplitude, cycles in every count samples."""
    amplitude = FULL_SCALE * 10 ** (np.atleast_1d(amplitude_dbfs) / 20)
    phase = 2 * np.pi * cycles * np.arange(count if length is None else length) / count
    return 1.5 + amplitude[:, None] * np.sin(phase)[None, :]
