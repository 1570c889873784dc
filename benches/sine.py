"""A sine through the whole converter and through the model at one corner: codes and spectra."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import converter  # noqa: E402
from measure.sndr import coherent_frequency, harmonics_dbc, sndr_db, spectrum  # noqa: E402

# the timer's first average of 32 runs loads w about 2060 samples after reset; the record starts after it
SETTLE = 2200
FULL_SCALE_CODES = 0.4 * 1.07 / 0.3


def weight_range(weights, source):
    """Lowest and highest weight of a record. The logic moves w by one step of its word after
    each average of the timer, so a record may hold single steps but no larger move."""
    from model import run as model

    weights = np.asarray(weights, dtype=float)
    if len(weights) and np.any(np.abs(np.diff(weights)) > 1.0001 / model.FRACTION):
        raise converter.RunFailed(f"the {source} record's weight moves by more than 1/{model.FRACTION} at once "
                                  f"(from {weights.min():.5f} to {weights.max():.5f})")
    return float(weights.min()), float(weights.max())


def plot(records, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, codes in records:
        power = spectrum(codes)
        frequency = np.arange(len(power)) / converter.PERIOD / len(codes)
        axes.semilogx(frequency[1:] / 1e3, 10 * np.log10(power[1:] / FULL_SCALE_CODES ** 2 * 2 + 1e-30),
                      linewidth=0.8, label=label)
    axes.axvline(192, color="grey", linestyle=":")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def transistors(where, frequency, amplitude, count, out):
    start = converter.RESET_RELEASE + (converter.FIRST_CODE + 3) * converter.PERIOD
    stop = converter.RESET_RELEASE + (converter.FIRST_CODE + SETTLE + count + 8) * converter.PERIOD
    source = f"sin({where['vcm']:g} {amplitude:g} {frequency:g} {start:g} 0)"
    folder = where["folder"] / "sine"
    cpu = converter.simulate(folder, converter.deck(where, source, stop, title="whole converter with a sine"), minutes=300)
    codes, _, weights = converter.codes(folder, where["vdd"], weight=True)
    record, weights = codes[SETTLE:SETTLE + count], weights[SETTLE:SETTLE + count]
    if len(record) < count:
        raise converter.RunFailed(f"{len(record)} codes after settling, {count} asked for")
    weight_range(weights, "transistor")
    np.savetxt(out / f"codes_{where['name']}.txt", np.column_stack([record, weights]), fmt="%.8f",
               header="y weight, transistors")
    for name, value in converter.statistics(folder).items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    return record, weights


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=2048, help="codes in the record after settling")
    parser.add_argument("--dbfs", type=float, default=-6.0)
    parser.add_argument("--target", type=float, default=48e3, help="tone frequency, moved to the nearest odd bin")
    parser.add_argument("--out", type=Path, default=Path("build/sim"))
    parser.add_argument("--model-only", action="store_true", help="reuse the transistor record saved in --out")
    args = parser.parse_args()

    where = converter.corner()
    frequency = coherent_frequency(args.target, args.count, 1 / converter.PERIOD)
    cycles = round(frequency * converter.PERIOD * args.count)
    amplitude = 0.4 * 10 ** (args.dbfs / 20)
    args.out.mkdir(parents=True, exist_ok=True)
    if args.model_only:
        saved = np.loadtxt(args.out / f"codes_{where['name']}.txt")
        record, weights = saved[:, 0], saved[:, 1]
    else:
        record, weights = transistors(where, frequency, amplitude, args.count, args.out)

    # imported here, so that a transistor record is saved whatever the model's state
    from benches import blocks
    from model import run as model

    parameters = blocks.parameters(where)
    codes = model.run(where["folder"] / "model", parameters, SETTLE + args.count, amplitude=amplitude,
                      cycles=cycles, count=args.count, seed=1)
    modelled = codes["y"][SETTLE:]
    np.savetxt(args.out / f"model_codes_{where['name']}.txt", np.column_stack([modelled, codes["weight"][SETTLE:]]),
               fmt="%.8f", header="y weight, model")

    figures = {"transistors": sndr_db(record), "model": sndr_db(modelled)}
    plot([(f"transistors, {figures['transistors']:.1f} dB", record), (f"model, {figures['model']:.1f} dB", modelled)],
         args.out / f"spectrum_{where['name']}.png",
         f"{where['name']}, {args.dbfs:g} dBFS at {frequency / 1e3:.1f} kHz, {args.count} codes, integrator1 extracted")
    for label, values in (("", weights), ("model_", codes["weight"][SETTLE:])):
        lowest, highest = weight_range(values, label.rstrip("_") or "transistor")
        print(f"{label}weight_min = {lowest:.5f}")
        print(f"{label}weight_max = {highest:.5f}")
    print(f"sndr_db = {figures['transistors']:.2f}")
    print(f"model_sndr_db = {figures['model']:.2f}")
    # harmonics up to fs/2; those above 192 kHz sit in the shaped noise and read its level
    for label, codes in (("", record), ("model_", modelled)):
        for order, level in harmonics_dbc(codes, cycles, band=None).items():
            print(f"{label}h{order}_dbc = {level:.1f}")


if __name__ == "__main__":
    converter.run_bench("sine", main)
