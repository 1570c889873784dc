"""Exact period map of the four RC integrators and the choice of pair B's adders.

Each integrator is an ideal inverting integrator whose virtual ground stays at vcm, fed by
resistors from the source node, the other integrators' outputs, the DAC drivers and the
re-centering rail. Every DAC edge lies on the T/8 grid, so the state is integrated exactly
slot by slot with the matrix exponential of the network, and one period maps the sampled
outputs to the next ones as an affine function of the four codes and the input. The code
tables that come out of it are what each integrator really sees, including the parts of
v1(t) and v2(t) that are quadratic within a period.
"""

import argparse
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

PERIOD = 1 / 6.144e6
SLOTS = 8
CODES = np.arange(4)
GAIN = 1.07
VCM, VREFP, VREFN = 0.9, 1.5, 0.3

# inverting drivers sit at vrefn during their pulse, complementary copies at vrefp
DACS = {"dac1": (0, False), "dac1c": (0, True), "dac2": (1, False), "dac2c": (1, True),
        "dac3": (2, False), "dac3c": (2, True), "dac4": (3, False)}
OUTPUTS = ("v1", "v2", "v3", "v4")

# running loop gains against the typical corner's, from the model's w_ref
W_REF = {"tt": 1.0345, "ss_hot": 1.3383, "ss_cold": 1.2746, "ff_cold": 0.7760}
RC_EXTREMES = {"ff_cold": 0.74, "tt": 1.0, "ss_hot": 1.31}

A1_NOMINAL = 1.03
A2_RATIO = 1.21


@dataclass
class Network:
    """Resistors by (integrator, source) in Ohm, capacitors in F, quantizer steps in V."""

    resistors: dict
    capacitors: list
    steps: list
    source_ohm: float = 1000.0
    ron: float = 150.0
    gain: float = GAIN

    def conductance(self, integrator, source):
        resistor = self.resistors.get((integrator, source))
        if resistor is None:
            return 0.0
        if not np.isfinite(resistor) or resistor <= 0:
            raise ValueError(f"resistor {source} into integrator {integrator + 1} is {resistor}")
        return 1.0 / (resistor + (self.ron if source in DACS else 0.0))

    def scaled(self, factor):
        """The same network with every time constant multiplied by factor."""
        return replace(self, capacitors=[c * factor for c in self.capacitors])


def exponential(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25))) if norm > 0.25 else 0)
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for power in range(1, 20):
        term = term @ scaled / power
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def pulse(slot, code):
    return (4 - code) <= slot < (4 + code)


def level(dac, slot, code):
    complementary = DACS[dac][1]
    return VREFP if pulse(slot, code) == complementary else VREFN


@dataclass
class PeriodMap:
    """u[n+1] = transition u[n] + input X[n] + offset + sum over DACs of tables[dac][k]."""

    transition: np.ndarray
    input: np.ndarray
    offset: np.ndarray
    tables: dict = field(default_factory=dict)

    def code_tables(self):
        """Effect of each code k1..k4 on every state, all DACs of that code summed (4 codes x 4 values x 4 states)."""
        total = np.zeros((4, 4, 4))
        for dac, table in self.tables.items():
            total[DACS[dac][0]] += table
        return total

    def linear(self):
        """Least-squares slope, intercept and nonlinear rest of each code's table."""
        total = self.code_tables()
        centred = CODES - CODES.mean()
        slope = np.einsum("k,jks->js", centred, total) / (centred ** 2).sum()
        intercept = total.mean(axis=1) - slope * CODES.mean()
        rest = total - intercept[:, None, :] - slope[:, None, :] * CODES[None, :, None]
        return slope, intercept, rest


def period_map(network):
    """Exact map over one period in code units u = 1.5 - (v - vcm) / step."""
    sources = ["source", *DACS, "vrefn", "vrefp"]
    inputs = len(sources)
    vin_load = sum(network.conductance(j, "vin") for j in range(4))
    g_source = 1.0 / network.source_ohm
    divider = g_source / (g_source + vin_load)

    system = np.zeros((4, 4))
    drive = np.zeros((4, inputs))
    for j in range(4):
        capacitor = network.capacitors[j]
        for i, name in enumerate(OUTPUTS):
            system[j, i] = -network.conductance(j, name) / capacitor
        drive[j, 0] = -network.conductance(j, "vin") * divider / capacitor
        for column, name in enumerate(sources[1:], start=1):
            drive[j, column] = -network.conductance(j, name) / capacitor

    augmented = np.zeros((4 + inputs, 4 + inputs))
    augmented[:4, :4] = system * PERIOD / SLOTS
    augmented[:4, 4:] = drive * PERIOD / SLOTS
    exact = exponential(augmented)
    step, response = exact[:4, :4], exact[:4, 4:]
    carried = [np.linalg.matrix_power(step, SLOTS - 1 - slot) @ response for slot in range(SLOTS)]
    transition = np.linalg.matrix_power(step, SLOTS)

    rails = sum(carried[slot][:, sources.index("vrefn")] * (VREFN - VCM)
                + carried[slot][:, sources.index("vrefp")] * (VREFP - VCM) for slot in range(SLOTS))
    source_volts = sum(carried[slot][:, 0] for slot in range(SLOTS))
    tables = {}
    for dac in DACS:
        column = sources.index(dac)
        tables[dac] = np.array([sum(carried[slot][:, column] * (level(dac, slot, code) - VCM) for slot in range(SLOTS))
                                for code in CODES])

    # volts to code units: v - vcm = -step (u - 1.5), and vsrc - vcm = 0.3 (X - 1.5) / g
    scale = -1.0 / np.asarray(network.steps)
    inverse = -np.asarray(network.steps)
    transition_codes = scale[:, None] * transition * inverse[None, :]
    input_codes = scale * source_volts * 0.3 / network.gain
    offset = 1.5 - transition_codes @ np.full(4, 1.5) + scale * rails - 1.5 * input_codes
    return PeriodMap(transition_codes, input_codes, offset, {dac: table * scale[None, :] for dac, table in tables.items()})


def pair_a(parameters, weight=W_REF["tt"], ratio=A2_RATIO):
    """Pair A from the block-run parameters, with C1 and C2 set for the running loop at tt.

    The model's running gains lie below those of R and C alone (bandwidth and the extracted
    C1), so both capacitors are scaled: the weight that cancels e1, 1/(s2 a1), is the model's
    w_ref, and a2 = ratio / w_ref.
    """
    p = parameters
    resistors = {(0, "vin"): p["rin1"], (0, "dac1"): p["rd1"], (0, "vrefn"): p["roff1"],
                 (1, "v1"): p["ra2"], (1, "vin"): p["rx2"], (1, "dac1c"): p["rb2"],
                 (1, "dac2"): p["rd2"], (1, "vrefn"): p["roff2"]}
    ron = p["dac_ron_high"]
    steps = [p["t15"] - p["t12"], p["t13"] - p["t12"], p["t13"] - p["t12"], p["t13"] - p["t12"]]
    c2 = 0.3 * PERIOD * weight / (ratio * (p["rd2"] + ron) * steps[1])
    network = Network(resistors, [1e-12, c2, 1e-12, 1e-12], steps, p["source_ohm"], ron)
    period = period_map(network)
    s2 = period.transition[1, 0] / period.linear()[0][1, 1]
    c1 = 0.3 * PERIOD * weight * s2 / ((p["rd1"] + ron) * steps[0])
    network.capacitors[0] = c1
    return network


def rc_ratio(parameters):
    """a2/a1 of R and C alone, from the block-run values."""
    p = parameters
    a1 = 0.3 * PERIOD / ((p["rd1"] + p["dac_ron_high"]) * p["c1"] * (p["t15"] - p["t12"]))
    a2 = 0.3 * PERIOD / ((p["rd2"] + p["dac_ron_high"]) * p["c2"] * (p["t13"] - p["t12"]))
    return a1, a2


# requirements on an integrator's row: the named coefficient and its wanted value
def requirements(j, gain, s):
    """Wanted terms of integrator j's row: s gain on the previous error, nothing else but the midscale."""
    previous = j - 1
    wanted = {("state", previous): -gain * s, ("slope", previous): gain * s, ("intercept",): 1.5 * gain}
    for i in range(previous):
        wanted[("state", i)] = 0.0
        wanted[("slope", i)] = 0.0
    wanted[("input",)] = 0.0
    return wanted


def row_terms(period, j, keys):
    slope, intercept, _ = period.linear()
    terms = []
    for key in keys:
        if key[0] == "state":
            terms.append(period.transition[j, key[1]])
        elif key[0] == "slope":
            terms.append(slope[key[1], j])
        elif key[0] == "input":
            terms.append(period.input[j])
        else:
            terms.append(period.offset[j] + intercept[:, j].sum())
    return np.array(terms)


def design(network, j, sources, unit, gain, s, own_dac):
    """Solve integrator j's adder conductances so that its row holds only s times the previous error.

    unit is the resistor of its own DAC (one code of loop gain `gain`), which also sets C.
    A negative conductance takes the driver or rail of the other polarity. The source node's
    divider moves with every resistor on vin, so the solution is found by Newton steps.
    """
    resistors = {key: value for key, value in network.resistors.items() if key[0] != j}
    resistors[(j, own_dac)] = unit
    capacitors = list(network.capacitors)
    capacitors[j] = 0.3 * PERIOD / (gain * (unit + network.ron) * network.steps[j])
    wanted_terms = requirements(j, gain, s)
    keys = list(wanted_terms)
    wanted = np.array(list(wanted_terms.values()))

    def build(conductances):
        chosen = dict(resistors)
        for name, g in zip(sources, conductances):
            if abs(g) < 1e-15:
                continue
            if g < 0 and name in DACS:
                name = name[:-1] if name.endswith("c") else name + "c"
            elif g < 0 and name in ("vrefn", "vrefp"):
                name = "vrefp" if name == "vrefn" else "vrefn"
            elif g < 0:
                raise ValueError(f"integrator {j + 1} needs a negative resistor from {name}")
            chosen[(j, name)] = 1.0 / abs(g) - (network.ron if name in DACS else 0.0)
        return Network(chosen, capacitors, network.steps, network.source_ohm, network.ron, network.gain)

    def terms(conductances):
        return row_terms(period_map(build(conductances)), j, keys)

    conductances = np.zeros(len(sources))
    for _ in range(6):
        present = terms(conductances)
        delta = 1e-9
        jacobian = np.array([(terms(conductances + delta * np.eye(len(sources))[i]) - present) / delta
                             for i in range(len(sources))]).T
        conductances = conductances + np.linalg.solve(jacobian, wanted - present)
    if np.abs(terms(conductances) - wanted).max() > 1e-9:
        raise ValueError(f"integrator {j + 1}: the adder does not converge")
    return build(conductances)


INTEGRATOR3_SOURCES = ["v2", "dac2c", "v1", "dac1c", "vin", "vrefn"]
INTEGRATOR4_SOURCES = ["v3", "dac3c", "v2", "dac2c", "v1", "dac1c", "vin", "vrefn"]


@dataclass
class PairB:
    unit: float
    a3: float
    a4: float
    s3: float
    s4: float


def converter(parameters, pair_b):
    """Pair A of the block runs with pair B's adders solved at the typical running gains."""
    network = pair_a(parameters)
    network = design(network, 2, INTEGRATOR3_SOURCES, pair_b.unit, pair_b.a3, pair_b.s3, "dac3")
    network = design(network, 3, INTEGRATOR4_SOURCES, pair_b.unit, pair_b.a4, pair_b.s4, "dac4")
    return network


def describe(network, parameters):
    """Resistors of integrators 3 and 4 as multiples of Rd1, and the capacitors."""
    lines = []
    for j in (2, 3):
        for (integrator, source), value in sorted(network.resistors.items()):
            if integrator == j:
                lines.append((j + 1, source, value, value / parameters["rd1"]))
    return lines


BAND_POINTS = 4000


def combiner_transfer(z, a1, a2, residue, inter_pair, pair_b_weight, delay=2):
    """Transfer from k1..k4 to the order-4 output at the points z (linear part of the combiner)."""
    p = 1 - 1 / z
    filtered = (1 - (1 - a2) / z) / (a2 * ((1 - residue) - (1 - a1 - residue) / z))
    y12 = np.array([1 / z, -filtered * p, 0 * z, 0 * z])
    y34 = np.array([0 * z, 0 * z, 1 / z, -pair_b_weight * p])
    return z ** -delay * y12 + inter_pair * p ** 2 * y34


def error_transfers(period, combiner, band=192e3, fs=1 / PERIOD, points=BAND_POINTS):
    """Frequency grid over the band and the transfer of e1..e4 and X to the output.

    With k = u + e the loop is u[n+1] = (transition + slope) u + slope e + input X, and the
    output is the combiner's linear function of the codes.
    """
    slope, _, _ = period.linear()
    loop = period.transition + slope.T
    frequency = (np.arange(points) + 0.5) * band / points
    z = np.exp(2j * np.pi * frequency / fs)
    transfers = np.zeros((5, points), dtype=complex)
    for index, zk in enumerate(z):
        resolvent = np.linalg.inv(zk * np.eye(4) - loop)
        weights = combiner[:, index]
        codes_from_errors = resolvent @ slope.T + np.eye(4)
        transfers[:4, index] = weights @ codes_from_errors
        transfers[4, index] = weights @ (resolvent @ period.input)
    return frequency, transfers


def band_power(frequency, transfer, variance=1 / 12, fs=1 / PERIOD):
    """In-band power of white noise of the given variance through the transfer, code^2."""
    step = frequency[1] - frequency[0]
    return variance * 2 * np.sum(np.abs(transfer) ** 2) * step / fs
