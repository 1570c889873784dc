"""A sine through the model at one corner, from that corner's block runs: codes and spectrum."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import blocks, converter  # noqa: E402
from benches.sine import SETTLE, plot, weight_range  # noqa: E402
from measure.sndr import coherent_frequency, sndr_db  # noqa: E402
from model import run as model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=8192, help="codes in the record after settling")
    parser.add_argument("--dbfs", type=float, default=-6.0)
    parser.add_argument("--target", type=float, default=48e3, help="tone frequency, moved to the nearest odd bin")
    parser.add_argument("--out", type=Path, default=Path("build/sim"))
    args = parser.parse_args()

    where = converter.corner()
    frequency = coherent_frequency(args.target, args.count, 1 / converter.PERIOD)
    cycles = round(frequency * converter.PERIOD * args.count)
    args.out.mkdir(parents=True, exist_ok=True)

    parameters = blocks.parameters(where)
    codes = model.run(where["folder"] / "model", parameters, SETTLE + args.count,
                      amplitude=model.amplitude_volts(args.dbfs), cycles=cycles, count=args.count)
    record = codes["y"][SETTLE:]
    np.savetxt(args.out / f"model_codes_{where['name']}.txt", np.column_stack([record, codes["weight"][SETTLE:]]),
               fmt="%.8f", header="y weight, model")
    figure = sndr_db(record)
    plot([(f"model, {figure:.1f} dB", record)], args.out / f"model_spectrum_{where['name']}.png",
         f"{where['name']}, {args.dbfs:g} dBFS at {frequency / 1e3:.1f} kHz, {args.count} codes, model from block runs")
    print(f"frequency_khz = {frequency / 1e3:.3f}")
    lowest, highest = weight_range(codes["weight"][SETTLE:], "model")
    print(f"weight_min = {lowest:.5f}")
    print(f"weight_max = {highest:.5f}")
    print(f"model_sndr_db = {figure:.2f}")


if __name__ == "__main__":
    converter.run_bench("model_sine", main)
