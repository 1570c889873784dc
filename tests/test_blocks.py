import math

import numpy as np
import pytest

from measure import blocks

FREQUENCY = np.logspace(0, 9, 361)


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def test_single_pole_crosses_at_its_gain_bandwidth():
    loop = single_pole(8610, 7e3)
    expected = 7e3 * math.sqrt(8610**2 - 1)
    assert blocks.unity_gain_frequency(FREQUENCY, 20 * np.log10(abs(loop))) == pytest.approx(expected, rel=1e-3)


def test_loop_with_an_integrator_takes_the_falling_crossing():
    # rises through 0 dB near 10 Hz, falls through it near 60 MHz
    loop = 1e4 * (1j * FREQUENCY / 1e5) / (1 + 1j * FREQUENCY / 1e5) / (1 + 1j * FREQUENCY / 6e3)
    result = blocks.unity_gain_frequency(FREQUENCY, 20 * np.log10(abs(loop)))
    assert result == pytest.approx(6e7, rel=2e-3)


def integrator_loop_db():
    # rises through 0 dB near 10 Hz, falls through it near 60 MHz and reads -24 dB at 1 GHz
    loop = 1e4 * (1j * FREQUENCY / 1e5) / (1 + 1j * FREQUENCY / 1e5) / (1 + 1j * FREQUENCY / 6e3)
    return 20 * np.log10(abs(loop))


def test_loop_well_below_unity_at_the_top_passes():
    gain = integrator_loop_db()
    assert gain[-1] < blocks.TOP_DB
    assert blocks.unity_gain_frequency(FREQUENCY, gain) == pytest.approx(6e7, rel=2e-3)


def test_loop_that_stays_near_unity_at_the_top_fails():
    # falls through 0 dB once, then holds at -1 dB up to 1 GHz
    gain = np.maximum(integrator_loop_db(), -1.0)
    with pytest.raises(ValueError, match="above -20 dB"):
        blocks.unity_gain_frequency(FREQUENCY, gain)


def test_loop_with_two_falling_crossings_fails():
    # a 30 dB bump near 300 MHz lifts the gain back through 0 dB, and the top stays at -24 dB
    bump = 30 * np.exp(-0.5 * ((np.log10(FREQUENCY) - np.log10(3e8)) / 0.08) ** 2)
    gain = integrator_loop_db() + bump
    assert gain[-1] < blocks.TOP_DB
    with pytest.raises(ValueError, match="2 times"):
        blocks.unity_gain_frequency(FREQUENCY, gain)


def test_loop_below_unity_has_no_crossing():
    with pytest.raises(ValueError):
        blocks.unity_gain_frequency(FREQUENCY, 20 * np.log10(abs(single_pole(0.5, 1e6))))


@pytest.mark.parametrize("frequency, gain", [
    (FREQUENCY[::-1], np.linspace(40, -40, 361)),
    (FREQUENCY, np.linspace(40, -40, 360)),
    (FREQUENCY, np.where(np.arange(361) == 100, np.nan, np.linspace(40, -40, 361))),
])
def test_garbled_loop_tables_fail(frequency, gain):
    with pytest.raises(ValueError):
        blocks.unity_gain_frequency(frequency, gain)


def test_dc_gain_from_output_and_ground():
    ground = 1e-4 * (1 - 0.01j)
    assert blocks.dc_gain(-8610 * ground, ground) == pytest.approx(8610)


@pytest.mark.parametrize("output, ground", [(0.5, 1.0), (1.0, 0.0), (math.nan, 1e-3)])
def test_bad_gains_fail(output, ground):
    with pytest.raises(ValueError):
        blocks.dc_gain(output, ground)


def test_offset_keeps_its_sign():
    assert blocks.offset(0.9012, 0.9) == pytest.approx(1.2e-3)
    assert blocks.offset(0.8988, 0.9) == pytest.approx(-1.2e-3)
    with pytest.raises(ValueError):
        blocks.offset(math.nan, 0.9)


def test_port_resistance_takes_the_ground_step_off():
    assert blocks.port_resistance(0.1, 1e-5, 1e-6) == pytest.approx(99.99e3)
    assert blocks.port_resistance(-0.085, 1e-5, -0.85e-6) == pytest.approx(100.0118e3, rel=1e-6)
    with pytest.raises(ValueError):
        blocks.port_resistance(0.1, 0.0, -1e-6)


def integrator(capacitor=3.224e-12, frequency=1e3, gain=8000):
    output = 500 - 3j
    ground = -output / gain
    current = 2j * math.pi * frequency * capacitor * (ground - output)
    return current, ground, output, frequency


def test_capacitance_from_current_and_voltage_across():
    assert blocks.capacitance(*integrator()) == pytest.approx(3.224e-12, rel=1e-9)


def test_capacitance_does_not_take_the_ground_as_zero():
    # with a gain of 10 the ground carries a tenth of the output, which a plain
    # current over output would read 10 % low
    assert blocks.capacitance(*integrator(gain=10)) == pytest.approx(3.224e-12, rel=1e-9)


def test_swapped_capacitor_ends_fail():
    current, ground, output, frequency = integrator()
    with pytest.raises(ValueError):
        blocks.capacitance(current, output, ground, frequency)


def test_resistive_current_fails():
    current, ground, output, frequency = integrator()
    with pytest.raises(ValueError):
        blocks.capacitance(current + 0.05 * abs(current), ground, output, frequency)


@pytest.mark.parametrize("frequency", [0.0, math.nan])
def test_bad_frequency_fails(frequency):
    current, ground, output, _ = integrator()
    with pytest.raises(ValueError):
        blocks.capacitance(current, ground, output, frequency)


def crossing_time(level, tau=3.98e-6, start=0.3, rail=1.5):
    return -tau * math.log((rail - level) / (rail - start))


def test_time_constant_from_two_crossings():
    result = blocks.time_constant(crossing_time(0.75), crossing_time(1.05), 1.5, 0.75, 1.05)
    assert result == pytest.approx(3.98e-6, rel=1e-12)


def test_time_constant_does_not_depend_on_the_start():
    low, high = crossing_time(0.75, start=0.32), crossing_time(1.05, start=0.32)
    assert blocks.time_constant(low, high, 1.5, 0.75, 1.05) == pytest.approx(3.98e-6, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (2e-6, 1e-6, 1.5, 0.75, 1.05),
    (1e-6, 2e-6, 1.5, 1.05, 0.75),
    (1e-6, 2e-6, 1.0, 0.75, 1.05),
    (math.nan, 2e-6, 1.5, 0.75, 1.05),
])
def test_bad_crossings_fail(arguments):
    with pytest.raises(ValueError):
        blocks.time_constant(*arguments)


def test_output_limits_at_both_ends():
    inputs = np.array([-1.5, -1.4, -1.3, 1.3, 1.4, 1.5])
    outputs = 0.9 + 0.8 * np.tanh(-3 * inputs)
    low, high = blocks.output_limits(inputs, outputs)
    assert low == pytest.approx(0.9 - 0.8 * math.tanh(4.5))
    assert high == pytest.approx(0.9 + 0.8 * math.tanh(4.5))


def test_output_still_moving_at_an_end_fails():
    inputs = np.array([-1.5, -1.4, -1.3, 1.3, 1.4, 1.5])
    outputs = 0.9 + 0.8 * np.tanh(-0.5 * inputs)
    with pytest.raises(ValueError):
        blocks.output_limits(inputs, outputs)


def test_short_or_unordered_sweeps_fail():
    with pytest.raises(ValueError):
        blocks.output_limits([-1.5, -1.4, 1.4, 1.5], [1.7, 1.7, 0.1, 0.1])
    with pytest.raises(ValueError):
        blocks.output_limits([1.5, 1.4, 1.3, -1.3, -1.4, -1.5], [0.1] * 3 + [1.7] * 3)


TIME = np.linspace(0, 10e-9, 101)


def test_crossing_in_both_directions():
    ramp = np.interp(TIME, [0, 2e-9, 4e-9, 6e-9, 8e-9], [0, 0, 1.8, 1.8, 0])
    assert blocks.crossing(TIME, ramp, 0.9, 0, True) == pytest.approx(3e-9)
    assert blocks.crossing(TIME, ramp, 0.9, 0, False) == pytest.approx(7e-9)
    assert blocks.crossing(TIME, ramp, 1.35, 2.5e-9, True) == pytest.approx(3.5e-9)
    with pytest.raises(ValueError):
        blocks.crossing(TIME, ramp, 0.9, 7.5e-9, False)


def test_crossing_strictly_after_start():
    ramp = np.interp(TIME, [0, 2e-9, 4e-9], [0, 1.8, 0])
    first = blocks.crossing(TIME, ramp, 0.9, 0, True)
    with pytest.raises(ValueError):
        blocks.crossing(TIME, ramp, 0.9, first, True)


def test_edge_mid_swing_and_full_duration():
    falling = np.interp(TIME, [0, 1e-9, 1.5e-9, 10e-9], [1.5, 1.5, 0.3, 0.3])
    middle, duration = blocks.edge(TIME, falling, 0.5e-9, 0.3, 1.5)
    assert middle == pytest.approx(1.25e-9)
    assert duration == pytest.approx(0.5e-9)
    rising = 1.8 - falling
    middle, duration = blocks.edge(TIME, rising, 0.5e-9, 0.3, 1.5)
    assert middle == pytest.approx(1.25e-9)
    assert duration == pytest.approx(0.5e-9)
    with pytest.raises(ValueError):
        blocks.edge(TIME, falling, 0.5e-9, 1.5, 0.3)


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.8, 0.0)


def test_decision_delays_per_changed_output():
    time = np.linspace(0, 200e-9, 20001)
    clock = np.interp(time, *edges_of(time))
    # changes 11 ns after the edges at 20 and 60 ns, and never for the second output
    first = np.where((time > 31e-9) & (time < 71e-9), 1.8, 0.0)
    second = np.zeros_like(time)
    delays = blocks.decision_delays(time, clock, [first, second], 0.9)
    assert delays == pytest.approx([11e-9, 11e-9], abs=2e-11)


def edges_of(time):
    # rising edges at 20, 60, 100, 140 and 180 ns, 0.2 ns long
    points, levels = [0.0], [0.0]
    for start in (20e-9, 60e-9, 100e-9, 140e-9, 180e-9):
        points += [start - 0.1e-9, start + 0.1e-9, start + 19.9e-9, start + 20.1e-9]
        levels += [0.0, 1.8, 1.8, 0.0]
    return points, levels


def test_output_on_another_time_axis_fails():
    time = np.linspace(0, 200e-9, 20001)
    clock = np.interp(time, *edges_of(time))
    with pytest.raises(ValueError):
        blocks.decision_delays(time, clock, [np.zeros(len(time) - 1)], 0.9)


def test_clock_without_edges_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        blocks.decision_delays(time, np.zeros_like(time), [np.zeros_like(time)], 0.9)


def test_noise_density_from_the_band_total():
    assert blocks.noise_density(25e-6, 192e3) == pytest.approx(25e-6 / math.sqrt(192e3))
    with pytest.raises(ValueError):
        blocks.noise_density(25e-6, 0.0)
    with pytest.raises(ValueError):
        blocks.noise_density(math.nan, 192e3)
