"""Transient runs of the whole transistor loop at a signoff corner, and the trim search at 27 C and 1.8 V."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import pwm, spice, trim
from .record import COMMON_MODE, DC_STOP, FULL_SCALE, LP_DC_STOP, LP_SETTLE, SETTLE

SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
SHORTEST_PULSE = 1e-6
RELTOL = "4e-4"


class Bench:
    def __init__(self, corner, reltol=RELTOL):
        self.corner = corner
        self.reltol = reltol
        self.shifts = {}
        self.short = {}
        self.cpu_per_ms = []
        self.search_runs = {}
        self.carriers = {}
        self.lowest_nodes = {}

    def transient(self, name, temp, vdd, code, differential, stop, step="200n", reltol=None, lp=False):
        """One run, in lp when asked: its printed values and the rising and falling edges of outp."""
        if np.isscalar(differential):
            positive, negative = f"dc {COMMON_MODE + differential / 2:g}", f"dc {COMMON_MODE - differential / 2:g}"
        else:
            positive, negative = differential
        settle = LP_SETTLE if lp else SETTLE
        text = spice.deck(self.corner, name, temp, vdd, code, positive, negative, f"{stop:g}", step, reltol or self.reltol,
                          lp="dc {vdd}" if lp else "dc 0", settle=f"{settle:g}")
        result = spice.run(self.corner, name, text)
        shift = next((value for key, value in result.values.items() if key.endswith("[delvto]")), None)
        if shift is None:
            raise spice.SimulationError(f"{name}: no mismatch-shifted parameter printed")
        time, voltage = pwm.read_waveform(result.waveform)
        rising, falling = pwm.edges(time, voltage, vdd / 2)
        # the run starts from a metastable operating point of the comparator's latch, which can
        # chatter in its first microseconds, so only pulses after the settling time count
        early = pwm.short_pulses(rising, falling, SHORTEST_PULSE)
        short = pwm.short_pulses(rising, falling, SHORTEST_PULSE, settle)
        self.shifts[name] = shift
        self.short[name] = short
        self.lowest_nodes[name] = min(spice.value(result, "intp_low"), spice.value(result, "intn_low"))
        self.cpu_per_ms.append(result.seconds / (stop * 1e3))
        print(f"run {name}: code {code}, {temp:g} C, {vdd:g} V, delvto {shift:.6e}, "
              f"{short} pulses under 1 us after {settle * 1e6:g} us ({early - short} before), cpu {result.seconds:.1f} s", flush=True)
        return result, rising, falling

    def depth(self, name, temp, vdd, code, differential, lp=False):
        """Signed depth, or None where the loop has no limit cycle; the run's carrier is kept beside it."""
        _, rising, falling = self.transient(name, temp, vdd, code, differential, LP_DC_STOP if lp else DC_STOP, lp=lp)
        settle = LP_SETTLE if lp else SETTLE
        try:
            signed = pwm.depth(rising, falling, settle)
        except pwm.MeasurementError as error:
            print(f"run {name}: {error}", flush=True)
            return None
        self.carriers[name] = pwm.median_frequency(rising, falling, settle)
        return signed

    def measure(self, code, prefix="search"):
        """Signed depths of one code at both signs of full scale, at the search's temperature and supply."""
        with ThreadPoolExecutor(2) as pool:
            plus = pool.submit(self.depth, f"{prefix}_{code}_plus", SEARCH_TEMP, SEARCH_VDD, code, FULL_SCALE)
            minus = pool.submit(self.depth, f"{prefix}_{code}_minus", SEARCH_TEMP, SEARCH_VDD, code, -FULL_SCALE)
            return plus.result(), minus.result()

    def search(self):
        code, runs = trim.search(self.measure)
        self.search_runs = runs
        self.report("search code")
        print(f"search chose code {code}", flush=True)
        return code

    def hold(self, code):
        """A given code in place of the search, still run at the search's temperature and supply for depth_drift."""
        self.search_runs = {code: self.measure(code, "held")}
        self.report(f"held code at {SEARCH_TEMP:g} C")
        print(f"code {code} held at reltol {self.reltol}, no search", flush=True)
        return code

    def report(self, label):
        for tried, (plus, minus) in sorted(self.search_runs.items()):
            print(f"{label} {tried}: depth {plus} and {minus}, gain depth {trim.gain_depth(plus, minus):.4f}", flush=True)

    def same_draw(self):
        shifts = set(self.shifts.values())
        if len(shifts) != 1:
            raise spice.SimulationError(f"the mismatch draw changed between runs: {self.shifts}")
        return shifts.pop()
