import numpy as np
import pytest

from benches import converter

VDD = 1.8


def write_codes(path, codes, period=converter.PERIOD, undefined=None, weight=4068):
    """A wrdata file with a valid pulse of a quarter period for each code, bits as rail levels.

    codes are in code units, weight is the weight word.
    """
    step = period / 40
    rows = []
    for index, code in enumerate(codes):
        word = round(code * 4096) & 0x1FFFF
        bits = [word >> bit & 1 for bit in range(17)] + [weight >> bit & 1 for bit in range(14)]
        for point in range(40):
            time = (index + 1) * period + point * step
            valid = VDD if 5 <= point < 15 else 0.0
            levels = [VDD * bit for bit in bits]
            if undefined is not None and index == undefined:
                levels[2] = VDD / 2
            rows.append([time, valid, *levels])
    names = ["time", "v(valid)", *(f"v(code{bit})" for bit in range(17)), *(f"v(w{bit})" for bit in range(14))]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_codes_are_read_in_order_with_their_sign(tmp_path):
    expected = [0, 1, 2, 3, -1, -3, 6, 5, 1.5, -2.25, 7.49609375, 15.999755859375, -4.5]
    write_codes(tmp_path / "codes.txt", expected)
    codes, times = converter.codes(tmp_path, VDD)
    assert codes.tolist() == expected
    assert np.allclose(np.diff(times), converter.PERIOD)


def test_the_weight_is_read_beside_the_codes(tmp_path):
    write_codes(tmp_path / "codes.txt", [1, -2, 3], weight=5120)
    codes, times, weights = converter.codes(tmp_path, VDD, weight=True)
    assert codes.tolist() == [1, -2, 3]
    assert weights.tolist() == [1.25, 1.25, 1.25]


def test_an_undefined_bit_fails(tmp_path):
    write_codes(tmp_path / "codes.txt", [1, 2, 3], undefined=1)
    with pytest.raises(converter.RunFailed):
        converter.codes(tmp_path, VDD)


def test_codes_at_twice_the_rate_fail(tmp_path):
    write_codes(tmp_path / "codes.txt", [1, 2, 3, 2], period=converter.PERIOD / 2)
    with pytest.raises(converter.RunFailed):
        converter.codes(tmp_path, VDD)


def test_missing_or_garbled_codes_fail(tmp_path):
    with pytest.raises(converter.RunFailed):
        converter.codes(tmp_path, VDD)
    (tmp_path / "codes.txt").write_text("time v(valid)\n1e-9 0.0 x\n")
    with pytest.raises(converter.RunFailed):
        converter.codes(tmp_path, VDD)


def write_supplies(path, ivdd, ivrefp, ivrefn, count=100):
    lines = ["time v(vdd) i(vsupply) v(refp) i(vrefp_source) v(refn) i(vrefn_source)"]
    for point in range(count):
        lines.append(f"{point * 1e-9:.9e} 1.8 {ivdd} 1.5 {ivrefp} 0.3 {ivrefn}")
    path.write_text("\n".join(lines) + "\n")


def test_power_adds_the_magnitude_of_every_rail(tmp_path):
    # ngspice gives a source's current into its positive terminal, so a supply that delivers is
    # negative and vrefn, which sinks, is positive
    write_supplies(tmp_path / "supplies.txt", -1e-3, -10e-6, 10e-6)
    assert converter.power_mw(tmp_path, 0, 1) == pytest.approx(1.8 + 0.015 + 0.003)


def test_power_of_a_sinking_supply_is_not_subtracted(tmp_path):
    write_supplies(tmp_path / "supplies.txt", 1e-3, 10e-6, 10e-6)
    assert converter.power_mw(tmp_path, 0, 1) == pytest.approx(1.8 + 0.015 + 0.003)


def test_power_window_without_points_fails(tmp_path):
    write_supplies(tmp_path / "supplies.txt", -1e-3, 0, 0)
    with pytest.raises(converter.RunFailed):
        converter.power_mw(tmp_path, 1, 2)


def write_codes4(path, codes, ready, weight=4229, silent=(), shift=0.0):
    """As write_codes for adc4: ready beside valid, a 20-bit code. valid stays low in the periods
    listed in silent, and every period from the first silent one on starts shift periods later."""
    step = converter.PERIOD / 40
    rows = []
    for index, (code, level) in enumerate(zip(codes, ready)):
        word = round(code * 4096) & 0xFFFFF
        bits = [word >> bit & 1 for bit in range(20)] + [weight >> bit & 1 for bit in range(14)]
        late = shift if silent and index >= min(silent) else 0.0
        for point in range(40):
            time = (index + 1 + late) * converter.PERIOD + point * step
            valid = VDD if 5 <= point < 15 and index not in silent else 0.0
            rows.append([time, valid, VDD * level, *(VDD * bit for bit in bits)])
    names = ["time", "v(valid)", "v(ready)", *(f"v(code{bit})" for bit in range(20)), *(f"v(w{bit})" for bit in range(14))]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_adc4_codes_read_twenty_bits_and_ready(tmp_path):
    expected = [0, -1, 127.999755859375, -128, 3.25, -100.5]
    write_codes4(tmp_path / "codes.txt", expected, [0, 0, 1, 1, 0, 1])
    codes, _, weights, ready = converter.codes(tmp_path, VDD, weight=True, top=converter.ADC4, ready=True)
    assert codes.tolist() == expected
    assert ready.tolist() == [False, False, True, True, False, True]
    assert np.allclose(weights, 4229 / 4096)


def test_adc4_codes_read_as_adc_fail(tmp_path):
    write_codes4(tmp_path / "codes.txt", [1, 2], [1, 1])
    with pytest.raises(converter.RunFailed):
        converter.codes(tmp_path, VDD)


def test_adc4_codes_may_pause_for_whole_periods(tmp_path):
    write_codes4(tmp_path / "codes.txt", [1, 2, 3, 3, 3, 1, 2], [1] * 7, silent=(2, 3, 4))
    codes, times = converter.codes(tmp_path, VDD, top=converter.ADC4)
    assert codes.tolist() == [1, 2, 1, 2]
    assert np.allclose(np.diff(times), converter.PERIOD * np.array([1, 4, 1]))


def test_adc4_codes_off_the_period_after_a_pause_fail(tmp_path):
    write_codes4(tmp_path / "codes.txt", [1, 2, 3, 3, 1, 2], [1] * 6, silent=(2, 3), shift=0.25)
    with pytest.raises(converter.RunFailed, match="not once a period"):
        converter.codes(tmp_path, VDD, top=converter.ADC4)
