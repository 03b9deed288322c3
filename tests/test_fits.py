import numpy as np
import pytest

from adsm import fits
from adsm.pwm import MeasurementError


def test_transfer_recovers_both_even_and_odd_terms():
    voltage = np.linspace(-0.4, 0.4, 81)
    current = -3e-9 + 320e-9 * (voltage + 0.02 * voltage ** 2 - 0.004 * voltage ** 3)
    offset, gm, a2, a3 = fits.transfer(voltage, current)
    assert offset == pytest.approx(-3e-9, rel=1e-6)
    assert gm == pytest.approx(320e-9, rel=1e-6)
    assert a2 == pytest.approx(0.02, rel=1e-4)
    assert a3 == pytest.approx(0.004, rel=1e-4)
    mirrored = -3e-9 + 320e-9 * (voltage - 0.02 * voltage ** 2 - 0.004 * voltage ** 3)
    assert fits.transfer(voltage, mirrored)[2] == pytest.approx(-0.02, rel=1e-4)


def test_transfer_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        fits.transfer([0.0, 0.1, 0.2, np.nan, 0.4], [0.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(MeasurementError):
        fits.transfer(np.linspace(-0.4, 0.4, 9), -320e-9 * np.linspace(-0.4, 0.4, 9))
    with pytest.raises(MeasurementError):
        fits.transfer([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 1.0, 2.0])


def test_output_conductance_of_72_megohm():
    voltage = np.linspace(-0.2, 0.2, 41)
    assert fits.output_conductance(voltage, 1e-9 - voltage / 72e6) == pytest.approx(1 / 72e6, rel=1e-9)


def test_output_conductance_rejects_a_negative_slope_or_missing_input():
    voltage = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasurementError):
        fits.output_conductance(voltage, voltage / 72e6)
    with pytest.raises(MeasurementError):
        fits.output_conductance([], [])


def test_switched_charge_of_30_femtofarad_at_80_khz():
    difference = np.array([-0.1, 0.1])
    held = 2e-12 - difference / 4.5e9
    toggled = held - difference * 30e-15 * 2 * 80e3
    assert fits.switched_charge(difference, toggled, held, 80e3) == pytest.approx(30e-15, rel=1e-9)


def test_switched_charge_rejects_swapped_records_and_bad_input():
    difference = np.array([-0.1, 0.1])
    held = -difference / 4.5e9
    toggled = held - difference * 30e-15 * 2 * 80e3
    with pytest.raises(MeasurementError):
        fits.switched_charge(difference, held, toggled, 80e3)
    with pytest.raises(MeasurementError):
        fits.switched_charge(difference, toggled, held, 0.0)
    with pytest.raises(MeasurementError):
        fits.switched_charge(difference, toggled, [np.nan, 0.0], 80e3)
    with pytest.raises(MeasurementError):
        fits.switched_charge([0.1, 0.1], toggled, held, 80e3)


def test_flicker_white_recovers_both_parts():
    frequency = np.logspace(0, 3, 61)
    flicker, white = fits.flicker_white(frequency, 7e-11 / frequency + 8e-13)
    assert flicker == pytest.approx(7e-11, rel=1e-6)
    assert white == pytest.approx(8e-13, rel=1e-6)


def test_flicker_white_rejects_missing_or_negative_density():
    with pytest.raises(MeasurementError):
        fits.flicker_white([], [])
    with pytest.raises(MeasurementError):
        fits.flicker_white([1.0, 10.0, 100.0], [1e-12, -1e-12, 1e-12])


def test_noise_samples_follow_the_density():
    step, count = 1e-6, 2 ** 20
    flicker, white = 7e-11, 8e-13
    samples = fits.noise_samples(flicker, white, step, count, seed=3)
    spectrum = 2 * step / count * np.abs(np.fft.rfft(samples)) ** 2
    frequency = np.fft.rfftfreq(count, step)

    # white part, far above the flicker corner
    high = (frequency > 1e5) & (frequency < 4e5)
    assert np.mean(spectrum[high]) == pytest.approx(white, rel=0.05)

    # flicker part, bin by bin below the corner
    low = (frequency > 2) & (frequency < 40)
    ratio = spectrum[low] / (flicker / frequency[low] + white)
    assert np.mean(ratio) == pytest.approx(1.0, rel=0.25)


def test_noise_samples_repeat_with_the_seed():
    first = fits.noise_samples(1e-11, 1e-13, 1e-6, 1024, seed=5)
    again = fits.noise_samples(1e-11, 1e-13, 1e-6, 1024, seed=5)
    other = fits.noise_samples(1e-11, 1e-13, 1e-6, 1024, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_noise_samples_reject_bad_arguments():
    with pytest.raises(MeasurementError):
        fits.noise_samples(-1e-11, 1e-13, 1e-6, 1024, seed=1)
    with pytest.raises(MeasurementError):
        fits.noise_samples(1e-11, 1e-13, 0.0, 1024, seed=1)


def test_pwl_source_writes_time_and_value():
    text = fits.pwl_source("vnoise", "inp", "sourcep", 1e-6, [0.0, 2e-6, -1e-6])
    lines = text.splitlines()
    assert lines[0] == "vnoise inp sourcep pwl("
    assert [float(field) for field in lines[2].split()[1:]] == [1e-6, 2e-6]
    assert lines[-1] == "+ )"


def test_pwl_source_rejects_garbled_samples():
    with pytest.raises(MeasurementError):
        fits.pwl_source("vnoise", "inp", "sourcep", 1e-6, [0.0, np.inf])
    with pytest.raises(MeasurementError):
        fits.pwl_source("vnoise", "inp", "sourcep", 1e-6, [])


def test_fold_of_gain_two():
    margin = np.sqrt(0.5)
    assert fits.fold(2.0) == pytest.approx(2 * margin - np.arctanh(margin))


def test_delay_fit_recovers_a_modelled_comparator():
    gain, tau, tau_out, hysteresis = 2.0, 40e-9, 200e-9, 0.1
    slope = np.array([8e3, 20e3, 45e3, 80e3])
    scale = fits.fold(gain) / hysteresis
    delay = np.array([tau * fits.regeneration_delay(scale * rate * tau, gain) for rate in slope]) + tau_out * np.log(2)
    found_gain, found_tau, found_out, modelled = fits.delay_fit(slope, delay, hysteresis, gains=(1.5, 2.0, 3.0))
    assert found_gain == 2.0
    assert found_tau == pytest.approx(tau, rel=0.05)
    assert found_out == pytest.approx(tau_out, rel=0.05)
    assert modelled == pytest.approx(delay, rel=0.01)


def test_delay_falls_with_overdrive():
    slow = fits.regeneration_delay(0.01, 2.0)
    fast = fits.regeneration_delay(0.1, 2.0)
    assert slow > fast > 0


def test_delay_fit_rejects_missing_or_negative_delays():
    with pytest.raises(MeasurementError):
        fits.delay_fit([8e3], [500e-9], 0.1)
    with pytest.raises(MeasurementError):
        fits.delay_fit([8e3, 20e3], [500e-9, -400e-9], 0.1)
