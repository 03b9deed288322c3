"""Model sweeps at one corner, too long for CI: depth and frequency against DC input, SNDR
against amplitude, and a long spectrum.

    python3 -m adsm.sweep    writes dc.csv, amplitude.csv and the long record's edges in $SIGNOFF_DIR
"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import model, pwm, sndr, spice
from .loop_runs import Bench
from .record import COMMON_MODE, FULL_SCALE, SETTLE, SINE_HZ

DC_POINTS = 41
DC_STOP = 1e-3
AMPLITUDES_DB = np.arange(-60, 1, 6)
LONG_CYCLES = 64


def dc_point(corner, characterised, index, differential):
    half = differential / 2
    rising, falling = model.model_edges(corner, f"dc_{index}", characterised.parameters,
                                        f"dc {COMMON_MODE + half:g}", f"dc {COMMON_MODE - half:g}", DC_STOP)
    try:
        return pwm.depth(rising, falling, SETTLE), pwm.median_frequency(rising, falling, SETTLE)
    except pwm.MeasurementError:
        return float("nan"), float("nan")


def amplitude_point(corner, characterised, level_db):
    start = SETTLE
    stop = start + model.SINE_CYCLES / SINE_HZ
    edges = model.sine_edges(corner, f"amplitude_{-level_db:02d}db", characterised, SINE_HZ, start, stop + 1e-6,
                             scale=10 ** (level_db / 20))
    return sndr.sndr_db(*edges, start, stop, signal_hz=SINE_HZ)


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        bench = Bench(spice.Corner.from_environment())
        corner = bench.corner
        characterised = model.prepare(bench)
        inputs = np.linspace(-FULL_SCALE, FULL_SCALE, DC_POINTS)
        start = SETTLE
        stop = start + LONG_CYCLES / SINE_HZ
        with ThreadPoolExecutor(2) as pool:
            long_run = pool.submit(model.sine_edges, corner, "long", characterised, SINE_HZ, start, stop + 1e-6)
            dc = list(pool.map(lambda item: dc_point(corner, characterised, *item), enumerate(inputs)))
            levels = list(pool.map(lambda level: amplitude_point(corner, characterised, int(level)), AMPLITUDES_DB))
            rising, falling = long_run.result()
    except (spice.SimulationError, pwm.MeasurementError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1

    folder = corner.folder
    np.savetxt(folder / "dc.csv", np.column_stack([inputs, np.array(dc)]), delimiter=",",
               header="input_v,depth,frequency_hz", comments="")
    np.savetxt(folder / "amplitude.csv", np.column_stack([AMPLITUDES_DB, levels]), delimiter=",",
               header="level_dbfs,sndr_db", comments="")
    np.savetxt(folder / "long_rising.txt", rising)
    np.savetxt(folder / "long_falling.txt", falling)
    depths = np.array(dc)[:, 0]
    slope = np.polyfit(inputs, depths, 1)[0]
    print(f"code = {characterised.code}")
    print(f"depth_per_volt = {slope:.5f}")
    print(f"depth_nonlinearity_pct = {100 * np.max(np.abs(depths - slope * inputs - np.mean(depths - slope * inputs))) / 0.8:.4f}")
    print(f"peak_sndr_db = {max(levels):.3f}")
    print(f"long_sndr_db = {sndr.sndr_db(rising, falling, start, stop, signal_hz=SINE_HZ):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
