"""Settling time of the limit cycle after a supply ramp, from the startup testbench's waveforms.

    python3 -m adsm.startup       prints settle_us, vx_settle_us and vbp_dac_settle_us, the slowest of the four cases
    python3 -m adsm.startup lp    prints lp_startup_us, the slowest of the three cases of the lp testbench
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import pwm

RAMP_ENDS = {"startup_fast.data": 11e-6, "startup_slow.data": 110e-6,
             "startup_fast_full.data": 11e-6, "startup_fast_full_code2.data": 11e-6}
LOW_POWER_RAMP_ENDS = {"startup_low.data": 11e-6, "startup_low_full.data": 11e-6,
                       "startup_low_full_code2.data": 11e-6}
TOLERANCE = 0.10
FINAL_PERIODS = 5
VX_TOLERANCE = 0.01


def settle_time(rising, ramp_end):
    """Time from ramp_end to the first rising edge after which every period is within TOLERANCE of the final one."""
    rising = np.asarray(rising, dtype=float)
    rising = rising[rising >= ramp_end]
    if rising.size < FINAL_PERIODS + 2:
        raise pwm.MeasurementError(f"only {rising.size} rising edges after the ramp: no steady limit cycle")
    periods = np.diff(rising)
    final = np.mean(periods[-FINAL_PERIODS:])
    if np.ptp(periods[-FINAL_PERIODS:]) > TOLERANCE / 2 * final:
        raise pwm.MeasurementError("the period is still moving at the end of the record")
    bad = np.nonzero(np.abs(periods / final - 1) > TOLERANCE)[0]
    first_good = 0 if bad.size == 0 else bad[-1] + 1
    if first_good > periods.size - FINAL_PERIODS:
        raise pwm.MeasurementError("the period is still moving at the end of the record")
    return rising[first_good] - ramp_end


def settle_within(time, value, ramp_end, tolerance=VX_TOLERANCE):
    """Time from ramp_end after which value stays within tolerance of its last sample, which must hold over the last tenth of the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise pwm.MeasurementError("no usable waveform")
    final = value[-1]
    if final <= 0:
        raise pwm.MeasurementError(f"the final value {final} is not positive")
    outside = np.nonzero(np.abs(value / final - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if time[-1] - time[outside[-1]] < 0.1 * (time[-1] - time[0]):
        raise pwm.MeasurementError("the value is still moving at the end of the record")
    return max(time[outside[-1] + 1] - ramp_end, 0.0)


def low_power(folder, vdd):
    settles = []
    try:
        for name, ramp_end in LOW_POWER_RAMP_ENDS.items():
            time, voltage = pwm.read_waveform(folder / name)
            rising, _ = pwm.edges(time, voltage, vdd / 2)
            settles.append(settle_time(rising, ramp_end))
            print(f"{name}: settles {settles[-1] * 1e6:.2f} us after its ramp")
    except (pwm.MeasurementError, OSError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        return 1
    print(f"lp_startup_us = {max(settles) * 1e6:.3f}")
    return 0


def main(argv):
    if argv[1:] not in ([], ["lp"]):
        print("usage: python3 -m adsm.startup [lp]", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        print("startup: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    if argv[1:] == ["lp"]:
        return low_power(folder, vdd)
    try:
        settles = []
        vx_settles = []
        dac_settles = []
        for name, ramp_end in RAMP_ENDS.items():
            time, voltage = pwm.read_waveform(folder / name)
            rising, _ = pwm.edges(time, voltage, vdd / 2)
            settles.append(settle_time(rising, ramp_end))
            time, vx = pwm.read_waveform(folder / name.replace(".data", ".vx"))
            vx_settles.append(settle_within(time, vx, ramp_end))
            time, vbp = pwm.read_waveform(folder / name.replace(".data", ".vbp"))
            dac_settles.append(settle_within(time, vbp, ramp_end))
            print(f"{name}: settles {settles[-1] * 1e6:.2f} us after its ramp, "
                  f"v_x within 1 % of {vx[-1]:.4f} V after {vx_settles[-1] * 1e6:.2f} us, "
                  f"vbp_dac within 1 % of {vbp[-1]:.4f} V after {dac_settles[-1] * 1e6:.2f} us")
    except (pwm.MeasurementError, OSError) as error:
        print(f"startup failed: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {max(settles) * 1e6:.3f}")
    print(f"vx_settle_us = {max(vx_settles) * 1e6:.3f}")
    print(f"vbp_dac_settle_us = {max(dac_settles) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
