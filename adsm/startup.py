"""Start-up of the loop from a supply ramp: one run of benches/startup.sp for each case, side by side.

    python3 -m adsm.startup       prints settle_us, vx_settle_us and vbp_dac_settle_us, the slowest of the four cases
    python3 -m adsm.startup lp    prints lp_startup_us, the slowest of the three cases in lp
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import pwm, spice
from .record import COMMON_MODE

RAMP_ENDS = {"startup_fast.data": 11e-6, "startup_slow.data": 110e-6,
             "startup_fast_full.data": 11e-6, "startup_fast_full_code2.data": 11e-6}
LOW_POWER_RAMP_ENDS = {"startup_low.data": 11e-6, "startup_low_full.data": 11e-6,
                       "startup_low_full_code2.data": 11e-6}

# differential input and trim code of each case; full scale (+0.4 V) starts slowest, and code 2
# is the one a die at ss_cold can pick
CASES = {"startup_fast": (0.0, 3), "startup_slow": (0.0, 3), "startup_fast_full": (0.4, 3),
         "startup_fast_full_code2": (0.4, 2), "startup_low": (0.0, 3), "startup_low_full": (0.4, 3),
         "startup_low_full_code2": (0.4, 2)}
STOP = "700u"
LOW_POWER_STOP = "1200u"
TOLERANCE = 0.10
FINAL_PERIODS = 5
VX_TOLERANCE = 0.01


def deck(corner, name, ramp_end, stop, lp):
    """benches/startup.sp for one case; lp runs at reltol 4e-4, normal mode at the corner's own."""
    differential, code = CASES[name]
    bits = [(code >> bit) & 1 for bit in range(3)]
    fields = {"header": corner.header, "netlist": corner.netlist, "cells": spice.ROOT / "cells" / "adsm.spice",
              "name": name, "ramp_end": f"{ramp_end:g}", "stop": stop,
              "input_positive": f"dc {COMMON_MODE + differential / 2:g}",
              "input_negative": f"dc {COMMON_MODE - differential / 2:g}",
              "trim0": "vdd" if bits[0] else "0", "trim1": "vdd" if bits[1] else "0", "trim2": "vdd" if bits[2] else "0",
              "lp": "vdd" if lp else "0", "options": "reltol=4e-4" if lp else ""}
    return spice.fill("startup.sp", fields)


def simulate(lp):
    """Every case of the mode at the signoff corner, each in its own ngspice run."""
    corner = spice.Corner.from_environment()
    ramp_ends = LOW_POWER_RAMP_ENDS if lp else RAMP_ENDS
    stop = LOW_POWER_STOP if lp else STOP
    names = [Path(record).stem for record in ramp_ends]
    with ThreadPoolExecutor(len(names)) as pool:
        runs = {name: pool.submit(spice.run, corner, name, deck(corner, name, ramp_end, stop, lp))
                for name, ramp_end in zip(names, ramp_ends.values())}
        for name, run in runs.items():
            print(f"run {name}: cpu {run.result().seconds:.1f} s", flush=True)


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
    try:
        simulate(argv[1:] == ["lp"])
    except spice.SimulationError as error:
        print(f"startup failed: {error}", file=sys.stderr)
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
