import numpy as np
import pytest

from measure.combine import combine
from measure import sndr
from measure.sndr import BAND, FS, coherent_frequency, sndr_db
from model.cascade import FULL_SCALE, run

COUNT = 8192


def tone(frequency, amplitude=1.0, count=COUNT):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / FS)


def test_in_band_tone_sets_the_ratio():
    signal = coherent_frequency(50e3, COUNT)
    spur = coherent_frequency(150e3, COUNT)
    assert sndr_db(tone(signal) + tone(spur, 0.01)) == pytest.approx(40.0, abs=0.1)


def test_ratio_follows_the_amplitude_not_the_power_twice():
    signal = coherent_frequency(50e3, COUNT)
    spur = coherent_frequency(150e3, COUNT)
    assert sndr_db(tone(signal) + tone(spur, 0.02)) == pytest.approx(34.0, abs=0.1)


def test_out_of_band_tone_is_left_out():
    signal = coherent_frequency(50e3, COUNT)
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1e-4, COUNT)
    with_spur = tone(signal) + noise + tone(coherent_frequency(600e3, COUNT), 0.1)
    assert sndr_db(with_spur) == pytest.approx(sndr_db(tone(signal) + noise), abs=0.3)


def test_white_noise_in_band():
    signal = coherent_frequency(30e3, COUNT)
    rng = np.random.default_rng(11)
    sigma = 1e-3
    expected = 10 * np.log10(0.5 / (sigma ** 2 * BAND / (FS / 2)))
    figures = [sndr_db(tone(signal) + rng.normal(0, sigma, COUNT)) for _ in range(4)]
    assert np.mean(figures) == pytest.approx(expected, abs=0.3)


def noisy_tone(sndr, offset=0.0, count=65536, seed=5):
    """A 48 kHz tone with white noise of the given in-band ratio, offset bins off coherence."""
    frequency = coherent_frequency(48e3, count) + offset * FS / count
    sigma = np.sqrt(0.5 / 10 ** (sndr / 10) * (FS / 2) / BAND)
    noise = np.random.default_rng(seed).normal(0, sigma, count)
    return np.sin(2 * np.pi * frequency * np.arange(count) / FS + 0.3) + noise


def test_known_answer_above_70_db():
    assert sndr_db(noisy_tone(75.0)) == pytest.approx(75.0, abs=0.5)


def test_clean_full_scale_record_is_not_capped_by_the_window():
    # a coherent quantised sine, 12 bits: 6.02 N + 1.76 + 10 log10(16) = 86.0 dB in 192 kHz
    count = 16384
    frequency = coherent_frequency(16e3, count)
    codes = np.round(2047 * np.sin(2 * np.pi * frequency * np.arange(count) / FS + 0.1))
    assert sndr_db(codes) == pytest.approx(86.0, abs=1.5)


def test_record_that_is_not_coherent_fails():
    with pytest.raises(ValueError, match="coherent"):
        sndr_db(noisy_tone(75.0, offset=0.37))
    with pytest.raises(ValueError, match="coherent"):
        sndr_db(noisy_tone(75.0, offset=-0.05))


def test_garbled_input_fails():
    codes = tone(coherent_frequency(30e3, COUNT))
    codes[100] = np.inf
    with pytest.raises(ValueError):
        sndr_db(codes)
    with pytest.raises(ValueError):
        sndr_db(codes[:32])


def synthetic_bitstream(dbfs=-3.0, settle=16):
    """Codes of the ideal cascade with a1 = a2 = 1, whose output error is (1 - z^-1)^2 e2.

    The sine repeats every COUNT samples, so the last COUNT combined codes are coherent.
    """
    frequency = coherent_frequency(40e3, COUNT)
    x = 1.5 + FULL_SCALE * 10 ** (dbfs / 20) * np.sin(2 * np.pi * frequency * np.arange(COUNT + settle + 1) / FS)
    k1, k2 = run(x, 1.0, 1.0)
    return k1[0], k2[0], FULL_SCALE * 10 ** (dbfs / 20)


def known_sqnr_db(amplitude, oversampling=16):
    # white e2 of variance 1/12 through (1 - z^-1)^2: pi^4 / (5 OSR^5) / 12 in the band
    return 10 * np.log10(amplitude ** 2 / 2 / (np.pi ** 4 / (60 * oversampling ** 5)))


def test_combined_bitstream_reaches_the_known_sqnr():
    k1, k2, amplitude = synthetic_bitstream()
    assert sndr_db(combine(k1, k2)[-COUNT:]) == pytest.approx(known_sqnr_db(amplitude), abs=1.5)


def test_combiner_with_reversed_sign_fails_the_known_sqnr():
    k1, k2, amplitude = synthetic_bitstream()
    reversed_sign = k1[:-1] + k2[1:] - k2[:-1]
    assert sndr_db(reversed_sign[-COUNT:]) < known_sqnr_db(amplitude) - 10


def test_combiner_delays():
    k1 = np.array([0, 1, 2, 3, 0])
    k2 = np.array([3, 0, 2, 1, 1])
    assert list(combine(k1, k2)) == [0 - 0 + 3, 1 - 2 + 0, 2 - 1 + 2, 3 - 1 + 1]


def test_weighted_combiner_scales_the_stage_2_difference():
    k1 = np.array([0, 1, 2, 3, 0])
    k2 = np.array([3, 0, 2, 1, 1])
    assert list(combine(k1, k2, 0.75)) == [0 + 0.75 * 3, 1 - 0.75 * 2, 2 + 0.75 * 1, 3 - 0.75 * 0]


def test_weighted_combiner_restores_the_sqnr_of_a_low_stage_1_gain():
    # a1 = 0.8 with the adder sized for 1: w = 1/a1 takes out the first-order leak
    frequency = coherent_frequency(40e3, COUNT)
    x = 1.5 + FULL_SCALE * 0.5 * np.sin(2 * np.pi * frequency * np.arange(COUNT + 65) / FS)
    k1, k2 = run(x, 0.8, 1.2, a1_nominal=1.0)
    plain = sndr_db(combine(k1[0], k2[0])[-COUNT:])
    weighted = sndr_db(combine(k1[0], k2[0], 1 / 0.8)[-COUNT:])
    assert weighted > plain + 4


@pytest.mark.parametrize("weight", [0.0, -1.0, float("nan")])
def test_combiner_refuses_a_weight_that_is_not_positive(weight):
    with pytest.raises(ValueError):
        combine(np.array([0, 1, 2]), np.array([1, 1, 0]), weight)


def test_harmonics_at_their_levels():
    count, cycles = 2048, 11
    phase = 2 * np.pi * cycles * np.arange(count) / count
    codes = np.sin(phase) + 10 ** (-60 / 20) * np.sin(2 * phase + 0.3) + 10 ** (-70 / 20) * np.cos(5 * phase)
    found = sndr.harmonics_dbc(codes, cycles)
    assert found[2] == pytest.approx(-60, abs=0.05)
    assert found[5] == pytest.approx(-70, abs=0.05)
    assert found[3] < -200


def test_harmonics_outside_the_band_are_left_out():
    count = 2048
    codes = np.sin(2 * np.pi * 41 * np.arange(count) / count)
    assert sndr.harmonics_dbc(codes, 41) == {}
    assert set(sndr.harmonics_dbc(codes, 21)) == {2, 3}


@pytest.mark.parametrize("cycles", [0, 1, 1024])
def test_harmonics_of_a_tone_off_the_record_fail(cycles):
    with pytest.raises(ValueError):
        sndr.harmonics_dbc(np.sin(np.arange(2048.0)), cycles)


def test_harmonics_beyond_the_band_on_request():
    count = 2048
    phase = 2 * np.pi * 17 * np.arange(count) / count
    found = sndr.harmonics_dbc(np.sin(phase) + 0.001 * np.sin(5 * phase), 17, band=None)
    assert found[5] == pytest.approx(-60, abs=0.05)
