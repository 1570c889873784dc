"""dc bench: two whole-converter transients at plus and minus half scale."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import blocks, converter  # noqa: E402
from measure import sinc2  # noqa: E402
from model import run as model  # noqa: E402

HALF_SCALE = 0.2
SAMPLES = sinc2.SETTLE + sinc2.COUNT + 2

# v2 counts as back in range once it stays within vcm +/- 0.3 V, which holds the stage-2
# swing at full scale (about 0.2 Vpp) with room to spare
V2_RANGE = 0.3
V2 = "v(xadc.v2)"


def main():
    where = converter.corner()
    stop = converter.RESET_RELEASE + (converter.FIRST_CODE + SAMPLES + 1) * converter.PERIOD
    errors, powers, cpu, recoveries, margins, averages = [], [], [], [], [], {}
    for name, offset in (("plus", HALF_SCALE), ("minus", -HALF_SCALE)):
        vin = where["vcm"] + offset
        folder = where["folder"] / name
        text = converter.deck(where, f"pwl(0 0 {converter.RAMP:g} {vin:g})", stop, saved=(V2,),
                              title=f"whole converter at {name} half scale")
        # a record takes about 4 CPU-minutes alone and ran past 20 minutes of wall time beside
        # adc4 in CI; the bench's own limit in signoff/adc.toml is 120 minutes for both records
        cpu.append(converter.simulate(folder, text, minutes=50))
        codes, times, weights = converter.codes(folder, where["vdd"], weight=True)
        if len(codes) < sinc2.SETTLE + sinc2.COUNT:
            raise converter.RunFailed(f"{name}: {len(codes)} codes, {sinc2.SETTLE + sinc2.COUNT} needed")
        (folder / "codes_out.txt").write_text("".join(f"{time:.9e} {code:g}\n" for time, code in zip(times, codes)))
        errors.append(sinc2.error_pct(codes, vin, where["vcm"]))
        window = times[sinc2.SETTLE], times[sinc2.SETTLE + sinc2.COUNT - 1]
        powers.append(converter.power_mw(folder, *window))

        # the first averaged code uses k2 of its own sample and of the one before, taken
        # T/4 and 5T/4 before the code is valid
        trace = converter.table(folder / f"{converter.file_name(V2)}.txt", ["v2"])
        back = converter.recovery(trace["time"], trace["v2"], where["vcm"], V2_RANGE, converter.RESET_RELEASE)
        first_sample = times[sinc2.SETTLE] - 1.25 * converter.PERIOD
        recoveries.append(back - converter.RESET_RELEASE)
        margins.append((first_sample - back) / converter.PERIOD)
        averages[name] = sinc2.average(codes)
        # d has no mean, so the averages do not depend on w; the logic holds w at its reset value here
        print(f"weight_{name}_min = {weights.min():.5f}")
        print(f"weight_{name}_max = {weights.max():.5f}")
        print(f"average_{name} = {averages[name]:.5f}")
        print(f"error_{name}_pct = {errors[-1]:.4f}")
        print(f"cpu_{name}_s = {cpu[-1]:.1f}")
        for count, value in converter.statistics(folder).items():
            print(f"{count}_{name} = {value}")

    # the model at the same corner, on block runs of its own, over the same codes
    parameters = blocks.parameters(where)
    differences = []
    for name, offset in (("plus", HALF_SCALE), ("minus", -HALF_SCALE)):
        codes = model.run(where["folder"] / "model" / name, parameters, sinc2.SETTLE + sinc2.COUNT, dc=offset)
        average = sinc2.average(codes["y"])
        differences.append(100 * (average - averages[name]) / sinc2.FULL_SCALE_CODES)
        print(f"model_average_{name} = {average:.5f}")
        print(f"model_weight_{name} = {codes['weight'][-1]:.5f}")
    print(f"error_pct = {abs(sinc2.worst(errors)):.4f}")
    print(f"power_mw = {max(powers):.4f}")
    print(f"v2_recovery_us = {1e6 * max(recoveries):.3f}")
    print(f"v2_margin_samples = {min(margins):.2f}")
    print(f"model_error_pct = {abs(sinc2.worst(differences)):.4f}")


if __name__ == "__main__":
    converter.run_bench("dc", main)
