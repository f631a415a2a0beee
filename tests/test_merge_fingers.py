import sys

import pytest

sys.path.insert(0, "layout")
from merge_fingers import NetlistError, merge, number  # noqa: E402

CELL = """.subckt lna_x VDD VSS A B
X0 B A VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.6p ps=4u w=1.88u l=0.13u pre_layout=0 rfmode=1
X1 VSS A B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.88u l=0.13u pre_layout=0 rfmode=1
X2 B A VSS VSS sg13_lv_nmos ad=0.6p pd=4u as=0.3p ps=2u w=1.88u l=0.13u pre_layout=0 rfmode=1
X3 VDD A B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1.88u l=0.13u pre_layout=0 rfmode=1
X4 B A VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=2.5u l=0.13u pre_layout=0 rfmode=1
X5 A VSS VSS rppd l=10u w=0.5u
C0 A VSS 1.5f
.ends
""".splitlines()


def devices(lines):
    return [line for line in lines if " sg13_lv_nmos " in line]


def fields(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_parallel_fingers_become_one_device_with_their_sum():
    merged = devices(merge(CELL))
    assert len(merged) == 3
    three = [line for line in merged if line.endswith("m=3")]
    assert len(three) == 1
    p = fields(three[0])
    # X0 and X2 have B as drain; oriented to (B, VSS) their ad total 0.3+0.3+0.6
    assert three[0].split()[1:5] == ["B", "A", "VSS", "VSS"]
    assert number(p["ad"]) * 3 == pytest.approx(1.2e-12)
    assert number(p["as"]) * 3 == pytest.approx(1.2e-12)
    assert number(p["pd"]) * 3 == pytest.approx(8e-6)
    assert p["rfmode"] == "1" and p["pre_layout"] == "0" and p["w"] == "1.88u"


def test_other_nets_or_sizes_stay_apart():
    merged = devices(merge(CELL))
    singles = [line for line in merged if line.endswith("m=1")]
    assert sorted(line.split()[0] for line in singles) == ["X3", "X4"]


def test_other_lines_pass_unchanged_and_devices_stay_inside_the_cell():
    merged = merge(CELL)
    assert "X5 A VSS VSS rppd l=10u w=0.5u" in merged
    assert "C0 A VSS 1.5f" in merged
    assert merged[-1] == ".ends"
    assert merged.index(".ends") > max(merged.index(line) for line in devices(merged))


def test_multiplied_device_fails():
    with pytest.raises(NetlistError):
        merge([".subckt c A", "X0 A A A A sg13_lv_nmos w=1u l=0.13u m=2", ".ends"])


def test_garbled_geometry_fails():
    with pytest.raises(NetlistError):
        merge([".subckt c A B", "X0 A B A B sg13_lv_nmos ad=0.3q w=1u l=0.13u", ".ends"])


def test_device_outside_a_cell_fails():
    with pytest.raises(NetlistError):
        merge(["X0 A B A B sg13_lv_nmos w=1u l=0.13u"])
