import numpy as np
import pytest

from adsm import pwm, startup


def test_settles_after_the_slow_periods():
    early = np.array([20e-6, 50e-6, 70e-6])
    steady = 80e-6 + 10e-6 * np.arange(20)
    assert startup.settle_time(np.concatenate([early, steady]), 11e-6) == pytest.approx(59e-6)


def test_steady_from_the_ramp():
    rising = 15e-6 + 10e-6 * np.arange(30)
    assert startup.settle_time(rising, 11e-6) == pytest.approx(4e-6)


def test_edges_before_the_ramp_end_do_not_count():
    rising = np.concatenate([[1e-6, 2e-6], 15e-6 + 10e-6 * np.arange(30)])
    assert startup.settle_time(rising, 11e-6) == pytest.approx(4e-6)


def test_no_limit_cycle_fails():
    with pytest.raises(pwm.MeasurementError):
        startup.settle_time(np.array([20e-6, 30e-6]), 11e-6)


def test_still_drifting_fails():
    rising = np.cumsum(10e-6 * 1.05 ** np.arange(30))
    with pytest.raises(pwm.MeasurementError):
        startup.settle_time(rising, 0.0)


def test_vx_settles_after_its_last_excursion():
    time = np.arange(100) * 1e-6
    vx = np.where(np.arange(100) < 40, 0.5, 0.74)
    assert startup.settle_within(time, vx, 11e-6) == pytest.approx(29e-6)


def test_vx_tolerance_is_one_percent():
    time = np.arange(100) * 1e-6
    vx = np.where(np.arange(100) < 40, 0.74 * 1.02, 0.74)
    assert startup.settle_within(time, vx, 11e-6) == pytest.approx(29e-6)
    vx = np.where(np.arange(100) < 40, 0.74 * 1.005, 0.74)
    assert startup.settle_within(time, vx, 11e-6) == 0.0


def test_vx_still_moving_fails():
    time = np.arange(100) * 1e-6
    vx = 0.5 + 0.003 * np.arange(100)
    vx[-1] = 0.5
    with pytest.raises(pwm.MeasurementError):
        startup.settle_within(time, vx, 11e-6)


def test_vx_garbled_fails():
    with pytest.raises(pwm.MeasurementError):
        startup.settle_within([0.0, 1e-6], [0.7, float("nan")], 0.0)
