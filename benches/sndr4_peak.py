"""model4 bench: block runs of both pairs at the corner, then the model of adc4 in order 4 over level and tone."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import blocks, converter  # noqa: E402
from benches.sndr_peak import AGREEMENT_DB, CYCLES, SETTLE, SEEDS, START_SPAN  # noqa: E402
from measure.sndr import sndr_db  # noqa: E402
from model import run as model  # noqa: E402
from model.combiner4 import DESIGN, combine  # noqa: E402

COUNT = 65536
AMPLITUDES_DBFS = (-6.0, -4.0, -3.0, -2.0, -1.5, -1.0, -0.5, 0.0)
# the seeds' records are twice the grid's, since the fourth-order floor spreads more between seeds
LONG = 2
# The combiner's state forgets the samples before the record within a few samples, and the logic
# takes about 22 samples to bring in the coefficients of a new weight, so the codes are held to
# the reference wherever the weight has stood for this many samples.
CHECK_AFTER = 64


def checked(codes, folder):
    """The record after SETTLE: weight_ready high, w moving by one step at most, and every code
    equal to the bit-true reference combiner on the same k1 to k4 and weights."""
    if not np.all(codes["ready"][SETTLE:] == 1):
        raise converter.RunFailed(f"weight_ready is low within the record in {folder}")
    words = np.rint(codes["weight"] * model.FRACTION).astype(np.int64)
    if np.any(np.abs(np.diff(words[SETTLE:])) > 1):
        raise converter.RunFailed(f"the weight steps by more than 1/{model.FRACTION} within a record in {folder}")
    ks = np.array([codes[f"k{stage}"] for stage in (1, 2, 3, 4)], dtype=np.int64)[:, None, :]
    # the logic loads the order-4 word one sample after the order-2 one, so each code closes the
    # sample before the one whose k1 to k4 and weight share its line
    expected = np.concatenate([[np.nan], combine(ks, words, DESIGN)[0][:-1] / model.FRACTION])
    changes = np.flatnonzero(np.diff(words)) + 1
    settled = np.ones(len(words), dtype=bool)
    settled[:SETTLE + CHECK_AFTER] = False
    for change in changes:
        settled[change:change + CHECK_AFTER + 1] = False
    differ = settled & (expected != codes["y"])
    if np.any(differ):
        first = int(np.flatnonzero(differ)[0])
        raise converter.RunFailed(f"the logic's code {codes['y'][first]} differs from the reference's {expected[first]} "
                                  f"at code {first} in {folder}")
    if np.count_nonzero(settled) < (len(words) - SETTLE) // 2:
        raise converter.RunFailed(f"fewer than half the codes of the record in {folder} could be held to the reference")
    return codes["y"][SETTLE:], codes["weight"][SETTLE:]


def record(folder, parameters, dbfs, cycles, seed, length=1):
    count = COUNT * length
    draw = np.random.default_rng(seed)
    phase, start = draw.uniform(0, 2 * np.pi), tuple(draw.uniform(-START_SPAN, START_SPAN, 2))
    codes = model.run(folder, parameters, SETTLE + count, amplitude=model.amplitude_volts(dbfs),
                      cycles=cycles * length + (length > 1), count=count, seed=seed, phase=phase, start=start,
                      order4=1)
    y, weights = checked(codes, folder)
    return sndr_db(y), float(weights[-1])


def peak(folder, parameters, cycles):
    """Peak over amplitude at one tone: the grid on the first seed, then three seeds of longer
    records at the best amplitude, which must agree within AGREEMENT_DB."""
    grid = {dbfs: record(folder, parameters, dbfs, cycles, SEEDS[0])[0] for dbfs in AMPLITUDES_DBFS}
    best = max(grid, key=grid.get)
    seeds = [record(folder, parameters, best, cycles, seed, LONG) for seed in SEEDS]
    figures = [figure for figure, _ in seeds]
    spread = max(figures) - min(figures)
    if spread > AGREEMENT_DB:
        raise converter.RunFailed(f"{cycles} cycles at {best:+.1f} dBFS: the seeds spread over {spread:.2f} dB, "
                                  f"above {AGREEMENT_DB} dB")
    codes = len(grid) * (COUNT + SETTLE) + len(SEEDS) * (COUNT * LONG + SETTLE)
    return float(np.mean(figures)), best, spread, grid, [weight for _, weight in seeds], codes


def main():
    where = converter.corner()
    started = os.times()
    timing = {}
    parameters = blocks.parameters(where, timing)
    parameters.update(blocks.pair_b_parameters(where, parameters, timing))
    finished = os.times()
    for name in sorted(parameters):
        print(f"block_{name} = {parameters[name]:.6g}")

    began = time.perf_counter()
    codes = 0
    results = {}
    for cycles in CYCLES:
        results[cycles] = peak(where["folder"] / "model4", parameters, cycles)
        codes += results[cycles][-1]
    wall = time.perf_counter() - began

    with (where["folder"] / "sweep4.txt").open("w") as table:
        table.write("# cycles dbfs sndr_db (seed 1, order 4)\n")
        for cycles, (_, _, _, grid, _, _) in results.items():
            for dbfs in sorted(grid):
                table.write(f"{cycles} {dbfs:g} {grid[dbfs]:.3f}\n")
    weights = [weight for result in results.values() for weight in result[4]]
    for cycles, (value, best, spread, _, _, _) in results.items():
        print(f"sndr4_{cycles}_db = {value:.3f}")
        print(f"amplitude4_{cycles}_dbfs = {best:.1f}")
        print(f"seed_spread4_{cycles}_db = {spread:.3f}")
    print(f"weight_min = {min(weights):.5f}")
    print(f"weight_max = {max(weights):.5f}")
    print(f"sndr4_peak_db = {min(result[0] for result in results.values()):.3f}")
    print(f"model_codes = {codes}")
    print(f"model_codes_per_s = {codes / wall:.0f}")
    print(f"block_cpu_s = {sum(finished[:4]) - sum(started[:4]):.1f}")


if __name__ == "__main__":
    converter.run_bench("model4", main)
