"""Demodulator testbench: the logic in Icarus against the reference decimator.

    python3 -m adsm.demod_bench [FOLDER]
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import decimator, demod_reset_bench, model, pwm, sndr, spice
from .loop_runs import Bench

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "adsm_demod.sv"
HARNESS = ROOT / "tests" / "bench" / "adsm_demod_tb.sv"

DEPTH = 0.8
BAND_HZ = 1000.0
CODE_RATE_HZ = 1.0 / (decimator.RATIO * decimator.PERIOD)
SINE_CYCLES = 8
SINE_CODES = 256
SINE_HZ = SINE_CYCLES * CODE_RATE_HZ / SINE_CODES
SNDR_MARGIN_DB = 3.0

# the filter's support is three codes, so the first full code is the fourth
FIRST_CODE = 4
HELD_CODES = 12

# rst_n released off the clk edges, before the first pwm edge matters
RELEASE_FS = int(2.3 * decimator.PERIOD_FS)


class BenchError(RuntimeError):
    pass


def model_record(stop):
    """outp of the Verilog-A model at the bench's corner, a full-scale sine from t=0 with its input noise.

    The model's parameters come from its own block simulations and trim search at that corner.
    """
    bench = Bench(spice.Corner.from_environment())
    characterised = model.prepare(bench)
    edges = model.sine_edges(bench.corner, "model_sine", characterised, SINE_HZ, 0.0, stop)
    return edges, f"Verilog-A model at {bench.corner.name}, code {characterised.code}, noise seed {model.seed(bench.corner)}"


def last_edge(count):
    """clk edge that clocks out code count - 1 after the release."""
    return decimator.release_edge(RELEASE_FS) + decimator.RATIO * count + decimator.LATENCY


def stop_fs(count):
    """End of a record whose count codes are compared, a quarter period before the next clk edge."""
    return int(decimator.clock_edge_fs(last_edge(count) + 1)) - decimator.PERIOD_FS // 4


def write_record(path, times_fs, levels, stop_fs, initial):
    lines = [f"{RELEASE_FS} {stop_fs} {initial}"]
    lines += [f"{time} {level}" for time, level in zip(times_fs, levels)]
    path.write_text("\n".join(lines) + "\n")


def read_codes(path):
    edges, codes = [], []
    for line in path.read_text().splitlines():
        edge, value = line.split()
        edges.append(int(edge))
        codes.append(None if value.lower() == "x" else int(value))
    return edges, codes


class Harness:
    def __init__(self, folder, rtl=RTL):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.image = self.folder / "adsm_demod_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-o", str(self.image), str(HARNESS), str(rtl)],
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise BenchError(f"iverilog failed: {build.stderr.strip()}")

    def run(self, name, rising, falling, count):
        """Codes from the logic and from the reference for one record; count codes are compared."""
        times_fs, levels = decimator.edges_fs(rising, falling)
        initial = 0 if levels.size == 0 or levels[0] == 1 else 1
        release = decimator.release_edge(RELEASE_FS)
        final = last_edge(count)
        stop = stop_fs(count)
        inside = times_fs < stop
        record = self.folder / f"{name}.edges"
        written = self.folder / f"{name}.codes"
        write_record(record, times_fs[inside], levels[inside], stop, initial)

        run = subprocess.run(["vvp", "-n", str(self.image), f"+edges={record}", f"+codes={written}"],
                             capture_output=True, text=True)
        (self.folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or not written.exists():
            raise BenchError(f"the {name} record did not finish in Icarus (exit {run.returncode})")
        logic_edges, logic_codes = read_codes(written)

        samples = decimator.sample(times_fs, levels, final + 1, initial)
        reference, valid_edges = decimator.decimate(samples, release, count)
        return logic_edges, logic_codes, list(valid_edges), list(reference)


def differences(logic_edges, logic_codes, valid_edges, reference):
    """Codes that are unknown, missing, extra, late or of another value."""
    found = dict(zip(logic_edges, logic_codes))
    expected = set(valid_edges)
    count = len(logic_edges) - len(found)
    count += sum(1 for edge in found if edge not in expected)
    count += sum(1 for edge, value in zip(valid_edges, reference) if found.get(edge) != value)
    return count


def held_record(level):
    """pwm held high or low from 1 ns on."""
    if level:
        return np.array([1e-9]), np.array([])
    return np.array([]), np.array([])


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    failures = 0
    try:
        harness = Harness(folder / "logic")

        # sine record
        count = FIRST_CODE + SINE_CODES
        stop = (decimator.release_edge(RELEASE_FS) + decimator.RATIO * count + 2 * decimator.RATIO) * decimator.PERIOD
        (rising, falling), source = model_record(stop)
        print(f"record: {source}")
        logic_edges, logic_codes, valid_edges, reference = harness.run("sine", rising, falling, count)
        failures += differences(logic_edges, logic_codes, valid_edges, reference)

        # baseline over the span the compared codes cover
        start = (decimator.release_edge(RELEASE_FS) + decimator.RATIO * (FIRST_CODE - 1.5)) * decimator.PERIOD
        end = start + SINE_CODES * decimator.RATIO * decimator.PERIOD
        pwm_sndr = sndr.sndr_db(rising, falling, start, end, BAND_HZ, SINE_HZ)
        carrier = pwm.frequency(rising[rising < end], falling[falling < end], start)
        baseline = decimator.baseline_db(pwm_sndr, carrier, DEPTH, BAND_HZ)

        found = dict(zip(logic_edges, logic_codes))
        decoded = [found.get(edge) for edge in valid_edges[FIRST_CODE:]]
        if any(value is None for value in decoded):
            decoded_sndr = None
            failures += 1
        else:
            decoded_sndr = sndr.sequence_sndr_db(decoded, CODE_RATE_HZ, BAND_HZ, SINE_HZ)
            failures += decoded_sndr < baseline - SNDR_MARGIN_DB

        # held records decode to full scale of their sign once the support has passed
        for name, level, full_scale in (("high", 1, decimator.CODE_MAX), ("low", 0, decimator.CODE_MIN)):
            held = harness.run(name, *held_record(level), HELD_CODES)
            failures += differences(*held)
            failures += sum(1 for value in held[3][FIRST_CODE - 1:] if value != full_scale)

        unknown = demod_reset_bench.unknown_outputs(folder / "reset", rtl=RTL)
    except (BenchError, demod_reset_bench.ResetTestError, subprocess.CalledProcessError,
            pwm.MeasurementError, spice.SimulationError) as error:
        print(f"demodulator failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    if decoded_sndr is not None:
        print(f"decoded_sndr_db = {decoded_sndr:.3f}")
    print(f"baseline_sndr_db = {baseline:.3f}")
    print(f"pwm_sndr_db = {pwm_sndr:.3f}")
    print(f"carrier_khz = {carrier / 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
