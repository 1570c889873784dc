"""A sine through the whole converter at one corner: codes and a spectrum plot."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import converter  # noqa: E402
from measure.sndr import coherent_frequency, sndr_db, spectrum  # noqa: E402

SETTLE = 16


def plot(codes, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum(codes)
    frequency = np.arange(len(power)) * converter.PERIOD ** -1 / len(codes)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, 10 * np.log10(power[1:] / (0.4 * 1.07 / 0.3) ** 2 * 2 + 1e-30), linewidth=0.8)
    axes.axvline(192, color="grey", linestyle=":")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS per bin)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--count", type=int, default=512, help="codes in the record after settling")
    parser.add_argument("--dbfs", type=float, default=-3.0)
    parser.add_argument("--out", type=Path, default=Path("build/sim"))
    args = parser.parse_args()

    where = converter.corner()
    frequency = coherent_frequency(40e3, args.count, 1 / converter.PERIOD)
    amplitude = 0.4 * 10 ** (args.dbfs / 20)
    start = converter.RESET_RELEASE + (converter.FIRST_CODE + SETTLE + 3) * converter.PERIOD
    stop = converter.RESET_RELEASE + (converter.FIRST_CODE + SETTLE + args.count + 8) * converter.PERIOD
    source = f"sin({where['vcm']:g} {amplitude:g} {frequency:g} {start:g} 0)"
    folder = where["folder"] / "sine"
    cpu = converter.simulate(folder, converter.deck(where, source, stop, title="whole converter with a sine"), minutes=120)
    codes, times = converter.codes(folder, where["vdd"])
    first = int(np.searchsorted(times, start + converter.PERIOD))
    record = codes[first:first + args.count]
    if len(record) < args.count:
        raise converter.RunFailed(f"{len(record)} codes after settling, {args.count} asked for")

    args.out.mkdir(parents=True, exist_ok=True)
    np.savetxt(args.out / f"codes_{where['name']}.txt", record, fmt="%d")
    figure = sndr_db(record)
    plot(record, args.out / f"spectrum_{where['name']}.png",
         f"{where['name']}, {args.dbfs:g} dBFS at {frequency / 1e3:.1f} kHz, {args.count} codes, transistors: SNDR {figure:.1f} dB")
    # a short record holds few noise bins in 192 kHz, so this figure is coarse and gates nothing
    print(f"sndr_db = {figure:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    converter.run_bench("sine", main)
