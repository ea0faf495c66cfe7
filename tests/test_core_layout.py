from collections import Counter

import klayout.db as kdb
import pytest

from alrun.cells import core_netlist
from alrun.cells.core import sar10_core
from alrun.cells.dac import SAR10_JUMPS
from alrun.checks import centroid, shield
from alrun.draw import layer_index
from tests.test_mos import fresh_layout, region
from tests.test_sar_comparator_layout import port_texts


@pytest.fixture(scope="module")
def built():
    # the core takes about 30 s to draw, so one copy serves the module
    layout = fresh_layout()
    return layout, sar10_core(layout)


@pytest.fixture(scope="module")
def core_gds(built, tmp_path_factory):
    layout, _ = built
    path = tmp_path_factory.mktemp("core") / "sar10_core.gds"
    layout.write(str(path))
    return path


def test_every_port_is_labelled_once_on_metal(built):
    layout, cell = built
    texts = port_texts(layout, cell)
    assert Counter(name for name, _, _ in texts) == Counter(core_netlist.PORTS)
    for name, metal, point in texts:
        under = region(layout, cell, metal) & kdb.Region(kdb.Box(point, point).enlarged(1, 1))
        assert not under.is_empty(), f"{name} on {metal} has no metal under it"


def test_ports_sit_on_the_cell_edge(built):
    layout, cell = built
    box = cell.dbbox()
    for name, metal, point in port_texts(layout, cell):
        # the top cell's own pin shapes, since every block has pins of its own under the runs
        own = kdb.Region(cell.shapes(layer_index(layout, f"{metal}.pin")))
        pins = own.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
        assert not pins.is_empty(), f"{name} has no pin shape"
        pin = pins.bbox().to_dtype(layout.dbu)
        assert min(pin.bottom - box.bottom, box.top - pin.top) < 1.0, f"{name} at {pin} is not at the lower or upper edge"


def test_blocks_are_the_instances_of_the_netlist(built):
    _, cell = built
    placed = Counter(instance.cell.name for instance in cell.each_inst())
    assert placed == Counter(instance.cell for instance in core_netlist.INSTANCES)


def test_blocks_do_not_overlap(built):
    _, cell = built
    boxes = [(instance.cell.name, instance.dbbox()) for instance in cell.each_inst()]
    for index, (name, box) in enumerate(boxes):
        for other, second in boxes[index + 1:]:
            assert not box.overlaps(second), f"{name} overlaps {other}"


def test_array_of_the_core_is_centred(core_gds):
    report = centroid.check_layout(core_gds, "sar10_core", SAR10_JUMPS, 10, array="sar10_dac")
    assert not report.failures


def test_decoupling_mim_would_move_the_centre(core_gds):
    # the capacitor's MIM squares are on VSS like the dummies, so the whole cell cannot be judged
    report = centroid.check_layout(core_gds, "sar10_core", SAR10_JUMPS, 10)
    assert report.failures


def test_shield_covers_the_run_to_the_comparator(built, core_gds, tmp_path):
    assert shield.check_layout(core_gds, "sar10_core").passed

    # without the core's own met5 the top-plate run above the array lies bare
    _, cell = built
    array_top = next(instance.dbbox().top for instance in cell.each_inst() if instance.cell.name == "sar10_dac")
    layout = kdb.Layout()
    layout.read(str(core_gds))
    layout.cell("sar10_core").shapes(layer_index(layout, "met5")).clear()
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    report = shield.check_layout(bare, "sar10_core")
    assert not report.passed
    assert all(box.top > array_top for _, box, _ in report.uncovered)
