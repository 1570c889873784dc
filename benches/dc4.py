"""dc4 bench: adc4 on transistors at plus and minus half scale in order 4, its power in both orders and the mode change."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import blocks, converter  # noqa: E402
from measure import sinc2  # noqa: E402
from model import run as model  # noqa: E402

HALF_SCALE = 0.2
TOP = converter.ADC4

# pair B must be back in range within this many samples of its power-up
RETURN_SAMPLES = 32
# codes in order 4 from the first valid one: settling, averaged, and two to spare
WINDOW = sinc2.SETTLE + sinc2.COUNT + 2
# order 2 after the mode change, long enough for the power window and its codes
ORDER2_SAMPLES = 20
ORDER2_POWER = (4, 16)
# pair B counts as back once both its outputs stay within vcm +/- 0.3 V, as integrator 2 in the dc bench
PAIR_B_RANGE = 0.3
PAIR_B = {"v3": "v(xadc.xmod.v3)", "v4": "v(xadc.xmod.v4)"}
# the combiner's output lies within 2^4 / 2 codes of its input for e4 within half a code
CODE_BOUND = 8.0


def samples(count):
    return count * converter.PERIOD


def level(where, offset):
    return where["vcm"] + offset


def traces(folder):
    found = {}
    for name, vector in PAIR_B.items():
        found[name] = converter.table(folder / f"{converter.file_name(vector)}.txt", [name])
    return found


def pair_b_return(folder, vcm, start, stop=np.inf):
    """The last of the times between start and stop after which v3 and v4 stay within
    vcm +/- PAIR_B_RANGE up to stop."""
    back = []
    for name, trace in traces(folder).items():
        before = trace["time"] < stop
        back.append(converter.recovery(trace["time"][before], trace[name][before], vcm, PAIR_B_RANGE, start))
    return max(back)


def order4_window(codes, times, start, stop, folder):
    """The codes in order 4 between start and stop: settling, then the averaged ones."""
    inside = (times >= start) & (times < stop)
    record = codes[inside]
    if len(record) < sinc2.SETTLE + sinc2.COUNT:
        raise converter.RunFailed(f"{folder}: {len(record)} codes in order 4 between {start:g} and {stop:g} s, "
                                  f"{sinc2.SETTLE + sinc2.COUNT} needed")
    return record, times[inside]


def run_record(where, name, offset, mode_change):
    """One record from reset in order 4 at vcm + offset; with mode_change, order 4 falls after the
    averaged codes and rises again after ORDER2_SAMPLES."""
    release = converter.RESET_RELEASE
    order4_end = release + samples(converter.FIRST_CODE + RETURN_SAMPLES + WINDOW)
    order2_end = order4_end + samples(ORDER2_SAMPLES)
    stop = (order2_end + samples(converter.FIRST_CODE + RETURN_SAMPLES + 4)) if mode_change else order4_end
    vdd = where["vdd"]
    order4 = f"pwl(0 0 {converter.RAMP:g} {vdd:g}"
    if mode_change:
        order4 += f" {order4_end:g} {vdd:g} {order4_end + 1e-9:g} 0 {order2_end:g} 0 {order2_end + 1e-9:g} {vdd:g}"
    order4 += ")"
    vin = level(where, offset)
    folder = where["folder"] / name
    text = converter.deck(where, f"pwl(0 0 {converter.RAMP:g} {vin:g})", stop, saved=tuple(PAIR_B.values()),
                          title=f"adc4 at {name} half scale", top=TOP, controls={"order4": order4})
    cpu = converter.simulate(folder, text, minutes=60, image=TOP.image)
    codes, times, weights, ready = converter.codes(folder, vdd, weight=True, top=TOP, ready=True)
    (folder / "codes_out.txt").write_text("".join(f"{time:.9e} {code:g}\n" for time, code in zip(times, codes)))

    record, record_times = order4_window(codes, times, release, order4_end, folder)
    first_valid = record_times[0]
    error = sinc2.error_pct(record, vin, where["vcm"])
    window = record_times[sinc2.SETTLE], record_times[sinc2.SETTLE + sinc2.COUNT - 1]
    figures = {
        "error": error,
        "average": sinc2.average(record),
        "power4": converter.power_mw(folder, *window),
        "cpu": cpu,
        "first_valid_samples": (first_valid - release) / converter.PERIOD,
        "weight": float(weights[-1]),
        "ready": bool(np.any(ready)),
    }

    # the first averaged code uses k4 of its own sample and the two before
    back = pair_b_return(folder, where["vcm"], release, order4_end)
    figures["return_us"] = 1e6 * (back - release)
    figures["margin_samples"] = (record_times[sinc2.SETTLE] - 2.25 * converter.PERIOD - back) / converter.PERIOD
    figures["code_excursion"] = float(np.max(np.abs(record - sinc2.ideal_code(vin, where["vcm"]))))

    if mode_change:
        second = (times >= order4_end) & (times < order2_end)
        if np.count_nonzero(second) < ORDER2_POWER[1]:
            raise converter.RunFailed(f"{folder}: {np.count_nonzero(second)} valid codes in order 2, {ORDER2_POWER[1]} needed")
        order2_times = times[second]
        figures["power2"] = converter.power_mw(folder, order2_times[ORDER2_POWER[0]], order2_times[ORDER2_POWER[1] - 1])
        again = times >= order2_end
        if not np.any(again):
            raise converter.RunFailed(f"{folder}: no valid code after order 4 rises again")
        figures["mode_return_samples"] = (times[again][0] - order2_end) / converter.PERIOD
        figures["mode_excursion"] = float(np.max(np.abs(codes[again] - sinc2.ideal_code(vin, where["vcm"]))))
        figures["mode_pair_b_us"] = 1e6 * (pair_b_return(folder, where["vcm"], order2_end) - order2_end)
    for count, value in converter.statistics(folder).items():
        figures[count] = value
    return figures


def model_parameters(where):
    parameters = blocks.parameters(where)
    parameters.update(blocks.pair_b_parameters(where, parameters))
    return parameters


def main():
    # Both records and the model's block runs take their own ngspice runs, side by side,
    # since one adc4 record alone takes about half of CI's time.
    where = converter.corner()
    with ThreadPoolExecutor(3) as pool:
        jobs = [pool.submit(run_record, where, "plus", HALF_SCALE, True),
                pool.submit(run_record, where, "minus", -HALF_SCALE, False),
                pool.submit(model_parameters, where)]
        plus, minus, parameters = (job.result() for job in jobs)
    for name, figures in (("plus", plus), ("minus", minus)):
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.5g}" if isinstance(value, float) else f"{key}_{name} = {int(value)}")

    # the model at the same corner, on block runs of its own, over the same codes
    differences = []
    for name, offset, figures in (("plus", HALF_SCALE, plus), ("minus", -HALF_SCALE, minus)):
        codes = model.run(where["folder"] / "model" / name, parameters, sinc2.SETTLE + sinc2.COUNT, dc=offset, order4=1)
        average = sinc2.average(codes["y"])
        differences.append(100 * (average - figures["average"]) / sinc2.FULL_SCALE_CODES)
        print(f"model_average_{name} = {average:.5f}")
    print(f"model_error_pct = {abs(sinc2.worst(differences)):.4f}")
    print(f"error_pct = {abs(sinc2.worst([plus['error'], minus['error']])):.4f}")
    print(f"power4_mw = {max(plus['power4'], minus['power4']):.4f}")
    print(f"power2_mw = {plus['power2']:.4f}")
    print(f"pair_b_power_mw = {plus['power4'] - plus['power2']:.4f}")
    print(f"margin_samples = {min(plus['margin_samples'], minus['margin_samples']):.2f}")
    print(f"mode_return_samples = {plus['mode_return_samples']:.2f}")
    print(f"code_excursion = {max(plus['code_excursion'], minus['code_excursion'], plus['mode_excursion']):.4f}")


if __name__ == "__main__":
    converter.run_bench("dc4", main)
