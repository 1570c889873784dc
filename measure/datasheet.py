"""Datasheet plots from the folders of a signoff run: SNDR against level, and the offset spread."""

import argparse
import re
from pathlib import Path

import numpy as np

from measure.codes import BadInput

TONE_NAMES = {171: "16.0 kHz", 511: "47.9 kHz", 681: "63.8 kHz"}


def read_sweep(path):
    """{(combiner, cycles): (levels, sndr)} from a model bench's sweep.txt."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            label, cycles, level, figure = words[0], int(words[1]), float(words[2]), float(words[3])
        except (IndexError, ValueError):
            raise BadInput(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(words) != 4 or label not in ("weighted", "plain"):
            raise BadInput(f"{path}:{number}: cannot read '{line.strip()}'")
        rows.setdefault((label, cycles), []).append((level, figure))
    if not rows:
        raise BadInput(f"{path}: no sweep points")
    return {key: tuple(np.array(column) for column in zip(*sorted(points))) for key, points in rows.items()}


def read_figure(path, name):
    """The one value printed as 'name = number' in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise BadInput(f"{path}: {len(found)} lines print {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise BadInput(f"{path}: {name} = {found[0]} is not a number") from None


def plot_levels(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(sweeps), figsize=(3.4 * len(sweeps), 3.4), dpi=100, sharey=True)
    for axis, (corner, sweep) in zip(np.atleast_1d(axes), sweeps.items()):
        for (label, cycles), (levels, figures) in sorted(sweep.items()):
            axis.plot(levels, figures, marker=".", linewidth=0.8, linestyle="-" if label == "weighted" else "--",
                      label=f"{label}, {TONE_NAMES.get(cycles, f'{cycles} cycles')}")
        axis.axhline(50, color="grey", linestyle=":")
        axis.axvline(0, color="grey", linewidth=0.6)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("input level (dBFS)")
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("SNDR in 192 kHz (dB)")
    np.atleast_1d(axes)[-1].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def plot_offsets(offsets, errors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.8, 3.0), dpi=100)
    left.hist(offsets, bins=12, color="tab:blue")
    left.set_xlabel("opamp1 input offset (mV)")
    left.set_ylabel("samples")
    right.hist(errors, bins=12, color="tab:orange")
    right.axvline(1.5, color="grey", linestyle=":")
    right.set_xlabel("DC code error, worse of +/- half scale (%FS)")
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"{len(offsets)} mismatch samples at tt_mm", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a signoff run's spec folder, such as build/signoff/adc/spec")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    if not args.spec.is_dir():
        raise SystemExit(f"datasheet: {args.spec} does not exist. It is the spec folder of a whole run, "
                         "`signoff run signoff/adc.toml`, which the plots read (the model bench at each corner "
                         "and the mismatch bench); run it first.")

    sweeps = {corner: read_sweep(args.spec / "model" / corner / "sweep.txt") for corner in args.corners}
    plot_levels(sweeps, args.out / "sndr_level.png")

    logs = sorted((args.spec / "mismatch").glob("tt_sample_*/command.log"))
    if not logs:
        raise BadInput(f"{args.spec / 'mismatch'} holds no sample logs")
    offsets = [read_figure(log, "offset_mv") for log in logs]
    errors = [read_figure(log, "error_pct") for log in logs]
    plot_offsets(offsets, errors, args.out / "offsets.png")


if __name__ == "__main__":
    main()
