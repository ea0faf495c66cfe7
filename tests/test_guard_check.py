import importlib

import klayout.db as kdb
import pytest

from alrun import tech
from tests.drawing import draw, write_top as write_case
from alrun.checks import CheckError
from alrun.checks.guard import check_layout, main

IMPLANT = {"nfet": "nsdm", "pfet": "psdm", "p+": "psdm", "n+": "nsdm"}


# DRAWING
def frame(x1, y1, x2, y2, width):
    return [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]


def mos(top, kind, x=0.0, y=0.0):
    """One gate of 0.15 x 0.6 um at (x, y); a pfet gets its own nwell."""
    draw(top, "diff", (x - 0.5, y - 0.3, x + 0.5, y + 0.3))
    draw(top, "poly", (x - 0.075, y - 0.5, x + 0.075, y + 0.5))
    draw(top, IMPLANT[kind], (x - 0.625, y - 0.425, x + 0.625, y + 0.425))
    if kind == "pfet":
        draw(top, "nwell", (x - 0.7, y - 0.5, x + 0.7, y + 0.5))


def ring(top, kind, half=2.0, x=0.0, y=0.0, label="auto", layer="met1.pin", gap=False, open_well=False, contact=True):
    """A 0.3 um tap ring of outer half-width half about (x, y), tied up to met1 on its bottom side."""
    x1, y1, x2, y2 = x - half, y - half, x + half, y + half
    sides = frame(x1, y1, x2, y2, 0.3)
    if gap:
        top_side = sides.pop(1)
        sides += [(top_side[0], top_side[1], x - 0.25, top_side[3]), (x + 0.25, top_side[1], top_side[2], top_side[3])]
    draw(top, "tap", *sides)
    draw(top, IMPLANT[kind], *frame(x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125, 0.55))
    if kind == "n+" and open_well:
        draw(top, "nwell", *frame(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2, 0.7))
    elif kind == "n+":
        draw(top, "nwell", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))

    if contact:
        draw(top, "licon", (x - 0.085, y1 + 0.065, x + 0.085, y1 + 0.235))
    draw(top, "li1", (x - 0.3, y1, x + 0.3, y1 + 0.3))
    draw(top, "mcon", (x - 0.085, y1 + 0.065, x + 0.085, y1 + 0.235))
    draw(top, "met1", (x - 0.3, y1, x + 0.3, y1 + 0.3))
    if label == "auto":
        label = "VSS" if kind == "p+" else "VDD"
    for text in [label] if isinstance(label, str) else label or []:
        info = tech.LAYERS[layer]
        top.shapes(top.layout().layer(info.layer, info.datatype)).insert(kdb.DText(text, x, y1 + 0.15))


def write_top(tmp_path, *parts, name="guard_case"):
    return write_case(tmp_path, *parts, name=name)


def nfet_in_vss_ring(top):
    mos(top, "nfet")
    ring(top, "p+")


def fails(report):
    return [line for line in report.lines() if "FAIL" in line]


# PASSING LAYOUTS
def test_nfet_in_vss_ring_passes(tmp_path):
    report = check_layout(write_top(tmp_path, nfet_in_vss_ring), "guard_case")
    assert [d.kind for d in report.devices] == ["nfet"]
    assert report.lines()[0] == "guard: nfet at (0, 0) um  in p+ ring (-2, -2)-(2, 2) um on VSS  pass"
    assert report.lines()[-1] == "GUARD PASS"


def test_pfet_in_vdd_ring_passes(tmp_path):
    report = check_layout(write_top(tmp_path, lambda top: (mos(top, "pfet"), ring(top, "n+"))), "guard_case")
    assert [d.kind for d in report.devices] == ["pfet"]
    assert report.lines()[-1] == "GUARD PASS"


def test_li1_label_and_other_net_names(tmp_path):
    path = write_top(tmp_path, lambda top: (mos(top, "nfet"), ring(top, "p+", label="GND", layer="li1.label")))
    assert not check_layout(path, "guard_case", vss="GND").failures
    assert check_layout(path, "guard_case").failures


def test_nested_rings_pass_when_one_qualifies(tmp_path):
    path = write_top(tmp_path, nfet_in_vss_ring, lambda top: ring(top, "p+", half=4.0, label=None))
    report = check_layout(path, "guard_case")
    assert report.lines()[-1] == "GUARD PASS"
    assert "(-2, -2)-(2, 2)" in report.lines()[0]


def test_multi_finger_island_is_judged_per_gate(tmp_path):
    def fingers(top):
        draw(top, "diff", (-0.8, -0.3, 0.8, 0.3))
        draw(top, "poly", (-0.4, -0.5, -0.25, 0.5), (0.25, -0.5, 0.4, 0.5))
        draw(top, "nsdm", (-0.925, -0.425, 0.925, 0.425))
        ring(top, "p+")

    report = check_layout(write_top(tmp_path, fingers), "guard_case")
    assert len(report.devices) == 2 and not report.failures


# JUDGED FAILURES
def test_ring_with_gap_fails(tmp_path):
    report = check_layout(write_top(tmp_path, lambda top: (mos(top, "nfet"), ring(top, "p+", gap=True))), "guard_case")
    assert fails(report) == ["guard: nfet at (0, 0) um  FAIL: no closed p+ ring around it", "GUARD FAIL: 1 devices without a proper guard ring"]


def test_pfet_in_p_ring_only_fails(tmp_path):
    def pfet_in_p_ring(top):
        mos(top, "pfet")
        ring(top, "p+")

    report = check_layout(write_top(tmp_path, pfet_in_p_ring), "guard_case")
    assert report.devices[0].kind == "pfet"
    assert "in p+ ring (-2, -2)-(2, 2) um only, needs a closed n+ ring" in fails(report)[0]


def test_nfet_in_n_ring_fails(tmp_path):
    # the ring's nwell is a frame, so the nfet inside stays out of nwell
    path = write_top(tmp_path, lambda top: (ring(top, "n+", half=2.5, open_well=True), mos(top, "nfet")))
    report = check_layout(path, "guard_case")
    assert report.devices[0].kind == "nfet"
    assert "in n+ ring (-2.5, -2.5)-(2.5, 2.5) um only, needs a closed p+ ring" in fails(report)[0]


def test_ring_on_other_supply_fails(tmp_path):
    report = check_layout(write_top(tmp_path, lambda top: (mos(top, "nfet"), ring(top, "p+", label="VDD"))), "guard_case")
    assert "FAIL: p+ ring (-2, -2)-(2, 2) um is on net VDD not VSS" in fails(report)[0]


def test_unlabelled_ring_fails(tmp_path):
    report = check_layout(write_top(tmp_path, lambda top: (mos(top, "pfet"), ring(top, "n+", label=None))), "guard_case")
    assert "FAIL: n+ ring (-2, -2)-(2, 2) um is unlabelled" in fails(report)[0]


def test_label_that_never_reaches_the_tap_fails(tmp_path):
    report = check_layout(write_top(tmp_path, lambda top: (mos(top, "nfet"), ring(top, "p+", contact=False))), "guard_case")
    assert "is unlabelled" in fails(report)[0]


def test_ring_closed_only_at_a_corner_fails(tmp_path):
    def pinched(top):
        mos(top, "nfet")
        draw(top, "tap", (-2, -2, 2, -1.7), (1.7, -2, 2, 2), (-2, 1.7, 2, 2), (-2.3, -1.7, -2, 1.7))
        draw(top, "psdm", *frame(-2.5, -2.5, 2.5, 2.5, 0.9))

    report = check_layout(write_top(tmp_path, pinched), "guard_case")
    assert "FAIL: no closed p+ ring around it" in fails(report)[0]


def test_ring_with_two_labels_fails(tmp_path):
    report = check_layout(write_top(tmp_path, lambda top: (mos(top, "nfet"), ring(top, "p+", label=["VSS", "SUB"]))), "guard_case")
    assert "FAIL: p+ ring (-2, -2)-(2, 2) um carries labels SUB, VSS" in fails(report)[0]


@pytest.mark.parametrize("ringed_first", [True, False])
def test_unringed_device_is_the_one_named(tmp_path, ringed_first):
    parts = [nfet_in_vss_ring, lambda top: mos(top, "nfet", x=6.0)]
    report = check_layout(write_top(tmp_path, *(parts if ringed_first else parts[::-1])), "guard_case")
    assert fails(report) == ["guard: nfet at (6, 0) um  FAIL: no closed p+ ring around it", "GUARD FAIL: 1 devices without a proper guard ring"]


def test_gate_without_implant_fails_with_its_position(tmp_path):
    def bare(top):
        ring(top, "p+")
        draw(top, "diff", (0.5, 0.7, 1.5, 1.3))
        draw(top, "poly", (0.925, 0.5, 1.075, 1.5))

    report = check_layout(write_top(tmp_path, bare), "guard_case")
    assert fails(report)[0] == "guard: ?    at (1, 1) um  FAIL: diffusion has no implant"


def test_gate_half_in_nwell_fails(tmp_path):
    def straddle(top):
        mos(top, "nfet")
        ring(top, "p+")
        draw(top, "nwell", (0.0, -1.0, 1.0, 1.0))

    report = check_layout(write_top(tmp_path, straddle), "guard_case")
    assert "(0, 0) um  FAIL: diffusion is partly in nwell" in fails(report)[0]


# INPUT THAT CANNOT BE JUDGED
def test_missing_file_cell_gates_and_garbled_file(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        check_layout(tmp_path / "none.gds", "guard_case")

    path = write_top(tmp_path, nfet_in_vss_ring)
    with pytest.raises(CheckError, match="cell guard_other not in"):
        check_layout(path, "guard_other")

    apart = write_top(tmp_path, lambda top: (draw(top, "diff", (0, 0, 1, 1)), draw(top, "poly", (2, 0, 2.15, 1)), ring(top, "p+", half=4)), name="apart")
    with pytest.raises(CheckError, match="no MOS gate"):
        check_layout(apart, "apart")

    no_poly = write_top(tmp_path, lambda top: (draw(top, "diff", (0, 0, 1, 1)), ring(top, "p+", half=4)), name="no_poly")
    with pytest.raises(CheckError, match=r"no poly layer \(66/20\)"):
        check_layout(no_poly, "no_poly")

    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n")
    with pytest.raises(CheckError, match="cannot be read"):
        check_layout(garbled, "guard_case")


# COMMAND LINE
def test_command_line_verdicts(tmp_path, capsys):
    good = write_top(tmp_path, nfet_in_vss_ring)
    assert main([str(good), "guard_case"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "GUARD PASS"
    assert main([str(good), "guard_case", "--vss", "GND"]) == 1
    assert "is on net VSS not GND" in capsys.readouterr().out

    bad = write_top(tmp_path, lambda top: (mos(top, "pfet"), ring(top, "n+", label="VSS")), name="bad")
    assert main([str(bad), "bad"]) == 1
    assert main([str(bad), "bad", "--vdd", "VSS"]) == 0
    capsys.readouterr()

    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a stream file\n")
    no_gate = write_top(tmp_path, lambda top: ring(top, "p+"), name="no_gate")
    for argv in ([str(tmp_path / "none.gds"), "guard_case"], [str(good), "guard_other"], [str(no_gate), "no_gate"], [str(garbled), "guard_case"]):
        assert main(argv) == 2
        out = capsys.readouterr().out.splitlines()
        assert out[0].startswith("guard: error: ")
        assert out[-1] == "GUARD FAIL: the layout could not be judged"


# TEST CELLS
@pytest.mark.parametrize("name", ["nfet_finger", "pfet_finger", "abba_pair", "nmos_mirror"])
def test_test_cells_pass(write, name):
    testcells = importlib.import_module("alrun.cells.testcells")
    report = check_layout(write(getattr(testcells, name)), name)
    assert report.devices
    assert report.lines()[-1] == "GUARD PASS", "\n".join(report.lines())


# WELLS OFF VDD
def test_pfet_ring_on_a_named_well_passes(tmp_path):
    path = write_top(tmp_path, lambda top: (mos(top, "pfet"), ring(top, "n+", label="CT")))
    assert not check_layout(path, "guard_case", wells=("CT", "X")).failures
    assert not check_layout(path, "guard_case", wells=("X", "CT")).failures


def test_pfet_ring_on_an_unnamed_well_fails(tmp_path):
    path = write_top(tmp_path, lambda top: (mos(top, "pfet"), ring(top, "n+", label="CT")))
    report = check_layout(path, "guard_case", wells=("X",))
    assert "is on net CT not VDD or X" in fails(report)[0]
    assert check_layout(path, "guard_case").failures


def test_named_well_does_not_pass_an_nfet_ring(tmp_path):
    path = write_top(tmp_path, lambda top: (mos(top, "nfet"), ring(top, "p+", label="CT")))
    assert check_layout(path, "guard_case", wells=("CT",)).failures


def test_wells_option_reaches_the_check(tmp_path, capsys):
    path = write_top(tmp_path, lambda top: (mos(top, "pfet"), ring(top, "n+", label="CT")))
    assert main([str(path), "guard_case", "--wells", "CT"]) == 0
    assert main([str(path), "guard_case"]) != 0


# LISTED MISSES (doc/misses.rst)
@pytest.mark.xfail(strict=True, reason="listed miss: a pfet in its own floating well inside an n+ ring on VDD passes")
def test_pfet_in_a_floating_well_island_fails(tmp_path):
    # The ring's well is a frame, so the pfet's own well (drawn by mos) is a separate island that
    # nothing ties to VDD.
    path = write_top(tmp_path, lambda top: (ring(top, "n+", half=2.5, open_well=True), mos(top, "pfet")))
    report = check_layout(path, "guard_case")
    assert report.devices[0].kind == "pfet"
    assert report.failures


@pytest.mark.xfail(strict=True, reason="listed miss: a ring labelled on met2 through a via counts as unlabelled")
def test_ring_labelled_on_met2_passes(tmp_path):
    def met2_label(top):
        mos(top, "nfet")
        ring(top, "p+", label=None)
        draw(top, "via", (-0.075, -1.925, 0.075, -1.775))
        draw(top, "met2", (-0.3, -2.0, 0.3, -1.7))
        info = tech.LAYERS["met2.pin"]
        top.shapes(top.layout().layer(info.layer, info.datatype)).insert(kdb.DText("VSS", 0.0, -1.85))

    report = check_layout(write_top(tmp_path, met2_label), "guard_case")
    assert report.lines()[-1] == "GUARD PASS", "\n".join(report.lines())
