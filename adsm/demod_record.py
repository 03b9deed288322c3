"""The demodulator testbench's sine record, cut to its first codes for the flow's activity power.

    python3 -m adsm.demod_record SINE_EDGES OUTPUT [CODES]
"""

import sys
from pathlib import Path

import numpy as np

from .demod_bench import FIRST_CODE, RELEASE_FS, stop_fs, write_record

CODES = 32


class RecordError(ValueError):
    pass


def read_record(path):
    """Header values and the edges of a record the harness reads."""
    lines = Path(path).read_text().split("\n")
    try:
        release, stop, initial = (int(value) for value in lines[0].split())
        pairs = [tuple(int(value) for value in line.split()) for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if any(len(pair) != 2 for pair in pairs):
        raise RecordError(f"{path}: an edge line without two numbers")
    times = np.array([pair[0] for pair in pairs], dtype=np.int64)
    levels = np.array([pair[1] for pair in pairs], dtype=np.int8)
    return release, stop, initial, times, levels


def cut(source, destination, codes=CODES):
    release, stop, initial, times, levels = read_record(source)
    if release != RELEASE_FS:
        raise RecordError(f"{source}: released at {release} fs, not at {RELEASE_FS} fs")
    end = stop_fs(FIRST_CODE + codes)
    if end > stop:
        raise RecordError(f"{source}: ends at {stop} fs, before the {codes} codes end at {end} fs")
    inside = times < end
    write_record(Path(destination), times[inside], levels[inside], end, initial)
    return int(inside.sum())


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        edges = cut(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else CODES)
    except (OSError, RecordError) as error:
        print(f"record failed: {error}", file=sys.stderr)
        return 1
    print(f"edges = {edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
