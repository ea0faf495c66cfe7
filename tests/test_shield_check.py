import random
import re

import klayout.db as kdb
import pytest

from alrun import tech
from tests.drawing import draw, write_top as write_case
from alrun.cells.dac import SHIELD_OVERLAP
from alrun.checks.shield import check_layout, main

PIECE = re.compile(r"shield: (met\d) of TOP uncovered at \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\), ([\d.]+) um2")


# DRAWING
def text(top, name, string, x, y):
    info = tech.LAYERS[name]
    top.shapes(top.layout().layer(info.layer, info.datatype)).insert(kdb.DText(string, x, y))


def write_top(tmp_path, *parts, name="shield_case"):
    return write_case(tmp_path, *parts, name=name)


def unit(top, via=True):
    """A 3 x 3 um capm on its met3 plate, tied up to met4 by one via3."""
    draw(top, "met3", (-0.14, -0.14, 3.14, 3.14))
    draw(top, "capm", (0, 0, 3, 3))
    if via:
        draw(top, "via3", (1.4, 1.4, 1.6, 1.6))


def wire(end=10.0, net="TOP"):
    """A 0.6 um met4 wire from the middle of the unit out to x = end."""
    def part(top):
        draw(top, "met4", (1.2, 1.2, end, 1.8))
        if net:
            text(top, "met4.label", net, end - 0.3, 1.5)
    return part


def shield(left, right, net="VSS"):
    def part(top):
        draw(top, "met5", (left, 0.5, right, 2.5))
        if net:
            text(top, "met5.pin", net, (left + right) / 2, 1.5)
    return part


def verdict(capsys, argv):
    code = main(argv)
    return code, capsys.readouterr().out.splitlines()


# ROUTED DAC
def test_dac_passes(sar10_dac_gds, capsys):
    code, out = verdict(capsys, [str(sar10_dac_gds), "sar10_dac"])
    assert code == 0
    assert out[-1] == "SHIELD PASS: every TOP wire outside the units lies under met5 on VSS"


def test_dac_without_one_strip_fails_in_that_gap(sar10_dac_gds, tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(str(sar10_dac_gds))
    cell = layout.cell("sar10_dac")
    met5 = cell.shapes(layout.find_layer(tech.LAYERS["met5"].layer, tech.LAYERS["met5"].datatype))
    strips = sorted(met5.each(), key=lambda shape: shape.dbox.bottom)[:-1]  # the last is the cover over the top row
    victim = strips[len(strips) // 2]
    gap = victim.dbox
    met5.erase(victim)
    path = tmp_path / "sar10_dac_cut.gds"
    layout.write(str(path))

    code, out = verdict(capsys, [str(path), "sar10_dac"])
    assert code == 1
    assert out[-1].startswith("SHIELD FAIL: 32 pieces of TOP wiring")
    pieces = [PIECE.match(line) for line in out if "uncovered at" in line]
    assert len(pieces) == 5 and all(pieces)
    for piece in pieces:
        left, bottom, right, top = (float(piece.group(k)) for k in range(2, 6))
        assert piece.group(1) == "met4"
        assert gap.left <= left < right <= gap.right
        assert bottom == pytest.approx(gap.bottom + SHIELD_OVERLAP)
        assert top == pytest.approx(gap.top - SHIELD_OVERLAP)


# HAND-DRAWN UNIT
def test_stretch_beyond_the_shield_fails_with_its_area(tmp_path, capsys):
    path = write_top(tmp_path, unit, wire(10.0), shield(2.5, 8.0))
    report = check_layout(path, "shield_case")
    assert report.wire_um2 == pytest.approx((10.0 - 3.0) * 0.6)
    [(layer, box, area)] = report.uncovered
    assert layer == "met4"
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((8.0, 1.2, 10.0, 1.8))
    assert area == pytest.approx(2.0 * 0.6)

    code, out = verdict(capsys, [str(path), "shield_case"])
    assert code == 1
    assert out[-1] == "SHIELD FAIL: 1 pieces of TOP wiring (1.2000 um2) not under met5 on VSS"


def test_full_shield_passes(tmp_path, capsys):
    path = write_top(tmp_path, unit, wire(10.0), shield(2.5, 11.0))
    code, out = verdict(capsys, [str(path), "shield_case"])
    assert code == 0
    assert out[-1].startswith("SHIELD PASS")


def test_met5_on_another_net_does_not_shield(tmp_path, capsys):
    path = write_top(tmp_path, unit, wire(10.0), shield(2.5, 7.0), shield(7.5, 11.0, net="GND"))
    [(layer, box, area)] = check_layout(path, "shield_case").uncovered
    assert layer == "met4" and (box.left, box.right) == pytest.approx((7.0, 10.0))
    assert area == pytest.approx(3.0 * 0.6)

    assert verdict(capsys, [str(path), "shield_case"])[0] == 1
    assert verdict(capsys, [str(path), "shield_case", "--vss", "GND"])[0] == 1


def test_top_plate_wire_on_met5_fails(tmp_path, capsys):
    def lift(top):
        draw(top, "via4", (1.3, 1.3, 1.7, 1.7))
        draw(top, "met5", (-5.0, 1.0, 2.0, 2.0))

    path = write_top(tmp_path, unit, wire(10.0), shield(2.5, 11.0), lift)
    # the met5 over the capm belongs to the unit, so only the part left of x = 0 counts
    [(layer, box, area)] = check_layout(path, "shield_case").uncovered
    assert layer == "met5" and (box.left, box.right) == pytest.approx((-5.0, 0.0))
    assert area == pytest.approx(5.0)

    code, out = verdict(capsys, [str(path), "shield_case"])
    assert code == 1
    assert out[-1].startswith("SHIELD FAIL: 1 pieces")


# INPUT THAT CANNOT BE JUDGED
def test_garbled_input_cannot_be_judged(tmp_path, capsys):
    noise = tmp_path / "noise.gds"
    rng = random.Random(130)
    noise.write_text("".join(rng.choice("abcdefghijklmnopqrstuvwxyz0123456789 .;()\n") for _ in range(4000)))
    good = write_top(tmp_path, unit, wire(10.0), shield(2.5, 11.0))
    cases = {
        "noise": ([str(noise), "shield_case"], "cannot be read"),
        "missing file": ([str(tmp_path / "none.gds"), "shield_case"], "not found"),
        "missing cell": ([str(good), "shield_other"], "cell shield_other not in"),
        "no TOP label": ([str(write_top(tmp_path, unit, wire(10.0, net=None), shield(2.5, 11.0), name="no_top")), "no_top"], "no net labelled TOP"),
        "no VSS": ([str(write_top(tmp_path, unit, wire(10.0), shield(2.5, 11.0, net="GND"), name="no_vss")), "no_vss"], "no net labelled VSS"),
        "no capm": ([str(write_top(tmp_path, lambda top: unit(top, via=False), wire(10.0), shield(2.5, 11.0), name="no_capm")), "no_capm"], "net TOP has no capm"),
    }
    for case, (argv, reason) in cases.items():
        code, out = verdict(capsys, argv)
        assert code == 2, case
        assert out[0].startswith("shield: error: ") and reason in out[0], case
        assert out[-1] == "SHIELD FAIL: the layout could not be judged", case


# NETS WITH MORE THAN ONE LABEL
def test_top_plate_net_with_a_second_label_is_found(tmp_path, capsys):
    def second(top):
        text(top, "met4.label", "INP", 9.0, 1.5)

    path = write_top(tmp_path, unit, wire(10.0), shield(2.5, 11.0), second)
    code, out = verdict(capsys, [str(path), "shield_case"])
    assert code == 0
    assert out[-1].startswith("SHIELD PASS")

    path = write_top(tmp_path, unit, wire(10.0), shield(2.5, 8.0), second, name="shield_short")
    assert verdict(capsys, [str(path), "shield_short"])[0] == 1


def test_separate_pieces_of_one_label_are_judged_as_one_net(tmp_path, capsys):
    def apart(top):
        draw(top, "met4", (20.0, 1.2, 22.0, 1.8))
        text(top, "met4.label", "TOP", 21.0, 1.5)

    path = write_top(tmp_path, unit, wire(10.0), shield(2.5, 11.0), apart, name="two_top")
    [(layer, box, area)] = check_layout(path, "two_top").uncovered
    assert layer == "met4" and (box.left, box.right) == pytest.approx((20.0, 22.0))
    assert verdict(capsys, [str(path), "two_top"])[0] == 1


def test_top_plate_and_shield_on_one_net_cannot_be_judged(tmp_path, capsys):
    def joined(top):
        text(top, "met4.label", "VSS", 9.0, 1.5)

    path = write_top(tmp_path, unit, wire(10.0), shield(2.5, 11.0), joined, name="top_vss")
    code, out = verdict(capsys, [str(path), "top_vss"])
    assert code == 2
    assert "label VSS sits on 2 separate nets (TOP,VSS, VSS)" in out[0]
