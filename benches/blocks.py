"""Block runs that give the real-number model its parameters at one corner."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import converter, mismatch  # noqa: E402
from measure import blocks  # noqa: E402

ROOT = converter.ROOT
SOURCE_OHM = 1e3
STEP = 0.1
BAND = 192e3
NAMES = (
    "vdd", "vcm", "vrefp", "vrefn", "source_ohm",
    "rin1", "rd1", "roff1", "c1", "gain1", "ugb1", "offset1",
    "ra2", "rx2", "rb2", "rd2", "roff2", "c2", "gain2", "ugb2", "offset2",
    "out_low", "out_high",
    "t9", "t11", "t12", "t13", "t15",
    "q1_trip_low", "q1_trip_mid", "q1_trip_high", "q2_trip_low", "q2_trip_mid", "q2_trip_high",
    "quantizer_delay", "dac_delay", "dac_edge", "dac_ron_high", "dac_ron_low",
    "timer_tau", "timer_trip_low", "timer_trip_high", "timer_delay", "timer_dither_gain", "timer_noise",
    "noise_density",
)

DAC_NAMES = ("dac_delay", "dac_edge", "dac_ron_high", "dac_ron_low")
TIMER_NAMES = ("timer_tau", "timer_trip_low", "timer_trip_high", "timer_delay", "timer_dither_gain", "timer_noise")

# a failed operating point would leave the loops and the latches in a false state; the timer
# deck prints a figure named error_pct
PROBLEMS = mismatch.PROBLEMS.replace(r"^\s*error", r"^\s*error(?!_pct =)")


def begin(where, title, levels=()):
    return [
        title,
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        *(f'.include "{ROOT / "spice" / level}"' for level in levels),
        "",
        *mismatch.supplies(where),
        "",
    ]


def finish(lines):
    return "\n".join([*lines, "rusage all", ".endc", ".end"]) + "\n"


def quantizers(clock):
    return [
        "* quantizers on their ladder taps, clock held in reset",
        f"vclock {clock} 0 0",
        "xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder",
        f"xquant1 vdd 0 {clock} v1 t9 t12 t15 k1lo k1mid k1hi quantizer",
        f"xquant2 vdd 0 {clock} v2 t11 t12 t13 k2lo k2mid k2hi quantizer",
    ]


def static_drivers():
    return [
        "* dac drivers at rest",
        "vdrive drive 0 0",
        "xdac1 vdd 0 vrefp vrefn drive dac1 dac_driver",
        "xdac1c vdd 0 vrefp vrefn drive dac1c dac_driver",
        "xdac2 vdd 0 vrefp vrefn drive dac2 dac_driver",
    ]


# Newton from zero failed at every operating point of the loop decks and dynamic gmin stepping
# took about 1100 iterations each; source stepping alone reaches the same point within 1e-8 V
# in about 300.
STEPPING = ".options noopiter gminsteps=0"


def servo(open_stage):
    """Dc servo of both integrators: each output reaches its dac and vrefn ports through an
    inductor and the ports reach their drivers through 1 F. The servo of the stage under test
    opens far below 1 Hz, the other stays closed there."""
    first, second = ("1e12", "1k") if open_stage == 1 else ("1k", "1e12")
    return [
        "* dc servo",
        f"lsv1 v1 dac1s {first}",
        "csv1 dac1 dac1s 1",
        f"lsv2 v1 vrefn1s {first}",
        "csv2 vrefn vrefn1s 1",
        f"lsv3 v2 dac1cs {second}",
        "csv3 dac1c dac1cs 1",
        f"lsv4 v2 dac2s {second}",
        "csv4 dac2 dac2s 1",
        f"lsv5 v2 vrefn2s {second}",
        "csv5 vrefn vrefn2s 1",
    ]


def loop_control(stage, out, port, operating, capacitor, sweep):
    """Operating point and a step, the return ratio, the dc gain, the capacitor at 1 kHz and both
    output limits."""
    ground = f"v(xint{stage}.vg)"
    return [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "op",
        f"wrdata rest.txt {operating}",
        f"alter vstep dc = {STEP:g}",
        "op",
        f"wrdata step.txt {operating}",
        "alter vstep dc = 0",
        "set wr_singlescale",
        "",
        "* loop gain from two shunt injections",
        "ac dec 40 1 1g",
        "set runa = $curplot",
        f"let oa = v({out})",
        f"let ga = {ground}",
        f"let na = v({port})",
        "alter @iout[acmag] = 0",
        "alter @iport[acmag] = 1",
        "ac dec 40 1 1g",
        "let oa = {$runa}.oa",
        "let ga = {$runa}.ga",
        "let na = {$runa}.na",
        f"let oc = v({out})",
        f"let gc = {ground}",
        f"let nc = v({port})",
        f"source {ROOT / 'benches' / 'return_ratio.ngs'}",
        "wrdata loop.txt gdb",
        "",
        "* gain at 1 Hz and the capacitor at 1 kHz, both from the input",
        "alter @iport[acmag] = 0",
        "alter @vsignal[acmag] = 1",
        "ac dec 1 1 1k",
        f"wrdata input.txt v({out}) {ground} {capacitor}",
        "",
        "* both ends of the output range, three points each",
        f"dc {sweep} -1.5 -1.3 0.1",
        f"wrdata low.txt v({out})",
        f"dc {sweep} 1.3 1.5 0.1",
        f"wrdata high.txt v({out})",
    ]


def source(where):
    return [
        "* input through the nominal source",
        f"vsignal signal 0 {where['vcm']:g} ac 0",
        "vstep source signal 0",
        f"rsource source vin {SOURCE_OHM:g}",
    ]


def stage1_deck(where):
    """Integrator 1 under test, loaded by integrator 2 and quantizer 1."""
    # The capacitor is the ac current that the three resistors carry into the virtual ground
    # over the ac voltage from the virtual ground to the output, both measured at 1 kHz, where
    # the dac and vrefn ports sit at ac ground through the servo. The amplifier's finite gain
    # shows in the measured virtual ground and so does not bias the figure, and at 1 kHz the
    # resistors' capacitance to the substrate takes less than 1e-4 of their current. Their
    # coupling to the output in the extracted integrator reaches the port sensors, which
    # measure.blocks.capacitance bounds.
    operating = "v(vin) v(v1) v(dac1s) v(vrefn1s) v(xint1.vg) v(vcm) i(vsense_rin) i(vsense_rd1) i(vsense_roff1)"
    lines = begin(where, "stage-1 loop gain, resistors, offset and capacitor", ["quantizer.spice"])
    lines += [
        "xbias vdd 0 ib1 ib2 bias",
        "",
        *source(where),
        "vsense_rin vin vin1 0",
        "vsense_rx vin vin2 0",
        "",
        *static_drivers(),
        "",
        "xint1 vdd 0 vin1 dac1p vcm vrefn1p v1 ib1 integrator1",
        "vsense_rd1 dac1s dac1p 0",
        "vsense_roff1 vrefn1s vrefn1p 0",
        "iout 0 v1 dc 0 ac 1",
        "iport 0 dac1s dc 0 ac 0",
        "",
        "xint2 vdd 0 v1 vin2 dac1cs dac2s vcm vrefn2s v2 ib2 integrator2",
        *quantizers("clock"),
        "",
        *servo(1),
        STEPPING,
        "",
        *loop_control(1, "v1", "dac1s", operating, "i(vsense_rin) i(vsense_rd1) i(vsense_roff1)", "vstep"),
    ]
    return finish(lines)


def stage2_deck(where):
    """Integrator 2 under test, fed by integrator 1 and loaded by quantizer 2."""
    # the capacitor as for stage 1, here from the currents of all five resistors
    operating = ("v(vin) v(v1) v(dac1cs) v(dac2s) v(vrefn2s) v(xint2.vg) v(vcm) "
                 "i(vsense_ra) i(vsense_rx) i(vsense_rb) i(vsense_rd2) i(vsense_roff2)")
    currents = "i(vsense_ra) i(vsense_rx) i(vsense_rb) i(vsense_rd2) i(vsense_roff2)"
    lines = begin(where, "stage-2 loop gain, resistors, offset and capacitor", ["quantizer.spice"])
    lines += [
        "xbias vdd 0 ib1 ib2 bias",
        "",
        *source(where),
        "vsense_rx vin vin2 0",
        "",
        *static_drivers(),
        "",
        "xint1 vdd 0 vin dac1s vcm vrefn1s v1 ib1 integrator1",
        "* the sweep into the output limits runs on this source alone",
        "vsense_ra v1 v1p 0",
        "xint2 vdd 0 v1p vin2 dacp dac2p vcm vrefn2p v2 ib2 integrator2",
        "vsense_rb dac1cs dacp 0",
        "vsense_rd2 dac2s dac2p 0",
        "vsense_roff2 vrefn2s vrefn2p 0",
        "iout 0 v2 dc 0 ac 1",
        "iport 0 dac2s dc 0 ac 0",
        "",
        *quantizers("clock"),
        "",
        *servo(2),
        STEPPING,
        "",
        *loop_control(2, "v2", "dac2s", operating, currents, "vsense_ra"),
    ]
    return finish(lines)


def stage1_figures(folder):
    names = ["vin", "v1", "dac", "vrefn", "ground", "vcm", "irin", "ird1", "iroff1"]
    rest = mismatch.operating_point(folder / "rest.txt", names)
    step = mismatch.operating_point(folder / "step.txt", names)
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
    rest = mismatch.operating_point(folder / "rest.txt", names)
    step = mismatch.operating_point(folder / "step.txt", names)
    change = {name: step[name] - rest[name] for name in names}
    figures = {"offset2": blocks.offset(rest["ground"], rest["vcm"])}
    for name, port, current in (("ra2", "v1", "ira"), ("rx2", "vin", "irx"), ("rb2", "dacc", "irb"),
                                ("rd2", "dac", "ird2"), ("roff2", "vrefn", "iroff2")):
        figures[name] = blocks.port_resistance(change[port], change["ground"], change[current])
    figures.update(loop_figures(folder, 2, 5))
    return figures


def loop_figures(folder, stage, ports):
    loop = converter.table(folder / "loop.txt", ["gdb"])
    rows = read_rows(folder / "input.txt")
    if len(rows) != 4:
        raise converter.RunFailed(f"{folder / 'input.txt'} does not hold 1 Hz to 1 kHz in four points")
    gain = complex_row(rows[0], 2 + ports)
    capacitor = complex_row(rows[-1], 2 + ports)
    low = converter.table(folder / "low.txt", ["out"])
    high = converter.table(folder / "high.txt", ["out"])
    low, high = blocks.output_limits(np.concatenate([low["time"], high["time"]]), np.concatenate([low["out"], high["out"]]))
    return {
        f"gain{stage}": blocks.dc_gain(gain[0], gain[1]),
        f"ugb{stage}": blocks.unity_gain_frequency(loop["time"], loop["gdb"]),
        f"c{stage}": blocks.capacitance(sum(capacitor[2:]), capacitor[1], capacitor[0], rows[-1][0]),
        "out_low": low,
        "out_high": high,
    }


def read_rows(path):
    if not path.is_file():
        raise converter.RunFailed(f"{path} was not written")
    try:
        rows = [[float(word) for word in line.split()] for line in path.read_text().split("\n")[1:] if line.strip()]
    except ValueError:
        raise converter.RunFailed(f"{path} holds a line that is not numbers") from None
    if not rows:
        raise converter.RunFailed(f"{path} holds no data")
    return rows


def complex_row(row, count):
    """The complex values of one ac point of a wrdata file, which writes a real and an imaginary
    column for each vector after the frequency."""
    if len(row) != 1 + 2 * count:
        raise converter.RunFailed(f"an ac row holds {len(row)} columns, not {1 + 2 * count}")
    return [complex(row[1 + 2 * index], row[2 + 2 * index]) for index in range(count)]


def latch_figures(where, folder, timing):
    """Ladder taps and the trip point of each quantizer latch, each as its input less its tap."""
    nominal = [where["vrefn"] + mismatch.TAPS[tap] / 24 * (where["vrefp"] - where["vrefn"]) for _, _, tap in mismatch.LATCHES]
    timing["latch_coarse"] = converter.simulate(folder / "coarse", mismatch.latch_deck(where, nominal, mismatch.COARSE),
                                                minutes=10, logic=False, problems=PROBLEMS)
    taps = mismatch.operating_point(folder / "coarse" / "taps.txt", list(mismatch.TAPS))
    coarse = mismatch.trips(folder / "coarse" / "ramp.txt", where["vdd"], taps)
    centers = [taps[tap] + trip for (_, _, tap), trip in zip(mismatch.LATCHES, coarse)]
    timing["latch_fine"] = converter.simulate(folder / "fine", mismatch.latch_deck(where, centers, mismatch.FINE),
                                              minutes=10, logic=False, problems=PROBLEMS)
    fine = mismatch.trips(folder / "fine" / "ramp.txt", where["vdd"], taps)
    figures = dict(taps)
    for (quantizer, name, _), trip in zip(mismatch.LATCHES, fine):
        figures[f"{quantizer}_trip_{name}"] = trip
    return figures


QUANTIZER_PERIOD = converter.PERIOD
QUANTIZER_START = 20e-9
# as in the quantizer_delay bench, each latch in turn 30 mV above its trip point, then 1 mV below
# and 1 mV above it
SEQUENCE = [(latch, overdrive) for latch in range(3) for overdrive in (0.030, -0.001, 0.001)]


def quantizer_deck(where, trips):
    """Both quantizers as in the modulator, each latch decided both ways at 1 mV; trips are the
    six input levels at which the latches turn, in the order of mismatch.LATCHES."""
    vdd, period, start = where["vdd"], QUANTIZER_PERIOD, QUANTIZER_START
    lines = begin(where, "quantizer decision delay at 1 mV", ["quantizer.spice"])
    lines += [
        "xladder vrefp vrefn 0 t9 t11 t12 t13 t15 ladder",
        "",
        "* sample clock as the logic drives it, through a kit buffer to six latches",
        f"vclock clocksource 0 pulse(0 {vdd:g} {start - 100e-12:g} 200p 200p {period / 2 - 200e-12:g} {period:g})",
        "rclock clocksource sclk 50",
        "xclock sclk 0 0 vdd vdd clkq sky130_fd_sc_hd__buf_4",
        "cclock clkq 0 60f",
        "",
    ]
    for quantizer, offset in (("1", 0), ("2", 3)):
        values = [trips[offset + latch] + overdrive for latch, overdrive in SEQUENCE]
        # levels change 10 ns after the falling edge ahead of each decision
        pwl = [f"0 {values[0]:.6f}"]
        for decision in range(1, len(values)):
            change = start + (decision - 0.5) * period + 10e-9
            pwl += [f"{change:g} {values[decision - 1]:.6f}", f"{change + 5e-9:g} {values[decision]:.6f}"]
        lines += [
            f"* quantizer {quantizer} input, 300 Ohm and 0.5 pF as an integrator output",
            f"vinput{quantizer} source{quantizer} 0 pwl({' '.join(pwl)})",
            f"rinput{quantizer} source{quantizer} v{quantizer} 300",
            f"cinput{quantizer} v{quantizer} 0 0.5p",
        ]
    lines += [
        "xquant1 vdd 0 clkq v1 t9 t12 t15 k1lo k1mid k1hi quantizer",
        "xquant2 vdd 0 clkq v2 t11 t12 t13 k2lo k2mid k2hi quantizer",
        "",
        "* latch outputs into the logic, wire estimates",
    ]
    outputs = ("1lo", "1mid", "1hi", "2lo", "2mid", "2hi")
    for name in outputs:
        lines += [f"xbuffer{name} k{name} 0 0 vdd vdd q{name} sky130_fd_sc_hd__buf_2", f"cq{name} q{name} 0 10f"]
    stop = start + (len(SEQUENCE) - 0.5) * period
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save sclk " + " ".join(f"q{name}" for name in outputs),
        f"tran 0.1n {stop:g} 0 0.25n",
        "wrdata decisions.txt v(sclk) " + " ".join(f"v(q{name})" for name in outputs),
    ]
    return finish(lines)


def quantizer_figures(where, folder):
    data = converter.table(folder / "decisions.txt", ["clock", "q1", "q2", "q3", "q4", "q5", "q6"])
    outputs = [data[f"q{index}"] for index in range(1, 7)]
    delays = blocks.decision_delays(data["time"], data["clock"], outputs, where["vdd"] / 2)
    # two transitions at 1 mV for every latch and one at 30 mV for four of them, and any from
    # the state that the operating point left
    if len(delays) < 16:
        raise converter.RunFailed(f"{folder}: {len(delays)} output transitions, at least 16 expected")
    return {"quantizer_delay": max(delays)}


DAC_START = 5e-9
DAC_WIDTH = 15e-9


def dac_deck(where):
    """A dac driver's resistance at each rail, then the driver of integrator 1 switched by the
    logic through its kit buffer into integrator 1's dac port."""
    vdd = where["vdd"]
    start, width = DAC_START, DAC_WIDTH
    lines = begin(where, "dac driver resistance, edge and delay")
    lines += [
        "* resistance, a driver of its own with a dc load step at each rail",
        "vrest rest 0 0",
        "xresistance vdd 0 vrefp vrefn rest held dac_driver",
        "iload held 0 0",
        "",
        "* pwm with the logic's 100 ps edges, kit buffer and wire estimate as in the modulator",
        f"vpwm pwm 0 pwl(0 0 {start - 50e-12:g} 0 {start + 50e-12:g} {vdd:g} "
        f"{start + width - 50e-12:g} {vdd:g} {start + width + 50e-12:g} 0)",
        "xbuffer pwm 0 0 vdd vdd drive sky130_fd_sc_hd__buf_4",
        "cdrive drive 0 10f",
        "xdac vdd 0 vrefp vrefn drive dac dac_driver",
        "",
        "* Integrator 1 on the port, held at its dc point by a servo: through the run the 1 H",
        "* carries a constant current and 1 uF holds its charge within 1 mV. With 1e12 H and 1 F",
        "* the transient stopped on a time step of 1e-23 s.",
        "xbias vdd 0 ib1 ib2 bias",
        f"vsignal signal 0 {where['vcm']:g}",
        f"rsource signal vin {SOURCE_OHM:g}",
        "xint1 vdd 0 vin port vcm vrefn v1 ib1 integrator1",
        "lservo v1 port 1",
        "cservo dac port 1u",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "dc iload 0 100u 100u",
        "wrdata high.txt v(held)",
        f"alter vrest dc = {vdd:g}",
        "dc iload 0 -100u -100u",
        "wrdata low.txt v(held)",
        "alter vrest dc = 0",
        "* the driver's node is the port less the servo's constant charge",
        "save pwm dac",
        f"tran 10p {start + 2 * width:g} 0 20p",
        "wrdata edges.txt v(pwm) v(dac)",
    ]
    return finish(lines)


def dac_figures(where, folder):
    figures = {}
    for name, path in (("dac_ron_high", "high.txt"), ("dac_ron_low", "low.txt")):
        # iload draws current out of the driver at vrefp and pushes it in at vrefn
        data = converter.table(folder / path, ["out"])
        if len(data["time"]) != 2:
            raise converter.RunFailed(f"{folder / path} does not hold two load steps")
        step = data["time"][1] - data["time"][0]
        figures[name] = blocks.port_resistance(data["out"][0] - data["out"][1], 0.0, step)
    data = converter.table(folder / "edges.txt", ["pwm", "port"])
    delays, durations = [], []
    for start in (DAC_START, DAC_START + DAC_WIDTH):
        reference = blocks.crossing(data["time"], data["pwm"], where["vdd"] / 2, start - 1e-9, start == DAC_START)
        middle, duration = blocks.edge(data["time"], data["port"], reference, where["vrefn"], where["vrefp"])
        delays.append(middle - reference)
        durations.append(duration)
    # the model takes one edge and one delay for both directions, so the mean of the two
    figures["dac_delay"] = float(np.mean(delays))
    figures["dac_edge"] = float(np.mean(durations))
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
        # the crossings are taken on the ramp itself, so the latch trips are part of the delay
        # and the count, not of the thresholds
        "timer_tau": blocks.time_constant(values["cross_low"], values["cross_high"], values["rail"],
                                          values["tap_low"], values["tap_high"]),
        "timer_trip_low": 0.0,
        "timer_trip_high": 0.0,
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


def noise_deck(where):
    """Integrator 1 in a dc loop through its dac port with integrator 2 as its load, and the
    noise at its output referred to the source."""
    # ngspice has no periodic noise analysis, so this stationary .noise of the front end at its
    # dc point is an estimate. The source resistor is kept quiet, since its noise belongs to the
    # signal.
    lines = begin(where, "front-end input noise, an estimate")
    lines += [
        "xbias vdd 0 ib1 ib2 bias",
        f"vsignal signal 0 {where['vcm']:g} ac 1",
        f"rsource signal vin {SOURCE_OHM:g} noisy=0",
        "xint1 vdd 0 vin v1 vcm vrefn v1 ib1 integrator1",
        "",
        "* next stage, held by its own dac port, complementary dac driver at rest",
        "xint2 vdd 0 v1 vin dacc v2 vcm vrefn v2 ib2 integrator2",
        "vdrive drive 0 0",
        "xdacc vdd 0 vrefp vrefn drive dacc dac_driver",
        "",
        ".control",
        "set num_threads=1",
        f"noise v(v1) vsignal dec 20 1 {BAND:g}",
        "setplot noise2",
        "print inoise_total onoise_total",
    ]
    return finish(lines)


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

    first = stage1_figures(run("stage1", stage1_deck(where)))
    second = stage2_figures(run("stage2", stage2_deck(where)))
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
        run("dac", dac_deck(where))
        values.update(dac_figures(where, folder / "dac"))
    if "quantizer_delay" not in dynamic:
        trips = [latches[tap] + latches[f"{quantizer}_trip_{name}"] for quantizer, name, tap in mismatch.LATCHES]
        run("quantizer", quantizer_deck(where, trips))
        values.update(quantizer_figures(where, folder / "quantizer"))
    if not all(name in dynamic for name in TIMER_NAMES):
        timing["timer"] = converter.simulate(folder / "timer", timer_deck(where), minutes=40, problems=PROBLEMS)
        values.update(timer_figures(folder / "timer"))
    run("noise", noise_deck(where))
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
