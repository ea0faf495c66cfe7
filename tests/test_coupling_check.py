import pathlib

import pytest

from alrun import tech
from alrun.cells.dac import SAR10_JUMPS
from alrun.checks import CheckError
from alrun.checks.coupling import Report, from_layout, from_netlist, group_units, main
from alrun.route.overlap import Share, worst

CASES = pathlib.Path(__file__).parent / "cases"
NETLIST = CASES / "cdac_example_coupling.sp"
SAR10 = ["--bits", "10", "--jumps", ",".join(str(j) for j in SAR10_JUMPS)]
EXAMPLE = ["--bits", "4", "--jumps", "8,3,2,1,1"]


def verdict(capsys, argv):
    code = main(argv)
    return code, capsys.readouterr().out.splitlines()


# ROUTED DAC
def test_dac_passes_in_area_mode(sar10_dac_gds, capsys):
    code, out = verdict(capsys, [str(sar10_dac_gds), "sar10_dac", *SAR10])
    assert code == 0
    assert out[0].startswith("coupling: area overlaps of sar10_dac")
    assert out[-1] == "COUPLING PASS: every group within 4 fF of its share"


def test_centre_unit_matches_hand_calculation(sar10_dac_gds):
    units = group_units(10, list(SAR10_JUMPS))
    rows = {row.group: row for row in from_layout(sar10_dac_gds, "sar10_dac", units, "TOP")}
    assert len(rows) == 22 and rows["A11"].units == 1

    # only the met3 margin above and below the capm faces the 1.6 um stripe
    expected = 2 * 1.6 * 0.14 * 84.03 / 1000.0
    assert expected == pytest.approx(0.0376, abs=1e-4)
    assert tech.OVERLAP_AF_UM2[("met3", "met4")] == 84.03
    assert rows["A11"].coupling_ff == pytest.approx(expected, rel=0.02)


# LIMIT
@pytest.mark.parametrize("excess, failed", [(4.01, True), (3.99, False), (-4.01, True), (-3.99, False)])
def test_limit_on_the_excess(excess, failed):
    rows = [Share("A2", 3, 10.0 + excess, 10.0), Share("S2", 3, 10.0, 10.0)]
    report = Report("hand rows", "TOP", rows, 4.0)
    assert [row.group for row in report.failures()] == (["A2"] if failed else [])
    assert report.lines()[2].endswith("  FAIL") == failed
    assert report.lines()[-1].startswith("COUPLING FAIL" if failed else "COUPLING PASS")


def test_worst_is_the_largest_excess_in_size():
    high = Share("A3", 2, 2.5, 2.0)
    low = Share("S3", 2, 0.8, 2.0)
    for rows in ([high, low], [low, high]):
        assert worst(rows).group == "S3"
    small = Share("A4", 1, 1.1, 1.0)
    for rows in ([high, small], [small, high]):
        assert worst(rows).group == "A3"


# NETLIST MODE
def test_netlist_sum_and_shares(capsys):
    units = group_units(4, [8, 3, 2, 1, 1])
    assert units == {"A2": 3, "A3": 2, "A4": 1, "A5": 1, "S2": 3, "S3": 2, "S4": 1, "S5": 1, "AU": 1, "SU": 1}

    # C11 between two groups and C12 to VSS do not count
    coupling = {"A2": 1.6, "S2": 1.9, "A3": 0.3, "S3": 0.5, "A4": 0.25, "S4": 0.25, "A5": 0.1 + 0.1, "S5": 0.2, "AU": 1.2, "SU": 0.0}
    total = sum(coupling.values())
    assert total == pytest.approx(6.4)
    rows = from_netlist(NETLIST, units, "TOP")
    assert [row.group for row in rows] == list(units)
    for row in rows:
        assert row.coupling_ff == pytest.approx(coupling[row.group]), row.group
        assert row.share_ff == pytest.approx(0.4 * units[row.group]), row.group
    assert worst(rows).group == "AU" and worst(rows).excess_ff == pytest.approx(0.8)

    code, out = verdict(capsys, ["unused.gds", "cdac_example", *EXAMPLE, "--extracted", str(NETLIST)])
    assert code == 0
    assert out[0] == f"coupling: extracted netlist {NETLIST}, 6.40 fF from the groups to TOP"
    assert out[-2] == "coupling: worst group AU, +0.800 fF against its share"

    code, out = verdict(capsys, ["unused.gds", "cdac_example", *EXAMPLE, "--extracted", str(NETLIST), "--limit-ff", "0.75"])
    assert code == 1
    assert [line.split()[1] for line in out if line.endswith("FAIL")] == ["AU"]
    assert out[-1] == "COUPLING FAIL: 1 groups more than 0.75 fF from their share"


@pytest.mark.parametrize(
    "case, old, new, reason",
    [
        ("missing group", " SU VSS", " VSS", "no net SU"),
        ("garbled value", "300a", "1.2xx", "'1.2xx' has an unknown scale"),
        ("too few fields", "C4 S3 TOP 0.5fF", "C4 S3 TOP", "capacitor line without two nets and a value"),
    ],
)
def test_bad_netlist_cannot_be_judged(tmp_path, capsys, case, old, new, reason):
    text = NETLIST.read_text()
    assert old in text
    netlist = tmp_path / "bad.sp"
    netlist.write_text(text.replace(old, new))
    code, out = verdict(capsys, ["unused.gds", "cdac_example", *EXAMPLE, "--extracted", str(netlist)])
    assert code == 2
    assert out[0].startswith("coupling: error: ") and reason in out[0]
    assert out[-1] == "COUPLING FAIL: the coupling could not be judged"


def test_continued_port_list_is_read(tmp_path):
    netlist = tmp_path / "continued.sp"
    netlist.write_text(NETLIST.read_text().replace(" SU VSS\n", "\n+ SU VSS\n"))
    rows = from_netlist(netlist, group_units(4, [8, 3, 2, 1, 1]), "TOP")
    assert rows[-1].group == "SU" and rows[-1].coupling_ff == 0.0


def test_missing_netlist_cannot_be_judged(tmp_path, capsys):
    with pytest.raises(CheckError, match="not found"):
        from_netlist(tmp_path / "none.sp", group_units(4, [8, 3, 2, 1, 1]), "TOP")
    code, out = verdict(capsys, ["unused.gds", "cdac_example", *EXAMPLE, "--extracted", str(tmp_path / "none.sp")])
    assert code == 2
    assert out[-1] == "COUPLING FAIL: the coupling could not be judged"


# JUMP VECTOR
@pytest.mark.parametrize("jumps", ["8,3,2,1,2", "8,3,2,1", "8,3,x,1,1", ""])
def test_bad_jumps_cannot_be_judged(jumps, capsys):
    code, out = verdict(capsys, ["unused.gds", "cdac_example", "--bits", "4", "--jumps", jumps, "--extracted", str(NETLIST)])
    assert code == 2
    assert out[-1] == "COUPLING FAIL: the coupling could not be judged"


def test_lower_case_internal_nets_are_read(tmp_path):
    # a larger cell's extraction names its internal nets in lower case
    text = NETLIST.read_text()
    body = [line if line.lower().startswith((".subckt", ".ends")) else line.replace("TOP", "top").replace("A2", "a2") for line in text.splitlines()]
    netlist = tmp_path / "lower.sp"
    netlist.write_text("\n".join(body) + "\n")
    units = group_units(4, [8, 3, 2, 1, 1])
    expected = {row.group: row.coupling_ff for row in from_netlist(NETLIST, units, "TOP")}
    rows = from_netlist(netlist, units, "TOP")
    assert {row.group: row.coupling_ff for row in rows} == pytest.approx(expected)
    assert expected["A2"] == pytest.approx(1.6)
