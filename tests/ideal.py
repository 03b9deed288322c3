"""Naturally sampled double-edge PWM, whose baseband is its modulating signal."""

import numpy as np
from scipy.optimize import brentq


def triangle(time, carrier_hz):
    """Triangle carrier from -1 to +1, rising through its first half period."""
    phase = np.mod(time * carrier_hz, 1.0)
    return np.where(phase < 0.5, -1 + 4 * phase, 3 - 4 * phase)


def edges(signal, carrier_hz, stop):
    """Rising and falling edges of sign(signal(t) - carrier(t)) from 0 to stop.

    signal must stay inside (-1, 1), so each half period of the carrier holds one crossing.
    """
    half = 0.5 / carrier_hz
    rising, falling = [], []
    for index in range(int(np.floor(stop / half))):
        left, right = index * half, (index + 1) * half

        def difference(time):
            return signal(time) - triangle(time, carrier_hz)

        # keep the ends off the carrier's corners, where the carrier changes slope
        crossing = brentq(difference, left + 1e-12 * half, right - 1e-12 * half, xtol=1e-15)
        (falling if index % 2 == 0 else rising).append(crossing)
    return np.array(rising), np.array(falling)
