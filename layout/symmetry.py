import re
import sys
from pathlib import Path

from merge_units import logical_lines

NETLIST = Path(__file__).resolve().parent.parent / "build" / "extracted" / "adsm_dac.spice"
MIRROR = {"ctlp": "ctln", "ctln": "ctlp", "intp": "intn", "intn": "intp"}
SCALES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise ValueError("not a capacitance: " + text)
    return float(match.group(1)) * SCALES[match.group(2)]


def couplings(text):
    """capacitance in fF between each pair of nets, both orders of a pair summed"""
    lines = logical_lines(text)
    pairs = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError("short capacitor line: " + line)
        first, second = fields[1].lower(), fields[2].lower()
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads(fields[3]) * 1e15
    return pairs


def mirror(net):
    return MIRROR.get(net, net)


def table(pairs):
    """each coupling of a mirrored net beside its partner's, one row per mirror pair"""
    rows = {}
    for first, second in pairs:
        if first not in MIRROR and second not in MIRROR:
            continue
        key = tuple(sorted((first, second)))
        partner = tuple(sorted((mirror(first), mirror(second))))
        if partner in rows or key in rows.values():
            continue
        # p side on the left
        if set(partner) & {"ctlp", "intp"} and not set(key) & {"ctlp", "intp"}:
            key, partner = partner, key
        rows[key] = partner
    if not rows:
        raise ValueError("no coupling of ctlp, ctln, intp or intn")
    result = []
    for key, partner in rows.items():
        here = pairs.get(key, 0.0)
        there = pairs.get(partner, 0.0)
        result.append((key, partner, here, there, abs(here - there)))
    return sorted(result, key=lambda row: -row[4])


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST
    rows = table(couplings(path.read_text()))
    for key, partner, here, there, difference in rows:
        print("%-28s %7.3f   %-28s %7.3f   %6.3f" % (" ".join(key), here, " ".join(partner), there, difference))
    print("coupling_asymmetry_ff = %.4f" % rows[0][4])


if __name__ == "__main__":
    main()
