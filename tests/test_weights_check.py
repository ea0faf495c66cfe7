import pytest

from alrun.checks import CheckError
from alrun.checks.weights import group_sums, hand_units, main, read_bench_units
from alrun.primitives.capacitor import mim_value_ff

JUMPS = "8,3,2,1,1"
GROUPS = ["A2", "A3", "A4", "A5", "S2", "S3", "S4", "S5", "AU", "SU"]
UNITS = {"A2": 3, "A3": 2, "A4": 1, "A5": 1, "S2": 3, "S3": 2, "S4": 1, "S5": 1, "AU": 1, "SU": 1}


def netlist_text(extra=""):
    lines = ["* example array, extracted", ".subckt cdac_example TOP A2 A3 A4 A5 S2 S3 S4 S5 AU SU VSS"]
    index = 0
    for group, count in UNITS.items():
        for _ in range(count):
            lines.append(f"X{index} TOP {group} sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01")
            index += 1
    lines.append("X99 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01")
    lines.append("Cw0 A2 TOP 2.0f")
    lines.append("Cw1 TOP A5 5e-16")
    lines.append("Cw2 A2 A3 9e-15")
    lines.append("Cw3 TOP VSS 3e-13")
    lines.append(extra)
    lines.append(".ends cdac_example")
    return "\n".join(lines) + "\n"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cdac_example.spice"
    path.write_text(netlist_text())
    return path


def bench_file(tmp_path, units, name="weights.csv"):
    path = tmp_path / name
    rows = ["group,units,response"] + [f"{g},{v:.6f},1e-3" for g, v in units.items()]
    path.write_text("\n".join(rows) + "\n")
    return path


def hand_literal():
    # 19.971 fF a unit from 2 fF/um2 x 3.16 um x 3.16 um; A2 carries 2 fF and A5 0.5 fF of wiring
    unit = 2.0 * 3.16 * 3.16
    total = 16 * unit + 2.0 + 0.5
    return {g: (n * unit + {"A2": 2.0, "A5": 0.5}.get(g, 0.0)) / total * 16 for g, n in UNITS.items()}


# HAND SUMS
def test_unit_follows_the_kit_formula_at_tt():
    assert mim_value_ff(3.01, 3.01) == pytest.approx(19.9712, abs=1e-4)


def test_group_sums_count_devices_and_wiring_to_the_top_plate(netlist):
    sums = group_sums(netlist, GROUPS, "TOP")
    assert sums["A2"].devices == 3
    assert sums["A2"].wiring_ff == pytest.approx(2.0)
    assert sums["A5"].wiring_ff == pytest.approx(0.5)
    assert sums["A3"].wiring_ff == 0.0  # A2 to A3 is not on the top plate
    units = hand_units(sums, 4)
    expected = hand_literal()
    for group in GROUPS:
        assert units[group] == pytest.approx(expected[group], abs=1e-9)
    assert sum(units.values()) == pytest.approx(16.0)


# VERDICT
def test_equal_weights_pass(netlist, tmp_path, capsys):
    bench = bench_file(tmp_path, hand_literal())
    assert main([str(netlist), str(bench), "--bits", "4", "--jumps", JUMPS]) == 0
    assert "WEIGHTS PASS" in capsys.readouterr().out


@pytest.mark.parametrize("offset, code", [(0.0101, 1), (-0.0101, 1), (0.0099, 0), (-0.0099, 0)])
def test_difference_either_side_of_the_limit(netlist, tmp_path, offset, code):
    units = hand_literal()
    units["A4"] += offset
    assert main([str(netlist), str(bench_file(tmp_path, units)), "--bits", "4", "--jumps", JUMPS]) == code


@pytest.mark.parametrize("first, second", [("A3", "S4"), ("S4", "A3")])
def test_largest_difference_is_named_in_either_order(netlist, tmp_path, capsys, first, second):
    units = hand_literal()
    units[first] += 0.02
    units[second] -= 0.05
    assert main([str(netlist), str(bench_file(tmp_path, units)), "--bits", "4", "--jumps", JUMPS]) == 1
    assert f"largest difference 0.0500 units on {second}" in capsys.readouterr().out


def test_a_factor_of_two_on_the_wiring_fails(tmp_path):
    path = tmp_path / "doubled.spice"
    path.write_text(netlist_text().replace("Cw0 A2 TOP 2.0f", "Cw0 A2 TOP 4.0f"))
    bench = bench_file(tmp_path, hand_literal())
    assert main([str(path), str(bench), "--bits", "4", "--jumps", JUMPS]) == 1


# BAD INPUT
def test_missing_netlist_cannot_be_judged(tmp_path, capsys):
    bench = bench_file(tmp_path, hand_literal())
    assert main([str(tmp_path / "none.spice"), str(bench), "--bits", "4", "--jumps", JUMPS]) == 2
    assert "WEIGHTS FAIL" in capsys.readouterr().out


def test_missing_bench_weights_cannot_be_judged(netlist, tmp_path):
    assert main([str(netlist), str(tmp_path / "none.csv"), "--bits", "4", "--jumps", JUMPS]) == 2


@pytest.mark.parametrize("extra", ["Cw9 TOP", "X50 TOP A2 sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01x", "X51 TOP A2 sky130_fd_pr__cap_mim_m3_1 3.01", "X52 TOP A2 sky130_fd_pr__res_generic_m1 w=1 l=1", "X53 A2 TOP sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01"])
def test_garbled_netlist_lines_fail(tmp_path, extra):
    path = tmp_path / "garbled.spice"
    path.write_text(netlist_text(extra))
    with pytest.raises(CheckError):
        group_sums(path, GROUPS, "TOP")


def test_a_group_without_devices_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("\n".join(line for line in netlist_text().splitlines() if " TOP AU " not in line) + "\n")
    with pytest.raises(CheckError, match="AU"):
        group_sums(path, GROUPS, "TOP")


@pytest.mark.parametrize("text", ["group,units\nA2,abc\n", "group,value\nA2,1.0\n", "", "group,units\nA2,nan\n"])
def test_garbled_bench_weights_fail(tmp_path, text):
    path = tmp_path / "weights.csv"
    path.write_text(text)
    with pytest.raises(CheckError):
        read_bench_units(path, GROUPS)


def test_bench_weights_without_a_group_fail(tmp_path):
    units = hand_literal()
    del units["SU"]
    with pytest.raises(CheckError, match="SU"):
        read_bench_units(bench_file(tmp_path, units), GROUPS)
