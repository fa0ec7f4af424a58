# Writes a copy of an extracted netlist with the fingers of each device merged
import re
import sys
from collections import defaultdict

SIZES = ("ad", "as", "pd", "ps")
OTHER_END = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parse_device(line):
    fields = line.split()
    nets, model = fields[1:5], fields[5]
    values = dict(field.split("=", 1) for field in fields[6:])
    return fields[0], nets, model, {key: float(value) for key, value in values.items()}


def merge(lines):
    """Merge parallel fingers into one instance with m, drop devices on one net.

    Fingers are parallel when they have the same model, gate, bulk, length
    and width and the same pair of drain and source nets in either order.
    A merged instance carries the mean junction sizes of its fingers on each
    of its two nets, so m times them is the drawn total there. It carries the
    finger count as mult too: the kit's models divide the threshold mismatch
    by sqrt(l w mult), so that the one random draw of the merged instance has
    the spread of the mean of its fingers, each drawn apart in the extraction.
    Without mult it would have the spread of a single finger. A device whose
    four terminals are one net carries no current and no charge that any
    other node sees.
    """
    out, groups, order = [], defaultdict(list), []
    for line in lines:
        if not re.match(r"^X\S*\s.*sky130_fd_pr__[np]fet", line):
            out.append(line)
            continue
        name, nets, model, values = parse_device(line)
        if not {"w", "l"} <= values.keys() or "m" in values or "mult" in values:
            raise ValueError(f"unexpected device line: {line}")
        if len(set(nets)) == 1:
            continue
        drain, gate, source, bulk = nets
        key = (model, gate, bulk, tuple(sorted((drain, source))), values["w"], values["l"])
        if key not in groups:
            order.append(key)
        groups[key].append((name, nets, values))
    devices = []
    for key in order:
        fingers = groups[key]
        name, nets, values = fingers[0]
        count = len(fingers)
        totals = dict.fromkeys(SIZES, 0.0)
        for _, finger_nets, finger_values in fingers:
            # a finger drawn the other way round has its drain on our source
            swapped = finger_nets[0] != nets[0]
            for size in SIZES:
                totals[size] += finger_values.get(OTHER_END[size] if swapped else size, 0.0)
        sizes = " ".join(f"{size}={totals[size] / count:.6g}" for size in SIZES)
        devices.append(f"{name} {' '.join(nets)} {key[0]} {sizes} w={key[4]:g} l={key[5]:g} m={count} mult={count}")
    end = next(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    return out[:end] + devices + out[end:]


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    with open(argv[1]) as source:
        lines = source.read().splitlines()
    with open(argv[2], "w") as target:
        target.write("\n".join(merge(lines)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
