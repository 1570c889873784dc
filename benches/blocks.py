"""Block runs that give the real-number model its parameters at one corner."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import converter, decks  # noqa: E402
from measure import blocks, latch  # noqa: E402

ROOT = converter.ROOT
SOURCE_OHM = 1e3
# the band of the noise deck's .noise
BAND = 192e3
NAMES = (
    "vdd", "vcm", "vrefp", "vrefn", "source_ohm",
    "rin1", "rd1", "roff1", "c1", "gain1", "ugb1", "offset1",
    "ra2", "rx2", "rb2", "rd2", "roff2", "c2", "gain2", "ugb2", "offset2",
    "out_low", "out_high",
    "t9", "t11", "t12", "t13", "t15",
    "q1_trip_low", "q1_trip_mid", "q1_trip_high", "q2_trip_low", "q2_trip_mid", "q2_trip_high",
    "quantizer_delay", "dac_delay_high", "dac_delay_low", "dac_edge_high", "dac_edge_low",
    "dac_ron_high", "dac_ron_low",
    "timer_tau", "timer_trip_low", "timer_trip_high", "timer_delay", "timer_dither_gain", "timer_noise",
    "noise_density",
)

DAC_NAMES = ("dac_delay_high", "dac_delay_low", "dac_edge_high", "dac_edge_low", "dac_ron_high", "dac_ron_low")
TIMER_NAMES = ("timer_tau", "timer_delay", "timer_dither_gain", "timer_noise")

# the timer deck prints a figure named error_pct
PROBLEMS = decks.PROBLEMS.replace(r"^\s*error", r"^\s*error(?!_pct =)")

TAPS = {"t9": 9, "t11": 11, "t12": 12, "t13": 13, "t15": 15}
LATCHES = (("q1", "low", "t9"), ("q1", "mid", "t12"), ("q1", "high", "t15"),
           ("q2", "low", "t11"), ("q2", "mid", "t12"), ("q2", "high", "t13"),
           ("timer", "low", "t9"), ("timer", "high", "t15"))

# Latch ramps at the sample clock: a coarse pass of 4 mV a decision, then a fine pass of
# 0.5 mV a decision about each coarse trip. With a 5 ns step cap the latch at t15 turned at
# random over 14 mV at ss_hot; caps of 1, 0.5 and 0.25 ns gave one clean turn and the same
# trip points, so the coarse trip lies within 2 mV and a fine pass of 8 mV either side holds it.
CLOCK_START = 20e-9
SETTLE_DECISIONS = 2
COARSE = (0.032, 16)
FINE = (0.008, 32)

DAC_START = 5e-9
DAC_WIDTH = 15e-9


def stage1_figures(folder):
    # The capacitor is the ac current that the three resistors carry into the virtual ground
    # over the ac voltage from the virtual ground to the output, both measured at 1 kHz, where
    # the dac and vrefn ports sit at ac ground through the servo. The amplifier's finite gain
    # shows in the measured virtual ground and so does not bias the figure, and at 1 kHz the
    # resistors' capacitance to the substrate takes less than 1e-4 of their current. Their
    # coupling to the output in the extracted integrator reaches the port sensors, which
    # measure.blocks.capacitance bounds.
    names = ["vin", "v1", "dac", "vrefn", "ground", "vcm", "irin", "ird1", "iroff1"]
    rest = decks.operating_point(folder / "rest.txt", names)
    step = decks.operating_point(folder / "step.txt", names)
    change = {name: step[name] - rest[name] for name in names}
    figures = {
        "offset1": blocks.offset(rest["ground"], rest["vcm"]),
        "rin1": blocks.port_resistance(change["vin"], change["ground"], change["irin"]),
        "rd1": blocks.port_resistance(change["dac"], change["ground"], change["ird1"]),
        "roff1": blocks.port_resistance(change["vrefn"], change["ground"], change["iroff1"]),
    }
    figures.update(loop_figures(folder, 1, 3))
    return figures


def stage2_figures(folder):
    names = ["vin", "v1", "dacc", "dac", "vrefn", "ground", "vcm", "ira", "irx", "irb", "ird2", "iroff2"]
    rest = decks.operating_point(folder / "rest.txt", names)
    step = decks.operating_point(folder / "step.txt", names)
    change = {name: step[name] - rest[name] for name in names}
    figures = {"offset2": blocks.offset(rest["ground"], rest["vcm"])}
    for name, port, current in (("ra2", "v1", "ira"), ("rx2", "vin", "irx"), ("rb2", "dacc", "irb"),
                                ("rd2", "dac", "ird2"), ("roff2", "vrefn", "iroff2")):
        figures[name] = blocks.port_resistance(change[port], change["ground"], change[current])
    figures.update(loop_figures(folder, 2, 5))
    return figures


# pair B's ports: the model's parameter for the resistor, the probed node and its sense source
PAIR_B_PORTS = {
    3: (("r3_v2", "v2", "v2"), ("r3_v1", "v1", "v1"), ("r3_vin", "vin", "vin"), ("r3_dac2c", "dac2c3s", "dac2c"),
        ("r3_dac1c", "dac1c3s", "dac1c"), ("rd3", "dac3s", "dac3"), ("roff3", "vrefn3s", "roff")),
    4: (("r4_v3", "v3", "v3"), ("r4_v2", "v2", "v2"), ("r4_v1", "v1", "v1"), ("r4_vin", "vin", "vin"),
        ("r4_dac3c", "dac3c4s", "dac3c"), ("r4_dac2c", "dac2c4s", "dac2c"), ("r4_dac1c", "dac1c4s", "dac1c"),
        ("rd4", "dac4s", "dac4"), ("roff4", "vrefn4s", "roff")),
}


def pair_b_figures(folder, stage):
    ports = PAIR_B_PORTS[stage]
    names = [node for _, node, _ in ports] + ["ground", "vcm"] + [f"i{sense}" for _, _, sense in ports]
    rest = decks.operating_point(folder / "rest.txt", names)
    step = decks.operating_point(folder / "step.txt", names)
    change = {name: step[name] - rest[name] for name in names}
    figures = {f"offset{stage}": blocks.offset(rest["ground"], rest["vcm"])}
    for parameter, node, sense in ports:
        figures[parameter] = blocks.port_resistance(change[node], change["ground"], change[f"i{sense}"])
    figures.update(loop_figures(folder, stage, len(ports), ranges=False))
    return figures


def loop_figures(folder, stage, ports, ranges=True):
    loop = converter.table(folder / "loop.txt", ["gdb"])
    rows = decks.read_rows(folder / "input.txt")
    if len(rows) != 4:
        raise converter.RunFailed(f"{folder / 'input.txt'} does not hold 1 Hz to 1 kHz in four points")
    gain = decks.complex_row(rows[0], 2 + ports)
    point = decks.read_rows(folder / "capacitor.txt")
    if len(point) != 1:
        raise converter.RunFailed(f"{folder / 'capacitor.txt'} does not hold one point")
    capacitor = decks.complex_row(point[0], 2 + ports)
    try:
        ugb = blocks.unity_gain_frequency(loop["time"], loop["gdb"])
    except ValueError as error:
        raise converter.RunFailed(f"{folder / 'loop.txt'}: {error}") from None
    figures = {
        f"gain{stage}": blocks.dc_gain(gain[0], gain[1]),
        f"ugb{stage}": ugb,
        f"c{stage}": blocks.capacitance(sum(capacitor[2:]), capacitor[1], capacitor[0], point[0][0]),
    }
    if ranges:
        low = converter.table(folder / "low.txt", ["out"])
        high = converter.table(folder / "high.txt", ["out"])
        figures["out_low"], figures["out_high"] = blocks.output_limits(np.concatenate([low["time"], high["time"]]),
                                                                     np.concatenate([low["out"], high["out"]]))
    return figures


def ramp_times(decisions):
    first = CLOCK_START + SETTLE_DECISIONS * converter.PERIOD
    return first, first + decisions * converter.PERIOD


def latch_parameters(centers, ramp):
    """Parameters of the latch deck: a ramp of plus and minus window over the decisions given,
    each latch's input about its own center."""
    window, decisions = ramp
    first, last = ramp_times(decisions)
    values = {"clock_start": CLOCK_START, "ramp_start": first, "ramp_end": last, "window": window}
    # centers to the microvolt, as the ramps were first run
    values.update({f"center{index}": round(center, 6) for index, center in enumerate(centers, 1)})
    return values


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


def latch_figures(where, folder, timing):
    """Ladder taps and the trip point of each quantizer latch, each as its input less its tap."""
    nominal = [where["vrefn"] + TAPS[tap] / 24 * (where["vrefp"] - where["vrefn"]) for _, _, tap in LATCHES]
    timing["latch_coarse"] = converter.simulate(folder / "coarse", decks.assemble("latch", where, latch_parameters(nominal, COARSE)),
                                                minutes=10, logic=False, problems=PROBLEMS)
    taps = decks.operating_point(folder / "coarse" / "taps.txt", list(TAPS))
    coarse = trips(folder / "coarse" / "ramp.txt", where["vdd"], taps)
    centers = [taps[tap] + trip for (_, _, tap), trip in zip(LATCHES, coarse)]
    timing["latch_fine"] = converter.simulate(folder / "fine", decks.assemble("latch", where, latch_parameters(centers, FINE)),
                                              minutes=10, logic=False, problems=PROBLEMS)
    fine = trips(folder / "fine" / "ramp.txt", where["vdd"], taps)
    figures = dict(taps)
    for (quantizer, name, _), trip in zip(LATCHES, fine):
        # a timer latch takes the ramp on the input that a quantizer latch gives the tap, so
        # its trip is the other sign of the one measured here
        figures[f"{quantizer}_trip_{name}"] = -trip if quantizer == "timer" else trip
    return figures


def quantizer_figures(where, folder):
    data = converter.table(folder / "decisions.txt", ["clock", "q1", "q2", "q3", "q4", "q5", "q6"])
    outputs = [data[f"q{index}"] for index in range(1, 7)]
    delays = blocks.decision_delays(data["time"], data["clock"], outputs, where["vdd"] / 2)
    # two transitions at 1 mV for every latch and one at 30 mV for four of them, and any from
    # the state that the operating point left
    if len(delays) < 16:
        raise converter.RunFailed(f"{folder}: {len(delays)} output transitions, at least 16 expected")
    return {"quantizer_delay": max(delays)}


def dac_figures(where, folder):
    figures = {}
    for name, path in (("dac_ron_high", "high.txt"), ("dac_ron_low", "low.txt")):
        # iload draws current out of the driver at vrefp and pushes it in at vrefn
        data = converter.table(folder / path, ["out"])
        if len(data["time"]) != 2:
            raise converter.RunFailed(f"{folder / path} does not hold two load steps")
        step = data["time"][1] - data["time"][0]
        figures[name] = blocks.port_resistance(data["out"][0] - data["out"][1], 0.0, step)
    # the pwm pulse takes the port to vrefn, and its end returns it to vrefp
    data = converter.table(folder / "edges.txt", ["pwm", "port"])
    for start, rail in ((DAC_START, "low"), (DAC_START + DAC_WIDTH, "high")):
        reference = blocks.crossing(data["time"], data["pwm"], where["vdd"] / 2, start - 1e-9, rail == "low")
        middle, duration = blocks.edge(data["time"], data["port"], reference, where["vrefn"], where["vrefp"])
        if (np.interp(middle, data["time"], data["port"]) > np.interp(reference, data["time"], data["port"])) != (rail == "high"):
            raise converter.RunFailed(f"{folder}: the port does not move to vrefp after the pwm pulse and to vrefn in it")
        figures[f"dac_delay_{rail}"] = middle - reference
        figures[f"dac_edge_{rail}"] = duration
    return figures


TIMER_FIGURES = ("cross_low", "cross_high", "rail", "tap_low", "tap_high", "delay_low_ns", "delay_high_ns",
                 "dither_gain")
# Input-referred noise of each timer latch, an estimate for a StrongARM with a 6 um input pair
# and not a simulation: ngspice gives no noise of a clocked latch.
TIMER_NOISE = 0.7e-3
TIMER_LEVEL = ".include ../spice/timer.spice"
TIMER_IMAGE = "$ROOT/build/rtl/adc_logic_cosim.vvp"


def timer_deck(where):
    """The rc_timer bench deck with this corner's header and netlist, the level and the logic's
    image found from the run folder."""
    text = (ROOT / "benches" / "rc_timer.sp").read_text()
    lines = text.split("\n")
    if lines.count(".endc") != 1 or lines.count(TIMER_LEVEL) != 1 or text.count(TIMER_IMAGE) != 1:
        raise converter.RunFailed("the rc_timer deck does not hold one control section, one timer level and one logic image")
    lines[lines.index(TIMER_LEVEL)] = f'.include "{ROOT / "spice" / "timer.spice"}"'
    lines.insert(lines.index(".endc"), "rusage all")
    text = "\n".join([lines[0], f'.include "{where["header"]}"', f'.include "{where["netlist"]}"', *lines[1:]])
    return text.replace(TIMER_IMAGE, "./logic.vvp")


def timer_figures(folder):
    values = printed(folder / "ngspice.log", TIMER_FIGURES)
    return {
        # the crossings are taken on the ramp itself; the latches' trips come from the latch ramps
        "timer_tau": blocks.time_constant(values["cross_low"], values["cross_high"], values["rail"],
                                          values["tap_low"], values["tap_high"]),
        "timer_delay": max(values["delay_low_ns"], values["delay_high_ns"]) * 1e-9,
        "timer_dither_gain": values["dither_gain"],
        "timer_noise": TIMER_NOISE,
    }


def printed(path, names):
    """Values that a deck printed as 'name = value', each exactly once."""
    if not path.is_file():
        raise converter.RunFailed(f"{path} was not written")
    log = path.read_text()
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise converter.RunFailed(f"{path}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise converter.RunFailed(f"{path}: {name} = {found[0]} is not a number") from None
    return values


NAMES_B = (
    "r3_v2", "r3_dac2c", "r3_v1", "r3_dac1c", "r3_vin", "rd3", "roff3", "c3", "gain3", "ugb3", "offset3",
    "r4_v3", "r4_dac3c", "r4_v2", "r4_dac2c", "r4_v1", "r4_dac1c", "r4_vin", "rd4", "roff4", "c4", "gain4", "ugb4", "offset4",
    "out_b_low", "out_b_high",
    "q3_trip_low", "q3_trip_mid", "q3_trip_high", "q4_trip_low", "q4_trip_mid", "q4_trip_high",
)


def pair_b_parameters(where, pair_a, timing=None):
    """Pair B's parameters of the model at the corner, from block runs of integrators 3 and 4.

    Quantizers 3 and 4 are quantizer 2's cell on quantizer 2's taps with the same loads, so they
    take its trips, which the latch runs of pair A measure. The class-AB outputs of opamp_b reach
    both rails within a millivolt, so the model clips pair B at the supply: a dc sweep of stage 4
    into its limits at ss_cold read at most 0.34 mV and 1.6195 V on a 1.62 V supply, and at ss_cold the
    sweeps of stages 3 and 4 failed to converge at some points, so the block runs leave them out.
    """
    folder = where["folder"] / "blocks"
    timing = {} if timing is None else timing
    values = {"out_b_low": 0.0, "out_b_high": where["vdd"]}
    for stage in (3, 4):
        name = f"stage{stage}"
        timing[name] = converter.simulate(folder / name, decks.assemble(name, where), minutes=10, logic=False, problems=PROBLEMS)
        values.update(pair_b_figures(folder / name, stage))
    return finish_pair_b(values, pair_a)


def finish_pair_b(values, pair_a):
    values = dict(values)
    for side in ("low", "mid", "high"):
        for quantizer in ("q3", "q4"):
            values[f"{quantizer}_trip_{side}"] = pair_a[f"q2_trip_{side}"]
    missing = [name for name in NAMES_B if name not in values]
    extra = [name for name in values if name not in NAMES_B]
    if missing or extra:
        raise converter.RunFailed(f"pair B's block runs left out {missing} and added {extra}")
    bad = [name for name in NAMES_B if not np.isfinite(values[name])]
    if bad:
        raise converter.RunFailed(f"pair B's block runs gave no finite value for {bad}")
    return {name: float(values[name]) for name in NAMES_B}


def parameters(where, timing=None, dynamic=None):
    """Every parameter of the real-number model at the corner given, from block runs under
    where['folder'] / 'blocks'. timing, if given, receives the ngspice cpu seconds of each run.
    dynamic, if given, holds figures that stand in for their runs: the DAC's, the quantizer delay
    or the timer's, each run left out once every figure it gives is there."""
    folder = where["folder"] / "blocks"
    timing = {} if timing is None else timing
    values = {"vdd": where["vdd"], "vcm": where["vcm"], "vrefp": where["vrefp"], "vrefn": where["vrefn"],
              "source_ohm": SOURCE_OHM}

    def run(name, text, minutes=10):
        timing[name] = converter.simulate(folder / name, text, minutes=minutes, logic=False, problems=PROBLEMS)
        return folder / name

    first = stage1_figures(run("stage1", decks.assemble("stage1", where)))
    second = stage2_figures(run("stage2", decks.assemble("stage2", where)))
    # one pair of limits serves both amplifiers in the model, so the narrower of the two
    values["out_low"] = max(first.pop("out_low"), second.pop("out_low"))
    values["out_high"] = min(first.pop("out_high"), second.pop("out_high"))
    values.update(first)
    values.update(second)

    latches = latch_figures(where, folder, timing)
    values.update(latches)
    dynamic = dynamic or {}
    values.update(dynamic)
    if not all(name in dynamic for name in DAC_NAMES):
        run("dac", decks.assemble("dac", where, {"start": DAC_START, "width": DAC_WIDTH}))
        values.update(dac_figures(where, folder / "dac"))
    if "quantizer_delay" not in dynamic:
        trip_levels = {f"trip{index}": latches[tap] + latches[f"{quantizer}_trip_{name}"]
                       for index, (quantizer, name, tap) in enumerate(LATCHES, 1)}
        run("quantizer", decks.assemble("quantizer", where, trip_levels))
        values.update(quantizer_figures(where, folder / "quantizer"))
    if not all(name in dynamic for name in TIMER_NAMES):
        timing["timer"] = converter.simulate(folder / "timer", timer_deck(where), minutes=40, problems=PROBLEMS)
        values.update(timer_figures(folder / "timer"))
    run("noise", decks.assemble("noise", where))
    total = printed(folder / "noise" / "ngspice.log", ["inoise_total"])["inoise_total"]
    values["noise_density"] = blocks.noise_density(total, BAND - 1)

    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise converter.RunFailed(f"block runs left out {missing} and added {extra}")
    bad = [name for name in NAMES if not np.isfinite(values[name])]
    if bad:
        raise converter.RunFailed(f"block runs gave no finite value for {bad}")
    return {name: float(values[name]) for name in NAMES}
