"""Runs of the real-number model of the modulator around the logic (build/model/model)."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build/model/model"
BINARY4 = ROOT / "build/model/model4"
OUTPUT = "codes.txt"
PARAMETERS = "model.params"
FRACTION = 4096


class ModelFailed(RuntimeError):
    pass


# resistors, capacitors, gains, bandwidths and the replica's time constant
POSITIVE = re.compile(r"^(r[a-z]+\d|r\d_[a-z0-9]+|c\d|gain\d|ugb\d|source_ohm|vdd|timer_tau|dac_ron_\w+)$")
NON_NEGATIVE = re.compile(r"(_delay|_edge|noise_density)(_\w+)?$")
ORDERED = (("vrefn", "vrefp"), ("out_low", "out_high"))


def problem(name, value, parameters):
    """Why a parameter cannot describe the circuit, or None."""
    if value != value or value in (float("inf"), float("-inf")):
        return f"{name} = {value} is not a finite number"
    if POSITIVE.search(name) and value <= 0:
        return f"{name} = {value:g} must be above zero"
    if NON_NEGATIVE.search(name) and value < 0:
        return f"{name} = {value:g} must not be negative"
    for low, high in ORDERED:
        if name in (low, high) and low in parameters and high in parameters and parameters[low] >= parameters[high]:
            return f"{low} = {parameters[low]:g} must lie below {high} = {parameters[high]:g}"
    return None


def check_parameters(parameters):
    for name, value in parameters.items():
        found = problem(name, float(value), parameters)
        if found:
            raise ModelFailed(f"parameter {found}")


def read_parameters(path):
    """name value pairs of a parameter file, '#' starting a comment; a value that no circuit can
    have is refused with its file and line."""
    path = Path(path)
    if not path.is_file():
        raise ModelFailed(f"{path}: no such file")
    parameters, lines = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            name, text = words
            value = float(text)
        except ValueError:
            raise ModelFailed(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if name in parameters:
            raise ModelFailed(f"{path}:{number}: {name} is given again, first on line {lines[name]}")
        parameters[name], lines[name] = value, number
    for name, value in parameters.items():
        found = problem(name, value, parameters)
        if found:
            raise ModelFailed(f"{path}:{lines[name]}: {found}")
    return parameters


def write_parameters(path, parameters):
    lines = [f"{name} {float(value):.17g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def source_arguments(dc, amplitude, cycles, count):
    if (dc is None) == (amplitude is None):
        raise ValueError("give either a DC level or a sine amplitude")
    if dc is not None:
        return [f"+dc={dc:.17g}"]
    if cycles is None or count is None:
        raise ValueError("a sine needs its cycles and count")
    return [f"+amplitude={amplitude:.17g}", f"+cycles={int(cycles)}", f"+count={int(count)}"]


COLUMNS = ("y", "weight", "k1", "k2", "u1")
COLUMNS4 = ("y", "weight", "k1", "k2", "k3", "k4", "u1", "u2", "ready")
# the columns that hold a number rather than an integer
READ_OUTS = ("u1", "u2")


def read_codes(path, wanted, columns=COLUMNS):
    """One array for each column, one row per valid code: y and weight in code units, the codes k,
    the unquantised outputs u and weight_ready where the top level writes them."""
    path = Path(path)
    if not path.is_file():
        raise ModelFailed(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != len(columns):
                raise ValueError
            values = [float(word) if name in READ_OUTS else int(word) for name, word in zip(columns, words)]
        except ValueError:
            raise ModelFailed(f"{path}:{number}: '{line.strip()}' does not hold {' '.join(columns)}") from None
        rows.append(values)
    if len(rows) < wanted:
        raise ModelFailed(f"{path} holds {len(rows)} codes, {wanted} wanted")
    table = np.array(rows[:wanted], dtype=float)
    found = {name: table[:, index] for index, name in enumerate(columns)}
    found["y"] = found["y"] / FRACTION
    found["weight"] = found["weight"] / FRACTION
    return found


def run(folder, parameters, codes, dc=None, amplitude=None, cycles=None, count=None,
        seed=1, plain=False, phase=0.0, start=(0.0, 0.0), binary=BINARY, minutes=10, order4=None):
    """Run the model in folder on a parameter dict and return its first codes.

    dc is the source's level above vcm in volts; a sine has amplitude in volts peak, cycles
    in count samples and its phase in radians at the model's start. start holds both integrator
    outputs' offsets from vcm at reset. The record starts at the first valid code after reset.
    order4, 0 or 1, runs the fourth-order converter (build/model/model4) in that order.
    """
    if order4 is not None and binary == BINARY:
        binary = BINARY4
    binary = Path(binary)
    if not binary.is_file():
        raise ModelFailed(f"{binary} is missing; run make model first")
    if codes < 1:
        raise ValueError("ask for at least one code")
    check_parameters(parameters)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder / PARAMETERS, parameters)
    (folder / OUTPUT).unlink(missing_ok=True)
    command = [
        str(binary.resolve()),
        f"+params={PARAMETERS}",
        f"+out={OUTPUT}",
        f"+codes={int(codes)}",
        *source_arguments(dc, amplitude, cycles, count),
        f"+seed={int(seed)}",
        f"+plain={int(bool(plain))}",
        f"+phase={float(phase):.17g}",
        f"+start1={float(start[0]):.17g}",
        f"+start2={float(start[1]):.17g}",
        *([f"+order4={int(bool(order4))}"] if order4 is not None else []),
    ]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelFailed(f"the model ran past {minutes} minutes in {folder}") from None
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        raise ModelFailed(f"the model failed in {folder}: {lines[0] if lines else 'exit ' + str(done.returncode)}")
    return read_codes(folder / OUTPUT, codes, COLUMNS if order4 is None else COLUMNS4)


def amplitude_volts(dbfs, full_scale=0.4):
    """Sine amplitude at the source in volts peak; 0 dBFS is 0.4 V peak."""
    return full_scale * math.pow(10, dbfs / 20)
