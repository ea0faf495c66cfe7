import klayout.db as kdb

from alrun import tech
from alrun.cells.dac import sar10_pin_order, sar10_placement
from alrun.checks import load_flat
from alrun.checks.nets import net_shapes


def pin_labels(layout, cell):
    info = tech.LAYERS["met2.pin"]
    texts = cell.shapes(layout.find_layer(info.layer, info.datatype))
    return {shape.text.string: shape.text.to_dtype(layout.dbu).x for shape in texts.each() if shape.is_text()}


def test_group_pins_sit_in_pin_order_along_the_lower_edge(sar10_dac_gds):
    layout, cell = load_flat(sar10_dac_gds, "sar10_dac")
    labels = pin_labels(layout, cell)
    order = sar10_pin_order(sar10_placement())
    assert list(sorted(labels, key=labels.get)) == order
    steps = [b - a for a, b in zip(sorted(labels.values()), sorted(labels.values())[1:])]
    assert max(steps) - min(steps) <= tech.ROUTE_PITCH + 1e-9


def test_each_group_reaches_the_lower_edge_once(sar10_dac_gds):
    layout, cell = load_flat(sar10_dac_gds, "sar10_dac")
    nets = net_shapes(layout, cell)
    edge = cell.bbox().bottom
    strip = kdb.Region(kdb.Box(cell.bbox().left, edge, cell.bbox().right, edge + 2500))  # below the lowest track
    for group in sar10_pin_order(sar10_placement()):
        at_edge = (nets[group]["met2"] & strip).merged()
        assert at_edge.count() == 1, group
