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
