"""model bench: block runs at the corner, then the real-number model over an amplitude sweep."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import blocks, converter  # noqa: E402
from measure.combine import combine  # noqa: E402
from measure.sndr import sndr_db  # noqa: E402
from model import run as model  # noqa: E402

# tones near 16, 48 and 63 kHz on fixed bins; the third harmonic of the last falls in the band's top bins
COUNT = 65536
CYCLES = (171, 511, 681)
AMPLITUDES_DBFS = (-8.0, -6.0, -4.0, -3.0, -2.0, -1.5, -1.0, -0.5, 0.0)
# past full scale for the datasheet's curve only, until the SNDR falls
OVERLOAD_DBFS = (0.5, 1.0, 1.5, 2.0, 3.0)
SEEDS = (1, 2, 3)
# each seed also draws the sine's phase and both integrators' start within this of vcm
START_SPAN = 0.1
AGREEMENT_DB = 0.5

# The grid finds the best amplitude on one seed, and the peak is then taken on three seeds with
# four times the record, on the same tones to within 6 Hz. At 65536 codes three seeds spread over
# up to 0.64 dB at ss_hot near 0 dBFS, at 131072 codes over up to 0.47 dB.
LONG = 4
# the first timer measurement loads w about 290 samples after reset
SETTLE = 400


def record(folder, parameters, dbfs, cycles, seed, length=1):
    """SNDR of one coherent record with the logic's weighted combiner and with the plain one, and
    the weight that the combiner used throughout it.

    The plain figure combines the same run's codes k1 and k2 with w = 1, which is what the logic's
    plain input selects; the weighted codes must equal the same combination with the logic's w.
    """
    count = COUNT * length
    draw = np.random.default_rng(seed)
    phase, start = draw.uniform(0, 2 * np.pi), tuple(draw.uniform(-START_SPAN, START_SPAN, 2))
    codes = model.run(folder, parameters, SETTLE + count, amplitude=model.amplitude_volts(dbfs),
                      cycles=cycles * length + (length > 1), count=count, seed=seed, phase=phase, start=start)
    weights = codes["weight"][SETTLE:]
    if np.ptp(weights):
        raise converter.RunFailed(f"the weight moves from {weights.min():.4f} to {weights.max():.4f} within a record in {folder}")
    k1, k2 = codes["k1"][SETTLE - 1:], codes["k2"][SETTLE - 1:]
    if np.any(combine(k1, k2, weights[0]) != codes["y"][SETTLE:]):
        raise converter.RunFailed(f"the logic's codes differ from k1[n-1] - w (k2[n] - k2[n-1]) in {folder}")
    return {"weighted": sndr_db(codes["y"][SETTLE:]), "plain": sndr_db(combine(k1, k2))}, float(weights[0])


def peaks(folder, parameters, cycles):
    """Peak over amplitude at one tone for each combiner: the grid on the first seed, then three
    seeds of long records at each combiner's best amplitude, which must agree within AGREEMENT_DB."""
    records = {}

    def figures(dbfs, seed, length):
        if (dbfs, seed, length) not in records:
            records[dbfs, seed, length] = record(folder, parameters, dbfs, cycles, seed, length)
        return records[dbfs, seed, length][0]

    grid = {dbfs: figures(dbfs, SEEDS[0], 1) for dbfs in AMPLITUDES_DBFS + OVERLOAD_DBFS}
    result = {}
    for label in ("weighted", "plain"):
        best = max(AMPLITUDES_DBFS, key=lambda dbfs: grid[dbfs][label])
        seeds = [figures(best, seed, LONG)[label] for seed in SEEDS]
        spread = max(seeds) - min(seeds)
        if spread > AGREEMENT_DB:
            raise converter.RunFailed(f"{label}, {cycles} cycles at {best:+.1f} dBFS: the seeds spread over {spread:.2f} dB, "
                                      f"above {AGREEMENT_DB} dB")
        result[label] = (float(np.mean(seeds)), best, spread, {dbfs: grid[dbfs][label] for dbfs in grid})
    weights = {weight for _, weight in records.values()}
    if len(weights) != 1:
        raise converter.RunFailed(f"the records of {cycles} cycles hold different weights {sorted(weights)}")
    codes = sum(COUNT * length + SETTLE for _, _, length in records)
    return result, weights.pop(), codes


def main():
    where = converter.corner()
    started = os.times()
    parameters = blocks.parameters(where)
    finished = os.times()
    block_cpu = sum(finished[:4]) - sum(started[:4])
    for name in sorted(parameters):
        print(f"block_{name} = {parameters[name]:.6g}")

    folder = where["folder"] / "model"
    codes = 0
    began = time.perf_counter()
    results = {}
    for cycles in CYCLES:
        found, weight, count = peaks(folder, parameters, cycles)
        for label, figures in found.items():
            results[label, cycles] = figures
        codes += count
    wall = time.perf_counter() - began

    sweep = where["folder"] / "sweep.txt"
    with sweep.open("w") as table:
        table.write("# combiner cycles dbfs sndr_db (seed 1)\n")
        for (label, cycles), (_, _, _, figures) in results.items():
            for dbfs in sorted(figures):
                table.write(f"{label} {cycles} {dbfs:g} {figures[dbfs]:.3f}\n")

    for (label, cycles), (value, best, spread, _) in results.items():
        print(f"sndr_{label}_{cycles}_db = {value:.3f}")
        print(f"amplitude_{label}_{cycles}_dbfs = {best:.1f}")
        print(f"seed_spread_{label}_{cycles}_db = {spread:.3f}")
    # a1 from R and C alone: a DAC step of vrefp - vrefn for T/4 against a ladder step of (vrefp - vrefn)/8
    a1 = 2 * converter.PERIOD / ((parameters["rd1"] + 0.5 * (parameters["dac_ron_high"] + parameters["dac_ron_low"])) * parameters["c1"])
    # the replica's charge time between the taps in clock periods, which the logic counts
    crossing = parameters["timer_tau"] * np.log((parameters["vrefp"] - parameters["t9"]) / (parameters["vrefp"] - parameters["t15"]))
    print(f"timer_periods = {crossing / (converter.CLOCK):.3f}")
    print(f"weight = {weight:.5f}")
    print(f"weight_rc = {1 / a1:.5f}")
    print(f"sndr_peak_plain_db = {min(results['plain', cycles][0] for cycles in CYCLES):.3f}")
    print(f"sndr_peak_db = {min(results['weighted', cycles][0] for cycles in CYCLES):.3f}")
    print(f"model_codes = {codes}")
    print(f"model_codes_per_s = {codes / wall:.0f}")
    print(f"block_cpu_s = {block_cpu:.1f}")


if __name__ == "__main__":
    converter.run_bench("model", main)
