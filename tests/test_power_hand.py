import pathlib

import pytest

from alrun.checks import CheckError
from alrun.checks import power_hand

RECORD = pathlib.Path(__file__).parent / "cases" / "fft_tt_record.csv"
HAND = {"vref": 100e-6, "comparator": 20e-6, "drivers": 30e-6, "units": 695.0}  # 150 uW in all


@pytest.mark.parametrize("measured, passed", [(299.0, True), (301.0, False), (76.0, True), (74.0, False)])
def test_compare_just_inside_and_past_each_limit(measured, passed):
    lines, result = power_hand.compare(measured, HAND)
    assert result is passed
    assert lines[-1].startswith("POWER-HAND PASS" if passed else "POWER-HAND FAIL")


def test_compare_refuses_a_figure_that_is_no_power():
    with pytest.raises(CheckError):
        power_hand.compare(0.0, HAND)


def test_gate_area_skips_gates_on_the_given_nets(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        ".subckt cell A B VDD VSS\n"
        "XN1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n"
        "XN2 B CLKC VSS VSS sky130_fd_pr__nfet_01v8_lvt\n+ w=4 l=0.35\n"
        "XP1 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n"
        ".ends\n"
    )
    assert power_hand.gate_area(netlist, ("CLKC",)) == pytest.approx(1.35)
    assert power_hand.gate_area(netlist, ()) == pytest.approx(2.75)


def test_gate_area_fails_on_a_missing_or_garbled_schematic(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        power_hand.gate_area(tmp_path / "none.spice", ())
    netlist = tmp_path / "cell.spice"
    netlist.write_text("XN1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=two l=0.5\n")
    with pytest.raises(CheckError, match="w and l"):
        power_hand.gate_area(netlist, ())
    netlist.write_text("R1 A B 1k\n")
    with pytest.raises(CheckError, match="no transistor"):
        power_hand.gate_area(netlist, ())


def test_hand_figure_of_the_tt_record():
    hand = power_hand.hand_power(*power_hand.read_record(RECORD), 1.2, 5e6)
    # the first pattern set twice and the clamp add about 256 units to the 439 of a single pass
    assert 650 < hand["units"] < 750
    assert hand["vref"] == pytest.approx(hand["units"] * 19.97e-15 * 1.44 * 5e6)
    assert 1e-6 < hand["comparator"] < hand["drivers"] < hand["vref"]


def test_record_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        power_hand.read_record(tmp_path / "none.csv")
    garbled = tmp_path / "record.csv"
    garbled.write_text(RECORD.read_text().replace("attenuation,0.9", "attenuation,zero"))
    with pytest.raises(CheckError, match="unreadable"):
        power_hand.read_record(garbled)
    garbled.write_text("\n".join(line for line in RECORD.read_text().splitlines() if not line.startswith("align")))
    with pytest.raises(CheckError, match="lacks"):
        power_hand.read_record(garbled)


def test_main_fails_without_the_bench_printout(tmp_path):
    assert power_hand.main([str(tmp_path / "command.log"), str(RECORD)]) == 2
