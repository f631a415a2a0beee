import sys

import pytest

sys.path.insert(0, "layout")
from group_fingers import NetlistError, group, number  # noqa: E402

def finger(name, drain, gate, source, drain_outer, source_outer, width="2u"):
    d = "ad=0.68p pd=4.68u" if drain_outer else "ad=0.38p pd=2.38u"
    s = "as=0.68p ps=4.68u" if source_outer else "as=0.38p ps=2.38u"
    return f"{name} {drain} {gate} {source} VSS sg13_lv_nmos {d} {s} w={width} l=0.13u pre_layout=0 rfmode=1"


def copy(prefix, fingers, drain, gate, source):
    """One drawn copy: diffusions alternate source, drain, ... across the row."""
    lines = []
    for k in range(fingers):
        left_is_source = k % 2 == 0
        left_outer, right_outer = k == 0, k == fingers - 1
        if left_is_source:
            lines.append(finger(f"{prefix}{k}", drain, gate, source, right_outer, left_outer))
        else:
            lines.append(finger(f"{prefix}{k}", drain, gate, source, left_outer, right_outer))
    return lines


def cell(*copies):
    lines = [".subckt lna_x VDD VSS A B C"]
    for index, (fingers, nets) in enumerate(copies):
        lines += copy(f"X{index}_", fingers, *nets)
    lines += ["X9 A VSS VSS rppd l=10u w=0.5u", "C0 A VSS 1.5f", ".ends"]
    return lines


def devices(lines):
    return [line for line in lines if " sg13_lv_nmos " in line]


def fields(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_copies_of_two_and_of_five_come_back_as_drawn():
    two = (2, ("B", "A", "VSS"))
    five = (5, ("C", "A", "VSS"))
    grouped = devices(group(cell(two, two, two, five, five)))
    assert len(grouped) == 2
    by_drain = {line.split()[3] if line.split()[1] == "VSS" else line.split()[1]: fields(line) for line in grouped}
    assert by_drain["B"]["ng"] == "2" and by_drain["B"]["m"] == "3"
    assert number(by_drain["B"]["w"]) == pytest.approx(4e-6)
    assert by_drain["C"]["ng"] == "5" and by_drain["C"]["m"] == "2"
    assert number(by_drain["C"]["w"]) == pytest.approx(10e-6)


def test_diffusion_sums_are_those_of_one_copy():
    grouped = devices(group(cell((2, ("B", "A", "VSS")), (2, ("B", "A", "VSS")))))
    p = fields(grouped[0])
    assert grouped[0].split()[1:5] == ["B", "A", "VSS", "VSS"]
    # a copy of two fingers with its sources outside: one shared drain, two outer sources
    assert number(p["ad"]) == pytest.approx(0.76e-12)
    assert number(p["as"]) == pytest.approx(1.36e-12)
    assert number(p["pd"]) == pytest.approx(4.76e-6)
    assert number(p["ps"]) == pytest.approx(9.36e-6)
    assert p["rfmode"] == "1" and p["pre_layout"] == "0" and p["l"] == "0.13u"


def test_other_lines_pass_unchanged_and_devices_stay_inside_the_cell():
    grouped = group(cell((5, ("B", "A", "VSS"))))
    assert "X9 A VSS VSS rppd l=10u w=0.5u" in grouped
    assert "C0 A VSS 1.5f" in grouped
    assert grouped[-1] == ".ends"
    assert grouped.index(".ends") > max(grouped.index(line) for line in devices(grouped))


def test_unequal_copies_on_the_same_nets_fail():
    with pytest.raises(NetlistError):
        group(cell((2, ("B", "A", "VSS")), (5, ("B", "A", "VSS"))))


def test_already_grouped_device_fails():
    with pytest.raises(NetlistError):
        group([".subckt c A", "X0 A A A A sg13_lv_nmos ad=0 as=0 pd=0 ps=0 w=1u l=0.13u m=2", ".ends"])


def test_garbled_geometry_fails():
    with pytest.raises(NetlistError):
        group([".subckt c A B", "X0 A B A B sg13_lv_nmos ad=0.3q as=0 pd=0 ps=0 w=1u l=0.13u", ".ends"])


def test_device_outside_a_cell_fails():
    with pytest.raises(NetlistError):
        group([finger("X0", "A", "B", "VSS", True, True)])
