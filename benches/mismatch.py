"""mismatch bench: block runs for one mismatch sample, then the model at plus and minus half scale."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import blocks, converter  # noqa: E402
from measure import sinc2, stage1  # noqa: E402
from model import run as model  # noqa: E402

HALF_SCALE = 0.2
# Figures that leave a 64-code average alone, or move it by far less than their mismatch could
# matter, take the tt block runs' values: w stays at its reset value through the record, the
# quantizer decides T/8 ahead of the first pulse edge, and the drivers' 106 to 315 Ohm sit in
# series with 98 kOhm.
DYNAMIC = {"quantizer_delay": 11.4e-9, "timer_tau": 3.983e-6, "timer_trip_low": 0.0, "timer_trip_high": 0.0,
           "timer_delay": 10.3e-9, "timer_dither_gain": 3.117, "timer_noise": 0.7e-3,
           "dac_delay_high": 0.226e-9, "dac_delay_low": 0.216e-9, "dac_edge_high": 0.075e-9,
           "dac_edge_low": 0.058e-9, "dac_ron_high": 315.4, "dac_ron_low": 105.5}


def main():
    # A sample's draws follow the devices of each deck, so two decks of one sample need not
    # hold the same draw. Stage 1's offset and resistors come from one deck and the comparator
    # trips from another, each a draw of the same distributions.
    where = converter.corner()
    timing = {}
    parameters = blocks.parameters(where, timing, dynamic=DYNAMIC)
    rin, rd1, roff1, rx = (parameters[name] for name in ("rin1", "rd1", "roff1", "rx2"))
    print(f"offset_mv = {parameters['offset1'] * 1e3:.4f}")
    print(f"rin_kohm = {rin / 1e3:.4f}")
    print(f"rd1_kohm = {rd1 / 1e3:.4f}")
    print(f"roff1_kohm = {roff1 / 1e3:.4f}")
    print(f"rx_kohm = {rx / 1e3:.4f}")
    print(f"rin_rd1_ratio = {rin / rd1:.6f}")
    print(f"roff1_rd1_ratio = {roff1 / rd1:.6f}")
    for tap, index in blocks.TAPS.items():
        ideal = where["vrefn"] + index / 24 * (where["vrefp"] - where["vrefn"])
        print(f"tap_{tap}_error_mv = {(parameters[tap] - ideal) * 1e3:.4f}")
    for quantizer, name, _ in blocks.LATCHES:
        print(f"{quantizer}_offset_{name}_mv = {parameters[f'{quantizer}_trip_{name}'] * 1e3:.3f}")

    static, errors = [], []
    for sign, name in ((1, "plus"), (-1, "minus")):
        vsource = where["vcm"] + sign * HALF_SCALE
        static.append(stage1.error_pct(vsource, parameters["offset1"], rin, rd1, roff1, rx, where["vcm"], where["vrefp"], where["vrefn"]))
        codes = model.run(where["folder"] / "model" / name, parameters, sinc2.SETTLE + sinc2.COUNT, dc=sign * HALF_SCALE)
        errors.append(sinc2.error_pct(codes["y"], vsource, where["vcm"]))
        print(f"static_error_{name}_pct = {static[-1]:.4f}")
        print(f"error_{name}_pct = {errors[-1]:.4f}")
    print(f"static_error_pct = {abs(sinc2.worst(static)):.4f}")
    print(f"error_pct = {abs(sinc2.worst(errors)):.4f}")
    print(f"cpu_s = {sum(timing.values()):.1f}")


if __name__ == "__main__":
    converter.run_bench("mismatch", main)
