from __future__ import annotations

import klayout.db as kdb

from alrun.draw import label
from alrun.primitives.guard import Ring, guard_ring, tie_to_ring
from alrun.primitives.mirror import current_mirror
from alrun.primitives.mos import Device, mos_finger
from alrun.primitives import pair


def _ringed(layout: kdb.Layout, name: str, device: Device, ports: list[str], ring_kind: str, supply: str) -> tuple[kdb.Cell, Ring]:
    """The device in a top cell of its own, inside its guard ring, every port labelled on met2."""
    cell = layout.create_cell(name)
    cell.insert(kdb.DCellInstArray(device.cell.cell_index(), kdb.DTrans()))
    for net in ports:
        bar = device.port(net)
        label(cell, layout, "met2", net, kdb.DBox(bar.left, bar.bottom, bar.left + bar.height(), bar.top))
    ring = guard_ring(layout, cell, device.box, ring_kind, supply)
    return cell, ring


def nfet_finger(layout: kdb.Layout) -> kdb.Cell:
    device = mos_finger(layout, "nfet_finger_row", "nfet", 1.0, 0.35, 4, gate_side="both")
    cell, _ = _ringed(layout, "nfet_finger", device, ["D", "G", "S"], "ptap", "VSS")
    return cell


def pfet_finger(layout: kdb.Layout) -> kdb.Cell:
    device = mos_finger(layout, "pfet_finger_row", "pfet", 2.0, 0.35, 3)
    cell, _ = _ringed(layout, "pfet_finger", device, ["D", "G", "S"], "ntap", "VDD")
    return cell


def abba_pair(layout: kdb.Layout) -> kdb.Cell:
    device = pair.abba_pair(layout, "abba_pair_row", "nfet", 2.0, 0.35, 4)
    cell, _ = _ringed(layout, "abba_pair", device, ["DA", "DB", "GA", "GB", "S"], "ptap", "VSS")
    return cell


def nmos_mirror(layout: kdb.Layout) -> kdb.Cell:
    device = current_mirror(layout, "nmos_mirror_row", "nfet", 2.0, 1.0, (1, 4))
    cell, ring = _ringed(layout, "nmos_mirror", device, ["IN", "OUT"], "ptap", "VSS")
    tie_to_ring(layout, cell, device.port("VSS"), ring, "right")
    return cell


GENERATORS = {
    "nfet_finger": nfet_finger,
    "pfet_finger": pfet_finger,
    "abba_pair": abba_pair,
    "nmos_mirror": nmos_mirror,
}
