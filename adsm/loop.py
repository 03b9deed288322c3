"""Whole-modulator testbenches: trim search at 27 C and 1.8 V, then the corner's own runs.

    python3 -m adsm.loop dc      depth, depth_minus, depth_drift, fc_khz, power_uw, code, then
                                 lp_depth, lp_fc_khz and lp_power_uw at the same code in lp
    python3 -m adsm.loop dc --code 4 --reltol 1e-4
                                 the same with the code held instead of searched, every run at that reltol
    python3 -m adsm.loop sine    sndr_db of a coherent full-scale sine, 4 cycles at 312.5 Hz, beside the model's
    python3 -m adsm.loop sine --lp
                                 the same in lp, at the code searched in normal mode
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from . import characterisation, model, pwm, sndr, spice, trim
from .loop_runs import RELTOL, Bench
from .record import COMMON_MODE, FULL_SCALE, LP_SETTLE, LP_ZERO_STOP, SETTLE, SINE_HZ, ZERO_RUN, ZERO_STOP

SINE_CYCLES = 4
AGREEMENT_DB = 85.0
SINE_STEP = 200e-9
SINE_RELTOL = 2.5e-5


def run_dc(bench, code=None):
    corner = bench.corner
    code = bench.search() if code is None else bench.hold(code)
    with ThreadPoolExecutor(3) as pool:
        plus = pool.submit(bench.depth, "corner_plus", corner.temp, corner.vdd, code, FULL_SCALE)
        minus = pool.submit(bench.depth, "corner_minus", corner.temp, corner.vdd, code, -FULL_SCALE)
        zero = pool.submit(bench.transient, "corner_zero", corner.temp, corner.vdd, code, 0.0, ZERO_STOP)
        plus, minus, zero = plus.result(), minus.result(), zero.result()
    zero, rising, falling = zero

    # the same die and code in lp, with no second search
    # no lp row reads a mismatch sample away from tt, so those samples leave lp out
    lp = corner.name == "tt" or not corner.sampled
    if lp:
        with ThreadPoolExecutor(3) as pool:
            lp_plus = pool.submit(bench.depth, "lp_plus", corner.temp, corner.vdd, code, FULL_SCALE, True)
            lp_minus = pool.submit(bench.depth, "lp_minus", corner.temp, corner.vdd, code, -FULL_SCALE, True)
            lp_zero = pool.submit(bench.transient, "lp_zero", corner.temp, corner.vdd, code, 0.0, LP_ZERO_STOP, lp=True)
            lp_plus, lp_minus, lp_zero = lp_plus.result(), lp_minus.result(), lp_zero.result()
        lp_zero, lp_rising, lp_falling = lp_zero

    # the median period, because one numerical pulse pair from the 200 ns step adds a whole period
    # to the mean (6 % at ff with high passives); short_pulses counts such pulses
    frequency = pwm.median_frequency(rising, falling, SETTLE)
    mean_frequency = pwm.frequency(rising, falling, SETTLE)
    power = -spice.value(zero, "idd") * corner.vdd
    shift = bench.same_draw()

    # an overloaded sign has no limit cycle and counts as a depth above 1
    print(f"code = {code}")
    print(f"depth = {trim.worst_depth(plus, minus):.5f}")
    for name, signed in (("depth_plus", plus), ("depth_minus", minus)):
        print(f"{name}: no limit cycle" if signed is None else f"{name} = {signed:.5f}")
    try:
        print(f"depth_drift = {trim.depth_drift(bench.search_runs, code, plus, minus):.5f}")
    except ValueError as error:
        print(f"depth_drift: {error}")
    print(f"fc_khz = {frequency / 1e3:.4f}")
    print(f"fc_mean_khz = {mean_frequency / 1e3:.4f}")
    print(f"power_uw = {power * 1e6:.4f}")
    print(f"vcm_v = {spice.value(zero, 'vcm'):.4f}")
    print(f"integrator_cm_v = {spice.value(zero, 'integrator_cm'):.4f}")
    if lp:
        print(f"lp_depth = {trim.worst_depth(lp_plus, lp_minus):.5f}")
        for name, signed in (("lp_depth_plus", lp_plus), ("lp_depth_minus", lp_minus)):
            print(f"{name}: no limit cycle" if signed is None else f"{name} = {signed:.5f}")
        print(f"lp_fc_khz = {pwm.median_frequency(lp_rising, lp_falling, LP_SETTLE) / 1e3:.4f}")
        print(f"lp_power_uw = {-spice.value(lp_zero, 'idd') * corner.vdd * 1e6:.4f}")
        print(f"lp_integrator_cm_v = {spice.value(lp_zero, 'integrator_cm'):.4f}")
        print_full_scale(bench, "lp_", ("lp_plus", "lp_minus"))
    else:
        print(f"lp: not run on a mismatch sample at {corner.name}")
    print_full_scale(bench, "", ("corner_plus", "corner_minus"))
    print(f"delvto_first_bias_device_v = {shift:.6e}")
    print(f"short_pulses = {sum(bench.short.values())}")
    print(f"cpu_s_per_ms = {max(bench.cpu_per_ms):.2f}")


def print_full_scale(bench, prefix, runs):
    """The slower carrier and the lowest integrator node of the two full-scale runs."""
    try:
        print(f"{prefix}full_scale_fc_khz = {slowest_carrier(bench.carriers, runs) / 1e3:.4f}")
    except pwm.MeasurementError as error:
        print(f"{prefix}full_scale_fc_khz: {error}")
    print(f"{prefix}integrator_low_v = {min(bench.lowest_nodes[run] for run in runs):.4f}")


def slowest_carrier(carriers, runs):
    """The lowest carrier frequency among the named full-scale runs, each of which must have one."""
    missing = [run for run in runs if run not in carriers]
    if missing:
        raise pwm.MeasurementError(f"no limit cycle in {', '.join(missing)}")
    return min(carriers[run] for run in runs)


def run_sine(bench, lp=False):
    corner = bench.corner
    code = bench.search()
    length = SINE_CYCLES / SINE_HZ
    start = SETTLE
    stop = start + length
    amplitude = FULL_SCALE / 2
    positive = f"sin({COMMON_MODE:g} {amplitude:g} {SINE_HZ:g} {start:g})"
    negative = f"sin({COMMON_MODE:g} {-amplitude:g} {SINE_HZ:g} {start:g})"

    # the search keeps reltol 4e-4, at which the sine record fills with numerical pulses; at 1e-4 single
    # edges still land up to 100 ns early and raise a floor near -77 dB, so the record runs at 2.5e-5
    # the model's noiseless record runs beside the loop's, because benches share no results
    with ThreadPoolExecutor(2) as pool:
        record = pool.submit(model.noiseless_record, Bench(characterisation.lp_corner(corner)) if lp else bench, code)
        result, rising, falling = bench.transient("corner_sine", corner.temp, corner.vdd, code, (positive, negative),
                                                  stop + 1e-6, f"{SINE_STEP:g}", f"{SINE_RELTOL:g}", lp)
        model_rising, model_falling, model_start, model_stop, _ = record.result()
    value = sndr.sndr_db(rising, falling, start, stop, signal_hz=SINE_HZ)
    hd2, hd3 = sndr.harmonics_dbc(rising, falling, start, stop, SINE_HZ)
    model_value = sndr.sndr_db(model_rising, model_falling, model_start, model_stop, signal_hz=SINE_HZ)
    model_hd2, model_hd3 = sndr.harmonics_dbc(model_rising, model_falling, model_start, model_stop, SINE_HZ)
    shift = bench.same_draw()

    print(f"code = {code}")
    if lp:
        print("lp: the record runs in lp at the code searched in normal mode, beside the model's lp record")
    print(f"sndr_db = {value:.3f}")
    print(f"hd2_dbc = {hd2:.3f}")
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"model_sndr_noiseless_db = {model_value:.3f}")
    print(f"model_hd2_dbc = {model_hd2:.3f}")
    print(f"model_hd3_dbc = {model_hd3:.3f}")
    if value > AGREEMENT_DB and model_value > AGREEMENT_DB:
        print(f"model and loop are both above {AGREEMENT_DB:g} dB, which counts as agreement")
        print("model_minus_loop_db = 0")
    else:
        print(f"model_minus_loop_db = {model_value - value:.3f}")
    print(f"delvto_first_bias_device_v = {shift:.6e}")
    print(f"sine_step_ns = {SINE_STEP * 1e9:g}")
    print(f"sine_reltol = {SINE_RELTOL:g}")
    print(f"short_pulses = {bench.short['corner_sine']}")
    print(f"search_short_pulses = {sum(count for name, count in bench.short.items() if name not in ('corner_sine', ZERO_RUN))}")
    print(f"cpu_s_per_ms = {result.seconds / ((stop + 1e-6) * 1e3):.2f}")


def trim_code(text):
    code = int(text)
    if code not in trim.CODES:
        raise ValueError(f"{code} is not a trim code")
    return code


def tolerance(text):
    value = float(text)
    if not (math.isfinite(value) and 0 < value < 1):
        raise ValueError(f"{text} is not a relative tolerance")
    return text


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m adsm.loop")
    benches = parser.add_subparsers(dest="bench", required=True)
    dc = benches.add_parser("dc")
    dc.add_argument("--code", type=trim_code, help=f"hold this trim code ({trim.CODES[0]} to {trim.CODES[-1]}) instead of searching")
    dc.add_argument("--reltol", type=tolerance, default=RELTOL, help=f"transient reltol of every run (default {RELTOL})")
    sine = benches.add_parser("sine")
    sine.add_argument("--lp", action="store_true", help="run the record in lp at the searched code")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv[1:])
    bench = Bench(spice.Corner.from_environment(), getattr(options, "reltol", RELTOL))
    try:
        if options.bench == "dc":
            run_dc(bench, options.code)
        else:
            run_sine(bench, options.lp)
    except (spice.SimulationError, pwm.MeasurementError) as error:
        print(f"loop {options.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
