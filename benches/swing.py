"""swing bench: a -3 dBFS sine near 190 kHz through the whole converter, swing of its integrators."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import converter  # noqa: E402

FREQUENCY = 31 / 1024 / converter.PERIOD
AMPLITUDE = 0.4 * 10 ** (-3 / 20)
SINE_START = converter.RESET_RELEASE + 0.5e-6

# integrator 2 holds a rail through reset and takes up to 2.7 us after release to come
# back (dc bench, four corners), so the two periods are read from 3.5 us after release
WINDOW_START = converter.RESET_RELEASE + 3.5e-6
WINDOW_STOP = WINDOW_START + 2 / FREQUENCY
TRACES = {"v1": "v(xadc.v1)", "v2": "v(xadc.v2)"}
# adc4 in order 4: pair B's integrators, inside modulator4
TRACES4 = {"v3": "v(xadc.xmod.v3)", "v4": "v(xadc.xmod.v4)"}


def peak_to_peak(folder, vector):
    data = converter.table(folder / f"{converter.file_name(vector)}.txt", ["value"])
    inside = (data["time"] >= WINDOW_START) & (data["time"] <= WINDOW_STOP)
    if inside.sum() < 100 or data["time"][-1] < WINDOW_STOP:
        raise converter.RunFailed(f"{vector} does not cover {WINDOW_START:g} to {WINDOW_STOP:g} s")
    values = data["value"][inside]
    return float(np.max(values) - np.min(values))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", choices=("adc", "adc4"), default="adc")
    args = parser.parse_args()
    top, traces = (converter.ADC, TRACES) if args.top == "adc" else (converter.ADC4, TRACES4)
    where = converter.corner()
    source = f"sin({where['vcm']:g} {AMPLITUDE:g} {FREQUENCY:g} {SINE_START:g} 0)"
    folder = where["folder"] / "swing"
    controls = {"order4": f"pwl(0 0 {converter.RAMP:g} {where['vdd']:g})"} if args.top == "adc4" else None
    text = converter.deck(where, source, WINDOW_STOP + 50e-9, saved=tuple(traces.values()),
                          title=f"{'whole converter' if top is converter.ADC else top.name} at -3 dbfs near 190 khz", top=top,
                          controls=controls)
    cpu = converter.simulate(folder, text, minutes=60, image=top.image)
    for name, vector in traces.items():
        print(f"{name}_pp_v = {peak_to_peak(folder, vector):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    converter.run_bench("swing", main)
