"""Reset test of the demodulator logic in Icarus.

    python3 -m adsm.demod_reset_bench [FOLDER]    prints unknown_outputs
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "adsm_demod.sv"
BENCH = ROOT / "tests" / "bench" / "adsm_demod_reset_tb.sv"


class ResetTestError(RuntimeError):
    pass


def unknown_outputs(folder, rtl=RTL):
    """Unknown bits on code and valid, summed over every clk cycle after the mid-record reset."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "adsm_demod_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(rtl)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "adsm_demod_reset.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or found is None:
        raise ResetTestError(f"the reset testbench did not finish (exit {run.returncode})")
    return int(found.group(1))


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        count = unknown_outputs(folder)
    except (ResetTestError, subprocess.CalledProcessError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
