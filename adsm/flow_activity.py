"""Activity power figures from OpenROAD's log of flow/activity.tcl.

    python3 -m adsm.flow_activity POWER_LOG
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.$")
SOURCE = re.compile(r"^([a-z_]+)\s+(\d+)$")
POWER = re.compile(r"^activity_power_([a-z]+)_uw = (\S+)$")


class ReportError(ValueError):
    pass


def figures(text):
    """Power at each corner in microwatts, and the pins annotated from the VCD and in all."""
    annotated = None
    sources = {}
    power = {}
    table = False
    for line in text.splitlines():
        line = line.strip()
        if table and (match := SOURCE.match(line)):
            if match.group(1) in sources:
                raise ReportError(f"activity source {match.group(1)} reported twice")
            sources[match.group(1)] = int(match.group(2))
            continue
        table = False
        if match := ANNOTATED.match(line):
            if annotated is not None:
                raise ReportError("two VCD annotations in one log")
            annotated = int(match.group(1))
            table = True
        elif match := POWER.match(line):
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"unparsed power line: {line}") from None
            if not math.isfinite(value) or value <= 0:
                raise ReportError(f"power at {match.group(1)} is {match.group(2)} uW")
            power[match.group(1)] = value
        elif line.startswith("activity_"):
            raise ReportError(f"unparsed line: {line}")

    if annotated is None:
        raise ReportError("no annotation report after read_vcd")
    if annotated == 0:
        raise ReportError("no pin was annotated from the VCD")
    if sources.get("vcd") != annotated or "unannotated" not in sources:
        raise ReportError(f"read_vcd annotated {annotated} pins, its report does not count them")
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise ReportError(f"no activity power at {', '.join(missing)}")
    return power, annotated, sum(sources.values())


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        power, annotated, total = figures(Path(argv[1]).read_text())
    except (OSError, ReportError) as error:
        print(f"activity power failed: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"activity_power_{corner}_uw = {power[corner]:.3f}")
    print(f"activity_annotated_pins = {annotated}")
    print(f"activity_annotated_fraction = {annotated / total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
