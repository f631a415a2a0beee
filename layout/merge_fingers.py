"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes one line for every finger of every RF transistor (571 lines for
the core), which makes the whole-circuit benches about 40 times slower than
the schematic. Fingers of one model, size and flags that join the same four
nets are one device with m = the count, which ngspice simulates in one
evaluation with the same gate resistance (the RF model's rg over m), the same
mismatch sigma (over sqrt(m)) and the same junctions (each geometry averaged,
so m times it equals the sum). Source and drain are taken in name order,
because the model is symmetric. Every other line passes unchanged.
"""

import argparse
import re
import sys
from collections import OrderedDict

GEOMETRY = {"ad": "as", "pd": "ps"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15}


class NetlistError(RuntimeError):
    """An extracted line that cannot be merged safely."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pufn]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_device(line):
    fields = line.split()
    name, drain, gate, source, bulk, model = fields[:6]
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unexpected field {field!r} in: {line}")
        key, value = field.split("=", 1)
        params[key] = value
    if "m" in params:
        raise NetlistError(f"already multiplied: {line}")
    return name, drain, gate, source, bulk, model, params


def merge_group(devices):
    name, drain, gate, source, bulk, model, params = devices[0]
    low, high = sorted((drain, source))
    sums = {}
    for _, d, _, s, _, _, p in devices:
        oriented = p if d == low else {SWAPPED.get(k, k): v for k, v in p.items()}
        for key in ("ad", "as", "pd", "ps"):
            if key in oriented:
                sums[key] = sums.get(key, 0.0) + number(oriented[key])
    merged = OrderedDict(params)
    for key, total in sums.items():
        merged[key] = f"{total / len(devices):.9g}"
    text = " ".join(f"{key}={value}" for key, value in merged.items())
    return f"{name} {low} {gate} {high} {bulk} {model} {text} m={len(devices)}"


def merge(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 6 and fields[5].startswith("sg13_"):
            device = parse_device(line)
            _, drain, gate, source, bulk, model, params = device
            low, high = sorted((drain, source))
            flags = tuple((k, v) for k, v in params.items() if k not in ("ad", "as", "pd", "ps"))
            groups.setdefault((model, low, gate, high, bulk, flags), []).append(device)
            continue
        if fields and fields[0].lower() == ".ends":
            out += [merge_group(group) for group in groups.values()]
            groups.clear()
        out.append(line)
    if groups:
        raise NetlistError("devices after the last .ends")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(args.merged, "w") as handle:
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
