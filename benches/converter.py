"""Whole-converter transients for the command benches: deck text, run and code read-out."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 6.144e6
CLOCK = PERIOD / 4
RAMP = 1e-6
RESET_RELEASE = 1.8e-6
# sample periods from reset release to the first valid code (RECOVERY in rtl/adc_logic.sv)
FIRST_CODE = 4
FRACTION = 4096
WEIGHT_BITS = 14
WEIGHT_NODES = tuple(f"w{bit}" for bit in range(WEIGHT_BITS))


@dataclass(frozen=True)
class Top:
    """A converter's top level: its subcircuit, the levels it includes, its logic image, its
    signed output word (twelve fractional bits) and the logic inputs that the bench drives."""
    name: str
    levels: tuple
    image: Path
    code_bits: int
    controls: tuple
    ready: bool = False
    # the d_cosim model that the top level names
    logic: str = "logic"
    # code_valid may stay low for whole periods, as adc4's does after a mode change
    gaps: bool = False

    @property
    def code_nodes(self):
        return tuple(f"code{bit}" for bit in range(self.code_bits))

    @property
    def outputs(self):
        return ("valid", *(("ready",) if self.ready else ()))


ADC = Top("adc", ("quantizer.spice", "timer.spice", "modulator.spice", "adc.spice"),
          ROOT / "build/rtl/adc_logic_cosim.vvp", 17, ("plain",))
ADC4 = Top("adc4", ("quantizer.spice", "timer.spice", "modulator.spice", "modulator4.spice", "adc4.spice"),
           ROOT / "build/rtl/adc4_logic_cosim.vvp", 20, ("plain", "order4"), ready=True, logic="logic4",
           gaps=True)

# the second-order names that the benches of adc read
LEVELS = ADC.levels
IMAGE = ADC.image
CODE_BITS = ADC.code_bits
CODE_NODES = ADC.code_nodes


class RunFailed(RuntimeError):
    pass


def run_bench(name, main):
    """Run a bench's main function; a failed run prints why and exits non-zero."""
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def corner():
    """The corner that signoff set in the environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "vrefp": float(os.environ["SIGNOFF_VREFP"]),
            "vrefn": float(os.environ["SIGNOFF_VREFN"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise RunFailed(f"{missing.args[0]} is not set; run this bench through signoff") from None


def deck(where, source, stop, saved=(), title="whole converter", plain=False, top=ADC, controls=None):
    """A deck that ramps every supply from 0 V in 1 us with all nodes at 0 V, then releases reset.

    plain selects the plain combiner (w = 1) in place of the weighted one. controls gives the
    source of any other logic input of the top level by name (order4, for instance); an input
    not given is held at 0 V.
    """
    vdd, vcm, vrefp, vrefn = where["vdd"], where["vcm"], where["vrefp"], where["vrefn"]
    read_out = [*(f"v({node})" for node in top.outputs), *(f"v({node})" for node in top.code_nodes + WEIGHT_NODES)]
    ramp = lambda level: f"pwl(0 0 {RAMP:g} {level:g})"
    sources = {name: "0" for name in top.controls}
    sources["plain"] = ramp(vdd) if plain else "0"
    sources.update(controls or {})
    unknown = set(sources) - set(top.controls)
    if unknown:
        raise ValueError(f"{top.name} has no logic input {', '.join(sorted(unknown))}")
    lines = [
        title,
        f'.include "{where["header"]}"',
        f'.include "{where["netlist"]}"',
        *(f'.include "{ROOT / "spice" / level}"' for level in top.levels),
        f'.model {top.logic} d_cosim(simulation="ivlng" sim_args=["./logic.vvp"] delay=100p)',
        # ngspice drops trtol to 1 when xspice devices are present, which only shortens the steps
        # between the logic's edges, and those are breakpoints anyway. klu gave the same codes as
        # sparse in seven eighths of the time.
        ".options xtrtol=7 klu",
        "",
        "* supply and references with their source resistance",
        f"vsupply vdd 0 {ramp(vdd)}",
        f"vrefp_source refp 0 {ramp(vrefp)}",
        "rrefp refp vrefp 10",
        f"vrefn_source refn 0 {ramp(vrefn)}",
        "rrefn refn vrefn 10",
        f"vcm_source cm 0 {ramp(vcm)}",
        "rcm cm vcm 10",
        "",
        "* input through the nominal 1 kOhm source",
        f"vsignal signal 0 {source}",
        "rsource signal vin 1k",
        "",
        "* 24.576 MHz clock with 200 ps edges, and reset",
        f"vclock clocksource 0 pulse(0 {vdd:g} {CLOCK / 2:g} 200p 200p {CLOCK / 2 - 200e-12:g} {CLOCK:g})",
        "rclock clocksource clk 50",
        f"vreset resetsource 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 1e-9:g} {vdd:g})",
        "rreset resetsource rst_n 1k",
        "",
        "* logic inputs",
        *(f"v{name} {name}source 0 {sources[name]}\nr{name} {name}source {name} 1k" for name in top.controls),
        "",
        f"xadc vdd 0 vin vcm vrefp vrefn clk rst_n {' '.join(top.controls)} {' '.join(top.code_nodes)} "
        f"{' '.join(top.outputs)} {' '.join(WEIGHT_NODES)} {top.name}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join([*read_out, "v(vdd)", "v(refp)", "v(refn)", "i(vsupply)", "i(vrefp_source)", "i(vrefn_source)", *saved]),
        # a 5 ns step cap gave the codes of a 0.2 ns cap, with v1 within 1 mV, at a third of the time
        f"tran 1n {stop:g} 0 5n uic",
        "wrdata codes.txt " + " ".join(read_out),
        "wrdata supplies.txt v(vdd) i(vsupply) v(refp) i(vrefp_source) v(refn) i(vrefn_source)",
        *(f"wrdata {file_name(name)}.txt {name}" for name in saved),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def file_name(vector):
    return re.sub(r"\W+", "_", vector).strip("_")


PROBLEMS = r"(?i)^\s*error|fatal|singular matrix|timestep too small|aborted"


def simulate(folder, text, minutes=20, logic=True, problems=PROBLEMS, image=IMAGE):
    """Run ngspice on the deck in its own folder; any error, or a log line matching problems, fails the run."""
    folder.mkdir(parents=True, exist_ok=True)
    if logic:
        if not image.is_file():
            raise RunFailed(f"{image} is missing; run make first")
        link = folder / "logic.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(image)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"ngspice ran past {minutes} minutes in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    found = [line for line in log.splitlines() if re.search(problems, line)]
    if done.returncode or found:
        raise RunFailed(f"ngspice failed in {folder}: {found[0] if found else 'exit ' + str(done.returncode)}")
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.]+)", log)
    if not cpu:
        raise RunFailed(f"ngspice reported no analysis time in {folder}")
    return float(cpu[1])


def statistics(folder):
    """ngspice's transient iteration and time-point counts of a finished run."""
    log = (folder / "ngspice.log").read_text()
    counts = {}
    for name in ("iterations", "timepoints"):
        found = re.search(rf"Transient {name}\s*=\s*(\d+)", log)
        if not found:
            raise RunFailed(f"ngspice reported no transient {name} in {folder}")
        counts[name] = int(found[1])
    return counts


def table(path, names):
    """Columns of a wrdata file (time first, then one column for each vector asked for), by the names given."""
    if not path.is_file():
        raise RunFailed(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = ["time", *names]
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise RunFailed(f"{path} holds a line that is not numbers") from None
    if values.ndim != 2 or values.shape[1] != len(names) or len(values) < 2:
        raise RunFailed(f"{path} does not hold {len(names)} columns of data")
    return {name: values[:, index] for index, name in enumerate(names)}


def codes(folder, vdd, weight=False, top=ADC, ready=False):
    """The output codes y in code units, in order, each read in the middle of its valid pulse.

    With weight, the weight word w in the same units comes third, read at the same times; with
    ready, the level of weight_ready at the same times comes last.
    """
    data = table(folder / "codes.txt", [*top.outputs, *top.code_nodes, *WEIGHT_NODES])
    time, valid = data["time"], data["valid"] > vdd / 2
    rising = np.flatnonzero(~valid[:-1] & valid[1:]) + 1
    falling = np.flatnonzero(valid[:-1] & ~valid[1:]) + 1
    falling = falling[falling > rising[0]] if len(rising) else falling
    pulses = min(len(rising), len(falling))
    if not pulses:
        raise RunFailed(f"no valid code in {folder}")
    middles = (time[rising[:pulses]] + time[falling[:pulses]]) / 2

    # every node is read at all the middles in one pass
    def word(nodes):
        levels = np.array([np.interp(middles, time, data[node]) for node in nodes])
        undefined = np.abs(levels - vdd / 2) < 0.3 * vdd
        if undefined.any():
            where = middles[np.flatnonzero(undefined.any(axis=0))[0]]
            raise RunFailed(f"a code or weight bit is undefined at {where:.4e} s in {folder}")
        bits = (levels > vdd / 2).astype(np.int64)
        return (bits << np.arange(len(nodes), dtype=np.int64)[:, None]).sum(axis=0)

    values = word(top.code_nodes)
    values = np.where(values >> (top.code_bits - 1), values - (1 << top.code_bits), values)
    result = values / FRACTION
    # a lost or doubled clock edge in the co-simulation shows as a code period other than T
    periods = np.diff(time[rising[:pulses]])
    if top.gaps:
        periods = periods - PERIOD * (np.maximum(np.rint(periods / PERIOD), 1) - 1)
    if len(periods) and np.max(np.abs(periods - PERIOD)) > 1e-9:
        raise RunFailed(f"codes arrive {periods.min():.4e} to {periods.max():.4e} s apart in {folder}, not once a period")
    found = [result, time[rising[:pulses]]]
    if weight:
        found.append(word(WEIGHT_NODES) / FRACTION)
    if ready:
        found.append(np.interp(middles, time, data["ready"]) > vdd / 2)
    return tuple(found)


def recovery(time, values, centre, half_width, start):
    """First time from start on after which values stay within centre +/- half_width."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    after = time >= start
    if after.sum() < 2 or not np.all(np.isfinite(values[after])):
        raise RunFailed(f"no usable trace after {start:g} s")
    outside = np.flatnonzero(after & (np.abs(values - centre) > half_width))
    if not len(outside):
        return float(start)
    if outside[-1] == len(time) - 1:
        raise RunFailed(f"the trace is still outside {centre:g} +/- {half_width:g} at its end")
    return float(time[outside[-1] + 1])


def power_mw(folder, start, stop):
    """Mean power from the supply and both DAC rails over a window.

    Each rail counts with its magnitude, since vrefn sinks the current of the ladder, the DACs
    and the re-centering resistors that vrefp and vdd deliver.
    """
    data = table(folder / "supplies.txt", ["vdd", "ivdd", "vrefp", "ivrefp", "vrefn", "ivrefn"])
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise RunFailed(f"the power window {start:g} to {stop:g} s holds too few points")
    span = time[inside][-1] - time[inside][0]
    total = 0.0
    for rail in ("vdd", "vrefp", "vrefn"):
        power = data[rail] * data["i" + rail]
        total += abs(np.trapezoid(power[inside], time[inside]) / span)
    return float(total * 1e3)
