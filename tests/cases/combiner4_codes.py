"""Writes combiner4_codes.txt: codes k1 to k4 and the order-4 combiner's words for the logic testbench.

The converter record follows the mode schedule of rtl/adc4_logic_tb.sv. Pair B's codes sit on
a rail after reset and after the last change to order 4, as a parked pair B leaves them. The
unit records run the combiner alone at the ends of the weight range, one of them into
saturation.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import combiner4  # noqa: E402
from model.cascade import quantize, sine  # noqa: E402
from model.combiner4 import DESIGN, ONE  # noqa: E402


def combine(k1, k2, k3, k4, weight, constants=DESIGN):
    """Order-4 words Y[n] of one record that starts from a cleared state; Y[0] is 0."""
    return [int(value) for value in combiner4.combine(np.array([k1, k2, k3, k4])[:, None, :], weight, constants)[0]]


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
