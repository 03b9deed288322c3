"""In-band SNDR of a two-level PWM record, from its edge times.

The Hann-windowed spectrum of the ideal two-level waveform is integrated
exactly segment by segment, so no sampling or aliasing enters.
"""

import numpy as np

from .pwm import MeasurementError


def _levels(rising, falling, start, stop):
    """Segment bounds and levels (+1 high, -1 low) of the record from start to stop."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if times.size and np.any(kinds[1:] == kinds[:-1]):
        raise MeasurementError("edges do not alternate between rising and falling")
    inside = (times > start) & (times < stop)
    before = times <= start
    if not np.any(before):
        raise MeasurementError("no edge before the record starts, so its first level is unknown")
    first = kinds[before][-1]
    bounds = np.concatenate([[start], times[inside], [stop]])
    levels = first * (-1.0) ** np.arange(bounds.size - 1)
    return bounds - start, levels


def spectrum(rising, falling, start, stop, bins):
    """Hann-windowed Fourier integral of the mean-free waveform at bins k / (stop - start)."""
    if not stop > start:
        raise MeasurementError("the record has no length")
    length = stop - start
    bounds, levels = _levels(rising, falling, start, stop)
    levels = levels - np.sum(levels * np.diff(bounds)) / length
    omega = 2 * np.pi / length

    def plain(n):
        if n == 0:
            return np.sum(levels * np.diff(bounds))
        phase = np.exp(-1j * n * omega * bounds)
        return np.sum(levels * (phase[:-1] - phase[1:])) / (1j * n * omega)

    return np.array([0.5 * plain(k) - 0.25 * plain(k - 1) - 0.25 * plain(k + 1) for k in bins])


def sndr_db(rising, falling, start, stop, band_hz=1000.0, signal_hz=None):
    """Signal lobe against everything else from the end of the DC lobe to band_hz."""
    length = stop - start
    top = int(np.floor(band_hz * length + 1e-9))
    if top < 6:
        raise MeasurementError("the record is too short to resolve the band")
    bins = np.arange(top + 1)
    power = np.abs(spectrum(rising, falling, start, stop, bins)) ** 2
    return lobe_ratio_db(power, length, top, signal_hz)


def harmonics_dbc(rising, falling, start, stop, signal_hz):
    """HD2 and HD3 in dBc: the three-bin lobes at 2f and 3f against the signal's lobe."""
    length = stop - start
    if not (signal_hz and signal_hz > 0):
        raise MeasurementError("harmonics need the signal frequency")
    peak = int(round(signal_hz * length))
    if peak < 3:
        raise MeasurementError(f"signal bin {peak} is inside the DC lobe")
    lobes = [np.arange(order * peak - 1, order * peak + 2) for order in (1, 2, 3)]
    power = [np.sum(np.abs(spectrum(rising, falling, start, stop, bins)) ** 2) for bins in lobes]
    if not all(value > 0 for value in power):
        raise MeasurementError("a harmonic or the signal has no power")
    return tuple(10 * np.log10(value / power[0]) for value in power[1:])


def sequence_sndr_db(values, rate_hz, band_hz=1000.0, signal_hz=None):
    """SNDR of a uniformly sampled sequence, by the same window, lobe and band rules."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError("the sequence must be one row of finite numbers")
    count = values.size
    length = count / rate_hz
    top = int(np.floor(band_hz * length + 1e-9))
    if top < 6:
        raise MeasurementError("the record is too short to resolve the band")
    if top >= count // 2:
        raise MeasurementError("the band reaches the sequence's Nyquist frequency")

    # periodic Hann, the sampled form of the window that spectrum() integrates
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((values - values.mean()) * window)[:top + 1]) ** 2
    return lobe_ratio_db(power, length, top, signal_hz)


def lobe_ratio_db(power, length, top, signal_hz):
    """The signal's three-bin lobe against every other bin from 2 to top."""
    if signal_hz is None:
        peak = 2 + int(np.argmax(power[2:]))
    else:
        peak = int(round(signal_hz * length))
    if peak < 3 or peak > top - 1:
        raise MeasurementError(f"signal bin {peak} is inside the DC lobe or at the band edge")

    lobe = np.zeros(power.size, dtype=bool)
    lobe[peak - 1:peak + 2] = True
    signal = power[lobe].sum()
    noise = power[2:][~lobe[2:]].sum()
    if signal <= 0 or noise <= 0:
        raise MeasurementError("signal or noise power is not positive")
    return 10 * np.log10(signal / noise)
