import math

import pytest

from measure import sinc2, stage1

RD1 = 97.08e3
IDEAL = dict(rin=RD1 / 1.07, rd1=RD1, roff1=4 * RD1, rx=1e15, rsource=1e-3)


def error(vsource, offset=0.0, **change):
    values = {**IDEAL, **change}
    return stage1.error_pct(vsource, offset, values["rin"], values["rd1"], values["roff1"], values["rx"], rsource=values["rsource"])


@pytest.mark.parametrize("vsource", [0.7, 0.9, 1.1])
def test_ideal_network_has_no_error(vsource):
    assert error(vsource) == pytest.approx(0, abs=1e-5)


def test_ideal_network_gives_the_ideal_code():
    code = stage1.average_code(1.1, 0, IDEAL["rin"], RD1, 4 * RD1, 1e15, rsource=1e-3)
    assert code == pytest.approx(sinc2.ideal_code(1.1), abs=1e-7)


@pytest.mark.parametrize("vsource", [0.7, 1.1])
def test_offset_moves_the_code_down_by_its_noise_gain(vsource):
    # vdac moves by (1 + rd1/rin + rd1/roff1) = 2.32 times the offset, 4 codes per 1.2 V
    expected = -100 * 4 * 2.32 / 1.2 * 1e-3 / sinc2.FULL_SCALE_CODES
    assert error(vsource, offset=1e-3) == pytest.approx(expected, rel=1e-4)
    assert error(vsource, offset=-1e-3) == pytest.approx(-expected, rel=1e-4)


def test_high_input_resistor_lowers_the_gain_on_both_sides():
    expected = 100 * 1.07 * 0.2 / 0.3 * (1 - 1 / 1.01) / sinc2.FULL_SCALE_CODES
    assert error(1.1, rin=1.01 * IDEAL["rin"]) == pytest.approx(-expected, rel=1e-4)
    assert error(0.7, rin=1.01 * IDEAL["rin"]) == pytest.approx(expected, rel=1e-4)


def test_source_and_rx_lower_the_input():
    plain = stage1.average_code(1.1, 0, 90e3, RD1, 4 * RD1, 1e15, rsource=1e-3)
    loaded = stage1.average_code(1.1, 0, 90e3, RD1, 4 * RD1, 290e3, rsource=1e3)
    # the source divider takes 1 k of 1 k + (90 k parallel 290 k)
    assert (loaded - 1.5) / (plain - 1.5) == pytest.approx(1 / (1 + 1e3 / (90e3 * 290e3 / 380e3)), rel=1e-3)


@pytest.mark.parametrize("change", [dict(rin=-1.0), dict(rd1=0.0), dict(rx=math.nan), dict(roff1=math.inf)])
def test_bad_resistances_fail(change):
    with pytest.raises(ValueError):
        error(1.1, **change)


def test_swapped_references_fail():
    with pytest.raises(ValueError):
        stage1.average_code(1.1, 0, 90e3, RD1, 4 * RD1, 290e3, vrefp=0.3, vrefn=1.5)


def test_resistance_from_steps():
    assert stage1.resistance(0.1, 1e-6) == pytest.approx(100e3)
    assert stage1.resistance(-0.1, -1e-6) == pytest.approx(100e3)


@pytest.mark.parametrize("voltage, current", [(0.1, 0.0), (0.1, -1e-6), (math.nan, 1e-6), (0.1, math.inf)])
def test_bad_steps_fail(voltage, current):
    with pytest.raises(ValueError):
        stage1.resistance(voltage, current)
