import pathlib
from collections import Counter

import klayout.db as kdb
import pytest

from alrun import tech
from alrun.cells.comparator import SIZES, Size, sar_comparator
from tests.drawing import drawn_gates, schematic_devices
from tests.test_mos import fresh_layout, region

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORTS = ("INP", "INN", "CLKC", "OUTP", "OUTN", "VDD", "VSS")
PFETS = {"XPA", "XPB", "XRA", "XRB", "XRC", "XRD", "XBAP", "XBBP", "XLAP", "XLBP", "XLAQ", "XLBQ"}


@pytest.fixture(scope="module")
def built():
    layout = fresh_layout()
    return layout, sar_comparator(layout)


def port_texts(layout, cell):
    """Every text on a metal pin layer of the top cell, as (name, metal, point)."""
    found = []
    for metal in tech.METALS:
        info = tech.LAYERS[f"{metal}.pin"]
        index = layout.find_layer(info.layer, info.datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            found.append((shape.text.string, metal, shape.text.trans.disp))
    return found


def kind_of(name):
    return "pfet" if name in PFETS else "nfet"


def test_every_port_is_labelled_once_on_metal(built):
    layout, cell = built
    texts = port_texts(layout, cell)
    assert Counter(name for name, _, _ in texts) == Counter(PORTS)
    for name, metal, point in texts:
        under = region(layout, cell, metal) & kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        assert not under.is_empty(), f"{name} is not on {metal}"


def test_gates_match_the_size_table(built):
    layout, cell = built
    expected = Counter()
    for name, entry in SIZES.items():
        size = Size(*entry)
        expected[(kind_of(name), size.w, size.l)] += size.fingers
    pair = Size(*SIZES["XIA"])
    expected[("nfet", pair.w, pair.l)] += 2  # end dummies of the ABBA pair

    assert drawn_gates(layout, cell) == expected


def test_schematic_has_the_sizes_of_the_table():
    devices = schematic_devices(ROOT / "cells" / "sar_comparator.spice", suffix=r"\d+$")
    assert set(devices) == set(SIZES)
    for name, fingers in devices.items():
        size = Size(*SIZES[name])
        assert set(fingers) == {(kind_of(name), size.w, size.l)}, name
        assert len(fingers) == size.fingers, name


def test_front_end_is_mirror_symmetric(built):
    layout, cell = built
    mirror = kdb.Trans(kdb.Trans.M90, 0, 0)
    for name in ("diff", "poly", "licon", "li1", "met1"):
        shapes = region(layout, cell, name).merged()
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), name


@pytest.mark.parametrize(
    "change, message",
    [
        ({"XNA": (0.4, 2), "XNB": (0.4, 2)}, "XNA: W = 0.4 um is under"),
        ({"XIA": (2.0, 6), "XIB": (2.0, 6)}, "multiple of 4"),
        ({"XIA": (1.0, 8), "XIB": (1.0, 8)}, "too narrow"),
        ({"XPA": (0.5, 2), "XPB": (0.5, 4)}, "XPA .* and XPB .* differ"),
        ({"XCA": (4.0, 1, 5.5), "XCB": (4.0, 1, 6.0)}, "XCA .* and XCB .* differ"),
        ({"XCA": (4.0, 1, 5.5, 2), "XCB": (4.0, 1, 5.5, 2)}, "XCA: .* is not"),
        ({"XT": (2.0, 0)}, "XT: 0 fingers"),
        ({"XT": (20.0, 7)}, "XT: .* must be even"),
    ],
)
def test_undrawable_sizes_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        sar_comparator(fresh_layout(), {**SIZES, **change})


@pytest.mark.parametrize("change", [{"XIA": (20.0, 12), "XIB": (20.0, 12)}, {"XCA": (4.0, 1, 4.0), "XCB": (4.0, 1, 4.0)}, {"XCA": (4.0, 1, 7.0), "XCB": (4.0, 1, 7.0)}])
def test_nearby_sizes_are_drawn(change):
    layout = fresh_layout()
    cell = sar_comparator(layout, {**SIZES, **change})
    assert not cell.dbbox().empty()
