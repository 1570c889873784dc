"""Weighted combiner against the plain one on the ideal discrete-time cascade.

A design calculation, not a sign-off figure. At the typical R C product and at the R C
extremes of ss_hot and ff_cold, the timer's count follows R C, w = N / (a1nom N0) is
rounded to the logic's word, and the cascade's codes are combined with that w and with
w = 1. The count is taken both ways off the ideal (floor and ceiling), since the clock
phase at the first crossing decides which one the counter reads.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import sinc2  # noqa: E402
from measure.combine import combine  # noqa: E402
from measure.sndr import sndr_db  # noqa: E402
from model.cascade import FULL_SCALE, run, sine  # noqa: E402
from model.coefficients import AMPLITUDES_DBFS, COUNT, CYCLES, SETTLE, UGB_LOSS, rc_factor  # noqa: E402

A1 = 1.03
A2 = 1.2
CORNERS = ("tt", "ss_hot", "ff_cold")


def weights(corner, count_nominal, a1=A1):
    """w from the lower and the upper count at the corner, and the ideal 1/a1 there."""
    factor = rc_factor(corner)
    effective = a1 * (1 - UGB_LOSS)
    ideal = factor / effective
    counts = (math.floor(count_nominal * factor), math.ceil(count_nominal * factor))
    return [round(256 * count / (effective * count_nominal)) / 256 for count in counts], ideal


def peaks(corner, weight):
    """Lowest over the tones of the peak over amplitude, weighted and plain, with the loop gains of the corner."""
    scale = (1 - UGB_LOSS) / rc_factor(corner)
    x = np.vstack([sine(AMPLITUDES_DBFS, COUNT, cycles, SETTLE + COUNT + 1) for cycles in CYCLES])
    k1, k2 = run(x, A1 * scale, A2 * scale, a1_nominal=A1)
    result = {}
    for name, w in (("weighted", weight), ("plain", 1.0)):
        figures = np.array([sndr_db(combine(k1[row], k2[row], w)[-COUNT:]) for row in range(len(x))])
        figures = figures.reshape(len(CYCLES), len(AMPLITUDES_DBFS))
        result[name] = (figures.max(axis=1).min(), figures.max(axis=1))
    return result


def full_scale(corner, weight):
    scale = (1 - UGB_LOSS) / rc_factor(corner)
    x = sine([0.0], COUNT, CYCLES[1], SETTLE + COUNT + 1)
    k1, k2 = run(x, A1 * scale, A2 * scale, a1_nominal=A1)
    return {name: sndr_db(combine(k1[0], k2[0], w)[-COUNT:]) for name, w in (("weighted", weight), ("plain", 1.0))}


def dc_difference(corner, weight):
    """Largest difference of the sinc2 average, weighted against plain, over DC inputs across the range, in %FS."""
    scale = (1 - UGB_LOSS) / rc_factor(corner)
    levels = 1.5 + FULL_SCALE * np.linspace(-0.95, 0.95, 39)
    x = np.repeat(levels[:, None], sinc2.SETTLE + sinc2.COUNT + 1, axis=1)
    k1, k2 = run(x, A1 * scale, A2 * scale, a1_nominal=A1)
    worst = 0.0
    for row in range(len(levels)):
        plain = sinc2.average(combine(k1[row], k2[row]))
        weighted = sinc2.average(combine(k1[row], k2[row], weight))
        worst = max(worst, abs(weighted - plain) / sinc2.FULL_SCALE_CODES * 100)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--count", type=int, default=50, help="timer count N0 at the typical R C")
    parser.add_argument("--out", type=Path, help="write the table as reStructuredText")
    args = parser.parse_args()

    rows = []
    for corner in CORNERS:
        (low, high), ideal = weights(corner, args.count)
        found = {}
        for w in sorted({low, high}):
            found[w] = (peaks(corner, w), full_scale(corner, w), dc_difference(corner, w))
        worst_w = min(found, key=lambda w: found[w][0]["weighted"][0])
        peak, full, dc = found[worst_w]
        rows.append((corner, ideal, low, high, worst_w, peak, full, dc))
        print(f"{corner}: 1/a1 {ideal:.4f}, w {low:.4f} / {high:.4f}; worst w {worst_w:.4f}: "
              f"weighted {peak['weighted'][0]:.1f} dB ({', '.join(f'{v:.1f}' for v in peak['weighted'][1])}), "
              f"plain {peak['plain'][0]:.1f} dB ({', '.join(f'{v:.1f}' for v in peak['plain'][1])}), "
              f"0 dBFS {full['weighted']:.1f} / {full['plain']:.1f} dB, dc difference {dc:.4f} %FS")
    if args.out:
        write_table(args.out, rows, args.count)


def write_table(path, rows, count):
    head = ["corner", "1/a1", "w (floor, ceiling)", "weighted (dB)", "plain (dB)", "0 dBFS weighted / plain (dB)", "DC difference (%FS)"]
    body = [[corner, f"{ideal:.4f}", f"{low:.4f}, {high:.4f}", f"{peak['weighted'][0]:.1f}", f"{peak['plain'][0]:.1f}",
             f"{full['weighted']:.1f} / {full['plain']:.1f}", f"{dc:.4f}"]
            for corner, ideal, low, high, _, peak, full, dc in rows]
    widths = [max(len(cell) for cell in column) for column in zip(head, *body)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    text = [
        ".. generated by model/weighted.py; do not edit",
        "",
        "Weighted combiner",
        "=================",
        "",
        f"The ideal discrete-time cascade at a1 = {A1}, a2 = {A2} (R C factors and the {UGB_LOSS:.0%} bandwidth loss",
        "as in the loop-gain table), combined with w from the timer's count and with w = 1. The count",
        f"is N0 = {count} at the typical R C and scales with R C; the table takes both the floor and the",
        "ceiling of the ideal count, rounds w = N / (a1nom N0) to eight fractional bits, and gives the worse",
        "of the two. The peaks are the lowest over the three tones of the peak over amplitude (-12 to",
        "0 dBFS), the 0 dBFS column holds the middle tone at full scale, and the DC column the largest",
        "difference of the sinc2 average between the two combiners over 39 DC levels across the range.",
        "This is a design calculation on the discrete-time equivalent, not a sign-off figure.",
        "",
        rule, line(head), rule, *map(line, body), rule,
        "",
    ]
    path.write_text("\n".join(text))


if __name__ == "__main__":
    main()
