"""Verilog-A runs of the behavioural model, and the model testbench: characterisation at the corner, then the model loop.

    python3 -m adsm.model    sndr_db, sndr_noiseless_db, fc_error_pct and every model parameter, then
                             lp_sndr_db and the lp parameters at the same code
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import characterisation, fits, pwm, sndr, spice
from .loop_runs import Bench
from .record import COMMON_MODE, FULL_SCALE, LP_SETTLE, SETTLE, SINE_HZ, ZERO_RUN

SOURCE = spice.ROOT / "model" / "adsm.va"
NOISE_STEP = 1e-6
SINE_CYCLES = 16
MODEL_ZERO_STOP = 1e-3


def compiled(corner):
    return corner.folder / "adsm.osdi"


def model_deck(corner, name, parameters, positive, negative, stop, noise=""):
    values = " ".join(f"{key}={value:.6e}" for key, value in parameters.items())
    return f"""\
{name}
.option num_threads=1 reltol=1e-4
.temp {corner.temp:g}
vdd vdd 0 {corner.vdd:g}
vss vss 0 0
vinp sourcep 0 {positive}
vinn inn 0 {negative}
{noise or "vnoise inp sourcep 0"}
ndut vdd vss inp inn outp outn adsm_model
.model adsm_model adsm {values}
cloadp outp 0 100f
cloadn outn 0 100f
.control
pre_osdi {compiled(corner)}
set numdgt=15
tran 20n {stop:g} uic
wrdata {name}.outp v(outp)
.endc
.end
"""


def model_edges(corner, name, parameters, positive, negative, stop, noise=""):
    result = spice.run(corner, name, model_deck(corner, name, parameters, positive, negative, stop, noise))
    time, voltage = pwm.read_waveform(result.waveform)
    rising, falling = pwm.edges(time, voltage, corner.vdd / 2)
    print(f"run {name}: {rising.size} rising edges, cpu {result.seconds:.1f} s", flush=True)
    return rising, falling


def seed(corner):
    digits = "".join(character for character in corner.seed if character.isdigit())
    return int(digits) if digits else 1


def prepare(bench, code=None):
    """The model compiled into the run's folder, and its parameters at the bench's corner and the searched or given code."""
    # compiled into the run's own folder, because testbenches run side by side and share nothing
    built = subprocess.run(["openvaf", str(SOURCE), "-o", str(compiled(bench.corner))], capture_output=True, text=True)
    if built.returncode != 0:
        raise spice.SimulationError(f"openvaf failed: {built.stdout}{built.stderr}")
    return characterisation.characterise(bench, code)


def sine_edges(corner, name, model, hz, start, stop, noisy=True, scale=1.0):
    """outp edges of the model for a sine of scale times full scale from start, with the seeded input noise or without it."""
    amplitude = scale * FULL_SCALE / 2
    positive = f"sin({COMMON_MODE:g} {amplitude:g} {hz:g} {start:g})"
    negative = f"sin({COMMON_MODE:g} {-amplitude:g} {hz:g} {start:g})"
    noise = ""
    if noisy:
        count = int(np.ceil((stop + 2e-6) / NOISE_STEP)) + 1
        samples = fits.noise_samples(model.flicker, model.white, NOISE_STEP, count, seed(corner))
        noise = fits.pwl_source("vnoise", "inp", "sourcep", NOISE_STEP, samples)
    return model_edges(corner, name, model.parameters, positive, negative, stop, noise)


def noiseless_record(bench, code):
    """Edges and bounds of the model's noiseless full-scale sine at the bench's corner and code, and the model."""
    model = prepare(bench, code)
    start = SETTLE
    stop = start + SINE_CYCLES / SINE_HZ
    rising, falling = sine_edges(bench.corner, "model_sine_noiseless", model, SINE_HZ, start, stop + 1e-6, False)
    return rising, falling, start, stop, model


def records(corner, model, settle, start, stop):
    """The model's zero-input frequency, and the SNDR and harmonics of its sine without noise and with it."""
    with ThreadPoolExecutor(3) as pool:
        zero = pool.submit(model_edges, corner, "model_zero", model.parameters, f"dc {COMMON_MODE:g}",
                           f"dc {COMMON_MODE:g}", MODEL_ZERO_STOP)
        quiet = pool.submit(sine_edges, corner, "model_sine_noiseless", model, SINE_HZ, start, stop + 1e-6, False)
        noisy = pool.submit(sine_edges, corner, "model_sine", model, SINE_HZ, start, stop + 1e-6)
        quiet = quiet.result()
        return (pwm.median_frequency(*zero.result(), settle), sndr.sndr_db(*quiet, start, stop, signal_hz=SINE_HZ),
                sndr.harmonics_dbc(*quiet, start, stop, SINE_HZ), sndr.sndr_db(*noisy.result(), start, stop, signal_hz=SINE_HZ))


def run(bench):
    corner = bench.corner
    model = prepare(bench)
    code = model.code
    offset, gm, a3, cint, idac = model.offset, model.gm, model.a3, model.cint, model.idac
    flicker, white, noise_total = model.flicker, model.white, model.noise_total
    trips, kicks, slopes, delays, fitted = model.trips, model.kicks, model.slopes, model.delays, model.fitted
    gain, tau, tau_out, common_mode = model.gain, model.tau, model.tau_out, model.common_mode
    transistor_fc, transistor_mean_fc = model.transistor_fc, model.transistor_mean_fc

    start = SETTLE
    stop = start + SINE_CYCLES / SINE_HZ

    # lp at the same code, its parameters from block simulations in lp, beside the normal model runs
    def low_power():
        lp_bench = Bench(characterisation.lp_corner(corner))
        lp_model = prepare(lp_bench, code)
        return lp_bench, lp_model, records(lp_bench.corner, lp_model, LP_SETTLE, start, stop)

    with ThreadPoolExecutor(1) as outer:
        lp_runs = outer.submit(low_power)
        model_fc, noiseless, (hd2, hd3), value = records(corner, model, SETTLE, start, stop)
        lp_bench, lp_model, (lp_fc, lp_noiseless, _, lp_value) = lp_runs.result()
    if lp_bench.same_draw() != bench.same_draw():
        raise spice.SimulationError("the lp runs drew another mismatch than the normal ones")

    band = np.sqrt(flicker * np.log(1e3) + white * 999)
    print(f"code = {code}")
    print(f"sndr_db = {value:.3f}")
    print(f"sndr_noiseless_db = {noiseless:.3f}")
    print(f"hd2_noiseless_dbc = {hd2:.3f}")
    print(f"hd3_noiseless_dbc = {hd3:.3f}")
    print(f"fc_error_pct = {100 * abs(model_fc / transistor_fc - 1):.3f}")
    print(f"fc_model_khz = {model_fc / 1e3:.4f}")
    print(f"fc_transistor_khz = {transistor_fc / 1e3:.4f}")
    print(f"fc_transistor_mean_khz = {transistor_mean_fc / 1e3:.4f}")
    print(f"transistor_short_pulses = {bench.short[ZERO_RUN]}")
    print(f"gm_na_per_v = {gm * 1e9:.4f}")
    print(f"a2 = {model.a2:.6e}")
    print(f"a3 = {a3:.6e}")
    print(f"gm_offset_mv = {1e3 * offset / gm:.4f}")
    print(f"rout_diff_mohm = {1e-6 / model.gout:.3f}")
    print(f"c_eff_pf = {cint * 1e12:.5f}")
    print(f"dac_switched_ff = {model.csw * 1e15:.4f}")
    print(f"idac_na = {idac * 1e9:.4f}")
    print(f"vh_rise_mv = {trips[0] * 1e3:.4f}")
    print(f"vh_fall_mv = {trips[1] * 1e3:.4f}")
    print(f"kick_mv = {np.mean(kicks) * 1e3:.4f}")
    for edge, fit in (("rise", model.rise), ("fall", model.fall)):
        print(f"kick_{edge}_intercept_mv = {fit.kick * 1e3:.4f}")
        print(f"kick_{edge}_mv_per_v_per_us = {fit.kick_slope * 1e9:.4f}")
        print(f"regeneration_tau_{edge}_ns = {fit.tau * 1e9:.3f}")
        print(f"regeneration_gain_{edge} = {fit.gain:g}")
        print(f"output_tau_{edge}_ns = {fit.tau_out * 1e9:.3f}")
    print(f"integrator_cm_v = {common_mode:.4f}")
    print(f"regeneration_tau_ns = {tau * 1e9:.3f}")
    print(f"regeneration_gain = {gain:g}")
    print(f"output_tau_ns = {tau_out * 1e9:.3f}")
    for index, current in enumerate(characterisation.RAMP_CURRENTS):
        for offset_index, edge in enumerate(("rise", "fall")):
            item = 2 * index + offset_index
            print(f"delay_{edge}_{current * 1e9:.0f}na_ns = {delays[item] * 1e9:.2f}")
            print(f"delay_{edge}_{current * 1e9:.0f}na_slope_mv_per_us = {slopes[item] * 1e-3:.3f}")
            print(f"kick_{edge}_{current * 1e9:.0f}na_mv = {kicks[item] * 1e3:.4f}")
    print(f"delay_fit_error_pct = {100 * np.max(np.abs(fitted / delays - 1)):.2f}")
    print("noise: an estimate from the transconductor's .noise density, flicker and white, played as a seeded PWL")
    print(f"noise_flicker_v2 = {flicker:.6e}")
    print(f"noise_white_v2_per_hz = {white:.6e}")
    print(f"noise_fit_uvrms = {band * 1e6:.3f}")
    print(f"noise_estimate_uvrms = {noise_total:.3f}")
    print(f"noise_seed = {seed(corner)}")
    print(f"lp_sndr_db = {lp_value:.3f}")
    print(f"lp_sndr_noiseless_db = {lp_noiseless:.3f}")
    print(f"lp_fc_model_khz = {lp_fc / 1e3:.4f}")
    print(f"lp_fc_transistor_khz = {lp_model.transistor_fc / 1e3:.4f}")
    print(f"lp_fc_error_pct = {100 * abs(lp_fc / lp_model.transistor_fc - 1):.3f}")
    print(f"lp_gm_na_per_v = {lp_model.gm * 1e9:.4f}")
    print(f"lp_idac_na = {lp_model.idac * 1e9:.4f}")
    print(f"lp_c_eff_pf = {lp_model.cint * 1e12:.5f}")
    print(f"lp_vh_rise_mv = {lp_model.trips[0] * 1e3:.4f}")
    print(f"lp_vh_fall_mv = {lp_model.trips[1] * 1e3:.4f}")
    print(f"lp_regeneration_tau_ns = {lp_model.tau * 1e9:.3f}")
    print(f"lp_integrator_cm_v = {lp_model.common_mode:.4f}")
    print(f"lp_noise_estimate_uvrms = {lp_model.noise_total:.3f}")
    print(f"delvto_first_bias_device_v = {bench.same_draw():.6e}")
    print(f"cpu_s_per_ms = {max(bench.cpu_per_ms):.2f}")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m adsm.model", file=sys.stderr)
        return 2
    try:
        run(Bench(spice.Corner.from_environment()))
    except (spice.SimulationError, pwm.MeasurementError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
