"""mismatch bench: block runs for one mismatch sample, then the model at plus and minus half scale."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import converter  # noqa: E402
from measure import latch, sinc2, stage1  # noqa: E402
from model import run as model  # noqa: E402

HALF_SCALE = 0.2
TAPS = {"t9": 9, "t11": 11, "t12": 12, "t13": 13, "t15": 15}
LATCHES = (("q1", "low", "t9"), ("q1", "mid", "t12"), ("q1", "high", "t15"),
           ("q2", "low", "t11"), ("q2", "mid", "t12"), ("q2", "high", "t13"))

# latch ramps at the sample clock: a coarse pass of 4 mV a decision, then a fine pass of
# 0.5 mV a decision about each coarse trip. With a 5 ns step cap the latch at t15 turned at
# random over 14 mV at ss_hot; caps of 1, 0.5 and 0.25 ns gave one clean turn and the same
# trip points, so the coarse trip lies within 2 mV and a fine pass of 8 mV either side holds it.
CLOCK_START = 20e-9
SETTLE_DECISIONS = 2
COARSE = (0.032, 16)
FINE = (0.008, 32)


def supplies(where):
    return [
        "* supply and references with their source resistance",
        f"vsupply vdd 0 {where['vdd']:g}",
        f"vrefp_source refp 0 {where['vrefp']:g}",
        "rrefp refp vrefp 10",
        f"vrefn_source refn 0 {where['vrefn']:g}",
        "rrefn refn vrefn 10",
        f"vcm_source cm 0 {where['vcm']:g}",
        "rcm cm vcm 10",
    ]


def ramp_times(decisions):
    first = CLOCK_START + SETTLE_DECISIONS * converter.PERIOD
    return first, first + decisions * converter.PERIOD


def latch_deck(where, centers, ramp):
    """The six quantizer latches on the ladder, each with a ramp about its own center."""
    vdd, period = where["vdd"], converter.PERIOD
    window, decisions = ramp
    start, stop = ramp_times(decisions)
    lines = [
        "quantizer latch thresholds for one mismatch sample",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        ".options klu",
        "",
        *supplies(where),
        "xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder",
        "",
        "* sample clock through a kit buffer",
        f"vclock clocksource 0 pulse(0 {vdd:g} {CLOCK_START:g} 200p 200p {period / 2 - 200e-12:g} {period:g})",
        "rclock clocksource clockin 50",
        "xclock clockin 0 0 vdd vdd clkq sky130_fd_sc_hd__buf_4",
        "cclock clkq 0 60f",
        "",
        f"vramp ramp 0 pwl(0 {-window:g} {start:g} {-window:g} {stop:g} {window:g})",
    ]
    for index, ((quantizer, name, tap), center) in enumerate(zip(LATCHES, centers), 1):
        lines += [
            f"* {quantizer} {name}, from an integrator output estimate of 300 Ohm and 0.5 pF",
            f"vcenter{index} source{index} ramp {center:.6f}",
            f"rfeed{index} source{index} in{index} 300",
            f"cfeed{index} in{index} 0 0.5p",
            f"xlatch{index} vdd 0 clkq {tap} in{index} q{index} qb{index} strongarm",
            f"xbuffer{index} q{index} 0 0 vdd vdd b{index} sky130_fd_sc_hd__buf_2",
            f"cbuffer{index} b{index} 0 10f",
        ]
    vectors = " ".join(f"v(source{index}) v(q{index})" for index in range(1, len(LATCHES) + 1))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "op",
        "wrdata taps.txt " + " ".join(f"v({tap})" for tap in TAPS),
        "set wr_singlescale",
        "save v(clkq) " + vectors,
        f"tran 0.1n {stop + period:g} 0 1n",
        "wrdata ramp.txt v(clkq) " + vectors,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# a failed operating point would leave the dc loop and the latches in a false state
PROBLEMS = converter.PROBLEMS + "|no such vector|source stepping failed"


def operating_point(path, names):
    """The values of one operating point that wrdata wrote, by the names given."""
    if not path.is_file():
        raise converter.RunFailed(f"{path} was not written")
    lines = [line for line in path.read_text().split("\n")[1:] if line.strip()]
    if len(lines) != 1:
        raise converter.RunFailed(f"{path} does not hold one operating point")
    try:
        values = [float(word) for word in lines[0].split()]
    except ValueError:
        raise converter.RunFailed(f"{path} holds a line that is not numbers") from None
    # wrdata puts each vector after a copy of the scale
    if len(values) != 2 * len(names) or not np.all(np.isfinite(values)):
        raise converter.RunFailed(f"{path} does not hold {len(names)} values")
    return dict(zip(names, values[1::2]))


def trips(path, vdd, taps):
    """Trip point of each latch under a rising ramp, as its input less its tap at rest."""
    names = [f"{kind}{index}" for index in range(1, len(LATCHES) + 1) for kind in ("source", "q")]
    data = converter.table(path, ["clock", *names])
    time, clock = data["time"], data["clock"]
    high = clock > vdd / 2
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if len(edges) < SETTLE_DECISIONS + 2 * latch.EDGE_MARGIN + 1:
        raise converter.RunFailed(f"{path}: {len(edges)} clock edges")
    fraction = (vdd / 2 - clock[edges - 1]) / (clock[edges] - clock[edges - 1])
    edge_times = time[edges - 1] + fraction * (time[edges] - time[edges - 1])
    result = []
    for index, (_, _, tap) in enumerate(LATCHES, 1):
        # the ramp source, ahead of the feed resistor, rises strictly; kickback on the input
        # and the tap stays part of the threshold
        difference = np.interp(edge_times, time, data[f"source{index}"]) - taps[tap]
        read = np.interp(edge_times + 0.45 * converter.PERIOD, time, data[f"q{index}"])[SETTLE_DECISIONS:]
        # an input within microvolts of the threshold can leave a decision unresolved when it is
        # read; it counts by its level, and more than two of them mean a broken latch
        decisions = np.clip(read / vdd, 0, 1)
        clear = (read > 0.8 * vdd) | (read < 0.2 * vdd)
        if np.count_nonzero(~clear) > 2:
            raise converter.RunFailed(f"{path}: latch {index} leaves {np.count_nonzero(~clear)} decisions unresolved")
        decisions[clear] = np.round(decisions[clear])
        try:
            result.append(latch.trip_point(difference[SETTLE_DECISIONS:], decisions))
        except ValueError as error:
            raise converter.RunFailed(f"{path}: latch {index}: {error}") from None
    return result


# Figures that leave a 64-code average alone, or move it by far less than their mismatch could
# matter, take the tt block runs' values: w stays at its reset value through the record, the
# quantizer decides T/8 ahead of the first pulse edge, and the drivers' 106 to 146 Ohm sit in
# series with 98 kOhm.
DYNAMIC = {"quantizer_delay": 11.4e-9, "timer_tau": 3.983e-6, "timer_trip_low": 0.0, "timer_trip_high": 0.0,
           "timer_delay": 10.3e-9, "timer_dither_gain": 3.1, "timer_noise": 0.7e-3, "dac_delay": 0.338e-9, "dac_edge": 0.087e-9, "dac_ron_high": 145.8,
           "dac_ron_low": 105.5}


def main():
    # blocks draws on this module's latch ramps, so it is imported once this module is whole
    from benches import blocks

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
    for tap, index in TAPS.items():
        ideal = where["vrefn"] + index / 24 * (where["vrefp"] - where["vrefn"])
        print(f"tap_{tap}_error_mv = {(parameters[tap] - ideal) * 1e3:.4f}")
    for quantizer, name, _ in LATCHES:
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
