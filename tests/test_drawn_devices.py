"""The extracted netlists that the benches read hold the schematic's devices."""

import re
from pathlib import Path

import pytest

CELLS = ("lna_in", "lna_gain", "lna_sf")
SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pufn]?)", text)
    assert match, f"not a number: {text}"
    return float(match.group(1)) * SCALE[match.group(2)]


def mos(path):
    """Each MOS as (model, drain/source, gate, bulk) with w, ng and m."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 7 or not fields[0].upper().startswith("X") or not fields[5].startswith("sg13_"):
            continue
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        nets = (frozenset((fields[1].lower(), fields[3].lower())), fields[2].lower(), fields[4].lower())
        found.append((fields[5], nets, value(params["w"]), int(params.get("ng", 1)), int(params.get("m", 1))))
    return sorted(found, key=lambda d: (d[0], sorted(d[1][0]), d[1][1], d[2]))


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_devices_are_the_schematic_devices(cell):
    schematic = Path(f"build/xschem/{cell}.spice")
    extracted = Path(f"build/extracted/{cell}.grouped.spice")
    assert schematic.is_file() and extracted.is_file(), "run make extracted first"
    drawn, built = mos(schematic), mos(extracted)
    assert len(drawn) == len(built)
    for want, got in zip(drawn, built):
        assert got[0] == want[0] and got[1] == want[1], f"{cell}: {got} against {want}"
        assert got[2] == pytest.approx(want[2], rel=0.01), f"{cell}: width {got} against {want}"
        assert got[3:] == want[3:], f"{cell}: fingers and copies {got} against {want}"
