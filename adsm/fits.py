"""Fits that turn block simulations into the behavioural model's parameters."""

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, minimize_scalar

from .pwm import MeasurementError


def _checked(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.shape != arrays[0].shape or array.ndim != 1 for array in arrays):
        raise MeasurementError("inputs must be one-dimensional arrays of equal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("an input is not a number")
    return arrays


def transfer(voltage, current):
    """Offset, G_m, a2 and a3 of current = offset + G_m (v + a2 v^2 - a3 v^3), least squares."""
    voltage, current = _checked(voltage, current)
    if voltage.size < 5 or np.ptp(voltage) <= 0:
        raise MeasurementError("a transfer fit needs at least five distinct inputs")
    basis = np.column_stack([np.ones_like(voltage), voltage, voltage ** 2, voltage ** 3])
    (offset, linear, second, third), *_ = np.linalg.lstsq(basis, current, rcond=None)
    if linear <= 0:
        raise MeasurementError(f"the transconductance is not positive ({linear:.3e} A/V)")
    return offset, linear, second / linear, -third / linear


def output_conductance(voltage, current):
    """Differential output conductance from the current into the held outputs against their difference."""
    voltage, current = _checked(voltage, current)
    if voltage.size < 3 or np.ptp(voltage) <= 0:
        raise MeasurementError("an output conductance needs at least three distinct output differences")
    conductance = -np.polyfit(voltage, current, 1)[0]
    if conductance <= 0:
        raise MeasurementError(f"the output conductance is not positive ({conductance:.3e} S)")
    return conductance


def switched_charge(difference, toggled, held, frequency):
    """Charge per toggle and volt of held difference, from the current into the held nodes with the
    switches toggling at frequency and with them still, the still current averaged over both states."""
    difference, toggled, held = _checked(difference, toggled, held)
    if difference.size < 2 or np.ptp(difference) <= 0:
        raise MeasurementError("a switched charge needs at least two distinct held differences")
    if not frequency > 0:
        raise MeasurementError(f"the toggle frequency is not positive ({frequency})")
    extra = np.polyfit(difference, held, 1)[0] - np.polyfit(difference, toggled, 1)[0]
    if extra <= 0:
        raise MeasurementError(f"toggling adds no conductance ({extra:.3e} S)")
    return extra / (2 * frequency)


def flicker_white(frequency, density):
    """A and B of density = A / f + B (V^2/Hz), fitted in relative error."""
    frequency, density = _checked(frequency, density)
    if frequency.size < 3 or np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasurementError("a noise fit needs three or more positive frequencies and densities")
    basis = np.column_stack([1 / (frequency * density), 1 / density])
    (flicker, white), *_ = np.linalg.lstsq(basis, np.ones_like(density), rcond=None)
    if flicker < 0 or white < 0:
        raise MeasurementError(f"the noise density does not fit A / f + B (A {flicker:.3e}, B {white:.3e})")
    return flicker, white


def noise_samples(flicker, white, step, count, seed):
    """A seeded record whose one-sided density is flicker / f + white, at the given step."""
    if not (flicker >= 0 and white >= 0 and step > 0 and count >= 16):
        raise MeasurementError("noise needs non-negative densities, a positive step and 16 or more samples")
    generator = np.random.default_rng(seed)
    spectrum = np.fft.rfft(generator.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt((flicker / frequency[1:] + white) / (2 * step))
    return np.fft.irfft(spectrum * shape, count)


def pwl_source(name, positive, negative, step, samples):
    """A SPICE voltage source that steps through samples, one every step."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 or not np.all(np.isfinite(samples)):
        raise MeasurementError("a PWL source needs two or more finite samples")
    lines = [f"{name} {positive} {negative} pwl("]
    lines += [f"+ {index * step:.9e} {value:.6e}" for index, value in enumerate(samples)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def fold(gain):
    """Normalised drive at which the low branch of s = tanh(gain s + w) disappears."""
    margin = np.sqrt(1 - 1 / gain)
    return gain * margin - np.arctanh(margin)


def regeneration_delay(rate, gain):
    """Time, in units of tau, from the fold until s crosses 0 for a drive rising at rate per tau."""
    if not rate > 0:
        raise MeasurementError("the drive must rise")
    trip = fold(gain)
    margin = np.sqrt(1 - 1 / gain)

    # start where the low branch still holds, near enough to the fold that a slow ramp costs few steps;
    # the passage through the fold lasts about rate^(-1/3), which it spans many times over
    lead = min(0.5, 4 * rate ** (2 / 3))
    state = brentq(lambda value: np.tanh(gain * value + trip - lead) - value, -1.0, -margin)
    start = -lead / rate

    def slope(time, value):
        return np.tanh(gain * value[0] + trip + rate * time) - value[0]

    def crossing(time, value):
        return value[0]

    crossing.terminal = True
    crossing.direction = 1
    solution = solve_ivp(slope, (start, 50 + 40 * rate ** (-1 / 3)), [state], events=crossing,
                         rtol=1e-8, atol=1e-10)
    if not solution.t_events[0].size:
        raise MeasurementError(f"the state never crossed at rate {rate:g}")
    return float(solution.t_events[0][0])


def delay_fit(slope, delay, hysteresis, gains=(1.5, 2.0, 3.0, 4.0)):
    """Regenerative stage and output stage that best follow delay against input slope (V/s).

    The regenerative stage gives the part of the delay that falls with overdrive, and a first-order
    output stage adds its tau_out ln 2 as the part that does not. Returns gain, tau, tau_out and
    the model's delays at the given slopes.
    """
    slope, delay = _checked(slope, delay)
    if slope.size < 2 or np.any(slope <= 0) or np.any(delay <= 0) or not hysteresis > 0:
        raise MeasurementError("a delay fit needs two or more positive slopes and delays, and a hysteresis")

    def regenerative(gain, tau):
        scale = fold(gain) / hysteresis
        return np.array([tau * regeneration_delay(scale * rate * tau, gain) for rate in slope])

    def settled(gain, tau):
        part = regenerative(gain, tau)
        rest = max(0.0, float(np.mean(delay - part)))
        return part + rest, rest / np.log(2)

    best = None
    for gain in gains:
        def error(log_tau):
            modelled, _ = settled(gain, np.exp(log_tau))
            return float(np.sum(np.log(modelled / delay) ** 2))

        found = minimize_scalar(error, bounds=(np.log(1e-9), np.log(1e-5)), method="bounded",
                                options={"xatol": 1e-4})
        if best is None or found.fun < best[0]:
            best = (found.fun, gain, float(np.exp(found.x)))
    _, gain, tau = best
    modelled, tau_out = settled(gain, tau)
    return gain, tau, tau_out, modelled
