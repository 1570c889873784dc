"""Fixed-point order-4 combiner, bit-true reference for the logic.

Every word is a signed integer with FRACTION fractional bits. A product of two words is
rounded back to FRACTION bits by adding half an LSB and shifting right arithmetically
(round half up), and the filter state, the pair-B difference and the output saturate at
WORD bits. The coefficients follow the weight word W (w = W / 2^FRACTION) and change only
when W does, so the logic can form them with a slow divider.
"""

from dataclasses import dataclass

import numpy as np

FRACTION = 12
ONE = 1 << FRACTION
WORD = 20
# the logic holds the weight word at this floor, so that no quotient of its divider overflows
WEIGHT_LOW = 1024


@dataclass(frozen=True)
class Constants:
    """Design constants as words with FRACTION fractional bits."""

    a1_nominal: int = 4226       # 1.0317, stage 2's adder residue c_r = (a1nom - a1)/2
    ratio2: int = 4956           # 1.21, a2 = ratio2 / w
    ratio3: int = 4096           # 1.00, a3 = ratio3 / w
    inter_pair: int = 3385       # K = 1/1.21, c = K w^2
    slope: int = 4098            # B, inter-pair filter 1 + (B w - 1)(1 - z^-1)
    cubic: tuple = (0, 0, 0, 0)  # table on k1 for the cubic part of v2(t)
    leak: int = 0                # E / w_tt, eps = E (1 - w/w_tt) on d2[n-1] in y34
    leak_weight: int = 4237      # w_tt, where eps is 0


# the constants that the logic is built with (rtl/combiner4.sv), from the period map at tt
DESIGN = Constants(a1_nominal=4226, ratio2=4956, ratio3=4096, inter_pair=3385, slope=4091, cubic=(-43, 37, 56, -49),
                   leak=1189, leak_weight=4237)


def word(value):
    """Nearest word of a real constant."""
    return int(np.floor(value * ONE + 0.5))


def rounded(product, shift=FRACTION):
    return (product + (1 << (shift - 1))) >> shift if shift > 0 else product << -shift


def divided(numerator, denominator):
    """Nearest integer to numerator / denominator, halves up, for positive denominators."""
    return (2 * numerator + denominator) // (2 * denominator)


def saturated(value, bits=WORD):
    limit = 1 << (bits - 1)
    return np.clip(value, -limit, limit - 1)


@dataclass(frozen=True)
class Coefficients:
    weight: int
    a1: int
    a2: int
    residue: int
    gain: int
    feedback: int
    pair_b: int
    inter_pair: int
    beta: int
    leak: int


def coefficients(weight, constants=Constants()):
    """Words of the order-4 combiner for one weight word."""
    weight = int(weight)
    if not 0 < weight < 4 * ONE:
        raise ValueError(f"weight word {weight} is outside (0, 4)")
    weight = max(weight, WEIGHT_LOW)
    a1 = divided(ONE * ONE, weight)
    a2 = divided(constants.ratio2 * ONE, weight)
    residue = (constants.a1_nominal - a1) >> 1
    gain = divided(ONE ** 3, a2 * (ONE - residue))
    feedback = divided(ONE * (ONE - a1 - residue), ONE - residue) if ONE - a1 - residue >= 0 else \
        -divided(ONE * (a1 + residue - ONE), ONE - residue)
    pair_b = divided(weight * ONE, constants.ratio3)
    inter_pair = rounded(constants.inter_pair * weight * weight, 2 * FRACTION)
    beta = rounded(constants.slope * weight) - ONE
    leak = rounded(constants.leak * (constants.leak_weight - weight))
    return Coefficients(weight, a1, a2, residue, gain, feedback, pair_b, inter_pair, beta, leak)


def check_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 3 or codes.shape[0] != 4 or codes.shape[2] < 5:
        raise ValueError("codes must be k1..k4 as an array of shape (4, records, samples) with at least 5 samples")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be whole numbers")
    codes = codes.astype(np.int64)
    if codes.min() < 0 or codes.max() > 3:
        raise ValueError("codes must lie in 0 to 3")
    return codes


def combine(codes, weights, constants=Constants(), rule=coefficients, fraction=FRACTION):
    """Order-4 output words for the codes k1..k4 (shape 4 x records x samples).

    weights holds one weight word per sample (or one for the whole record); the coefficients
    in force at sample n are those of weights[n]. The first four outputs of a record are
    not meaningful. rule gives the coefficients of a weight word; fraction below FRACTION
    rounds the state, the products and the output to fewer bits, for the rounding figure.
    """
    codes = check_codes(codes)
    _, records, samples = codes.shape
    weights = np.broadcast_to(np.asarray(weights, dtype=np.int64), (samples,))
    table = np.asarray(constants.cubic, dtype=np.int64)
    k1, k2, k3, k4 = codes

    state = np.zeros(records, dtype=np.int64)
    difference2 = np.zeros(records, dtype=np.int64)
    y12 = np.zeros((3, records), dtype=np.int64)
    y34 = np.zeros((3, records), dtype=np.int64)
    shaped_last = np.zeros(records, dtype=np.int64)
    output = np.zeros((records, samples), dtype=np.int64)
    cache = {}
    for n in range(1, samples):
        w = int(weights[n])
        if w not in cache:
            cache[w] = rule(w, constants)
        c = cache[w]

        # pair A: H' on the stage-2 difference
        last_difference = difference2
        difference2 = (k2[:, n] - k2[:, n - 1]) << FRACTION
        numerator = difference2 - rounded((ONE - c.a2) * last_difference)
        state = saturated(rounded(c.gain * numerator) + rounded(c.feedback * state))
        y12 = np.roll(y12, 1, axis=0)
        y12[0] = saturated((k1[:, n - 1] << FRACTION) - state)

        # pair B, the e1 leak term and the second difference
        y34 = np.roll(y34, 1, axis=0)
        y34[0] = saturated((k3[:, n - 1] << FRACTION) - c.pair_b * (k4[:, n] - k4[:, n - 1])
                           + rounded(c.leak * last_difference))
        shaped = saturated(y34[0] - 2 * y34[1] + y34[2])
        filtered = shaped + rounded(c.beta * (shaped - shaped_last))
        shaped_last = shaped

        cubic = 0
        if n >= 4:
            cubic = table[k1[:, n - 2]] - 2 * table[k1[:, n - 3]] + table[k1[:, n - 4]]
        total = y12[2] + rounded(c.inter_pair * filtered) - rounded(c.weight * cubic)
        if fraction < FRACTION:
            total = rounded(total, FRACTION - fraction) << (FRACTION - fraction)
            state = rounded(state, FRACTION - fraction) << (FRACTION - fraction)
        output[:, n] = saturated(total)
    return output
