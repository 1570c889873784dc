import re
from pathlib import Path

import numpy as np
import pytest

from model import combiner4, continuous, fourth

UNIT = combiner4.Constants(a1_nominal=combiner4.ONE, ratio2=combiner4.ONE, ratio3=combiner4.ONE,
                           inter_pair=combiner4.ONE, slope=combiner4.ONE)


def unit_cascade():
    """Four first-order loops at unit gains, each taking the previous loop's error."""
    transition = np.eye(4) - np.eye(4, k=-1)
    tables = {}
    for dac, (index, _) in continuous.DACS.items():
        tables[dac] = np.zeros((4, 4))
    for index, dac in enumerate(("dac1", "dac2", "dac3", "dac4")):
        tables[dac][:, index] = -continuous.CODES
        if index < 3:
            tables[dac][:, index + 1] = continuous.CODES
    return continuous.PeriodMap(transition, np.array([1.0, 0, 0, 0]), np.array([0.0, 1.5, 1.5, 1.5]), tables)


@pytest.fixture(scope="module")
def unit_record():
    x = fourth.sine([-1.0], 7, 512, count=512)
    x = np.round(x * 4096) / 4096
    codes, states = fourth.simulate(unit_cascade(), x)
    return x[0], codes, states


def identity_error(record, constants=UNIT):
    x, codes, states = record
    y = combiner4.combine(codes, combiner4.ONE, constants)[0] / combiner4.ONE
    e4 = codes[3, 0] - states[3, 0]
    expected = x[:-4] - (e4[4:] - 4 * e4[3:-1] + 6 * e4[2:-2] - 4 * e4[1:-3] + e4[:-4])
    return np.abs(y[4:] - expected)[8:].max()


def test_unit_cascade_gives_the_input_and_fourth_order_e4(unit_record):
    assert identity_error(unit_record) < 1e-9
    assert np.ptp(unit_record[1][3]) >= 1


def test_a_reversed_pair_b_weight_breaks_the_identity(unit_record):
    reversed_sign = lambda weight, constants: combiner4.coefficients(weight, constants).__class__(
        **{**combiner4.coefficients(weight, constants).__dict__, "pair_b": -combiner4.ONE})
    x, codes, states = unit_record
    y = combiner4.combine(codes, combiner4.ONE, UNIT, rule=reversed_sign)[0] / combiner4.ONE
    e4 = codes[3, 0] - states[3, 0]
    expected = x[:-4] - (e4[4:] - 4 * e4[3:-1] + 6 * e4[2:-2] - 4 * e4[1:-3] + e4[:-4])
    assert np.abs(y[4:] - expected)[8:].max() > 0.5


@pytest.mark.parametrize("garble", ["range", "fraction", "shape"])
def test_garbled_codes_are_refused(unit_record, garble):
    codes = unit_record[1].astype(float)
    if garble == "range":
        codes[2, 0, 10] = 4
    elif garble == "fraction":
        codes[1, 0, 3] = 1.5
    else:
        codes = codes[:3]
    with pytest.raises(ValueError):
        combiner4.combine(codes, combiner4.ONE, UNIT)


def test_weight_word_outside_its_range_is_refused():
    with pytest.raises(ValueError):
        combiner4.coefficients(0)


def test_coefficients_at_unit_weight():
    c = combiner4.coefficients(combiner4.ONE, UNIT)
    assert (c.a1, c.a2, c.residue, c.gain, c.feedback, c.pair_b, c.inter_pair, c.beta, c.leak) == \
        (4096, 4096, 0, 4096, 0, 4096, 4096, 0, 0)


def test_leak_term_adds_the_second_difference_of_eps_d2(unit_record):
    _, codes, _ = unit_record
    leaking = combiner4.Constants(**{**UNIT.__dict__, "leak": combiner4.ONE // 2, "leak_weight": combiner4.ONE + 410})
    epsilon = combiner4.coefficients(combiner4.ONE, leaking).leak
    assert epsilon == 205
    difference = combiner4.combine(codes, combiner4.ONE, leaking)[0] - combiner4.combine(codes, combiner4.ONE, UNIT)[0]
    d2 = np.diff(codes[1, 0].astype(np.int64), prepend=codes[1, 0, 0])
    term = epsilon * np.concatenate([[0, 0], d2[1:-1]])
    assert np.ptp(term) > 0
    assert np.array_equal(difference[3:], (term[2:] - 2 * term[1:-1] + term[:-2])[1:])


def test_leak_coefficient_follows_the_weight_and_fits_the_logic():
    design = combiner4.DESIGN
    words = [combiner4.coefficients(weight, design).leak for weight in range(1, 4 * combiner4.ONE)]
    assert -(1 << 13) <= min(words) and max(words) < 1 << 13
    assert combiner4.coefficients(design.leak_weight, design).leak == 0
    gain = design.leak * design.leak_weight / combiner4.ONE ** 2
    for weight in (0.7655, 1.3552):
        expected = gain * (1 - weight / (design.leak_weight / combiner4.ONE))
        assert combiner4.coefficients(combiner4.word(weight), design).leak / combiner4.ONE == pytest.approx(expected, abs=2e-3)


def test_filter_follows_h_prime_at_ss_hot():
    weight = 1.3383
    constants = combiner4.Constants()
    c = combiner4.coefficients(combiner4.word(weight), constants)
    a1, a2 = 1 / weight, 1.21 / weight
    residue = (constants.a1_nominal / combiner4.ONE - a1) / 2
    assert c.gain / combiner4.ONE == pytest.approx(1 / (a2 * (1 - residue)), abs=2e-3)
    assert c.feedback / combiner4.ONE == pytest.approx((1 - a1 - residue) / (1 - residue), abs=2e-3)
    assert c.inter_pair / combiner4.ONE == pytest.approx(weight ** 2 / 1.21, abs=2e-3)


def test_period_map_of_pair_a_holds_its_gains():
    parameters = fourth.read_parameters(fourth.PARAMETERS)
    period = continuous.period_map(continuous.pair_a(parameters))
    assert fourth.reference_weight(period) == pytest.approx(continuous.W_REF["tt"], rel=1e-9)
    assert -period.linear()[0][1, 1] * continuous.W_REF["tt"] == pytest.approx(1.21, rel=1e-9)


def test_integrator3_adder_leaves_e2_alone_at_tt():
    network = fourth.design()
    period = continuous.period_map(network)
    slope, _, rest = period.linear()
    a3 = -slope[2, 2]
    assert period.transition[2, 1] == pytest.approx(-a3, rel=1e-9)
    assert abs(period.transition[2, 0]) < 1e-9 and abs(slope[0, 2]) < 1e-9 and abs(period.input[2]) < 1e-9
    assert 0.005 < np.abs(rest[0][:, 2]).max() < 0.03


def test_a_negative_resistor_is_refused():
    network = continuous.pair_a(fourth.read_parameters(fourth.PARAMETERS))
    network.resistors[(0, "vin")] = -1.0
    with pytest.raises(ValueError):
        continuous.period_map(network)


def test_the_logic_is_built_with_the_reference_constants():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "combiner4.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (-?\d+)", text)}
    design = combiner4.DESIGN
    assert (found["A1_NOMINAL"], found["RHO2"], found["RHO3"], found["INTER_PAIR"], found["SLOPE"]) == \
        (design.a1_nominal, design.ratio2, design.ratio3, design.inter_pair, design.slope)
    assert (found["LEAK"], found["LEAK_WEIGHT"]) == (design.leak, design.leak_weight)
    assert tuple(found[f"CUBIC{index}"] for index in range(4)) == design.cubic


def cells_under(lines, header):
    """Cells of one column of a simple reStructuredText table, from its rule of = signs."""
    rule = lines[0]
    spans, start = [], 0
    for part in rule.split("  "):
        spans.append((start, start + len(part)))
        start += len(part) + 2
    heads = [lines[1][a:b].strip() for a, b in spans]
    a, b = spans[heads.index(header)]
    return [line[a:b].strip() for line in lines[3:-2]]


def test_sqnr_table_puts_each_figure_under_its_own_header():
    keys = [key for _, key, _ in fourth.SQNR_COLUMNS]
    figures = {key: 10.0 + index for index, key in enumerate(keys)}
    figures.update(swing=[0.123, 0.456], e2=0.5)
    lines = fourth.sqnr_table([("tt", 1.0345, figures), ("ss_hot", 1.3383, {**figures, "+1 %": 70.0, "-1 %": 80.0})])
    assert cells_under(lines, "+1 % (dB)") == [f"{figures['+1 %']:.1f}", "70.0"]
    assert cells_under(lines, "-1 % (dB)") == [f"{figures['-1 %']:.1f}", "80.0"]
    assert cells_under(lines, "v3, v4 sampled (Vpp)") == ["0.123, 0.456"] * 2
    assert cells_under(lines, "Corner") == ["tt", "ss_hot"]


def test_a_missing_figure_or_a_short_row_is_refused():
    figures = {key: 1.0 for _, key, _ in fourth.SQNR_COLUMNS if key not in ("+1 %", "swing")}
    with pytest.raises(KeyError):
        fourth.sqnr_table([("tt", 1.0345, {**figures, "swing": [0.1, 0.1]})])
    with pytest.raises(ValueError):
        fourth.table(["Corner", "w exact"], [["tt"]])


def test_k2_term_of_the_combiner_clears_e1_at_both_extremes():
    network = fourth.design()
    constants = fourth.constants_for(network)
    assert (constants.leak, constants.leak_weight) == (combiner4.DESIGN.leak, combiner4.DESIGN.leak_weight)
    rows, correction = fourth.leak_table(network, constants)
    corrected = {factor: powers for _, factor, name, powers in rows if "eps d2[n-1]" in name}
    assert sorted(corrected) == [0.74, 1.0, 1.31]
    for powers in corrected.values():
        assert powers[3] - powers[0] > 10 and powers[3] - powers[1] > 10
    assert 0.2 < correction["gain"] < 0.4
    (_, low, _), (_, high, _) = correction["fitted"]["ff_cold"], correction["fitted"]["ss_hot"]
    assert low > 0 > high
