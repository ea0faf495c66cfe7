from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from alrun import tech
from alrun.draw import draw_box, draw_text, label
from alrun.sar.search import Search, group_counts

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


# PLACEMENT
def mirror_group(name: str) -> str:
    return {"A": "S", "S": "A"}[name[0]] + name[1:]


@dataclass
class Placement:
    """Map from grid cell (column, row) to group; row 0 is the lowest."""

    cols: int
    rows: int
    counts: dict[str, int]
    cells: dict[tuple[int, int], str] = field(default_factory=dict)
    off_centre: tuple[str, ...] = ()

    def offset2(self, cell: tuple[int, int]) -> tuple[int, int]:
        """Offset of a cell from the array centre, in half pitches (always odd)."""
        col, row = cell
        return 2 * col - (self.cols - 1), 2 * row - (self.rows - 1)

    def cell_at(self, offset2: tuple[int, int]) -> tuple[int, int]:
        return (offset2[0] + self.cols - 1) // 2, (offset2[1] + self.rows - 1) // 2

    def units(self, group: str) -> list[tuple[int, int]]:
        return sorted(c for c, g in self.cells.items() if g == group)

    def offset_sum2(self, group: str) -> tuple[int, int]:
        offsets = [self.offset2(c) for c in self.units(group)]
        return sum(o[0] for o in offsets), sum(o[1] for o in offsets)

    def swap(self, first: tuple[int, int], second: tuple[int, int]) -> None:
        self.cells[first], self.cells[second] = self.cells[second], self.cells[first]

    def to_text(self) -> str:
        width = max(len(g) for g in self.counts)
        lines = []
        for row in reversed(range(self.rows)):
            lines.append(" ".join(self.cells[(col, row)].ljust(width) for col in range(self.cols)).rstrip())
        return "\n".join(lines) + "\n"


def default_grid(n_bits: int) -> tuple[int, int]:
    if n_bits < 2:
        raise ValueError("a common-centroid array needs N of at least 2")
    return 2 ** ((n_bits + 1) // 2), 2 ** (n_bits // 2)


def common_centroid(plan: Search, cols: int | None = None, rows: int | None = None) -> Placement:
    """Common-centroid placement of the split array of a valid jump vector.

    Every even group takes mirror pairs of cells, so its offsets sum to zero.
    The switched one-unit groups take the four central cells. An odd group of
    three or more units takes one triplet whose offsets add up to half a pitch
    on each axis, and its partner group takes the mirror image of that triplet.
    One-unit groups that find no central cell are placed as a mirror pair and
    listed in off_centre.
    """
    counts = group_counts(plan)
    if cols is None or rows is None:
        cols, rows = default_grid(plan.n_bits)
    if cols % 2 or rows % 2:
        raise ValueError(f"grid {cols} x {rows} must have an even number of columns and rows")
    if cols * rows != sum(counts.values()):
        raise ValueError(f"grid {cols} x {rows} does not hold {sum(counts.values())} units")
    placement = Placement(cols, rows, counts)
    free = {placement.offset2((c, r)) for c in range(cols) for r in range(rows)}

    def take(offset, group):
        free.remove(offset)
        placement.cells[placement.cell_at(offset)] = group

    # CENTRAL CELLS
    central = [(1, 1), (-1, -1), (-1, 1), (1, -1)]
    singles = [g for g, n in counts.items() if n == 1]
    switched = [g for g in singles if g not in ("AU", "SU")]
    by_step = sorted(switched, key=lambda g: (-int(g[1:]), g[0]))
    centre_groups = by_step[:4]
    for offset, group in zip(central, centre_groups):
        take(offset, group)
    off_centre = [g for g in singles if g not in centre_groups]
    if len(centre_groups) < 4:
        # too few switched one-unit groups: AU and SU fill the centre
        for offset, group in zip(central[len(centre_groups):], list(off_centre)):
            take(offset, group)
            off_centre.remove(group)
    placement.off_centre = tuple(off_centre)

    def radius_key(offset):
        return (offset[0] ** 2 + offset[1] ** 2, math.atan2(offset[1], offset[0]), offset)

    # TRIPLETS OF ODD GROUPS
    odd = [g for g, n in counts.items() if n % 2 and n > 1 and g.startswith("A")]
    for group in odd:
        triplet = _find_triplet(free, radius_key)
        if triplet is None:
            raise ValueError(f"no triplet of cells left for odd group {group}")
        for offset in triplet:
            take(offset, group)
            take((-offset[0], -offset[1]), mirror_group(group))

    # MIRROR PAIRS
    pairs_needed = {}
    for group, n in counts.items():
        placed = sum(1 for g in placement.cells.values() if g == group)
        remaining = n - placed
        if group in off_centre:
            continue
        if remaining % 2:
            raise ValueError(f"group {group} has an odd remainder of {remaining} units")
        pairs_needed[group] = remaining // 2
    # off-centre one-unit groups share one mirror pair of cells with their partner
    single_pairs = [(g, "SU" if g == "AU" else mirror_group(g)) for g in off_centre if g[0] == "A"]

    halves = sorted((o for o in free if o > (-o[0], -o[1])), key=radius_key)
    total_pairs = sum(pairs_needed.values()) + len(single_pairs)
    if total_pairs != len(halves):
        raise ValueError(f"{len(halves)} mirror pairs left for {total_pairs} pair slots")
    schedule = _stride_schedule(pairs_needed, single_pairs, len(halves))
    for offset, slot in zip(halves, schedule):
        mirror = (-offset[0], -offset[1])
        if isinstance(slot, tuple):
            take(offset, slot[0])
            take(mirror, slot[1])
        else:
            take(offset, slot)
            take(mirror, slot)
    return placement


def _find_triplet(free, radius_key):
    """Three free cells whose offsets sum to (+1, +1) half pitches, with a disjoint free mirror image."""
    ordered = sorted(free, key=radius_key)
    central = {(1, 1), (-1, -1), (-1, 1), (1, -1)}
    for q in ordered:
        if q in central:
            continue
        for p in ordered:
            if p == q or p in central:
                continue
            r = (1 - q[0] - p[0], 1 - q[1] - p[1])
            if r in central or r not in free or r in (p, q):
                continue
            cells = {q, p, r}
            mirrors = {(-c[0], -c[1]) for c in cells}
            if cells & mirrors or not mirrors <= free:
                continue
            return [q, p, r]
    return None


def _stride_schedule(pairs_needed, single_pairs, slots):
    """Spread each group's pairs evenly over the slots, which run from the centre outwards."""
    entries = [(g, n) for g, n in pairs_needed.items() if n > 0]
    entries += [(pair, 1) for pair in single_pairs]
    taken = {key: 0 for key, _ in entries}
    schedule = []
    for index in range(slots):
        best = max(entries, key=lambda e: (e[1] * (index + 1) / slots - taken[e[0]], e[1]) if taken[e[0]] < e[1] else (-math.inf, 0))
        key, n = best
        if taken[key] >= n:
            raise ValueError("pair schedule ran out of groups")
        taken[key] += 1
        schedule.append(key)
    return schedule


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
