import klayout.db as kdb
import pytest

from alrun import tech
from alrun.primitives.mirror import current_mirror, unit_order
from alrun.primitives.mos import finger_row, mos_finger
from alrun.primitives.pair import abba_pair


def fresh_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(layout, cell, name):
    info = tech.LAYERS[name]
    index = layout.find_layer(info.layer, info.datatype)
    return kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()


def gates(layout, cell):
    """Every gate as (x, y, width along the finger, length across it) in um, left to right."""
    found = []
    for polygon in (region(layout, cell, "poly") & region(layout, cell, "diff")).merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append((round(box.center().x, 3), round(box.center().y, 3), round(box.height(), 3), round(box.width(), 3)))
    return sorted(found)


# DEVICE SIZES
@pytest.mark.parametrize("kind, w, l, fingers, side", [("nfet", 1.0, 0.35, 4, "both"), ("pfet", 2.0, 0.35, 3, "top"), ("nfet", 0.42, 1.0, 1, "bottom")])
def test_finger_row_draws_each_gate_at_its_size(kind, w, l, fingers, side):
    layout = fresh_layout()
    device = mos_finger(layout, "row", kind, w, l, fingers, side)
    found = gates(layout, device.cell)
    assert len(found) == fingers
    assert {(g[2], g[3]) for g in found} == {(w, l)}
    implant = "nsdm" if kind == "nfet" else "psdm"
    assert (region(layout, device.cell, "diff") - region(layout, device.cell, implant)).is_empty()
    assert (region(layout, device.cell, "diff") - region(layout, device.cell, "lvtn")).is_empty()
    assert region(layout, device.cell, "nwell").is_empty() == (kind == "nfet")
    assert set(device.bars) == {"D", "G", "S"}
    assert len(device.bars["G"]) == (2 if side == "both" else 1)


def test_pair_is_abba_with_dummies_at_both_ends():
    layout = fresh_layout()
    device = abba_pair(layout, "pair", "nfet", 2.0, 0.35, 4)
    found = gates(layout, device.cell)
    assert len(found) == 10
    pitch = found[1][0] - found[0][0]
    assert pitch == pytest.approx(0.35 + 0.29)
    gate_a = region(layout, device.cell, "met2") & kdb.Region(device.port("GA").to_itype(layout.dbu))
    assert not gate_a.is_empty()


def test_mirror_order_puts_the_reference_in_the_middle():
    assert unit_order(1, 4) == ["O", "O", "R", "O", "O"]
    assert unit_order(2, 4) == ["O", "O", "R", "R", "O", "O"]
    assert unit_order(1, 2) == ["O", "R", "O"]


def test_mirror_joins_diode_gate_and_drain():
    layout = fresh_layout()
    device = current_mirror(layout, "mirror", "nfet", 2.0, 1.0, (1, 4))
    assert len(gates(layout, device.cell)) == 12
    assert len(device.bars["IN"]) == 2
    met2 = region(layout, device.cell, "met2").merged()
    bars = [kdb.Region(b.to_itype(layout.dbu)) for b in device.bars["IN"]]
    joined = [p for p in met2.each() if all(not (kdb.Region(p) & b).is_empty() for b in bars)]
    assert len(joined) == 1


# REFUSED SIZES
@pytest.mark.parametrize(
    "arguments, message",
    [
        (("nfet", 1.0, 0.3, 2), "floor"),
        (("pfet", 1.0, 0.345, 2), "floor"),
        (("nfet", 0.4, 0.35, 2), "diff/tap.2"),
        (("nfet", 1.0, 0.352, 2), "grid"),
        (("nmos", 1.0, 0.35, 2), "kind"),
        (("nfet", 1.0, 0.35, 0), "fingers"),
    ],
)
def test_bad_sizes_are_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        mos_finger(fresh_layout(), "row", *arguments)


def test_dummy_inside_the_row_is_refused():
    with pytest.raises(ValueError, match="not at an end"):
        finger_row(fresh_layout(), "row", "nfet", 1.0, 0.35, ["G", None, "G"], ["S", "D", "S", "D"])


def test_region_count_must_match():
    with pytest.raises(ValueError, match="source/drain nets"):
        finger_row(fresh_layout(), "row", "nfet", 1.0, 0.35, ["G", "G"], ["S", "D"])


def test_pair_needs_a_multiple_of_four():
    with pytest.raises(ValueError, match="multiple of 4"):
        abba_pair(fresh_layout(), "pair", "nfet", 2.0, 0.35, 6)


def test_mirror_ratio_that_cannot_be_symmetric_is_refused():
    with pytest.raises(ValueError, match="symmetrically"):
        unit_order(1, 3)


def test_narrow_device_with_gates_on_both_sides_is_refused():
    with pytest.raises(ValueError, match="too narrow"):
        finger_row(fresh_layout(), "row", "nfet", 0.5, 0.35, ["A", "B"], ["S", "D", "E"], "both")


# LISTED MISS (doc/misses.rst)
@pytest.mark.xfail(strict=True, reason="listed miss: two nets that are each a gate and a source/drain share one strap x and are shorted")
def test_two_joined_nets_in_one_row_stay_apart():
    layout = fresh_layout()
    try:
        device = finger_row(layout, "row", "nfet", 1.0, 0.35, ["A", "B"], ["A", "X", "B"])
    except ValueError:
        return  # refusing the row is as good as drawing it apart
    bars = {net: kdb.Region() for net in ("A", "B")}
    for net in bars:
        for bar in device.bars[net]:
            bars[net].insert(bar.to_itype(layout.dbu))
    for polygon in region(layout, device.cell, "met2").merged().each():
        shape = kdb.Region(polygon)
        assert (shape & bars["A"]).is_empty() or (shape & bars["B"]).is_empty(), "A and B share a met2 polygon"


def test_one_joined_net_in_a_row_keeps_the_others_apart():
    layout = fresh_layout()
    device = finger_row(layout, "row", "nfet", 1.0, 0.35, ["A", "C"], ["A", "X", "B"])
    met2 = region(layout, device.cell, "met2").merged()
    for polygon in met2.each():
        touched = {net for net in device.bars if any(not (kdb.Region(polygon) & kdb.Region(b.to_itype(layout.dbu))).is_empty() for b in device.bars[net])}
        assert len(touched) <= 1, touched
