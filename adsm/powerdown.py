"""Power-down current, held outputs and wake-up, from the powerdown testbenches' waveforms.

    python3 -m adsm.powerdown normal    prints pd_current_na, pd_current_op_na, wakeup_us and outputs_held
    python3 -m adsm.powerdown lp        the same of the lp testbench, each name with lp_ in front
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import pwm
from .startup import settle_time

MODES = {"normal": ("", {"normal": "powerdown_normal.data", "normal_full": "powerdown_normal_full.data"}),
         "lp": ("lp_", {"low": "powerdown_low.data", "low_full": "powerdown_low_full.data"})}
AVERAGE_WINDOW = 20e-6
EDGE_GRACE = 2e-6
ACTIVE_EDGES = 3
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9


def read_columns(path, count):
    """Time and count value columns of an ngspice wrdata file that holds count vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise pwm.MeasurementError(f"unreadable waveform {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise pwm.MeasurementError(f"{path} does not hold {count} vectors")
    if not np.all(np.isfinite(table)):
        raise pwm.MeasurementError(f"{path} holds a value that is not a number")
    time = table[:, 0]
    keep = np.append(time[1:] != time[:-1], True)
    return time[keep], [table[keep, 2 * index + 1] for index in range(count)]


def pulse_window(time, level, vdd):
    """Times at which a control pin crosses half the supply, up and then down, once each."""
    rising, falling = pwm.edges(time, level, vdd / 2)
    if rising.size != 1 or falling.size != 1 or falling[0] <= rising[0]:
        raise pwm.MeasurementError(f"the pin does not rise once and then fall once ({rising.size} rising, {falling.size} falling)")
    return rising[0], falling[0]


def average_current(time, supply_branch, start, stop):
    """Mean current into the IP's vdd from start to stop; ngspice's branch current of a supply is negative."""
    time = np.asarray(time, dtype=float)
    current = -np.asarray(supply_branch, dtype=float)
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 2:
        raise pwm.MeasurementError("no samples in the averaging window")
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return np.trapezoid(values, grid) / (stop - start)


def outputs_held(time, outp, outn, start, stop, vdd):
    """True when outp stays below a tenth of vdd and outn above nine tenths from start to stop."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise pwm.MeasurementError("no samples in the power-down window")
    low = np.all(np.asarray(outp)[inside] < LOW_LEVEL * vdd)
    high = np.all(np.asarray(outn)[inside] > HIGH_LEVEL * vdd)
    return bool(low and high)


def wakeup_time(time, outp, vdd, pd_rise, pd_fall):
    """Time from pd's fall until the limit cycle holds its period; the loop must have run before pd rose."""
    rising, _ = pwm.edges(time, outp, vdd / 2)
    if np.count_nonzero(rising < pd_rise) < ACTIVE_EDGES:
        raise pwm.MeasurementError("the loop was not running before power-down")
    return settle_time(rising, pd_fall)


def operating_currents(path, count):
    """Currents into each IP's vdd from the operating point's wrdata row."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise pwm.MeasurementError(f"unreadable operating point {path}: {error}") from None
    if table.shape[0] != 1 or table.shape[1] != 2 * (count + 1):
        raise pwm.MeasurementError(f"{path} is not one operating point of {count + 1} vectors")
    row = table[0]
    if not np.all(np.isfinite(row)):
        raise pwm.MeasurementError(f"{path} holds a value that is not a number")
    return -row[1:2 * count:2], row[2 * count + 1]


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m adsm.powerdown {'|'.join(MODES)}", file=sys.stderr)
        return 2
    prefix, cases = MODES[argv[1]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        print("powerdown: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        op_currents, op_pd = operating_currents(folder / "powerdown_op.data", len(cases))
        if op_pd < HIGH_LEVEL * vdd:
            raise pwm.MeasurementError(f"pd is {op_pd} V in the operating point")
        time, (pd,) = read_columns(folder / "powerdown_pd.data", 1)
        pd_rise, pd_fall = pulse_window(time, pd, vdd)

        currents = {}
        held = {}
        wakeups = {}
        for case, name in cases.items():
            time, (outp, outn, supply) = read_columns(folder / name, 3)
            currents[case] = average_current(time, supply, pd_fall - AVERAGE_WINDOW, pd_fall)
            held[case] = outputs_held(time, outp, outn, pd_rise + EDGE_GRACE, pd_fall, vdd)
            wakeups[case] = wakeup_time(time, outp, vdd, pd_rise, pd_fall)
            print(f"{case}: {currents[case] * 1e9:.3f} nA in power-down, outputs "
                  f"{'held' if held[case] else 'not held'}, wakes in {wakeups[case] * 1e6:.2f} us")
        for case, current in zip(cases, op_currents):
            print(f"{case}: {current * 1e9:.3f} nA at the operating point with pd high")
    except (pwm.MeasurementError, OSError) as error:
        print(f"powerdown failed: {error}", file=sys.stderr)
        return 1

    print(f"{prefix}pd_current_na = {max(currents.values()) * 1e9:.3f}")
    print(f"{prefix}pd_current_op_na = {max(op_currents) * 1e9:.3f}")
    print(f"{prefix}wakeup_us = {max(wakeups.values()) * 1e6:.3f}")
    print(f"{prefix}outputs_held = {int(all(held.values()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
