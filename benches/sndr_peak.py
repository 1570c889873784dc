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
from measure.weight import reference_weight  # noqa: E402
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
# eight times the record, on the same tones to within 6 Hz. Seeds that also draw the sine's
# phase and the start state spread over 0.51 dB at ss_hot on 262144 codes.
LONG = 8
# the timer's first average of 32 runs loads w about 2060 samples after reset
SETTLE = 2200
# the record for the reference weight: -6 dBFS at the middle tone, long, since w_ref from 65536
# codes spread over 0.6 % between seeds and from 262144 over 0.16 %
REFERENCE_DBFS = -6.0
REFERENCE_CYCLES = 511
STEP = 1 / model.FRACTION


def checked_weights(codes, folder):
    """The weight of each code after SETTLE, which may move by one step of the word at a time, and
    the codes must equal k1[n-1] - w[n] (k2[n] - k2[n-1]) with it."""
    weights = codes["weight"][SETTLE:]
    if np.any(np.abs(np.diff(weights)) > STEP * 1.0001):
        raise converter.RunFailed(f"the weight steps by more than 1/{model.FRACTION} within a record in {folder}")
    k1, k2 = codes["k1"][SETTLE - 1:], codes["k2"][SETTLE - 1:]
    if np.any(k1[:-1] - weights * np.diff(k2) != codes["y"][SETTLE:]):
        raise converter.RunFailed(f"the logic's codes differ from k1[n-1] - w (k2[n] - k2[n-1]) in {folder}")
    return weights


def record(folder, parameters, dbfs, cycles, seed, length=1):
    """SNDR of one coherent record with the logic's weighted combiner and with the plain one, and
    the weight at the record's end.

    The plain figure combines the same run's codes k1 and k2 with w = 1, which is what the logic's
    plain input selects.
    """
    count = COUNT * length
    draw = np.random.default_rng(seed)
    phase, start = draw.uniform(0, 2 * np.pi), tuple(draw.uniform(-START_SPAN, START_SPAN, 2))
    codes = model.run(folder, parameters, SETTLE + count, amplitude=model.amplitude_volts(dbfs),
                      cycles=cycles * length + (length > 1), count=count, seed=seed, phase=phase, start=start)
    weights = checked_weights(codes, folder)
    k1, k2 = codes["k1"][SETTLE - 1:], codes["k2"][SETTLE - 1:]
    return {"weighted": sndr_db(codes["y"][SETTLE:]), "plain": sndr_db(combine(k1, k2))}, float(weights[-1])


def weight_reference(folder, parameters):
    """The logic's weight at the end of one record and w_ref from the same record."""
    count = COUNT * LONG
    codes = model.run(folder, parameters, SETTLE + count, amplitude=model.amplitude_volts(REFERENCE_DBFS),
                      cycles=REFERENCE_CYCLES * LONG + 1, count=count, seed=SEEDS[0])
    weights = checked_weights(codes, folder)
    tone = (REFERENCE_CYCLES * LONG + 1) / (count * converter.PERIOD)
    reference = reference_weight(codes["k1"][SETTLE:], codes["k2"][SETTLE:], codes["u1"][SETTLE:], tone_hz=tone)
    return float(weights[-1]), reference, float(weights.min()), float(weights.max())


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
    weights = [weight for _, weight in records.values()]
    codes = sum(COUNT * length + SETTLE for _, _, length in records)
    return result, weights, codes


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
    final_weights = []
    for cycles in CYCLES:
        found, weights, count = peaks(folder, parameters, cycles)
        for label, figures in found.items():
            results[label, cycles] = figures
        final_weights += weights
        codes += count
    weight, weight_ref, lowest, highest = weight_reference(where["folder"] / "reference", parameters)
    codes += COUNT * LONG + SETTLE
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
    print(f"weight_ref = {weight_ref:.5f}")
    print(f"weight_error_pct = {100 * (weight / weight_ref - 1):.4f}")
    print(f"weight_record_min = {min(final_weights + [lowest]):.5f}")
    print(f"weight_record_max = {max(final_weights + [highest]):.5f}")
    print(f"weight_rc = {1 / a1:.5f}")
    print(f"sndr_peak_plain_db = {min(results['plain', cycles][0] for cycles in CYCLES):.3f}")
    print(f"sndr_peak_db = {min(results['weighted', cycles][0] for cycles in CYCLES):.3f}")
    print(f"model_codes = {codes}")
    print(f"model_codes_per_s = {codes / wall:.0f}")
    print(f"block_cpu_s = {block_cpu:.1f}")


if __name__ == "__main__":
    converter.run_bench("model", main)
