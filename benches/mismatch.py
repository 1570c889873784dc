"""mismatch bench: the block runs of stage 1 for one mismatch sample."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import converter  # noqa: E402
from measure import latch, sinc2, stage1  # noqa: E402

STEP = 0.1
HALF_SCALE = 0.2
TAPS = {"t9": 9, "t11": 11, "t12": 12, "t13": 13, "t15": 15}
LATCHES = (("q1", "low", "t9"), ("q1", "mid", "t12"), ("q1", "high", "t15"),
           ("q2", "low", "t11"), ("q2", "mid", "t12"), ("q2", "high", "t13"))
DC_NAMES = ["v1", "vcm", "vin", "vrefn1", "irin", "ird1", "iroff", "irx"]

# latch ramps at the sample clock: a coarse pass of 3.2 mV a decision, then a fine pass of
# 0.4 mV a decision about each coarse trip. A latch remembers its last decisions, so it
# dithers over several mV near its threshold, and its trip on the fast ramp lies up to 8 mV
# from the one on the slow ramp; the fine pass spans 24 mV to hold both.
CLOCK_START = 20e-9
SETTLE_DECISIONS = 2
COARSE = (0.032, 20)
FINE = (0.012, 60)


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


def dc_deck(where):
    """Integrator 1 in a dc loop through its dac port, vin and vrefn held at vcm, and two steps."""
    vcm = where["vcm"]
    saved = "v(v1) v(vcm) v(vin) v(vrefn1) i(vsense_rin) i(vsense_rd1) i(vstep_roff) i(vsense_rx)"
    lines = [
        "stage-1 offset and resistor ratios for one mismatch sample",
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        "",
        *supplies(where),
        "xbias vdd 0 ib1 ib2 bias",
        "",
        "* integrator 1, input through the nominal source",
        f"vsignal signal 0 {vcm:g}",
        "rsource signal vin 1k",
        "vsense_rin vin vin1 0",
        "vstep_roff vcm vrefn1 0",
        "xint1 vdd 0 vin1 dac1 vcm vrefn1 v1 ib1 integrator1",
        "vsense_rd1 v1 dac1 0",
        "",
        "* next stage, held by its own dac port, complementary dac driver at rest",
        "vsense_rx vin vin2 0",
        "xint2 vdd 0 v1 vin2 dacc v2 vcm vrefn v2 ib2 integrator2",
        "vdrive drive 0 0",
        "xdacc vdd 0 vrefp vrefn drive dacc dac_driver",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "op",
        f"wrdata rest.txt {saved}",
        f"alter vsignal dc = {vcm + STEP:g}",
        "op",
        f"wrdata input_step.txt {saved}",
        f"alter vsignal dc = {vcm:g}",
        f"alter vstep_roff dc = {-STEP:g}",
        "op",
        f"wrdata offset_step.txt {saved}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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
        f"tran 1n {stop + period:g} 0 5n",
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


def stage1_figures(folder):
    """Offset and resistances of integrator 1 from its port voltages and currents."""
    rest = operating_point(folder / "rest.txt", DC_NAMES)
    step_input = operating_point(folder / "input_step.txt", DC_NAMES)
    step_offset = operating_point(folder / "offset_step.txt", DC_NAMES)

    # each sense source reads the current from its + node into the port behind it
    rin = stage1.resistance(step_input["vin"] - rest["vin"], step_input["irin"] - rest["irin"])
    rx = stage1.resistance(step_input["vin"] - rest["vin"], step_input["irx"] - rest["irx"])
    rd1 = stage1.resistance(step_input["v1"] - rest["v1"], step_input["ird1"] - rest["ird1"])
    roff1 = stage1.resistance(step_offset["vrefn1"] - rest["vrefn1"], step_offset["iroff"] - rest["iroff"])
    if abs(rest["v1"] - rest["vcm"]) > STEP:
        raise converter.RunFailed(f"the dc loop of integrator 1 rests at {rest['v1']:.4f} V, away from vcm")
    ground = rest["v1"] - rest["ird1"] * rd1
    return {"offset": ground - rest["vcm"], "rin": rin, "rd1": rd1, "roff1": roff1, "rx": rx}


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


def main():
    where = converter.corner()
    folder = where["folder"] / "mismatch"
    cpu = converter.simulate(folder / "dc", dc_deck(where), minutes=10, logic=False, problems=PROBLEMS)
    figures = stage1_figures(folder / "dc")

    nominal = [where["vrefn"] + TAPS[tap] / 24 * (where["vrefp"] - where["vrefn"]) for _, _, tap in LATCHES]
    cpu += converter.simulate(folder / "coarse", latch_deck(where, nominal, COARSE), minutes=10, logic=False, problems=PROBLEMS)
    taps = operating_point(folder / "coarse" / "taps.txt", list(TAPS))
    coarse = trips(folder / "coarse" / "ramp.txt", where["vdd"], taps)
    centers = [taps[tap] + trip for (_, _, tap), trip in zip(LATCHES, coarse)]
    cpu += converter.simulate(folder / "fine", latch_deck(where, centers, FINE), minutes=10, logic=False, problems=PROBLEMS)

    # both ramp runs must hold the same mismatch draw, which their tap levels show
    again = operating_point(folder / "fine" / "taps.txt", list(TAPS))
    if any(abs(again[tap] - taps[tap]) > 1e-6 for tap in TAPS):
        raise converter.RunFailed("the two latch runs hold different tap levels, so different mismatch draws")
    fine = trips(folder / "fine" / "ramp.txt", where["vdd"], taps)

    rin, rd1, roff1, rx = (figures[name] for name in ("rin", "rd1", "roff1", "rx"))
    print(f"offset_mv = {figures['offset'] * 1e3:.4f}")
    print(f"rin_kohm = {rin / 1e3:.4f}")
    print(f"rd1_kohm = {rd1 / 1e3:.4f}")
    print(f"roff1_kohm = {roff1 / 1e3:.4f}")
    print(f"rx_kohm = {rx / 1e3:.4f}")
    print(f"rin_rd1_ratio = {rin / rd1:.6f}")
    print(f"roff1_rd1_ratio = {roff1 / rd1:.6f}")
    for tap, level in taps.items():
        ideal = where["vrefn"] + TAPS[tap] / 24 * (where["vrefp"] - where["vrefn"])
        print(f"tap_{tap}_error_mv = {(level - ideal) * 1e3:.4f}")

    for (quantizer, name, _), offset in zip(LATCHES, fine):
        print(f"{quantizer}_offset_{name}_mv = {offset * 1e3:.3f}")

    errors = []
    for sign, name in ((1, "plus"), (-1, "minus")):
        vsource = where["vcm"] + sign * HALF_SCALE
        errors.append(stage1.error_pct(vsource, figures["offset"], rin, rd1, roff1, rx, where["vcm"], where["vrefp"], where["vrefn"]))
        print(f"static_error_{name}_pct = {errors[-1]:.4f}")
    print(f"static_error_pct = {abs(sinc2.worst(errors)):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    converter.run_bench("mismatch", main)
