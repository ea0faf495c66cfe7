from __future__ import annotations

import klayout.db as kdb

from alrun import tech
from alrun.primitives.capacitor import (
    Placement,
    UnitGeometry,
    common_centroid,
    draw_array,
    draw_box,
    draw_text,
    label,
    unit_side,
)
from alrun.sar.search import search

EXAMPLE_JUMPS = (8, 3, 2, 1, 1)
SAR10_JUMPS = (512, 142, 172, 79, 57, 30, 16, 8, 4, 2, 1)
UNIT_FF = 20.0

TRACK_PITCH = 0.5  # via1 pads of neighbouring tracks need 0.24 um between them
TRUNK_PITCH = 0.5


def example_placement():
    return common_centroid(search(4, EXAMPLE_JUMPS))


def sar10_placement():
    return common_centroid(search(10, SAR10_JUMPS))


def _geometry() -> UnitGeometry:
    return UnitGeometry(unit_side(UNIT_FF))


def _channel_pitch(geometry: UnitGeometry, tracks: int) -> float:
    """Column pitch with room for the given number of met2 tracks right of each plate."""
    plate = geometry.plate
    first = plate.right + 0.265  # clear of the via2 pad
    last_pad_edge = first + (tracks - 1) * TRACK_PITCH + 0.13
    return max(geometry.min_pitch()[0], tech.snap(last_pad_edge - plate.left))


def cdac_example(layout: kdb.Layout, placement: Placement | None = None) -> kdb.Cell:
    """16-unit common-centroid array of J = (8, 3, 2, 1, 1), bottom plates strapped per group."""
    cell = layout.create_cell("cdac_example")
    placement = placement or example_placement()
    geometry = _geometry()
    pitch = (_channel_pitch(geometry, placement.rows), geometry.min_pitch()[1])
    frame = draw_array(layout, cell, placement, geometry, pitch)
    groups = list(placement.counts)

    # TRUNKS
    via = tech.VIAS["via"]
    trunk_height = via.size + 2 * via.below_end
    trunk_top = tech.snap(frame.ring_box.bottom - 1.0)
    trunk_y = {g: tech.snap(trunk_top - trunk_height / 2 - i * TRUNK_PITCH) for i, g in enumerate(groups)}
    left = tech.snap(frame.ring_box.left)
    right = tech.snap(frame.ring_box.right)
    for group in groups:
        y = trunk_y[group]
        trunk = kdb.DBox(left, y - trunk_height / 2, right, y + trunk_height / 2)
        draw_box(cell, layout, "met1", trunk)
        label(cell, layout, "met1", group, kdb.DBox(left, trunk.bottom, left + 0.5, trunk.top))

    # TRACKS
    pad = geometry.via2_pad
    first = geometry.plate.right + 0.265
    half = tech.WIDTH["met2"] / 2
    for (col, row), group in sorted(placement.cells.items()):
        centre = frame.centres[(col, row)]
        x = tech.snap(centre.x + first + row * TRACK_PITCH)
        jog = kdb.DBox(centre.x + pad.left, centre.y + pad.bottom, x + half, centre.y + pad.top)
        draw_box(cell, layout, "met2", jog)
        y = trunk_y[group]
        draw_box(cell, layout, "met2", kdb.DBox(x - half, y, x + half, jog.top))
        cut = kdb.DBox(x - via.size / 2, y - via.size / 2, x + via.size / 2, y + via.size / 2)
        draw_box(cell, layout, "via", cut)
        draw_box(cell, layout, "met2", cut.enlarged(via.above, via.above_end))
    return cell


def sar10_array(layout: kdb.Layout, placement: Placement | None = None) -> kdb.Cell:
    """32 x 32 common-centroid array of the sar10 J with its dummy ring and top-plate comb.

    The bottom plates are not wired yet; each carries a text label of its group.
    """
    cell = layout.create_cell("sar10_array")
    placement = placement or sar10_placement()
    geometry = _geometry()
    pitch = (_channel_pitch(geometry, 4), geometry.min_pitch()[1])
    frame = draw_array(layout, cell, placement, geometry, pitch)
    corner = kdb.DVector(geometry.plate.left + 0.1, geometry.plate.bottom + 0.1)
    for grid_cell, group in sorted(placement.cells.items()):
        draw_text(cell, layout, "met3.label", group, frame.centres[grid_cell] + corner)
    return cell


GENERATORS = {
    "cdac_example": cdac_example,
    "sar10_array": sar10_array,
}
