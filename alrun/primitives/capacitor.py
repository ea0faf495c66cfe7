from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from alrun import tech
from alrun.draw import draw_box, draw_text, label
from alrun.primitives.placement import Placement

VSS = "VSS"


# UNIT SIZE
def unit_side(target_ff: float, ca_ff_um2: float = tech.MIM_CA_FF_UM2, dw_um: float = tech.MIM_DW_UM) -> float:
    """Side of a square cap_mim_m3_1 on the grid whose model value is nearest target_ff."""
    exact = math.sqrt(target_ff / ca_ff_um2) - dw_um
    low = math.floor(exact / tech.GRID) * tech.GRID
    candidates = [tech.snap(low), tech.snap(low + tech.GRID)]
    side = min(candidates, key=lambda s: abs(mim_value_ff(s, s, ca_ff_um2, dw_um) - target_ff))
    if side < tech.CAPM_WIDTH:
        raise ValueError(f"unit of {target_ff} fF needs a side of {side} um, under capm.1 ({tech.CAPM_WIDTH} um)")
    return side


def mim_value_ff(w: float, l: float, ca_ff_um2: float = tech.MIM_CA_FF_UM2, dw_um: float = tech.MIM_DW_UM) -> float:
    """Kit model value of cap_mim_m3_1: area capacitance over the grown plate."""
    return ca_ff_um2 * (w + dw_um) * (l + dw_um)


# UNIT GEOMETRY
@dataclass(frozen=True)
class UnitGeometry:
    """Drawn unit, centred on its capm square; all lengths in um."""

    side: float
    stripe_width: float = 1.6  # met4 top-plate stripe over the column

    @property
    def half(self) -> float:
        return self.side / 2

    @property
    def plate(self) -> kdb.DBox:
        """met3 bottom plate: capm.3 margin, with room on the right for the via2 and the dummy tie."""
        h, m = self.half, tech.CAPM_MET3_ENCLOSURE
        via3 = tech.VIAS["via3"]
        right = h + tech.CAPM_VIA3_SPACE + via3.size + via3.below_end
        return kdb.DBox(-h - m, -h - m, right, h + m)

    @property
    def via2(self) -> kdb.DBox:
        """Bottom-plate contact, low on the right margin of the plate."""
        rule = tech.VIAS["via2"]
        x0 = self.half + tech.CAPM_VIA2_SPACE
        y0 = self.plate.bottom + rule.above
        return kdb.DBox(x0, y0, x0 + rule.size, y0 + rule.size)

    @property
    def via2_pad(self) -> kdb.DBox:
        return self.via2.enlarged(tech.VIAS["via2"].below_end, tech.VIAS["via2"].below_end)

    def top_vias(self) -> list[kdb.DBox]:
        """via3 array from the capm to the met4 stripe."""
        rule = tech.VIAS["via3"]
        pitch = rule.size + rule.space
        inner = self.stripe_width / 2 - tech.VIAS["via3"].above
        columns = int((2 * inner - rule.size) / pitch + 1e-9) + 1
        reach = self.half - tech.CAPM_VIA3_ENCLOSURE
        rows = int((2 * reach - rule.size) / pitch + 1e-9) + 1
        boxes = []
        for i in range(columns):
            x = (i - (columns - 1) / 2) * pitch
            for j in range(rows):
                y = (j - (rows - 1) / 2) * pitch
                boxes.append(kdb.DBox(x - rule.size / 2, y - rule.size / 2, x + rule.size / 2, y + rule.size / 2))
        return boxes

    @property
    def stripe(self) -> tuple[float, float]:
        return -self.stripe_width / 2, self.stripe_width / 2

    def dummy_tie(self) -> tuple[kdb.DBox, kdb.DBox, kdb.DBox]:
        """via3 on the capm, via3 on the plate beside it, and the met4 patch over both."""
        rule = tech.VIAS["via3"]
        x_cap = self.half - tech.CAPM_VIA3_ENCLOSURE - rule.size
        x_plate = self.half + tech.CAPM_VIA3_SPACE
        y0 = -rule.size / 2
        on_cap = kdb.DBox(x_cap, y0, x_cap + rule.size, y0 + rule.size)
        on_plate = kdb.DBox(x_plate, y0, x_plate + rule.size, y0 + rule.size)
        patch = on_cap + on_plate
        patch = patch.enlarged(rule.above, rule.above)
        patch = kdb.DBox(patch.left, patch.bottom, patch.right, max(patch.top, patch.bottom + tech.WIDTH["met4"]))
        return on_cap, on_plate, patch

    def min_pitch(self) -> tuple[float, float]:
        """Closest unit pitch in x and y that keeps capm.11 to the neighbours' plates."""
        plate = self.plate
        x = tech.snap(plate.right + tech.CAPM_OTHER_MET3_SPACE + self.half)
        y = tech.snap(plate.top + tech.CAPM_OTHER_MET3_SPACE + self.half)
        return x, y


def _plate_cell(layout: kdb.Layout, geometry: UnitGeometry, name: str) -> tuple[kdb.Cell, bool]:
    """The cell of that name, and whether it still needs drawing beyond its capm and plate."""
    cell = layout.cell(name)
    if cell is not None:
        return cell, False
    cell = layout.create_cell(name)
    h = geometry.half
    draw_box(cell, layout, "capm", kdb.DBox(-h, -h, h, h))
    draw_box(cell, layout, "met3", geometry.plate)
    return cell, True


def mim_unit_cell(layout: kdb.Layout, geometry: UnitGeometry, name: str = "alrun_mim_unit") -> kdb.Cell:
    """Switched unit: capm, bottom plate with its via2 pad, via3 array to the stripe."""
    cell, fresh = _plate_cell(layout, geometry, name)
    if fresh:
        draw_box(cell, layout, "via2", geometry.via2)
        draw_box(cell, layout, "met2", geometry.via2_pad)
        for via in geometry.top_vias():
            draw_box(cell, layout, "via3", via)
    return cell


def mim_dummy_cell(layout: kdb.Layout, geometry: UnitGeometry, name: str = "alrun_mim_dummy") -> kdb.Cell:
    """Dummy unit with its top plate tied to its bottom plate."""
    cell, fresh = _plate_cell(layout, geometry, name)
    if fresh:
        on_cap, on_plate, patch = geometry.dummy_tie()
        draw_box(cell, layout, "via3", on_cap)
        draw_box(cell, layout, "via3", on_plate)
        draw_box(cell, layout, "met4", patch)
    return cell


# ARRAY
@dataclass
class ArrayFrame:
    """Where the array put its units, for the wiring drawn on top of it."""

    placement: Placement
    geometry: UnitGeometry
    pitch: tuple[float, float]
    centres: dict[tuple[int, int], kdb.DPoint]
    ring_box: kdb.DBox  # outline of the dummy ring's plates
    top_bar: kdb.DBox  # met4 bar that joins the comb


def draw_array(
    layout: kdb.Layout,
    cell: kdb.Cell,
    placement: Placement,
    geometry: UnitGeometry,
    pitch: tuple[float, float] | None = None,
    top_net: str = "TOP",
    bar_width: float = 1.0,
    label_top: bool = True,
) -> ArrayFrame:
    """Units in their grid cells, the dummy ring on VSS and the met4 top-plate comb.

    Grid cell (0, 0) of the placement lies at the origin; the ring takes the
    columns and rows -1 and cols/rows.
    """
    min_x, min_y = geometry.min_pitch()
    pitch = pitch or (min_x, min_y)
    if pitch[0] < min_x - 1e-9 or pitch[1] < min_y - 1e-9:
        raise ValueError(f"pitch {pitch} is under the capm.11 minimum ({min_x}, {min_y})")
    unit = mim_unit_cell(layout, geometry)
    dummy = mim_dummy_cell(layout, geometry)
    cols, rows = placement.cols, placement.rows

    def centre(col, row):
        return kdb.DPoint(tech.snap(col * pitch[0]), tech.snap(row * pitch[1]))

    # UNITS
    centres = {}
    for (col, row), group in sorted(placement.cells.items()):
        point = centre(col, row)
        centres[(col, row)] = point
        cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(point.x, point.y)))

    # DUMMY RING
    plate = geometry.plate
    ring = [(c, -1) for c in range(-1, cols + 1)] + [(c, rows) for c in range(-1, cols + 1)]
    ring += [(-1, r) for r in range(rows)] + [(cols, r) for r in range(rows)]
    for col, row in ring:
        point = centre(col, row)
        cell.insert(kdb.DCellInstArray(dummy.cell_index(), kdb.DTrans(point.x, point.y)))
    for row in (-1, rows):
        for col in range(-1, cols):
            a, b = centre(col, row), centre(col + 1, row)
            draw_box(cell, layout, "met3", kdb.DBox(a.x + plate.right, a.y + plate.bottom, b.x + plate.left, a.y + plate.top))
    for col in (-1, cols):
        for row in range(-1, rows):
            a, b = centre(col, row), centre(col, row + 1)
            draw_box(cell, layout, "met3", kdb.DBox(a.x + plate.left, a.y + plate.top, a.x + plate.right, b.y + plate.bottom))
    low, high = centre(-1, -1), centre(cols, rows)
    ring_box = kdb.DBox(low.x + plate.left, low.y + plate.bottom, high.x + plate.right, high.y + plate.top)
    label(cell, layout, "met3", VSS, kdb.DBox(low.x + plate.left, low.y + plate.bottom, low.x + plate.left + 1.0, low.y + plate.bottom + 1.0))

    # TOP-PLATE COMB
    left, right = geometry.stripe
    bar_bottom = tech.snap(high.y + geometry.half + 0.5)
    bar = kdb.DBox(centre(0, 0).x + left, bar_bottom, centre(cols - 1, 0).x + right, tech.snap(bar_bottom + bar_width))
    for col in range(cols):
        x = centre(col, 0).x
        draw_box(cell, layout, "met4", kdb.DBox(x + left, centre(col, 0).y - geometry.half, x + right, bar.top))
    draw_box(cell, layout, "met4", bar)
    if label_top:
        label(cell, layout, "met4", top_net, kdb.DBox(bar.left, bar.bottom, bar.left + bar_width, bar.top))
    return ArrayFrame(placement, geometry, pitch, centres, ring_box, bar)
