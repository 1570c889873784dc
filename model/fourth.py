"""Order-4 cascade on the exact period map, with the fixed-point combiner.

A design calculation, not a sign-off figure. The four integrators run on the period map of
model/continuous.py (pair A from the block-run values at tt, pair B's adders solved there),
scaled to each corner's R C, with seeded quantizer trips, and the codes go through the
bit-true combiner of model/combiner4.py.
"""

import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.sndr import sndr_db  # noqa: E402
from model import combiner4, continuous  # noqa: E402
from model.run import read_parameters  # noqa: E402

PARAMETERS = Path(__file__).resolve().parents[1] / "tests" / "cases" / "model_tt.params"
FULL_SCALE = 0.4 * 1.07 / 0.3
COUNT = 65536
SETTLE = 256
CYCLES = (171, 511, 681)
LEVELS_DBFS = (-6.0, -3.0, -2.0, -1.0, -0.5, 0.0)
SWEEP = (0.99, 0.995, 0.9975, 1.0025, 1.005, 1.01)

# the logic's weight at the corners, from the model bench
W_LOGIC = {"tt": 1.0322, "ss_hot": 1.3428, "ss_cold": 1.2720, "ff_cold": 0.7739}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# latch trip sigma on quantizer 2's 50 mV step, the larger of the measured range
TRIP_SIGMA = 5.4e-3
THERMAL_UV = 30.0
PAIR_B = dict(a3=1 / continuous.W_REF["tt"], a4=1 / continuous.W_REF["tt"], s3=1.0, s4=1.0)


def design(parameters=None):
    parameters = read_parameters(PARAMETERS) if parameters is None else parameters
    pair_b = continuous.PairB(10 * parameters["rd1"], **PAIR_B)
    return continuous.converter(parameters, pair_b)


def corner_map(network, corner):
    return continuous.period_map(network.scaled(continuous.W_REF[corner] / continuous.W_REF["tt"]))


def reference_weight(period):
    """1/(s2 a1) of the map, the weight that cancels e1 in the band."""
    slope = period.linear()[0]
    return -slope[1, 1] / (period.transition[1, 0] * slope[0, 0])


def constants_for(network):
    """The combiner's constants at tt from the period map, as words."""
    period = continuous.period_map(network)
    slope, _, rest = period.linear()
    weight = reference_weight(period)
    ratio2 = -slope[1, 1] * weight
    ratio3 = -slope[2, 2] * weight
    residue = 1 - slope[0, 1] / -slope[1, 1]
    # cubic rest on integrator 3, scaled so that w times the table is its share of the output
    cubic = rest[0][:, 2] * weight ** 2 / (ratio2 * ratio3)
    constants = combiner4.Constants(
        a1_nominal=combiner4.word(2 * residue + 1 / weight),
        ratio2=combiner4.word(ratio2),
        ratio3=combiner4.word(ratio3),
        inter_pair=combiner4.word(1 / (ratio2 * PAIR_B["s3"])),
        slope=combiner4.word(slope_constant(network)),
        cubic=tuple(combiner4.word(value) for value in cubic),
    )
    gain = k2_correction(extreme_maps(network), constants, band()[1])["gain"]
    return replace(constants, leak=combiner4.word(gain / weight), leak_weight=combiner4.word(weight))


def extreme_maps(network):
    return {label: continuous.period_map(network.scaled(factor)) for label, factor in continuous.RC_EXTREMES.items()}


def band():
    frequency = (np.arange(continuous.BAND_POINTS) + 0.5) * 192e3 / continuous.BAND_POINTS
    return frequency, np.exp(2j * np.pi * frequency * continuous.PERIOD)


def slope_constant(network):
    """B of the inter-pair filter 1 + (B w - 1)(1 - z^-1), fitted on the exact transfer at the extremes."""
    points = []
    for factor in (0.74, 1.31):
        period = continuous.period_map(network.scaled(factor))
        weight = reference_weight(period)
        slope = period.linear()[0]
        a1 = 1 / weight
        residue = 1 - slope[0, 1] / -slope[1, 1]
        frequency = (np.arange(400) + 0.5) * 192e3 / 400
        z = np.exp(2j * np.pi * frequency * continuous.PERIOD)
        first = continuous.combiner_transfer(z, a1, -slope[1, 1], residue, 0.0, -1 / slope[2, 2])
        second = continuous.combiner_transfer(z, a1, -slope[1, 1], residue, 1.0, -1 / slope[2, 2]) - first
        _, one = continuous.error_transfers(period, first, points=400)
        _, two = continuous.error_transfers(period, second, points=400)
        needed = -one[1] / two[1]
        p = 1 - 1 / z
        fit, *_ = np.linalg.lstsq(np.vstack([np.ones_like(p), p]).T, needed, rcond=None)
        points.append((weight, (fit[1] / fit[0]).real))
    (w_low, b_low), (w_high, b_high) = points
    return ((b_low + 1) / w_low + (b_high + 1) / w_high) / 2


def sine(levels_dbfs, cycles, length, count=COUNT, phase=0.0):
    amplitude = FULL_SCALE * 10 ** (np.asarray(levels_dbfs) / 20)
    angle = 2 * np.pi * cycles * np.arange(length) / count + phase
    return 1.5 + amplitude[:, None] * np.sin(angle)[None, :]


def simulate(period, x, offsets=None, start=None, clip=None):
    """Codes k1..k4 (4 x records x samples) and the states u (same shape) of the map.

    offsets are the quantizers' threshold shifts in code units (records x 4 x 3).
    """
    x = np.atleast_2d(x)
    records, samples = x.shape
    tables = period.code_tables()
    thresholds = np.array([0.5, 1.5, 2.5])[None, None, :] + (0 if offsets is None else offsets)
    thresholds = np.broadcast_to(thresholds, (records, 4, 3))
    state = np.full((records, 4), 1.5) if start is None else np.array(start, dtype=float)
    codes = np.empty((4, records, samples), dtype=np.int8)
    states = np.empty((4, records, samples))
    rows = np.arange(4)
    for n in range(samples):
        k = (state[:, :, None] > thresholds).sum(axis=2)
        codes[:, :, n] = k.T
        states[:, :, n] = state.T
        step = tables[rows[None, :], k].sum(axis=1)
        state = state @ period.transition.T + x[:, n, None] * period.input + period.offset + step
        if clip is not None:
            state = np.clip(state, clip[0], clip[1])
    return codes, states


def trip_offsets(records, seed, steps):
    """Seeded trips of the twelve latches in code units (a trip t moves the threshold by -t/step)."""
    generator = np.random.default_rng(seed)
    trips = generator.normal(0.0, TRIP_SIGMA, (records, 4, 3))
    return -trips / np.asarray(steps)[None, :, None]


def thermal(records, samples, seed, microvolts=THERMAL_UV):
    """Input-referred white noise of the given in-band rms, in code units per sample."""
    generator = np.random.default_rng(seed)
    sigma = microvolts * 1e-6 * 1.07 / 0.3 * np.sqrt(16)
    return generator.normal(0.0, sigma, (records, samples))


def outputs(codes, weights, constants, **options):
    return combiner4.combine(codes, weights, constants, **options) / combiner4.ONE


def peak(codes, weights, constants, **options):
    """Lowest over tones of the peak over level; codes hold tones by levels records."""
    y = outputs(codes, weights, constants, **options)[:, -COUNT:]
    figures = np.array([sndr_db(row) for row in y]).reshape(len(CYCLES), len(LEVELS_DBFS))
    return figures.max(axis=1).min(), figures


def weight_word(weight):
    return combiner4.word(weight)


def stepping(weight, samples, interval=2048):
    """The logic's moves: one LSB every interval samples, alternating about the exact word."""
    base = weight_word(weight)
    return base + (np.arange(samples) // interval) % 2


def flipping(weight, samples, step=0.01, interval=12):
    base = weight_word(weight)
    return np.where((np.arange(samples) // interval) % 2, weight_word(weight * (1 + step)), base)


def pair_a_follows(base):
    """Only H' follows the weight word; c, beta and w/rho3 keep the values of the word base."""
    def rule(weight, constants):
        moved = combiner4.coefficients(weight, constants)
        held = combiner4.coefficients(base, constants)
        return replace(held, a1=moved.a1, a2=moved.a2, residue=moved.residue, gain=moved.gain, feedback=moved.feedback)
    return rule


def single_weight(weight, constants):
    """One weight w on d2 in place of H'(z)."""
    c = combiner4.coefficients(weight, constants)
    return replace(c, a2=combiner4.ONE, gain=weight, feedback=0)


def without_residue(weight, constants):
    """H(z) with c_r = 0."""
    a1 = combiner4.divided(combiner4.ONE ** 2, weight)
    return combiner4.coefficients(weight, replace(constants, a1_nominal=a1))


def linear_inter_pair(tt_word):
    def rule(weight, constants):
        c = combiner4.coefficients(weight, constants)
        return replace(c, inter_pair=combiner4.rounded(constants.inter_pair * tt_word * weight, 2 * combiner4.FRACTION))
    return rule


def constant_inter_pair(weight, constants):
    """c = K w^2 with no first-order filter."""
    return replace(combiner4.coefficients(weight, constants), beta=0)


def recovery(period, starts, records=64, samples=96, seed=7):
    """Samples until integrators 3 and 4 stay within -0.5 to 3.5 codes, from pair B's start states."""
    generator = np.random.default_rng(seed)
    phases = generator.uniform(0, 2 * np.pi, records)
    x = np.vstack([sine([-1.0], CYCLES[1], samples, phase=phase) for phase in phases])
    result = {}
    for label, (u3, u4) in starts.items():
        _, states = simulate(period, x[:, :64])
        start = states[:, :, -1].T.copy()
        start[:, 2], start[:, 3] = u3, u4
        _, states = simulate(period, x, start=start, clip=(-14.5, 17.5))
        inside = (states[2:] > -0.5) & (states[2:] < 3.5)
        settled = np.all(inside, axis=0)
        last_out = np.array([np.max(np.nonzero(~row)[0], initial=-1) + 1 for row in settled])
        result[label] = (last_out.min(), last_out.max())
    return result


RECOVERY_STARTS = {"vcm": (1.5, 1.5), "+6 codes": (7.5, 7.5), "-6 codes": (-4.5, -4.5),
                   "low rail": (17.5, 17.5), "high rail": (-14.5, -14.5)}


def table(head, body):
    if any(len(row) != len(head) for row in body):
        raise ValueError("a table row does not match its header")
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *body)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(head), rule, *map(line, body), rule, ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", type=Path, help="write the tables as reStructuredText")
    args = parser.parse_args()
    started = time.process_time()

    parameters = read_parameters(PARAMETERS)
    network = design(parameters)
    constants = constants_for(network)
    samples = SETTLE + COUNT
    x = np.vstack([sine(LEVELS_DBFS, cycles, samples) for cycles in CYCLES])
    records = len(x)

    rows, findings = [], []
    for corner in CORNERS:
        period = corner_map(network, corner)
        weight = reference_weight(period)
        offsets = trip_offsets(records, 11, network.steps)
        codes, states = simulate(period, x, offsets=offsets)
        noisy, _ = simulate(period, x + thermal(records, samples, 13), offsets=offsets)
        exact = weight_word(weight)
        swept = {factor: peak(codes, weight_word(weight * factor), constants)[0] for factor in SWEEP}
        swept[1.0] = peak(codes, exact, constants)[0]
        figures = {
            "exact": swept[1.0],
            "+1 %": swept[1.01],
            "-1 %": swept[0.99],
            "+2 %": peak(codes, weight_word(weight * 1.02), constants)[0],
            "steps": peak(codes, stepping(weight, samples), constants)[0],
            "thermal": peak(noisy, exact, constants)[0],
            "best": max(swept, key=swept.get),
            "swing": [np.ptp(states[j]) * network.steps[j] for j in (2, 3)],
            "e2": np.abs(codes[1] - states[1]).max(),
        }
        rows.append((corner, weight, figures))

        if corner == "tt":
            findings += [
                ("31", "tt", "w flips by 1 % every 12 samples, every coefficient follows w",
                 peak(codes, flipping(weight, samples), constants)[0]),
                ("31", "tt", "w flips by 1 % every 33 samples, every coefficient follows w",
                 peak(codes, flipping(weight, samples, interval=33), constants)[0]),
                ("31", "tt", "w flips by 1 % every 12 samples, only H' follows w",
                 peak(codes, flipping(weight, samples), constants, rule=pair_a_follows(exact))[0]),
                ("31", "tt", "w flips by 1 % every 33 samples, only H' follows w",
                 peak(codes, flipping(weight, samples, interval=33), constants, rule=pair_a_follows(exact))[0]),
            ]
        if corner == "ss_hot":
            tt_word = weight_word(continuous.W_REF["tt"])
            findings += [
                ("29", corner, "one weight on d2 in place of H'", peak(codes, exact, constants, rule=single_weight)[0]),
                ("30", corner, "c = K' w with K' set at tt", peak(codes, exact, constants, rule=linear_inter_pair(tt_word))[0]),
                ("31", corner, "w flips by 1 % every 12 samples, every coefficient follows w",
                 peak(codes, flipping(weight, samples), constants)[0]),
                ("32", corner, "w 2 % off (3 % below)", peak(codes, weight_word(weight * 0.97), constants)[0]),
                ("43", corner, "H(z) without the residue c_r", peak(codes, exact, constants, rule=without_residue)[0]),
                ("44", corner, "w at its reset value 1/A1 = 1.0325", peak(codes, weight_word(1.0325), constants)[0]),
                ("45", corner, "first weight 2.9 % high", peak(codes, weight_word(weight * 1.029), constants)[0]),
                ("46", corner, "eight fractional bits in state and output", peak(codes, exact, constants, fraction=8)[0]),
                ("47", corner, "latch trips 5.4 mV sigma (the table's runs)", figures["exact"]),
                ("", corner, "constant c = K w^2, no first-order filter", peak(codes, exact, constants, rule=constant_inter_pair)[0]),
                ("", corner, "no cubic table on k1", peak(codes, exact, replace(constants, cubic=(0, 0, 0, 0)))[0]),
            ]
        if corner in ("ss_hot", "ff_cold"):
            findings.append(("", corner, "no eps d2[n-1] term in y34", peak(codes, exact, replace(constants, leak=0))[0]))
        print("\n".join(sqnr_table(rows[-1:])), flush=True)

    findings.sort(key=lambda finding: (finding[0] == "", finding[0]))
    leaks, correction = leak_table(network, constants)
    recoveries = {corner: recovery(corner_map(network, corner), {k: v for k, v in RECOVERY_STARTS.items()})
                  for corner in ("tt", "ss_hot", "ff_cold")}
    tables = {"sqnr": sqnr_table(rows), "findings": findings_table(findings), "leaks": leaks_table(leaks),
              "recovery": recovery_table(recoveries)}
    for name, lines in tables.items():
        print(name, *lines, sep="\n", flush=True)
    seconds = time.process_time() - started
    if args.out:
        write(args.out, network, parameters, constants, tables, correction, seconds)


# peak SQNR columns, each header beside the key of its figure
SQNR_COLUMNS = (
    ("w exact (dB)", "exact", "{:.1f}"),
    ("+1 % (dB)", "+1 %", "{:.1f}"),
    ("-1 % (dB)", "-1 %", "{:.1f}"),
    ("+2 % (dB)", "+2 %", "{:.1f}"),
    ("best w / w exact", "best", "{:.4f}"),
    ("one-step moves (dB)", "steps", "{:.1f}"),
    (f"thermal {THERMAL_UV:.0f} uV (dB)", "thermal", "{:.1f}"),
    ("v3, v4 sampled (Vpp)", "swing", "{0[0]:.3f}, {0[1]:.3f}"),
    ("largest abs(e2) (code)", "e2", "{:.2f}"),
)


def sqnr_table(rows):
    head = ["Corner", "w exact", *(column for column, _, _ in SQNR_COLUMNS)]
    body = [[corner, f"{weight:.4f}", *(form.format(figures[key]) for _, key, form in SQNR_COLUMNS)]
            for corner, weight, figures in rows]
    return table(head, body)


def findings_table(findings):
    return table(["Finding", "Corner", "Case", "Peak SQNR (dB)"],
                 [[number, corner, case, f"{figure:.1f}"] for number, corner, case, figure in findings])


def leaks_table(leaks):
    return table(["R C", "Inter-pair path", "e1 (dB)", "e2 (dB)", "e4 floor (dB)", "e1 below floor (dB)", "e2 below floor (dB)"],
                 [[f"x {factor:.2f}", name, f"{powers[0]:.1f}", f"{powers[1]:.1f}", f"{powers[3]:.1f}",
                   f"{powers[3] - powers[0]:.1f}", f"{powers[3] - powers[1]:.1f}"] for _, factor, name, powers in leaks])


def recovery_table(recoveries):
    return table(["Start", *recoveries], [[start, *(f"{recoveries[c][start][0]} to {recoveries[c][start][1]}" for c in recoveries)]
                                          for start in RECOVERY_STARTS])


def leak_table(network, constants):
    """In-band power of e1, e2 and e4 at the output (linear transfer, e of variance 1/12), dB code^2.

    The last row of each extreme adds eps d2[n-1] with the eps that the combiner forms from the
    extreme's weight word.
    """
    frequency, z = band()
    p = 1 - 1 / z
    maps = extreme_maps(network)
    correction = k2_correction(maps, constants, z)
    rows = []
    for label, factor in continuous.RC_EXTREMES.items():
        period = maps[label]
        weight = reference_weight(period)
        beta = constants.slope / combiner4.ONE * weight - 1
        epsilon = combiner4.coefficients(combiner4.word(weight), constants).leak / combiner4.ONE
        paths = [("c = K w^2", 0.0, 0.0), ("c = K w^2 (1 + beta p)", beta, 0.0),
                 ("as above, with eps d2[n-1] in y34 (implemented)", beta, epsilon)]
        for name, filtered, term in paths:
            transfer = linear_combiner(period, constants, z, filtered)
            transfer[1] = transfer[1] + inter_pair(constants, weight, filtered, z) * p ** 3 / z * term
            _, transfers = continuous.error_transfers(period, transfer)
            powers = [10 * np.log10(continuous.band_power(frequency, transfers[i])) for i in range(4)]
            rows.append((label, factor, name, powers))
    return rows, correction


def inter_pair(constants, weight, filtered, z):
    return constants.inter_pair / combiner4.ONE * weight ** 2 * (1 + filtered * (1 - 1 / z))


def linear_combiner(period, constants, z, filtered):
    """Linear transfer from k1..k4 to the output with the map's own a1, a2, c_r and a3."""
    weight = reference_weight(period)
    slope = period.linear()[0]
    residue = 1 - slope[0, 1] / -slope[1, 1]
    a2 = -slope[1, 1]
    base = continuous.combiner_transfer(z, 1 / weight, a2, residue, 0.0, -1 / slope[2, 2])
    pair_b = continuous.combiner_transfer(z, 1 / weight, a2, residue, 1.0, -1 / slope[2, 2]) - base
    return base + inter_pair(constants, weight, filtered, z) * pair_b


def k2_correction(maps, constants, z):
    """Fit of the term eps d2[n-1] in y34 against the e1 leak at the R C extremes.

    At each extreme eps is the real least-squares value that cancels e1's transfer in the band
    through k2, without the term. The combiner forms eps = E (1 - w/w_tt), E the mean of the
    two extremes' eps / (1 - w/w_tt).
    """
    p = 1 - 1 / z
    fitted = {}
    for label in ("ff_cold", "ss_hot"):
        period = maps[label]
        weight = reference_weight(period)
        beta = constants.slope / combiner4.ONE * weight - 1
        slope = period.linear()[0]
        loop = period.transition + slope.T
        transfer = linear_combiner(period, constants, z, beta)
        _, transfers = continuous.error_transfers(period, transfer)
        k2_from_e1 = np.array([(np.linalg.inv(zk * np.eye(4) - loop) @ slope.T)[1, 0] for zk in z])
        basis = inter_pair(constants, weight, beta, z) * p ** 3 / z * k2_from_e1
        basis, target = np.concatenate([basis.real, basis.imag]), np.concatenate([transfers[0].real, transfers[0].imag])
        epsilon = -float(basis @ target / (basis @ basis))
        fitted[label] = (weight, epsilon, epsilon / (1 - weight / continuous.W_REF["tt"]))
    return {"fitted": fitted, "gain": float(np.mean([gain for _, _, gain in fitted.values()]))}


def write(path, network, parameters, constants, tables, correction, seconds):
    (w_low, eps_low, gain_low), (w_high, eps_high, gain_high) = correction["fitted"]["ff_cold"], correction["fitted"]["ss_hot"]
    text = [
        ".. generated by model/fourth.py (make fourth-order); do not edit",
        "",
        "Fourth-order mode",
        "=================",
        "",
        "adc4 cascades pair A, the signed-off second-order modulator, with pair B (integrators 3 and 4),",
        "whose input is quantizer 2's error. The figures below are a design calculation on the exact",
        "period map of the four RC integrators with ideal amplifiers (model/continuous.py), not",
        "sign-off figures and not from the schematic. Pair A's resistors are the block-run values of",
        "tests/cases/model_tt.params, with C1 and C2 scaled so that the weight that cancels e1 is the",
        "model bench's w_ref at tt (1.0345) and a2 = 1.21/w. Each corner scales every capacitor by its",
        "w_ref against tt.",
        "",
        "Pair B",
        "------",
        "",
        "Quantizers 3 and 4 sit on t11, t12 and t13 (step 0.05 V). Both loops run at a3 = a4 = 1/w",
        "(rho3 = 1) with s3 = s4 = 1. Integrator 3 takes v2 and a complementary DAC2 copy, and the",
        "feed-forwards from v1, the DAC1c driver and vin remove e1, k1 and X from the mean of v2.",
        "Integrator 4 takes v3 and a DAC3 copy, and copies of integrator 3's inputs remove pair B's",
        "input from the mean of v3. Each adder is solved on the period map at tt so that its row",
        "holds s times the previous error and nothing else.",
        "",
        *table(["Integrator", "From", "R (kOhm)", "x Rd1"],
               [[j, source, f"{value / 1e3:.2f}", f"{ratio:.3f}"] for j, source, value, ratio in continuous.describe(network, parameters)]),
        f"C3 = C4 = {network.capacitors[2] * 1e12:.3f} pF with an ideal amplifier.",
        "",
        "Combiner",
        "--------",
        "",
        "The combiner weights d2 = k2[n] - k2[n-1] by H'(z) = (1 - (1 - a2) z^-1) / (a2 ((1 - c_r) -",
        "(1 - a1 - c_r) z^-1)) with a1 = 1/w, a2 = rho2/w and c_r = (a1nom - a1)/2, forms",
        "y34 = k3[n-1] - (w/rho3) d4 + eps d2[n-1], and adds c (1 + beta (1 - z^-1)) (1 - z^-1)^2 y34",
        "to y12 two samples late, with c = K w^2, beta = B w - 1 and eps = E (1 - w/w_tt). A table on",
        "k1 removes the cubic part of v2(t) that integrator 3 integrates. Its arithmetic is",
        "model/combiner4.py, with 12 fractional bits. eps is formed as L (w_tt - w) with L = E/w_tt.",
        "",
        *table(["Constant", "Word", "Value"],
               [[name, value, f"{value / combiner4.ONE:.4f}"] for name, value in
                (("a1nom", constants.a1_nominal), ("rho2", constants.ratio2), ("rho3", constants.ratio3),
                 ("K", constants.inter_pair), ("B", constants.slope), ("L", constants.leak),
                 ("w_tt", constants.leak_weight))]
               + [[f"cubic table, k1 = {k}", value, f"{value / combiner4.ONE:.4f}"] for k, value in enumerate(constants.cubic)]),
        "Peak SQNR",
        "---------",
        "",
        f"The lowest over three tones ({', '.join(f'{c / COUNT / continuous.PERIOD / 1e3:.1f}' for c in CYCLES)} kHz) of the peak over",
        f"{', '.join(f'{level:g}' for level in LEVELS_DBFS)} dBFS, on records of {COUNT} codes after {SETTLE}, with the",
        f"twelve latch trips drawn once (sigma {TRIP_SIGMA * 1e3:.1f} mV). The weight is the exact one of the corner,",
        "off by the stated amount, or moved by one LSB every 2048 samples as the logic does. The",
        f"thermal column adds white input noise of {THERMAL_UV:.0f} uV rms in the band. The best weight is the",
        f"best of w exact times {', '.join(f'{factor:g}' for factor in sorted((1.0, *SWEEP)))} on the same",
        "records. It is not exactly the weight that cancels e1 in the linear map, so the +1 % and -1 %",
        "columns differ.",
        "",
        *tables["sqnr"],
        "The swing columns hold the spread of the sampled outputs, without the ripple inside a period.",
        "",
        "Review cases",
        "------------",
        "",
        "Each case changes one thing on the records of the table above at the stated corner.",
        "",
        *tables["findings"],
        "Finding 31 is a timer count that flips by one step between runs. w alternates between the",
        "exact word of the corner and the word 1 % higher, every 12 or 33 samples, and the coefficients",
        "in force at a sample are those of the word at that sample, as in the logic. The design",
        "review's 63.9 and 68.7 dB at tt agree with the rows in which H' alone follows the flip, with",
        "c, beta and w/rho3 held. When every coefficient follows w, c = K w^2 moves by 2 % at each flip and",
        "multiplies pair B's (1 - z^-1)^4 e4, whose power lies almost wholly out of band, so the flip",
        "mixes it into the band. The logic's one-step moves of w (one LSB every 2048 samples) are the",
        "one-step column of the table above.",
        "",
        f"This run took {seconds / 60:.1f} minutes of CPU time, so finding 33 (CI time) is not moved by it.",
        "",
        "Leaks",
        "-----",
        "",
        "In-band power at the output of white e1, e2 and e4 of variance 1/12 through the linear",
        "transfer of the period map and the combiner, at the R C extremes of the plan. e4 sets the",
        "fourth-order floor.",
        "",
        *tables["leaks"],
        "Integrator 3 integrates the mean of v2 over a period, which holds half of stage 2's step,",
        "a term in (1/(R C))^2 that resistors, in 1/(R C), cannot follow. The first-order filter on",
        "the inter-pair path takes the e2 part of it. The e1 part stays, and at x 0.74, where the",
        "floor lies near 100 dB, it comes within 10 dB of the floor.",
        "",
        "Stage 2's step, apart from its e2 part, follows d2, so the term eps d2[n-1] in y34 cancels",
        "the e1 that reaches pair B with it. Fitted on the linear transfer of e1 through k2 without",
        f"the term, eps is {eps_low:.4f} at x 0.74 (w = {w_low:.4f}) and {eps_high:.4f} at x 1.31 (w = {w_high:.4f}).",
        f"The combiner uses E = {correction['gain']:.3f}, the mean of {gain_low:.3f} and {gain_high:.3f} at the two extremes,",
        f"as L = E/w_tt (word {constants.leak}) with w_tt = {constants.leak_weight / combiner4.ONE:.4f} (word {constants.leak_weight}).",
        "The rows marked implemented take eps as the combiner forms it from the weight word of each",
        "extreme. The term moves e2 too, as the same rows show, and leaves the tt rows unchanged",
        "because eps is 0 at w_tt. Every SQNR figure in this document includes it, except the two",
        "review cases without it at ss_hot and ff_cold.",
        "",
        "Mode change",
        "-----------",
        "",
        "Samples until integrators 3 and 4 stay within -0.5 to 3.5 codes, from pair B's start state,",
        "over 64 phases of a -1 dBFS tone at 47.9 kHz with pair A running (least and most).",
        "",
        *tables["recovery"],
    ]
    path.write_text("\n".join(text))


if __name__ == "__main__":
    main()
