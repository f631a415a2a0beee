"""Group the fingers of an extracted netlist back into the devices as drawn.

Magic writes one line for every finger. The kit's RF model puts its gate
resistance and part of its capacitance into each instance, so the fingers
must come back as the drawn copies: w of the copy, ng fingers, m copies, and
the diffusion areas and perimeters of the copy summed over its fingers.

Fingers of one model, size and flags between the same four nets form a group.
A drawn copy has exactly two outer diffusions, which no other finger shares,
so the copies of a group are counted from its outer diffusion ends and the
fingers are shared evenly among them. Magic gives an outer diffusion its
whole perimeter (both sides along the finger) and splits a shared one, so an
end whose perimeter exceeds 1.5 w is outer. A group that does not split into
equal copies is an error: copies of unequal finger counts on the same nets
cannot be told apart from the netlist.
"""

import argparse
import re
import sys
from collections import OrderedDict

SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15}
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(RuntimeError):
    """An extracted line that cannot be grouped safely."""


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
    for key in ("m", "ng", "nf"):
        if key in params:
            raise NetlistError(f"already grouped ({key}=): {line}")
    for key in GEOMETRY + ("w",):
        if key not in params:
            raise NetlistError(f"no {key}= in: {line}")
    return name, drain, gate, source, bulk, model, params


def oriented(device, low):
    _, drain, _, _, _, _, params = device
    if drain == low:
        return params
    return {SWAPPED.get(k, k): v for k, v in params.items()}


def group_devices(devices):
    """One line of w, ng and m for a group of parallel fingers."""
    name, drain, gate, source, bulk, model, params = devices[0]
    low, high = sorted((drain, source))
    width = number(params["w"])
    sums = dict.fromkeys(GEOMETRY, 0.0)
    outer = 0
    for device in devices:
        p = oriented(device, low)
        for key in GEOMETRY:
            sums[key] += number(p[key])
        outer += (number(p["pd"]) > 1.5 * width) + (number(p["ps"]) > 1.5 * width)
    fingers = len(devices)
    if outer == 0 or outer % 2:
        raise NetlistError(f"{name}: {outer} outer diffusions in a group of {fingers} fingers")
    copies = outer // 2
    if fingers % copies:
        raise NetlistError(f"{name}: {fingers} fingers do not split into {copies} equal copies")
    per_copy = fingers // copies
    line = OrderedDict(params)
    line["w"] = f"{width * per_copy:.9g}"
    for key in GEOMETRY:
        line[key] = f"{sums[key] / copies:.9g}"
    line["ng"] = str(per_copy)
    text = " ".join(f"{key}={value}" for key, value in line.items())
    return f"{name} {low} {gate} {high} {bulk} {model} {text} m={copies}"


def group(lines):
    out, groups = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 6 and fields[5].startswith("sg13_"):
            device = parse_device(line)
            _, drain, gate, source, bulk, model, params = device
            low, high = sorted((drain, source))
            flags = tuple((k, v) for k, v in params.items() if k not in GEOMETRY)
            groups.setdefault((model, low, gate, high, bulk, flags), []).append(device)
            continue
        if fields and fields[0].lower() == ".ends":
            out += [group_devices(devices) for devices in groups.values()]
            groups.clear()
        out.append(line)
    if groups:
        raise NetlistError("devices after the last .ends")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("grouped")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.read().splitlines()
        grouped = group(lines)
    except (OSError, NetlistError) as error:
        sys.exit(f"group_fingers: {error}")
    with open(args.grouped, "w") as handle:
        handle.write("\n".join(grouped) + "\n")


if __name__ == "__main__":
    main()
