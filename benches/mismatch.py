"""mismatch bench: block runs for one mismatch sample, then the model at plus and minus half scale."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import blocks, converter, sndr_peak  # noqa: E402
from measure import sinc2, stage1  # noqa: E402
from measure.sndr import sndr_db  # noqa: E402
from model import run as model  # noqa: E402

HALF_SCALE = 0.2
# the worst of the three tones at tt and its peak level, for the sample's SNDR
TONE_CYCLES = 681
TONE_DBFS = 0.0
REPLICA_DECK = blocks.ROOT / "benches" / "rc_timer_alone.sp"
# Figures whose mismatch moves neither the 64-code average nor the weight take the tt block
# runs' values: the quantizer decides T/8 ahead of the first pulse edge, the drivers' 106 to
# 315 Ohm sit in series with 98 kOhm, and the timer's time constant is scaled by the sample's
# replica ratio, while its latch trips come from the sample's own latch ramps.
DYNAMIC = {"quantizer_delay": 11.4e-9, "timer_tau": 4.200e-6,
           "timer_delay": 10.87e-9, "timer_dither_gain": 3.1175, "timer_noise": 0.7e-3,
           "dac_delay_high": 0.226e-9, "dac_delay_low": 0.216e-9, "dac_edge_high": 0.075e-9,
           "dac_edge_low": 0.058e-9, "dac_ron_high": 315.4, "dac_ron_low": 105.5}


def replica_ratio(where, folder):
    """The sample's replica time constant over the nominal one, both from the replica alone with
    the sample's netlist, the second with the kit's mismatch switched off."""
    header = Path(where["header"]).read_text()
    if header.count("MC_MM_SWITCH=1") != 1:
        raise converter.RunFailed(f"{where['header']} does not switch the kit's mismatch on once")
    folder.mkdir(parents=True, exist_ok=True)
    nominal = folder / "nominal_header.spice"
    nominal.write_text(header.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    lines = REPLICA_DECK.read_text().split("\n")
    if lines.count(".endc") != 1:
        raise converter.RunFailed(f"{REPLICA_DECK} does not hold one control section")
    lines.insert(lines.index(".endc"), "rusage all")
    taus = []
    for name, path in (("sample", where["header"]), ("nominal", nominal)):
        text = "\n".join([lines[0], f'.include "{path}"', f'.include "{where["netlist"]}"', *lines[1:]])
        converter.simulate(folder / name, text, minutes=10, logic=False, problems=blocks.PROBLEMS)
        taus.append(blocks.printed(folder / name / "ngspice.log", ["tau_us"])["tau_us"])
    return taus[0] / taus[1]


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

    # the weight and the SNDR with the sample's timer latches and replica
    ratio = replica_ratio(where, where["folder"] / "replica")
    parameters["timer_tau"] *= ratio
    print(f"replica_ratio = {ratio:.6f}")
    weight, weight_ref, _, _ = sndr_peak.weight_reference(where["folder"] / "reference", parameters)
    print(f"weight = {weight:.5f}")
    print(f"weight_ref = {weight_ref:.5f}")
    print(f"weight_error_pct = {100 * (weight / weight_ref - 1):.4f}")
    count = sndr_peak.COUNT * sndr_peak.LONG
    codes = model.run(where["folder"] / "sine", parameters, sndr_peak.SETTLE + count,
                      amplitude=model.amplitude_volts(TONE_DBFS), cycles=TONE_CYCLES * sndr_peak.LONG + 1, count=count)
    sndr_peak.checked_weights(codes, where["folder"] / "sine")
    print(f"sndr_db = {sndr_db(codes['y'][sndr_peak.SETTLE:]):.3f}")
    print(f"cpu_s = {sum(timing.values()):.1f}")


if __name__ == "__main__":
    converter.run_bench("mismatch", main)
