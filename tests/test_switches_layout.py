import importlib.util
import pathlib
from collections import Counter

import klayout.db as kdb
import pytest

from alrun.cells import switches
from alrun.cells.switches import ROW, SIZES, check_sizes, control, sar10_switches, units
from alrun.spice import subckt_ports
from tests.drawing import drawn_gates, schematic_devices
from tests.test_mos import fresh_layout, region
from tests.test_sar_comparator_layout import port_texts

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "sar10_switches.spice"
DAC_WIDTH = 168.6  # sar10_dac


@pytest.fixture(scope="module")
def built():
    layout = fresh_layout()
    return layout, sar10_switches(layout)


@pytest.fixture(scope="module")
def tool():
    spec = importlib.util.spec_from_file_location("switches_schematic", ROOT / "tools" / "switches_schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table_devices():
    """The same, from the generator's tables."""
    table = check_sizes(SIZES)
    devices = {}

    def inverter(name, sizes, l=0.35):
        devices[f"{name}P"] = ("pfet", sizes[0], l, 1)
        devices[f"{name}N"] = ("nfet", sizes[1], l, 1)

    def gate(name, sizes):
        for half in "AB":
            devices[f"{name}P{half}"] = ("pfet", sizes[0], 0.35, 1)
            devices[f"{name}N{half}"] = ("nfet", sizes[1], 0.35, 1)

    for stage in range(1, 5):
        inverter(f"XD{stage}", switches.DELAY, switches.DELAY_L)
        inverter(f"XQ{stage}", switches.DELAY)
    gate("XH", switches.STRONG_NOR)
    gate("XT", switches.NAND)
    for name, sizes in switches.BUFFERS.items():
        inverter(name, sizes)
    for group in ROW:
        size = table[units(group)]
        for name, kind, entry in (("XI", "nfet", size.input), ("XR", "pfet", size.vref), ("XZ", "nfet", size.vss)):
            devices[f"{name}{group}"] = (kind, entry.w, 0.35, entry.fingers)
        for name, kind, entry in (("XP{}IP", "pfet", size.gp_p), ("XP{}IN", "nfet", size.gp_n), ("XN{}IP", "pfet", size.gn_p), ("XN{}IN", "nfet", size.gn_n)):
            devices[name.format(group)] = (kind, entry.w, 0.35, entry.fingers)
        for name, sizes in (("XA", switches.NAND), ("XN", switches.NAND), ("XB", switches.NOR), ("XP", switches.STRONG_NOR)):
            gate(f"{name}{group}", sizes)
    return devices


def test_row_is_built_narrower_than_the_array(built):
    layout, cell = built
    box = cell.dbbox()
    assert box.width() < DAC_WIDTH
    assert len(region(layout, cell, "poly") & region(layout, cell, "diff")) > 0


def test_every_port_is_labelled_once_on_metal(built):
    layout, cell = built
    texts = port_texts(layout, cell)
    assert Counter(name for name, _, _ in texts) == Counter(subckt_ports(SCHEMATIC, "sar10_switches"))
    for name, metal, point in texts:
        under = region(layout, cell, metal) & kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        assert not under.is_empty(), f"{name} is not on {metal}"


def test_size_table_follows_the_schematic_tool(tool):
    table = check_sizes(SIZES)
    for group, count in tool.groups():
        size = table[count]
        sizes = tool.group_sizes(count)
        wn, nn = sizes["drive_n"]
        assert (size.input, size.vref, size.vss, size.gp_p) == (sizes["input"], sizes["vref"], sizes["vss"], sizes["drive_p"]), group
        assert size.gp_n == size.gp_p, group
        assert size.gn_n == (tool.snap(2 * wn), nn), group
    p, n = tool.LOGIC_P, tool.LOGIC_N
    assert switches.NAND == (p, 2 * n)
    assert switches.NOR == (4 * p, 2 * n)
    assert switches.STRONG_NOR == (4 * p, 2 * n)
    assert switches.DELAY == (p, n)
    assert switches.BUFFERS == {"XHB": (tool.HOLDB_DRIVE * p, tool.HOLDB_DRIVE * n), "XHA": (3 * p, 3 * n), "XHC": (8 * p, 8 * n), "XTD": (2 * p, 2 * n)}
    assert (switches.L, switches.DELAY_L) == (tool.L, tool.DELAY_L)


def test_schematic_has_the_sizes_of_the_tables():
    found = schematic_devices(SCHEMATIC)
    expected = table_devices()
    assert set(found) == set(expected)
    for name, (kind, w, l, fingers) in expected.items():
        assert found[name] == [(kind, w, l)] * fingers, name


def test_gates_match_the_schematic(built):
    layout, cell = built
    expected = Counter()
    for fingers in schematic_devices(SCHEMATIC).values():
        expected.update(fingers)
    assert drawn_gates(layout, cell) == expected


def test_cells_follow_the_floorplan(built):
    layout, cell = built
    where = {name: point.to_dtype(layout.dbu) for name, _, point in port_texts(layout, cell)}
    box = cell.dbbox()
    tops = [where[group] for group in ROW]
    assert [p.x for p in tops] == sorted(p.x for p in tops)
    assert all(abs(p.y - 0) < 0.5 for p in tops)
    for net in ("TRACK", "TRACKD"):
        assert where[net].x < tops[0].x, net
        assert where[net].y < box.bottom + 0.5, net
    # each control pin on the lower edge, between its neighbours' bottom-plate pins
    edges = [where["TRACK"].x] + [p.x for p in tops] + [box.right]
    for index, group in enumerate(ROW):
        net = control(group)
        if net not in switches.SUPPLIES:
            assert edges[index] < where[net].x < edges[index + 2], group
            assert where[net].y < box.bottom + 0.5


@pytest.mark.parametrize(
    "change, message",
    [
        ({172: None}, r"missing unit counts \[172\]"),
        ({1: ((0.42, 1),) * 6}, "6 entries"),
        ({1: ((0.42, 0),) + ((0.42, 1),) * 6}, "input: 0 fingers"),
        ({1: ((0.42, 1), (0.42, 1), (0.4, 1)) + ((1.0, 1),) * 4}, "u1_xz: W = 0.4 um is under"),
        ({142: ((4.971, 10),) + SIZES[142][1:]}, "u142_xi_a: W = 4.971 um is off"),
    ],
)
def test_undrawable_tables_are_refused(change, message):
    table = {count: entry for count, entry in {**SIZES, **change}.items() if entry is not None}
    with pytest.raises(ValueError, match=message):
        sar10_switches(fresh_layout(), table)

