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

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_SEED", ""))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this under signoff") from None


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


def deck(corner, name, temp, vdd, code, positive, negative, stop, step="200n", save_supply=False):
    """A transient of the modulator with inp and inn as given (SPICE source text)."""
    instance, model = first_device(corner.netlist)
    bits = [(code >> bit) & 1 for bit in range(3)]
    trims = "\n".join(f"vtrim{bit} trimsrc{bit} 0 {value * vdd:g}\nrtrim{bit} trimsrc{bit} trim{bit} 1k"
                      for bit, value in enumerate(bits))
    supply = "\nmeas tran idd avg i(vdd) from=100u to={stop}\nprint idd".format(stop=stop) if save_supply else ""
    header = corner.folder / f"{name}.header.spice"
    header.write_text(header_at(corner, temp, vdd))
    return f"""* camadsm {name}
.include {header}
.include {corner.netlist}
.include {ROOT / 'cells' / 'adsm.spice'}

* reltol sets how far the integrator nodes, near 1.1 V, may be off at each step. At tt with a 200 ns
* step the sine read 78 dB at 4e-4 and 85 dB at 2e-4, and the 250 Hz sine read 68 dB at 1e-3 and,
* with a 100 ns step, 92 dB at 1e-4. 4e-4 costs no more cpu time than 1e-3
.option num_threads=1 reltol=4e-4

vdd vdd 0 {vdd:g}
vss vss 0 0
iref vdd ibias 500n
rref vdd ibias 1g

vinp sourcep 0 {positive}
vinn sourcen 0 {negative}
rinp sourcep inp 1k
rinn sourcen inn 1k

{trims}

xdut vdd vss inp inn ibias trim0 trim1 trim2 outp outn adsm
cloadp outp 0 100f
cloadn outn 0 100f

.control
set numdgt=15
save outp outn i(vdd) xdut.vcm xdut.intp xdut.intn
tran {step} {stop}
wrdata {corner.folder / name}.outp v(outp)
meas tran vcm avg v(xdut.vcm) from=100u to={stop}
let integrator = (v(xdut.intp) + v(xdut.intn)) / 2
meas tran integrator_cm avg integrator from=100u to={stop}
print vcm integrator_cm{supply}
print @m.xdut.xbias.{instance}.m{model}[delvto]
.endc
.end
"""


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
