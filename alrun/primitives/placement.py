from __future__ import annotations

import math
from dataclasses import dataclass, field

from alrun.sar.search import Search, group_counts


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
