"""Whole-modulator decks for ngspice, run at a signoff corner."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .pwm import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
                   r"^Undefined parameter|could not find a valid modelname", re.M)


class SimulationError(RuntimeError):
    """ngspice failed or gave a log that can't be read."""


@dataclass
class Corner:
    name: str
    temp: float
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    seed: str
    lp: bool = False

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_SEED", ""))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this under signoff") from None

    @property
    def sampled(self):
        """True for a mismatch sample, whose header switches the kit's mismatch on."""
        found = re.search(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*(\d)", self.header.read_text())
        if not found:
            raise SimulationError(f"{self.header} does not say whether mismatch is on")
        return found[1] == "1"


def header_at(corner, temp, vdd):
    """The corner's header with temperature and supply set explicitly."""
    text = corner.header.read_text()
    if not re.search(r"(?m)^\.temp\s", text) or not re.search(r"(?m)^\.param vdd=", text):
        raise SimulationError(f"{corner.header} sets no .temp or vdd")
    text = re.sub(r"(?m)^\.temp\s.*$", f".temp {temp:g}", text)
    return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)


def first_device(netlist, cell="adsm_bias"):
    """Instance and model of the first MOSFET in a cell, whose mismatch shift every run prints."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", netlist.read_text())
    if not body:
        raise SimulationError(f"{cell} is not in {netlist}")
    found = re.search(r"(?im)^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_\w+)", body[0])
    if not found:
        raise SimulationError(f"{cell} has no MOSFET")
    return found[1].lower(), found[2].lower()


def deck(corner, name, temp, vdd, code, positive, negative, stop, step="200n", reltol="4e-4", pd="dc 0", lp="dc 0", settle="100u"):
    """benches/loop.sp for one case, with inp, inn, pd and lp as given (SPICE source text)."""
    instance, model = first_device(corner.netlist)
    header = corner.folder / f"{name}.header.spice"
    header.write_text(header_at(corner, temp, vdd))
    fields = {"header": header, "netlist": corner.netlist, "cells": ROOT / "cells" / "adsm.spice",
              "code": code, "input_positive": positive, "input_negative": negative,
              "step": step, "reltol": reltol, "stop": stop, "name": name, "device": f"{instance}.m{model}",
              "pd": pd, "lp": lp, "settle": settle}
    return fill("loop.sp", fields)


def fill(bench, fields):
    """A deck of benches/ with each @name@ replaced by its field."""
    text = (ROOT / "benches" / bench).read_text()
    missing = set(re.findall(r"@(\w+)@", text)) - set(fields)
    if missing:
        raise SimulationError(f"benches/{bench} asks for {sorted(missing)}, which the script does not set")
    return re.sub(r"@(\w+)@", lambda found: str(fields[found[1]]), text)


@dataclass
class Result:
    log: str
    values: dict
    waveform: Path
    seconds: float


def run(corner, name, text):
    """Run a deck in the corner's folder and return its printed values."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log = corner.folder / f"{name}.log"
    with open(log, "w") as out:
        child = subprocess.Popen(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                                 cwd=corner.folder, stdin=subprocess.DEVNULL)
        # wait4 gives this child's own cpu time, also while another run goes on beside it
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if child.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice {'exit ' + str(child.returncode) if not found else found[0].strip()}; see {log}")
    values = {}
    for key, value in re.findall(r"(?m)^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        values[key.lower()] = float(value)
    return Result(text, values, corner.folder / f"{name}.outp", seconds)


def value(result, key):
    if key not in result.values:
        raise MeasurementError(f"the run printed no {key}")
    return result.values[key]
