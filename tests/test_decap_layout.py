import importlib
import pathlib
import sys
from collections import Counter

import klayout.db as kdb
import pytest

from alrun import tech
from alrun.cells.decap import MAX_HEIGHT, SIZES, check_sizes, vcm_decap
from alrun.checks.guard import check_layout
from alrun.spice import SpiceError, joined_lines
from tests.drawing import drawn_gates, schematic_devices
from tests.test_mos import fresh_layout, region
from tests.test_sar_comparator_layout import port_texts

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
tool = importlib.import_module("decap_schematic")


@pytest.fixture(scope="module")
def built():
    layout = fresh_layout()
    return layout, vcm_decap(layout)


def outline(layout, cell):
    """The ring's outer edge, which the met4 sheet covers."""
    return region(layout, cell, "met4").merged().bbox().to_dtype(layout.dbu)


# SCHEMATIC
def test_the_tool_writes_the_committed_schematic(tmp_path):
    target = tmp_path / "vcm_decap.spice"
    assert tool.main([str(target)]) == 0
    assert target.read_text() == (ROOT / "cells" / "vcm_decap.spice").read_text()


def test_schematic_holds_one_instance_for_each_finger_and_square():
    mos, side, count = check_sizes(SIZES)
    path = ROOT / "cells" / "vcm_decap.spice"
    devices = schematic_devices(path)
    assert devices["XC"] == [("nfet", mos.w, mos.l)] * mos.fingers
    squares = []
    for _, line in joined_lines(path.read_text()):
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            assert fields[1:4] == ["VCM", "VSS", tool.MIM]
            values = dict(field.split("=") for field in fields[4:])
            squares.append((float(values["w"]), float(values["l"])))
    assert squares == [(side, side)] * count
    assert " m=" not in path.read_text()


def point(corner, fast_ff, slow_ff=110.0):
    return tool.Point(corner, 10.0, 1.5, slow_ff * 1e-15, fast_ff * 1e-15)


def test_totals_pass_just_over_the_target_and_refuse_just_under():
    fingers = 200
    exact = tool.TARGET_PF * 1e3 / fingers  # fF a finger
    good = {corner: point(corner, exact * 1.001) for corner in tool.CORNERS}
    assert min(tool.totals(good, fingers).values()) == pytest.approx(tool.TARGET_PF * 1.001)
    short = dict(good, ss_cold=point("ss_cold", exact * 0.999))
    with pytest.raises(ValueError, match="at ss_cold, under 20.0 pF"):
        tool.totals(short, fingers)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_totals_name_the_worst_corner_in_either_order(order):
    low, high = order
    points = {low: point(low, 90.0), high: point(high, 95.0), "ss_cold": point("ss_cold", 120.0)}
    with pytest.raises(ValueError, match=f"at {low},"):
        tool.totals(points, 200)


@pytest.mark.parametrize(
    "output, message",
    [
        ("slow = 1.1e-13\n", "printed no fast"),
        ("", "printed no slow, fast"),
        ("slow = 1.1e-13\nfast = 1.2.3e-13\n", "unreadable fast"),
    ],
)
def test_characterise_refuses_missing_or_garbled_output(monkeypatch, tmp_path, output, message):
    monkeypatch.setattr(tool, "run_ngspice", lambda deck, workdir, stem: output)
    with pytest.raises(SpiceError, match=message):
        tool.characterise("tt", 10.0, 1.5, tmp_path)


def test_garbled_lengths_fail(capsys):
    assert tool.main(["--lengths", "1,two"]) == 1
    assert tool.main(["--lengths", "1,-2"]) == 1


# LAYOUT
def test_gates_match_the_size_table(built):
    mos, _, _ = check_sizes(SIZES)
    assert drawn_gates(*built) == {("nfet", mos.w, mos.l): mos.fingers}


def test_mim_squares_match_the_size_table(built):
    layout, cell = built
    _, side, count = check_sizes(SIZES)
    squares = Counter()
    for polygon in region(layout, cell, "capm").merged().each():
        assert polygon.is_box()
        box = polygon.bbox().to_dtype(layout.dbu)
        squares[(round(box.width(), 3), round(box.height(), 3))] += 1
    assert squares == {(side, side): count}


def test_ports_are_labelled_on_the_lower_edge(built):
    layout, cell = built
    texts = port_texts(layout, cell)
    assert Counter(text for text, _, _ in texts) == Counter({"VCM": 1, "VSS": 1})
    edge = outline(layout, cell)
    assert {text: metal for text, metal, _ in texts} == {"VCM": "met4", "VSS": "met1"}
    for text, metal, point in texts:
        assert point.y * layout.dbu < edge.bottom + 1.0, f"{text} is not on the lower edge"
        under = region(layout, cell, metal) & kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        assert not under.is_empty(), f"{text} is not on {metal}"
    pins = region(layout, cell, "met4.pin").merged()
    assert pins.bbox().to_dtype(layout.dbu).width() >= 2.0


def test_vcm_met4_runs_along_the_lower_edge(built):
    layout, cell = built
    edge = outline(layout, cell)
    strip = kdb.DBox(edge.left, edge.bottom, edge.right, edge.bottom + 1.0).to_itype(layout.dbu)
    assert (kdb.Region(strip) - region(layout, cell, "met4")).is_empty()


def test_outline_is_about_twice_as_wide_as_tall(built):
    edge = outline(*built)
    assert edge.height() <= MAX_HEIGHT
    assert 1.8 <= edge.width() / edge.height() <= 2.2


def test_nothing_is_drawn_above_met4(built):
    layout, cell = built
    for name in ("via4", "met5", "met5.pin", "met5.label"):
        assert region(layout, cell, name).is_empty(), name


def test_every_gate_sits_in_a_p_ring_on_vss(built, tmp_path):
    layout, _ = built
    path = tmp_path / "vcm_decap.gds"
    layout.write(str(path))
    report = check_layout(path, "vcm_decap")
    assert report.devices and not report.failures


# REFUSED TABLES
@pytest.mark.parametrize(
    "change, message",
    [
        ({"XC": (10.5, 212, 0.3)}, "XC: L = 0.3 um is under"),
        ({"XC": (10.5, 0, 1.5)}, "XC: 0 fingers"),
        ({"XC": (10.5, 212)}, "XC: .* is not"),
        ({"XC": (0.3, 212, 1.5)}, "XC: W = 0.3 um is under"),
        ({"XC": (30.0, 24, 1.5)}, "XC: fingers of 30.0 um are too wide"),
        ({"XC": (10.5, 211, 1.5)}, "XC: 211 fingers in 1 rows"),
        ({"XM": (22.3, 0)}, "XM: 0 squares"),
        ({"XM": (1.9, 8)}, "XM: a side of 1.9 um is outside"),
        ({"XM": (30.5, 8)}, "XM: a side of 30.5 um is outside"),
        ({"XM": (22.302, 8)}, "XM: .* off the"),
        ({"XM": (24.0, 8)}, "XM: 8 squares of 24.0 um do not fit"),
        ({"XQ": (1.0, 1)}, "unknown \\['XQ'\\]"),
    ],
)
def test_undrawable_sizes_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        vcm_decap(fresh_layout(), {**SIZES, **change})


def test_the_table_draws_at_the_edge_of_its_limits():
    layout = fresh_layout()
    vcm_decap(layout, {"XC": (10.5, 212, 0.35), "XM": (2.0, 8)})
    assert drawn_gates(layout, layout.top_cell()) == {("nfet", 10.5, 0.35): 212}
