"""Edges, duty cycle and frequency of a two-level PWM waveform."""

import numpy as np


class MeasurementError(ValueError):
    """The waveform can't give the figure asked for."""


def read_waveform(path):
    """Time and voltage columns of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"unreadable waveform {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < 2:
        raise MeasurementError(f"waveform {path} holds no samples")

    # ngspice can repeat a time point at a breakpoint; the later sample is the settled one
    time, voltage = table[:, 0], table[:, 1]
    keep = np.append(time[1:] != time[:-1], True)
    return time[keep], voltage[keep]


def edges(time, voltage, threshold):
    """Rising and falling crossings of threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal, non-trivial arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")

    above = voltage > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - voltage[change]) / (voltage[change + 1] - voltage[change])
    crossing = time[change] + fraction * (time[change + 1] - time[change])
    rising = above[change + 1]
    return crossing[rising], crossing[~rising]


def whole_periods(rising, falling, start=0.0):
    """Rising edges from the first after start, and the falling edge inside each period."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    rising = rising[rising >= start]
    if rising.size < 2:
        raise MeasurementError("fewer than two rising edges: no limit cycle")
    inside = np.searchsorted(falling, rising[:-1])
    if np.any(inside >= falling.size) or np.any(falling[np.minimum(inside, falling.size - 1)] >= rising[1:]):
        raise MeasurementError("a period has no falling edge")
    return rising, falling[inside]


def frequency(rising, falling, start=0.0):
    """Mean frequency over whole periods, in Hz."""
    rising, _ = whole_periods(rising, falling, start)
    return (rising.size - 1) / (rising[-1] - rising[0])


def median_frequency(rising, falling, start=0.0):
    """Reciprocal of the median whole period, in Hz, which a stray pulse does not move."""
    rising, _ = whole_periods(rising, falling, start)
    return 1.0 / float(np.median(np.diff(rising)))


def duty(rising, falling, start=0.0):
    """High time over whole periods, as a share of their length."""
    rising, fall = whole_periods(rising, falling, start)
    return float(np.sum(fall - rising[:-1]) / (rising[-1] - rising[0]))


def depth(rising, falling, start=0.0):
    """Modulation depth, 2 duty - 1."""
    return 2.0 * duty(rising, falling, start) - 1.0


def short_pulses(rising, falling, shortest=1e-6, start=0.0):
    """Number of high or low pulses shorter than shortest that begin at or after start."""
    times = np.sort(np.concatenate([np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)]))
    if times.size and not np.all(np.isfinite(times)):
        raise MeasurementError("an edge time is not a number")
    short = np.diff(times) < shortest
    return int(np.count_nonzero(short & (times[:-1] >= start)))
