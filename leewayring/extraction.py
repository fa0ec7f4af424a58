import math
import re
import sys
from pathlib import Path

RING_NODES = [f"s{stage}{side}" for stage in range(1, 5) for side in "pn"]
TOLERANCE_PCT = 5.0
QUANTITIES = ("wiring_ff", "drain_um2", "perimeter_um")

DEVICE = re.compile(r"^X\S*\s.*\bsky130_fd_pr__[np]fet_01v8\b", re.I)


def node_loads(lines, nets):
    """Extracted load of each net: wiring capacitance, diffusion area and perimeter.

    Every capacitor line adds its value to both of its nets, so a coupling
    capacitor counts on each side. Every MOS line adds ad and pd to its drain
    net and as and ps to its source net. Wiring is in fF, areas in um2 and
    perimeters in um. A net that appears on no line, or a line that cannot be
    read, raises.
    """
    loads = {net: dict.fromkeys(QUANTITIES, 0.0) for net in nets}
    seen = set()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            if len(fields) != 4:
                raise ValueError(f"line {number}: capacitor with {len(fields)} fields, 4 expected")
            value = _number(fields[3], number) * 1e15
            for net in set(fields[1:3]):
                if net in loads:
                    loads[net]["wiring_ff"] += value
                    seen.add(net)
        elif kind == "X" and DEVICE.match(line):
            drain, source = fields[1], fields[3]
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            missing = {"ad", "as", "pd", "ps"} - sizes.keys()
            if missing:
                raise ValueError(f"line {number}: device without {' '.join(sorted(missing))}")
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if net in loads:
                    loads[net]["drain_um2"] += _number(sizes[area], number)
                    loads[net]["perimeter_um"] += _number(sizes[perimeter], number)
                    seen.add(net)
    absent = [net for net in nets if net not in seen]
    if absent:
        raise ValueError(f"no capacitor or device on {' '.join(absent)}")
    return loads


def _number(text, number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"line {number}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"line {number}: {text!r} is not a size")
    return value


def mismatch_pct(p, n):
    """How far p and n of one stage differ, in percent of the smaller."""
    low = min(p, n)
    if low <= 0:
        raise ValueError(f"a ring node carries nothing ({p:g} and {n:g})")
    return 100 * abs(p - n) / low


def stage_mismatches(loads):
    """Percent difference of each quantity between p and n, stage by stage."""
    result = {}
    for stage in range(1, 5):
        p, n = loads[f"s{stage}p"], loads[f"s{stage}n"]
        result[stage] = {q: mismatch_pct(p[q], n[q]) for q in QUANTITIES}
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m leewayring.extraction EXTRACTED.spice", file=sys.stderr)
        return 2
    path = Path(argv[1])
    if not path.is_file():
        print(f"{path}: extracted netlist not found", file=sys.stderr)
        return 1
    loads = node_loads(path.read_text().splitlines(), RING_NODES)
    print("ring node   wiring (fF)   drain (um2)   perimeter (um)")
    for net in RING_NODES:
        load = loads[net]
        print(f"{net:<9} {load['wiring_ff']:11.2f} {load['drain_um2']:13.3f} "
              f"{load['perimeter_um']:16.2f}")
    failed = False
    for stage, values in stage_mismatches(loads).items():
        worst = max(values.values())
        print(f"stage {stage}: p and n differ by "
              + ", ".join(f"{values[q]:.1f} %" for q in QUANTITIES)
              + (f"  (over {TOLERANCE_PCT:g} %)" if worst > TOLERANCE_PCT else ""))
        failed |= worst > TOLERANCE_PCT
    if failed:
        print(f"{path}: a ring stage is loaded unevenly", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
