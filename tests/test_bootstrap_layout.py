import pathlib
import re
from collections import Counter, defaultdict

import klayout.db as kdb
import pytest

from alrun import tech
from alrun.cells.bootstrap import PFETS, SIZES, TOP_SWITCH, Size, bootstrap, top_switch
from alrun.spice import joined_lines
from tests.test_mos import fresh_layout, region
from tests.test_sar_comparator_layout import port_texts

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORTS = {
    "bootstrap": ("IN", "EN", "BOOT", "VDD", "VSS"),
    "top_switch": ("TOP", "VCM", "BOOT", "VSS"),
}


@pytest.fixture(scope="module")
def built():
    cells = {}
    for generator in (bootstrap, top_switch):
        layout = fresh_layout()
        cells[generator.__name__] = (layout, generator(layout))
    return cells


def schematic_devices(name):
    """Fingers of every device of a committed schematic, as name: [(kind, w, l)]."""
    devices = defaultdict(list)
    for _, line in joined_lines((ROOT / "cells" / f"{name}.spice").read_text()):
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=") for field in fields if "=" in field)
        kind = "pfet" if "pfet" in fields[5] else "nfet"
        devices[re.sub(r"_\d+$", "", fields[0])].append((kind, float(values["w"]), float(values["l"])))
    return devices


def drawn_gates(layout, cell):
    nwell = region(layout, cell, "nwell")
    found = Counter()
    for polygon in (region(layout, cell, "poly") & region(layout, cell, "diff")).merged().each():
        kind = "nfet" if (kdb.Region(polygon) & nwell).is_empty() else "pfet"
        box = polygon.bbox().to_dtype(layout.dbu)
        found[(kind, round(box.height(), 3), round(box.width(), 3))] += 1
    return found


def kind_of(name):
    return "pfet" if name in PFETS else "nfet"


@pytest.mark.parametrize("name", PORTS)
def test_every_port_is_labelled_once_on_metal(built, name):
    layout, cell = built[name]
    texts = port_texts(layout, cell)
    assert Counter(text for text, _, _ in texts) == Counter(PORTS[name])
    for text, metal, point in texts:
        under = region(layout, cell, metal) & kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        assert not under.is_empty(), f"{text} is not on {metal}"


def test_size_table_matches_the_schematic():
    devices = schematic_devices("bootstrap")
    assert set(devices) == set(SIZES)
    for name, fingers in devices.items():
        size = Size(*SIZES[name])
        assert set(fingers) == {(kind_of(name), size.w, size.l)}, name
        assert len(fingers) == size.fingers, name
    w, count = TOP_SWITCH
    assert schematic_devices("top_switch") == {"XS": [("nfet", w, 0.35)] * count}


def test_gates_match_the_size_table(built):
    expected = Counter()
    for name, entry in SIZES.items():
        size = Size(*entry)
        expected[(kind_of(name), size.w, size.l)] += size.fingers
    assert drawn_gates(*built["bootstrap"]) == expected
    w, count = TOP_SWITCH
    assert drawn_gates(*built["top_switch"]) == {("nfet", w, 0.35): count}


def test_wells_of_ct_and_vdd_keep_the_nwell_space(built):
    layout, cell = built["bootstrap"]
    wells = list(region(layout, cell, "nwell").merged().each())
    assert len(wells) == 3  # capacitor, XP3 and XP2, XP7 and XIP
    space = int(round(1.27 / layout.dbu))
    for i, well in enumerate(wells):
        for other in wells[i + 1 :]:
            assert kdb.Region(well).separation_check(kdb.Region(other), space).is_empty()


@pytest.mark.parametrize(
    "change, message",
    [
        ({"XP2": (4.0, 2)}, "XP3 .* and XP2 .* differ"),
        ({"XN5": (1.0, 1, 0.5)}, "XN5 .* and XN6 .* differ"),
        ({"XN9": (5.0, 4, 0.3), "XN8": (5.0, 4, 0.3)}, "XN9: L = 0.3 um is under"),
        ({"XC": (10.0, 40, 6.0, 1)}, "XC: .* is not"),
        ({"XIN": (1.0, 0)}, "XIN: 0 fingers"),
        ({"XIP": (0.3, 1)}, "XIP: W = 0.3 um is under"),
        ({"XQ": (1.0, 1)}, "unknown \\['XQ'\\]"),
    ],
)
def test_undrawable_sizes_are_refused(change, message):
    with pytest.raises(ValueError, match=message):
        bootstrap(fresh_layout(), {**SIZES, **change})


def test_undrawable_top_switch_is_refused():
    with pytest.raises(ValueError, match="XS: W = 0.3 um is under"):
        top_switch(fresh_layout(), (0.3, 8))


@pytest.mark.parametrize("change", [{"XP3": (5.0, 6)}, {"XN9": (4.0, 3), "XN8": (4.0, 5)}, {"XC": (8.0, 48, 5.0)}])
def test_nearby_sizes_are_drawn(change):
    layout = fresh_layout()
    cell = bootstrap(layout, {**SIZES, **change})
    assert not cell.dbbox().empty()
