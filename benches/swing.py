"""swing bench: a -3 dBFS sine near 190 kHz through the whole converter, swing of both integrators."""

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


def peak_to_peak(folder, vector):
    data = converter.table(folder / f"{converter.file_name(vector)}.txt", ["value"])
    inside = (data["time"] >= WINDOW_START) & (data["time"] <= WINDOW_STOP)
    if inside.sum() < 100 or data["time"][-1] < WINDOW_STOP:
        raise converter.RunFailed(f"{vector} does not cover {WINDOW_START:g} to {WINDOW_STOP:g} s")
    values = data["value"][inside]
    return float(np.max(values) - np.min(values))


def main():
    where = converter.corner()
    source = f"sin({where['vcm']:g} {AMPLITUDE:g} {FREQUENCY:g} {SINE_START:g} 0)"
    folder = where["folder"] / "swing"
    text = converter.deck(where, source, WINDOW_STOP + 50e-9, saved=tuple(TRACES.values()),
                          title="whole converter at -3 dbfs near 190 khz")
    cpu = converter.simulate(folder, text, minutes=40)
    for name, vector in TRACES.items():
        print(f"{name}_pp_v = {peak_to_peak(folder, vector):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    converter.run_bench("swing", main)
