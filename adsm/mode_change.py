"""Settling of the limit cycle after lp changes while the loop runs, from the mode_change testbench's waveforms.

    python3 -m adsm.mode_change    prints to_lp_settle_us, to_normal_settle_us and settle_us, the worse of the two
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import pwm
from .powerdown import ACTIVE_EDGES, pulse_window, read_columns
from .startup import settle_time


def mode_settling(time, outp, lp, vdd):
    """Settling times after lp rises and after it falls, each judged on the edges before the next change."""
    lp_rise, lp_fall = pulse_window(time, lp, vdd)
    rising, _ = pwm.edges(time, outp, vdd / 2)
    if np.count_nonzero(rising < lp_rise) < ACTIVE_EDGES:
        raise pwm.MeasurementError("the loop was not running before lp rose")
    to_low_power = settle_time(rising[rising < lp_fall], lp_rise)
    to_normal = settle_time(rising, lp_fall)
    return to_low_power, to_normal


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        print("mode_change: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        time, (outp, lp) = read_columns(folder / "mode_change.data", 2)
        to_low_power, to_normal = mode_settling(time, outp, lp, vdd)
    except (pwm.MeasurementError, OSError) as error:
        print(f"mode_change failed: {error}", file=sys.stderr)
        return 1
    print(f"to_lp_settle_us = {to_low_power * 1e6:.3f}")
    print(f"to_normal_settle_us = {to_normal * 1e6:.3f}")
    print(f"settle_us = {max(to_low_power, to_normal) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
