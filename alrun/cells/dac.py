from __future__ import annotations

import argparse
import sys

import klayout.db as kdb

from alrun import tech
from alrun.checks.nets import net_shapes
from alrun.draw import layer_index, square
from alrun.primitives.capacitor import VSS, ArrayFrame, UnitGeometry, draw_array, draw_box, draw_text, label, unit_side
from alrun.primitives.placement import Placement, common_centroid
from alrun.route import Blockage, Grid, Pin, Router, Routing
from alrun.route.overlap import overlap_report
from alrun.sar.search import SAR10_JUMPS, search

EXAMPLE_JUMPS = (8, 3, 2, 1, 1)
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


# ROUTED SAR10 DAC
TOP = "TOP"
PIN_DROP = 3.0  # from the lowest routing track to the lower edge of the cell
SHIELD_OVERLAP = 0.255  # met5 over the capm edges on each side of a row gap
TIE_PAD = 1.18  # met4 landing of the shield ties: via4 plus 0.19 um on each side


def sar10_pin_order(placement: Placement) -> list[str]:
    """Group pins along the lower edge: adder groups from A2, the unit groups, subtractor groups back to S2."""
    steps = sorted({int(g[1:]) for g in placement.counts if g[1:].isdigit()})
    return [f"A{k}" for k in steps] + ["AU", "SU"] + [f"S{k}" for k in reversed(steps)]


def sar10_pitch() -> tuple[float, float]:
    """Closest unit pitch that is a whole number of routing tracks, so every unit lands on the same tracks."""
    minimum = _geometry().min_pitch()
    return tuple(tech.snap(-(-value // tech.ROUTE_PITCH) * tech.ROUTE_PITCH) for value in minimum)


def sar10_dac(layout: kdb.Layout, placement: Placement | None = None) -> kdb.Cell:
    """The sar10 array with its bottom plates routed to one pin per group and its top plate under a VSS shield."""
    return draw_sar10_dac(layout, placement)[0]


def draw_sar10_dac(layout: kdb.Layout, placement: Placement | None = None) -> tuple[kdb.Cell, Routing]:
    cell = layout.create_cell("sar10_dac")
    placement = placement or sar10_placement()
    frame = draw_array(layout, cell, placement, _geometry(), sar10_pitch(), top_net=TOP, label_top=False)
    routing = route_bottom_plates(layout, frame, cell)
    routing.draw(layout, cell)
    _group_pins(layout, cell, frame, routing)
    _top_pin_and_shield(layout, cell, frame)
    return cell, routing


def _routing_grid(frame: ArrayFrame) -> Grid:
    """Tracks through the via2 landing of every unit, from the left ring to the right ring, below the ring to the top row."""
    pitch = tech.ROUTE_PITCH
    via = frame.geometry.via2.center()
    ring = frame.ring_box
    columns_left = int((via.x - ring.left) // pitch)
    rows_below = int((via.y - ring.bottom) // pitch) + 6
    origin = kdb.DPoint(tech.snap(via.x - columns_left * pitch), tech.snap(via.y - rows_below * pitch))
    top_row = frame.centres[(0, frame.placement.rows - 1)].y + frame.geometry.plate.top
    columns = int((ring.right - origin.x) // pitch) + 1
    rows = int((top_row - origin.y) // pitch) + 1
    return Grid(origin, columns, rows)


def exposed_top_plate(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Region:
    """met4 of the top-plate comb with no met3 beneath it: where a bottom-plate wire would face the top plate."""
    comb = kdb.Region(cell.begin_shapes_rec(layer_index(layout, "met4")))
    plates = kdb.Region(cell.begin_shapes_rec(layer_index(layout, "met3")))
    return (comb - plates).merged()


def route_bottom_plates(layout: kdb.Layout, frame: ArrayFrame, cell: kdb.Cell) -> Routing:
    """Route each group from its unit landings to its pin on the lower edge, clear of the exposed comb."""
    placement, geometry = frame.placement, frame.geometry
    grid = _routing_grid(frame)
    via = geometry.via2.center()
    blockages = []

    # KEEP-OUTS UNDER THE COMB
    exposed = exposed_top_plate(layout, cell)
    for polygon in exposed.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        for layer in grid.layers:
            blockages.append(Blockage(layer, box))

    # PINS ON THE LOWER EDGE, THEN THE UNIT LANDINGS
    nets = {group: [Pin(group, "met2", x, grid.y(0))] for group, x in _edge_pins(frame, grid).items()}
    for grid_cell, group in sorted(placement.cells.items()):
        centre = frame.centres[grid_cell]
        x, y = tech.snap(centre.x + via.x), tech.snap(centre.y + via.y)
        nets[group].append(Pin(group, "met2", x, y))
        pad = geometry.via2_pad.moved(centre.x, centre.y)
        blockages.append(Blockage("met2", pad, group))

    router = Router(grid, blockages)
    return router.route(nets)


def _edge_pins(frame: ArrayFrame, grid: Grid) -> dict[str, float]:
    """Track of each group's pin, spread evenly over the width of the ring in pin order."""
    order = sar10_pin_order(frame.placement)
    left, right = frame.ring_box.left, frame.ring_box.right
    spacing = (right - left) / len(order)
    tracks = {}
    for index, group in enumerate(order):
        column = round((left + (index + 0.5) * spacing - grid.origin.x) / grid.pitch)
        tracks[group] = grid.x(column)
    return tracks


def _group_pins(layout: kdb.Layout, cell: kdb.Cell, frame: ArrayFrame, routing: Routing) -> None:
    grid = routing.grid
    half = tech.WIDTH["met2"] / 2
    bottom = tech.snap(grid.y(0) - PIN_DROP)
    for group, x in _edge_pins(frame, grid).items():
        stub = kdb.DBox(x - half, bottom, x + half, grid.y(0))
        draw_box(cell, layout, "met2", stub)
        label(cell, layout, "met2", group, kdb.DBox(x - half, bottom, x + half, bottom + 0.5))


def _top_pin_and_shield(layout: kdb.Layout, cell: kdb.Cell, frame: ArrayFrame) -> None:
    placement, geometry = frame.placement, frame.geometry
    bar = frame.top_bar
    half = geometry.half

    # TOP-PLATE PIN
    centre_x = tech.snap((bar.left + bar.right) / 2)
    width = bar.height()
    top_edge = tech.snap(bar.top + 2.0)
    stub = kdb.DBox(tech.snap(centre_x - width / 2), bar.top, tech.snap(centre_x + width / 2), top_edge)
    draw_box(cell, layout, "met4", stub)
    label(cell, layout, "met4", TOP, kdb.DBox(stub.left, top_edge - width, stub.right, top_edge))

    # SHIELD
    left_ring = frame.centres[(0, 0)].x - frame.pitch[0]
    right_ring = frame.centres[(placement.cols - 1, 0)].x + frame.pitch[0]
    shield_left, shield_right = tech.snap(left_ring - 1.2), tech.snap(right_ring + 1.2)
    rows = [frame.centres[(0, r)].y for r in range(placement.rows)]
    gaps = [tech.snap((a + b) / 2) for a, b in zip(rows, rows[1:])]
    for row_y, next_y in zip(rows, rows[1:]):
        strip = kdb.DBox(shield_left, tech.snap(row_y + half - SHIELD_OVERLAP), shield_right, tech.snap(next_y - half + SHIELD_OVERLAP))
        draw_box(cell, layout, "met5", strip)
    cover = kdb.DBox(shield_left, tech.snap(rows[-1] + half - SHIELD_OVERLAP), shield_right, top_edge)
    draw_box(cell, layout, "met5", cover)

    # SHIELD TIES TO THE DUMMY RING
    ring_gap = tech.snap((rows[-1] + rows[-1] + frame.pitch[1]) / 2)
    for y in gaps + [ring_gap]:
        for x in (left_ring, right_ring):
            _shield_tie(layout, cell, x, y)
    label(cell, layout, "met5", VSS, kdb.DBox(cover.left, cover.top - 1.6, cover.left + 1.6, cover.top))


def _shield_tie(layout: kdb.Layout, cell: kdb.Cell, x: float, y: float) -> None:
    """via3 from the ring's met3 to a met4 landing, and via4 up to the shield."""
    via3 = tech.VIAS["via3"]
    offset = (via3.size + via3.space) / 2
    for dx in (-offset, offset):
        for dy in (-offset, offset):
            draw_box(cell, layout, "via3", square(x + dx, y + dy, via3.size))
    draw_box(cell, layout, "met4", square(x, y, TIE_PAD))
    draw_box(cell, layout, "via4", square(x, y, tech.VIAS["via4"].size))


GENERATORS = {
    "cdac_example": cdac_example,
    "sar10_array": sar10_array,
    "sar10_dac": sar10_dac,
}


# ROUTE REPORT
def report(all_pairs: bool = False) -> list[str]:
    """The router's table of the sar10 DAC, then its overlap rows with the top plate (or every row)."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, routing = draw_sar10_dac(layout)
    lines = [f"route: {line}" for line in routing.table()]

    cell.flatten(True)
    rows = overlap_report(net_shapes(layout, cell), layout.dbu)
    lines.append("overlap: lower_net lower_layer upper_net upper_layer area_um2 coupling_fF")
    for row in sorted(rows, key=lambda r: (r.lower_net, r.lower_layer, r.upper_net, r.upper_layer)):
        if all_pairs or TOP in (row.lower_net, row.upper_net):
            lines.append(f"overlap: {row.lower_net} {row.lower_layer} {row.upper_net} {row.upper_layer} {row.area_um2:.4f} {row.coupling_ff:.4f}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="sar10 DAC: route its bottom plates and print the router's report")
    parser.add_argument("--report", action="store_true", help="print the per-net table and the overlap rows with the top plate")
    parser.add_argument("--all-pairs", action="store_true", help="print every overlap row, not only those with the top plate")
    args = parser.parse_args(argv)
    if not (args.report or args.all_pairs):
        parser.error("nothing to print: give --report or --all-pairs")
    for line in report(args.all_pairs):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
