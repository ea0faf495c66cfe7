import pathlib
from collections import Counter

import klayout.db as kdb
import pytest

from alrun import tech
from alrun.cells.bootstrap import PFETS, SIZES, TOP_SWITCH, Size, bootstrap, top_switch
from tests.drawing import drawn_gates, schematic_devices
from tests.test_mos import fresh_layout, region
from tests.test_sar_comparator_layout import port_texts

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORTS = {
    "bootstrap": ("IN", "EN", "BOOT", "VDD", "VSS"),
    "top_switch": ("TOP", "VCM", "BOOT", "VSS"),
}
CONDUCTORS = ("sd", "tap", "poly", "li1", "met1", "met2", "met3", "met4")
CUTS = (("licon", ("sd", "tap", "poly"), "li1"), ("mcon", ("li1",), "met1"), ("via", ("met1",), "met2"), ("via2", ("met2",), "met3"), ("via3", ("met3",), "met4"))


@pytest.fixture(scope="module")
def built():
    cells = {}
    for generator in (bootstrap, top_switch):
        layout = fresh_layout()
        cells[generator.__name__] = (layout, generator(layout))
    return cells


def kind_of(name):
    return "pfet" if name in PFETS else "nfet"


def connectivity(layout, cell):
    """Nets from diffusion and poly up to met4, named by the texts on met1 to met4."""
    shapes = {name: region(layout, cell, name) for name in CONDUCTORS[1:] + tuple(cut for cut, _, _ in CUTS)}
    shapes["sd"] = region(layout, cell, "diff") - shapes["poly"]
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    for name, shape in shapes.items():
        extractor.register(shape, name)
        extractor.connect(shape)
    for cut, below, above in CUTS:
        for name in below + (above,):
            extractor.connect(shapes[cut], shapes[name])
    for metal in ("met1", "met2", "met3", "met4"):
        for purpose in ("label", "pin"):
            info = tech.LAYERS[f"{metal}.{purpose}"]
            index = layout.find_layer(info.layer, info.datatype)
            if index is not None:
                extractor.connect(shapes[metal], extractor.make_text_layer(index, f"{metal}_{purpose}"))
    extractor.extract_netlist()
    return extractor, shapes


def nets_in(extractor, shapes, layer, area):
    names = set()
    for box in (shapes[layer] & area).each():
        net = extractor.probe_net(shapes[layer], box.bbox().center())
        names.add(net.name if net is not None else None)
    return names


@pytest.mark.parametrize("name", PORTS)
def test_every_port_is_labelled_once_on_metal(built, name):
    layout, cell = built[name]
    texts = port_texts(layout, cell)
    assert Counter(text for text, _, _ in texts) == Counter(PORTS[name])
    for text, metal, point in texts:
        under = region(layout, cell, metal) & kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        assert not under.is_empty(), f"{text} is not on {metal}"


def test_size_table_matches_the_schematic():
    devices = schematic_devices(ROOT / "cells" / "bootstrap.spice")
    assert set(devices) == set(SIZES)
    for name, fingers in devices.items():
        size = Size(*SIZES[name])
        assert set(fingers) == {(kind_of(name), size.w, size.l)}, name
        assert len(fingers) == size.fingers, name
    w, count = TOP_SWITCH
    assert schematic_devices(ROOT / "cells" / "top_switch.spice") == {"XS": [("nfet", w, 0.35)] * count}


def test_gates_match_the_size_table(built):
    expected = Counter()
    for name, entry in SIZES.items():
        size = Size(*entry)
        expected[(kind_of(name), size.w, size.l)] += size.fingers
    assert drawn_gates(*built["bootstrap"]) == expected
    w, count = TOP_SWITCH
    assert drawn_gates(*built["top_switch"]) == {("nfet", w, 0.35): count}


def test_wells_keep_the_nwell_space(built):
    layout, cell = built["bootstrap"]
    wells = list(region(layout, cell, "nwell").merged().each())
    assert len(wells) == 3  # capacitor, XP3 and XP2, the other pfets
    space = int(round(1.27 / layout.dbu))
    for i, well in enumerate(wells):
        for other in wells[i + 1 :]:
            assert kdb.Region(well).separation_check(kdb.Region(other), space).is_empty()


def test_each_well_is_tied_to_its_own_net(built):
    layout, cell = built["bootstrap"]
    extractor, shapes = connectivity(layout, cell)
    wells = region(layout, cell, "nwell").merged().each()
    tied = sorted(sorted(nets_in(extractor, shapes, "tap", kdb.Region(well))) for well in wells)
    assert tied == [["CT"], ["VDD"], ["X"]]


def test_boost_capacitor_has_its_gates_on_ct_and_the_rest_on_x(built):
    layout, cell = built["bootstrap"]
    extractor, shapes = connectivity(layout, cell)
    well = kdb.Region(max(region(layout, cell, "nwell").merged().each(), key=lambda well: well.area()))
    assert nets_in(extractor, shapes, "poly", well) == {"CT"}
    assert nets_in(extractor, shapes, "sd", well) == {"X"}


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


@pytest.mark.parametrize(
    "change",
    [
        {"XP3": (5.0, 2)},
        {"XP3": (5.0, 4)},
        {"XN9": (4.0, 3), "XN8": (4.0, 5)},
        {"XC": (8.0, 48, 5.0)},
        {"XIN": (1.0, 3), "XEN": (2.0, 2), "XDN": (0.42, 1), "XDP": (0.84, 2)},
    ],
)
def test_nearby_sizes_are_drawn(change):
    layout = fresh_layout()
    cell = bootstrap(layout, {**SIZES, **change})
    assert not cell.dbbox().empty()
