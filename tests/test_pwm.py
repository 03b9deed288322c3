from pathlib import Path

import numpy as np
import pytest

from adsm import pwm

import ideal

CASES = Path(__file__).parent / "cases"


def test_square_wave_from_file():
    time, voltage = pwm.read_waveform(CASES / "square_40khz_duty30.data")
    rising, falling = pwm.edges(time, voltage, 0.9)
    assert pwm.frequency(rising, falling) == pytest.approx(40e3, rel=1e-6)
    assert pwm.duty(rising, falling) == pytest.approx(0.3, abs=1e-4)
    assert pwm.depth(rising, falling) == pytest.approx(-0.4, abs=2e-4)


def test_inverted_wave_swaps_duty_and_sign():
    time, voltage = pwm.read_waveform(CASES / "square_40khz_duty30.data")
    rising, falling = pwm.edges(time, 1.8 - voltage, 0.9)
    assert pwm.duty(rising, falling) == pytest.approx(0.7, abs=1e-4)
    assert pwm.depth(rising, falling) == pytest.approx(0.4, abs=2e-4)


def test_edges_are_interpolated():
    rising, falling = pwm.edges([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0], 0.5)
    assert rising == pytest.approx([0.25])
    assert falling == pytest.approx([2.75])


@pytest.mark.parametrize("level", [0.6, -0.6])
def test_natural_pwm_depth(level):
    rising, falling = ideal.edges(lambda t: level + 0 * t, 100e3, 200e-6)
    assert pwm.depth(rising, falling) == pytest.approx(level, abs=1e-6)
    assert pwm.frequency(rising, falling) == pytest.approx(100e3, rel=1e-6)


def test_start_drops_early_edges():
    rising = np.array([0.0, 10.0, 20.0, 30.0])
    falling = np.array([2.0, 15.0, 25.0, 35.0])
    assert pwm.duty(rising, falling) == pytest.approx((2 + 5 + 5) / 30)
    assert pwm.duty(rising, falling, start=5.0) == pytest.approx(0.5)


def test_no_limit_cycle_fails():
    with pytest.raises(pwm.MeasurementError):
        pwm.frequency(np.array([1.0]), np.array([]))
    with pytest.raises(pwm.MeasurementError):
        pwm.edges([0.0, 1.0, 2.0], [1.8, 1.8, 1.8], 0.9) and pwm.duty(*pwm.edges([0.0, 1.0, 2.0], [1.8, 1.8, 1.8], 0.9))


def test_missing_falling_edge_fails():
    with pytest.raises(pwm.MeasurementError):
        pwm.duty(np.array([0.0, 10.0, 20.0]), np.array([5.0]))


def test_garbled_file_fails():
    with pytest.raises(pwm.MeasurementError):
        pwm.read_waveform(CASES / "garbled.data")


def test_missing_file_fails(tmp_path):
    with pytest.raises(pwm.MeasurementError):
        pwm.read_waveform(tmp_path / "absent.data")


def test_bad_samples_fail():
    with pytest.raises(pwm.MeasurementError):
        pwm.edges([0.0, 1.0, 1.0], [0.0, 1.8, 0.0], 0.9)
    with pytest.raises(pwm.MeasurementError):
        pwm.edges([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.9)


def test_repeated_time_point_keeps_the_later_sample():
    time, voltage = pwm.read_waveform(CASES / "repeated_time.data")
    assert list(time) == [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert voltage[2] == pytest.approx(1.7)
    rising, falling = pwm.edges(time, voltage, 0.9)
    assert rising == pytest.approx([1.0 + 0.9 / 1.7])
    assert falling == pytest.approx([3.5])


def test_time_running_backward_fails():
    time, voltage = pwm.read_waveform(CASES / "backward_time.data")
    with pytest.raises(pwm.MeasurementError):
        pwm.edges(time, voltage, 0.9)


def square(periods=20, period=10e-6, high=3e-6):
    rising = np.arange(periods) * period
    return rising, rising + high


def test_clean_square_has_no_short_pulses():
    rising, falling = square()
    assert pwm.short_pulses(rising, falling) == 0


def test_glitch_after_falling_edge_is_two_short_pulses():
    rising, falling = square()
    # a 19 ns high pulse 0.1 us after the fifth falling edge
    rising = np.sort(np.append(rising, falling[4] + 0.1e-6))
    falling = np.sort(np.append(falling, falling[4] + 0.119e-6))
    assert pwm.short_pulses(rising, falling) == 2


@pytest.mark.parametrize("shortest, count", [(1e-6, 20), (0.5e-6, 0)])
def test_short_pulse_bound(shortest, count):
    rising, falling = square(high=0.6e-6)
    assert pwm.short_pulses(rising, falling, shortest) == count


def test_short_pulses_in_either_order_of_edges():
    rising, falling = square(high=9.4e-6)
    assert pwm.short_pulses(rising, falling) == 19
    assert pwm.short_pulses(falling, rising) == 19


def test_short_pulses_of_a_garbled_edge_fail():
    rising, falling = square()
    rising[3] = np.nan
    with pytest.raises(pwm.MeasurementError):
        pwm.short_pulses(rising, falling)


def test_short_pulses_before_start_are_left_out():
    rising, falling = square()
    rising = np.sort(np.append(rising, falling[1] + 0.1e-6))
    falling = np.sort(np.append(falling, falling[1] + 0.119e-6))
    assert pwm.short_pulses(rising, falling, start=0.0) == 2
    assert pwm.short_pulses(rising, falling, start=30e-6) == 0


def test_median_frequency_ignores_a_stray_pulse():
    rising = np.arange(20) * 10e-6
    falling = rising + 5e-6
    assert pwm.median_frequency(rising, falling) == pytest.approx(100e3)
    rising = np.sort(np.append(rising, 152.1e-6))
    falling = np.sort(np.append(falling, 152e-6))
    assert pwm.median_frequency(rising, falling) == pytest.approx(100e3)
    assert pwm.frequency(rising, falling) > 105e3


def test_median_frequency_needs_a_limit_cycle():
    with pytest.raises(pwm.MeasurementError):
        pwm.median_frequency([1e-6], [2e-6])
