"""Writes combiner4_codes.txt: codes k1 to k4 and the order-4 combiner's words for the logic testbench.

The converter record follows the mode schedule of rtl/adc4_logic_tb.sv. Pair B's codes sit on
a rail after reset and after the last change to order 4, as a parked pair B leaves them. The
unit records run the combiner alone at the ends of the weight range, one of them into
saturation.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.cascade import quantize, sine  # noqa: E402

FRACTION = 12
ONE = 1 << FRACTION
WORD = 20
WEIGHT_LOW = 1024


@dataclass(frozen=True)
class Constants:
    a1_nominal: int = 4226
    rho2: int = 4956
    rho3: int = 4096
    inter_pair: int = 3385
    slope: int = 4091
    cubic: tuple = (-43, 37, 56, -49)
    delay: int = 2


def rnd(value, shift=FRACTION):
    return (value + (1 << (shift - 1))) >> shift


def div(numerator, denominator):
    return (2 * numerator + denominator) // (2 * denominator)


def sat(value):
    return max(-(1 << (WORD - 1)), min((1 << (WORD - 1)) - 1, value))


def coefficients(weight, constants):
    """Words of H', the pair-B weight, c and beta for one weight word, as the logic forms them."""
    weight = max(weight, WEIGHT_LOW)
    a1 = div(ONE * ONE, weight)
    a2 = div(constants.rho2 * ONE, weight)
    residue = (constants.a1_nominal - a1) >> 1
    gain = div(ONE ** 3, a2 * (ONE - residue))
    base = ONE - a1 - residue
    feedback = div(abs(base) * ONE, ONE - residue) * (1 if base >= 0 else -1)
    return {
        "weight": weight,
        "a2_term": ONE - a2,
        "gain": gain,
        "feedback": feedback,
        "pair_b": div(weight * ONE, constants.rho3),
        "inter_pair": rnd(constants.inter_pair * weight * weight, 2 * FRACTION),
        "beta": rnd(constants.slope * weight) - ONE,
    }


def combine(k1, k2, k3, k4, weight, constants=Constants()):
    """Order-4 words Y[n] of one record that starts from a cleared state; Y[0] is 0."""
    c = coefficients(weight, constants)
    state = difference_last = shaped_last = 0
    y12 = [0] * (constants.delay + 1)
    y34 = [0, 0, 0]
    output = [0]
    for n in range(1, len(k1)):
        difference = k2[n] - k2[n - 1]
        numerator = difference * ONE - c["a2_term"] * difference_last
        difference_last = difference
        state = sat(rnd(c["gain"] * numerator) + rnd(c["feedback"] * state))
        y12 = [sat(k1[n - 1] * ONE - state)] + y12[:-1]
        y34 = [sat(k3[n - 1] * ONE - c["pair_b"] * (k4[n] - k4[n - 1]))] + y34[:-1]
        shaped = sat(y34[0] - 2 * y34[1] + y34[2])
        filtered = shaped + rnd(c["beta"] * (shaped - shaped_last))
        shaped_last = shaped
        table = 0
        if n >= 4:
            table = constants.cubic[k1[n - 2]] - 2 * constants.cubic[k1[n - 3]] + constants.cubic[k1[n - 4]]
        output.append(sat(y12[-1] + rnd(c["inter_pair"] * filtered) - rnd(c["weight"] * table)))
    return output


def cascade4(x, a1, a2, a1_nominal):
    """k1 to k4 of two swing-suppression pairs, pair B on pair A's last quantization error."""
    count = len(x)
    k = np.zeros((4, count), dtype=int)
    u = np.full(4, 1.5)
    for n in range(count):
        k[:, n] = quantize(u)
        error1 = k[0, n] - u[0]
        error2 = u[1] - k[1, n]
        error3 = k[2, n] - u[2]
        residue = (a1_nominal - a1) * (x[n] - k[0, n]) / 2
        u[3] += a2 * (1.5 + error3 - k[3, n])
        u[2] += a1 * (1.5 + error2 - k[2, n])
        u[1] += a2 * (1.5 + error1 - k[1, n] + residue)
        u[0] += a1 * (x[n] - k[0, n])
    return k


# mode schedule of the converter record, in samples from the first sample_clk after reset:
# first sample of the order-4 path in each stretch, the sample after it, and the weight word in
# force. After reset pair B runs from sample 1, but the path waits for the coefficients of the
# reset weight, which the logic's divider gives from sample 22 on.
A1 = 1.03
WEIGHT_RESET = 3977
WEIGHT_MEASURED = 5010
SAMPLES = 2600
STRETCHES = ((22, 2001, WEIGHT_RESET), (2151, 2301, WEIGHT_MEASURED), (2401, 2600, ONE))
PAIR_B_ON = ((1, 2001), (2151, 2301), (2401, 2600))
RAILS = ((1, 13, 3, 3), (2401, 2441, 0, 3))

UNIT_WEIGHTS = (("lowest", 1024), ("below_range", 700), ("ss_hot", 5500), ("ff_cold", 3170), ("highest", 16383))
UNIT_SAMPLES = 300


def converter_codes():
    x = sine([-1.0], SAMPLES, 13)[0]
    k = cascade4(x, A1 * 0.98, 1.21 * A1 * 0.98, A1)
    for first, after, k3, k4 in RAILS:
        k[2, first:after] = k3
        k[3, first:after] = k4
    return k


def main():
    lines = ["# written by tests/cases/combiner4_codes.py: record NAME WEIGHT SAMPLES, then a line a sample",
             "# k1 k2 k3 k4 W Y, W the weight word of the order-4 word Y (0 where no order-4 word is due)"]

    k = converter_codes()
    weights = [0] * SAMPLES
    words = [0] * SAMPLES
    for first, after, weight in STRETCHES:
        # a parked pair B's codes read 0
        codes = [list(row[first - 1:after]) for row in k]
        if not any(on <= first - 1 < off for on, off in PAIR_B_ON):
            codes[2][0] = codes[3][0] = 0
        for n, word in enumerate(combine(*codes, weight)[1:], start=first):
            weights[n], words[n] = weight, word
    lines.append(f"record converter 0 {SAMPLES}")
    lines += [f"{a} {b} {c} {d} {w} {y}" for a, b, c, d, w, y in zip(*k, weights, words)]

    generator = np.random.default_rng(4)
    for name, weight in UNIT_WEIGHTS:
        if name == "highest":
            # pair B between its ends, the largest second difference there is
            codes = np.zeros((4, UNIT_SAMPLES), dtype=int)
            codes[0] = generator.integers(0, 4, UNIT_SAMPLES)
            codes[1] = generator.integers(0, 4, UNIT_SAMPLES)
            codes[2] = 3 * (np.arange(UNIT_SAMPLES) % 2)
            codes[3] = 3 - codes[2]
        else:
            codes = generator.integers(0, 4, (4, UNIT_SAMPLES))
        words = combine(*[list(row) for row in codes], weight)
        lines.append(f"record {name} {weight} {UNIT_SAMPLES}")
        lines += [f"{a} {b} {c} {d} {weight} {y}" for a, b, c, d, y in zip(*codes, words)]

    (Path(__file__).parent / "combiner4_codes.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
