import numpy as np
import pytest

from adsm import sndr

import ideal

SIGNAL_HZ = 250.0
LENGTH = 8 / SIGNAL_HZ
START = 100e-6


def record(third=0.0, offset=0.0, carrier=100e3):
    def signal(time):
        return 0.8 * np.sin(2 * np.pi * SIGNAL_HZ * (time - START)) + third * np.sin(6 * np.pi * SIGNAL_HZ * (time - START)) + offset

    return ideal.edges(signal, carrier, START + LENGTH + 20e-6)


@pytest.mark.parametrize("third, expected", [(0.008, 40.0), (0.0008, 60.0), (0.08, 20.0)])
def test_known_distortion(third, expected):
    rising, falling = record(third)
    assert sndr.sndr_db(rising, falling, START, START + LENGTH) == pytest.approx(expected, abs=0.05)


def test_clean_record_is_far_above_the_limit():
    rising, falling = record()
    assert sndr.sndr_db(rising, falling, START, START + LENGTH) > 120


def test_duty_offset_does_not_count():
    # 0.5 % of duty is an offset of 0.01 in depth
    plain = sndr.sndr_db(*record(0.008), START, START + LENGTH)
    shifted = sndr.sndr_db(*record(0.008, offset=0.01), START, START + LENGTH)
    assert shifted == pytest.approx(plain, abs=0.1)


def test_given_signal_bin_matches_found_one():
    rising, falling = record(0.008)
    assert sndr.sndr_db(rising, falling, START, START + LENGTH, signal_hz=SIGNAL_HZ) == pytest.approx(
        sndr.sndr_db(rising, falling, START, START + LENGTH), abs=1e-9)


def test_out_of_band_tone_is_ignored():
    def signal(time):
        return 0.8 * np.sin(2 * np.pi * SIGNAL_HZ * (time - START)) + 0.05 * np.sin(2 * np.pi * 5000 * (time - START))

    rising, falling = ideal.edges(signal, 100e3, START + LENGTH + 20e-6)
    assert sndr.sndr_db(rising, falling, START, START + LENGTH) > 80


def test_inverted_record_gives_the_same_sndr():
    rising, falling = record(0.008)
    assert sndr.sndr_db(falling, rising, START, START + LENGTH) == pytest.approx(40.0, abs=0.05)


def test_edges_that_do_not_alternate_fail():
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(np.array([0.0, 1e-5, 2e-5]), np.array([3e-5]), 0.0, 0.032)


def test_record_with_no_edge_before_start_fails():
    rising, falling = record(0.008)
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(rising + 1.0, falling + 1.0, START, START + LENGTH)


def test_short_record_fails():
    rising, falling = record()
    with pytest.raises(sndr.MeasurementError):
        sndr.sndr_db(rising, falling, START, START + 1e-3)


def harmonic_record(second_dbc, third_dbc):
    def signal(time):
        phase = 2 * np.pi * SIGNAL_HZ * (time - START)
        return 0.8 * (np.sin(phase) + 10 ** (second_dbc / 20) * np.sin(2 * phase)
                      + 10 ** (third_dbc / 20) * np.sin(3 * phase))

    return ideal.edges(signal, 100e3, START + LENGTH + 20e-6)


@pytest.mark.parametrize("second, third", [(-70.0, -80.0), (-80.0, -70.0), (-60.0, -90.0)])
def test_harmonics_read_back(second, third):
    rising, falling = harmonic_record(second, third)
    found = sndr.harmonics_dbc(rising, falling, START, START + LENGTH, SIGNAL_HZ)
    assert found == pytest.approx((second, third), abs=0.5)


def test_harmonics_of_an_inverted_record():
    rising, falling = harmonic_record(-70.0, -80.0)
    found = sndr.harmonics_dbc(falling, rising, START, START + LENGTH, SIGNAL_HZ)
    assert found == pytest.approx((-70.0, -80.0), abs=0.5)


@pytest.mark.parametrize("signal_hz", [None, 0.0, 50.0])
def test_harmonics_without_a_usable_signal_fail(signal_hz):
    rising, falling = harmonic_record(-70.0, -80.0)
    with pytest.raises(sndr.MeasurementError):
        sndr.harmonics_dbc(rising, falling, START, START + LENGTH, signal_hz)


def test_harmonics_of_garbled_edges_fail():
    with pytest.raises(sndr.MeasurementError):
        sndr.harmonics_dbc(np.array([0.0, 1e-5, 2e-5]), np.array([3e-5]), 0.0, 0.032, SIGNAL_HZ)
    rising, falling = harmonic_record(-70.0, -80.0)
    with pytest.raises(sndr.MeasurementError):
        sndr.harmonics_dbc(rising + 1.0, falling + 1.0, START, START + LENGTH, SIGNAL_HZ)


RATE = 8000.0
COUNT = 256


def sequence(third=0.0, tone=0.0, tone_hz=3000.0, offset=0.0):
    time = np.arange(COUNT) / RATE
    return (0.8 * np.sin(2 * np.pi * SIGNAL_HZ * time) + third * np.sin(6 * np.pi * SIGNAL_HZ * time)
            + tone * np.sin(2 * np.pi * tone_hz * time) + offset)


@pytest.mark.parametrize("third, expected", [(0.008, 40.0), (0.0008, 60.0), (0.08, 20.0)])
def test_sequence_known_distortion(third, expected):
    assert sndr.sequence_sndr_db(sequence(third), RATE) == pytest.approx(expected, abs=0.05)


def test_sequence_agrees_with_the_edges():
    rising, falling = record(0.008)
    edges = sndr.sndr_db(rising, falling, START, START + LENGTH)
    assert sndr.sequence_sndr_db(sequence(0.008), RATE, signal_hz=SIGNAL_HZ) == pytest.approx(edges, abs=0.05)


def test_sequence_clean_sine_is_far_above_the_limit():
    assert sndr.sequence_sndr_db(sequence(), RATE) > 120


def test_sequence_scale_and_offset_do_not_count():
    plain = sndr.sequence_sndr_db(sequence(0.008), RATE)
    assert sndr.sequence_sndr_db(32768 * sequence(0.008, offset=0.01), RATE) == pytest.approx(plain, abs=1e-9)


def test_sequence_tone_above_the_band_is_ignored():
    assert sndr.sequence_sndr_db(sequence(tone=0.05), RATE) > 120


def test_sequence_white_noise_in_band():
    # noise of variance s^2 has s^2 B / (rate / 2) in the band, less the signal lobe's three bins
    noise = np.random.default_rng(5).normal(0.0, 1e-3, COUNT)
    expected = 10 * np.log10(0.32 / (1e-6 * (1000.0 / 4000.0) * 28 / 31))
    assert sndr.sequence_sndr_db(sequence() + noise, RATE) == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("values", [np.zeros(40), np.array([[0.0, 1.0]] * 200), np.append(sequence(), np.nan)])
def test_sequence_unfit_input_fails(values):
    with pytest.raises(sndr.MeasurementError):
        sndr.sequence_sndr_db(values, RATE)
