"""Reference decimator of the PWM demodulator, bit-exact with rtl/adsm_demod.sv."""

import numpy as np

from .pwm import MeasurementError

# 32.768 MHz is 30517.578125 ps; the testbench clock is rounded to whole femtoseconds
PERIOD_FS = 30517578
PERIOD = PERIOD_FS * 1e-15
RATIO = 4096
ORDER = 3
WIDTH = 38
SHIFT = 21
CODE_MAX = 32767
CODE_MIN = -32768

# code n is clocked out this many edges after its last integrator sample
LATENCY = 4


def clock_edge_fs(index):
    """Time of rising clk edge index in femtoseconds, the first at half a period."""
    return PERIOD_FS // 2 + np.asarray(index, dtype=np.int64) * PERIOD_FS


def edges_fs(rising, falling):
    """Edge times in whole femtoseconds, in order, with the level each one sets.

    An edge that lands exactly on a clk edge is moved 1 fs later, so that the logic
    simulator and the reference read the same level there.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    times = np.concatenate([rising, falling])
    if not np.all(np.isfinite(times)):
        raise MeasurementError("an edge time is not a number")
    if np.any(times < 0):
        raise MeasurementError("an edge lies before time zero")
    levels = np.concatenate([np.ones(rising.size, dtype=np.int8), np.zeros(falling.size, dtype=np.int8)])
    order = np.argsort(times, kind="stable")
    times, levels = times[order], levels[order]
    if np.any(levels[1:] == levels[:-1]):
        raise MeasurementError("edges do not alternate between rising and falling")

    integer = np.rint(times * 1e15).astype(np.int64)
    on_clock = (integer - PERIOD_FS // 2) % PERIOD_FS == 0
    integer = integer + on_clock
    if np.any(np.diff(integer) <= 0):
        raise MeasurementError("two edges fall within the same femtosecond")
    return integer, levels


def sample(times_fs, levels, count, initial=0):
    """pwm level (0 or 1) at each of the first count clk edges."""
    times_fs = np.asarray(times_fs, dtype=np.int64)
    levels = np.asarray(levels, dtype=np.int8)
    before = np.searchsorted(times_fs, clock_edge_fs(np.arange(count)), side="left")
    padded = np.concatenate([[np.int8(initial)], levels])
    return padded[before].astype(np.int8)


def release_edge(release_fs):
    """Index of the clk edge that lets reset_sync_n rise after rst_n is released."""
    if (release_fs - PERIOD_FS // 2) % PERIOD_FS == 0:
        raise ValueError("rst_n must not be released on a clk edge")
    first = -(-(release_fs - PERIOD_FS // 2) // PERIOD_FS)
    return int(first) + 1


def _wrap(values):
    return np.mod(values, 1 << WIDTH)


def _signed(values):
    values = _wrap(values)
    return np.where(values >= 1 << (WIDTH - 1), values - (1 << WIDTH), values)


def decimate(samples, release, count=None):
    """Codes and the clk edge after which each is valid, for pwm samples at every clk edge.

    release is the edge at which reset_sync_n rises. The value added at edge release + m
    is the sample of edge release + m - 2, and the two synchroniser stages hold low
    (-1) for the first two edges after release.
    """
    samples = np.asarray(samples)
    if samples.ndim != 1 or not np.all((samples == 0) | (samples == 1)):
        raise MeasurementError("pwm samples must be a sequence of 0 and 1")
    steps = samples.size - 1 - release
    if steps >= 1 << 25:
        raise MeasurementError("the record is too long for 64-bit integrator sums")
    codes_available = max(0, (steps - LATENCY) // RATIO)
    if count is None:
        count = codes_available
    elif count > codes_available:
        raise MeasurementError(f"{count} codes asked for, the record holds {codes_available}")
    if count == 0:
        return np.zeros(0, dtype=np.int64), np.zeros(0, dtype=np.int64)

    # integrators, each reading the previous stage's old value
    last = count * RATIO
    added = np.empty(last, dtype=np.int64)
    added[:2] = -1
    added[2:] = 2 * samples[release + 1:release + last - 1].astype(np.int64) - 1
    integrator1 = np.concatenate([[0], _wrap(np.cumsum(added))])
    integrator2 = np.concatenate([[0], _wrap(np.cumsum(integrator1[:-1]))])
    integrator3 = np.concatenate([[0], _wrap(np.cumsum(integrator2[:-1]))])

    # combs at the decimated rate, registers starting at zero
    comb = integrator3[::RATIO]
    for _ in range(ORDER):
        comb = _wrap(np.diff(comb, prepend=0))
    top = _signed(comb[1:]) >> SHIFT
    codes = np.clip(top, CODE_MIN, CODE_MAX)
    valid_edges = release + RATIO * np.arange(1, count + 1) + LATENCY
    return codes.astype(np.int64), valid_edges.astype(np.int64)


def quantisation_power(carrier_hz, band_hz=1000.0, period=PERIOD):
    """In-band power of the clk's time quantisation of a +-1 PWM waveform.

    Each edge moves by a uniform delay of up to one period (variance T^2 / 12) and leaves
    an error pulse of height 2, so the error is white with a two-sided density of
    2 f (4 T^2 / 12) for 2 f edges a second, and 4 B f T^2 / 3 over -B to +B.
    """
    return 4.0 * band_hz * carrier_hz * period ** 2 / 3.0


def baseline_db(pwm_sndr_db, carrier_hz, depth=0.8, band_hz=1000.0, period=PERIOD):
    """The modulator's own SNDR combined with the clk's quantisation, for a sine of depth."""
    signal = depth ** 2 / 2.0
    noise = 10 ** (-pwm_sndr_db / 10.0) + quantisation_power(carrier_hz, band_hz, period) / signal
    return -10.0 * np.log10(noise)
