from __future__ import annotations

import math

import klayout.db as kdb

from alrun import tech
from alrun.cells.sizes import Size
from alrun.draw import cut_positions, draw_box, label, square
from alrun.primitives.guard import CLEARANCE, CORNER_MARGIN, TAP, Ring, guard_ring, stripe_clearance, tap_stripe
from alrun.primitives.mos import SD, VIA_REACH, finger_row

# DEVICE SIZES
SIZES = {
    "XC": (10.5, 212, 1.5),  # MOS capacitor: width per finger, fingers, gate length in um
    "XM": (22.3, 8),  # MIM squares: side in um, count
}
# Range of w and l that the kit's Magic generator of cap_mim_m3_1 draws. Its model file gives none.
MIM_SIDE = (2.0, 30.0)

# OUTLINE
MAX_HEIGHT = 50.0
ASPECT = 2.0  # width over height aimed at
# Magic's LU.2 wants every n+ diffusion within 15 um of a p+ tap, so a tap stripe crosses the ring
# between groups of rows. A group may be this tall, measured over its row pitches.
LATCHUP_SPAN = 28.0

# PLACEMENT
ROW_GAP = 0.3  # between the conductors of two rows
STRAP = 0.4  # VCM met2 strap and met3 column, a via2 or via3 with its end enclosure
STRAP_GAP = 0.3  # strap to the source/drain bars
VSS_INSET = 0.3  # the VSS met2 strip reaches this far in from the ring
PIN = (3.0, 1.0)  # VCM pin on met4, width and height
MIM_VIA_PITCH = 1.0
# capm keeps the capm.11 space to any met3 that a neighbour may draw at the cell's edge
MIM_EDGE = tech.CAPM_OTHER_MET3_SPACE
VIA = tech.VIAS["via"]
VIA2 = tech.VIAS["via2"]
VIA3 = tech.VIAS["via3"]


def check_sizes(sizes: dict[str, tuple]) -> tuple[Size, float, int]:
    """The MOS capacitor's finger size and the side and count of the MIM squares."""
    missing = sorted(set(SIZES) - set(sizes))
    unknown = sorted(set(sizes) - set(SIZES))
    if missing or unknown:
        raise ValueError(f"device table: missing {missing or 'none'}, unknown {unknown or 'none'}")
    entry = sizes["XC"]
    if len(entry) != 3:
        raise ValueError(f"XC: {entry} is not (width per finger, fingers, length)")
    fingers = entry[1]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"XC: {fingers!r} fingers is not a whole number of at least 1")
    mos = Size(*entry)
    entry = sizes["XM"]
    if len(entry) != 2:
        raise ValueError(f"XM: {entry} is not (side, count)")
    side, count = entry
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"XM: {count!r} squares is not a whole number of at least 1")
    low, high = MIM_SIDE
    if not low - 1e-9 <= side <= high + 1e-9:
        raise ValueError(f"XM: a side of {side} um is outside the {low} to {high} um that the kit draws")
    if abs(tech.snap(side) - side) > 1e-9:
        raise ValueError(f"XM: a side of {side} um is off the {tech.GRID} um grid")
    return mos, side, count


def _stack(height: float, rows: int, per_group: int, above: float, below: float) -> tuple[list[float], list[float], float]:
    """Row origins and stripe bottoms from y = 0 up, and the top of the last row."""
    ys, stripes = [], []
    y = 0.0
    for index in range(rows):
        if index and index % per_group == 0:
            stripes.append(tech.snap(ys[-1] + above))
            y = tech.snap(stripes[-1] + TAP + below)
        ys.append(y)
        y = tech.snap(y + height + ROW_GAP)
    return ys, stripes, tech.snap(ys[-1] + height)


def _arrangement(size: Size, row_height: float, clearance: tuple[float, float]) -> tuple[int, int]:
    """Rows and rows between stripes, from the divisor of the fingers that draws nearest the aspect within the height."""
    if row_height + ROW_GAP > LATCHUP_SPAN:
        raise ValueError(f"XC: fingers of {size.w} um are too wide for a tap above and below to reach the whole diffusion (LU.2)")
    per_group = int(LATCHUP_SPAN // (row_height + ROW_GAP))
    pitch = tech.snap(size.l + SD)
    frame = 2 * (CLEARANCE + TAP)
    best = None
    for rows in range(1, size.fingers + 1):
        if size.fingers % rows:
            continue
        _, _, top = _stack(row_height, rows, per_group, *clearance)
        height = top + frame
        if height > MAX_HEIGHT + 1e-9:
            break
        width = size.fingers // rows * pitch + 2 * VIA_REACH + STRAP + STRAP_GAP + frame
        if best is None or abs(width / height - ASPECT) < abs(best[0] - ASPECT):
            best = (width / height, rows)
    if best is None:
        raise ValueError(f"XC: one row of {size.w} um fingers is over the {MAX_HEIGHT} um height")
    if not ASPECT / 2 <= best[0] <= 2 * ASPECT:
        raise ValueError(f"XC: {size.fingers} fingers in {best[1]} rows draw a cell {best[0]:.2f} times as wide as tall, far from {ASPECT}")
    return best[1], per_group


def _mim_grid(side: float, count: int, area: kdb.DBox) -> list[kdb.DBox]:
    """Squares spread evenly over the area, in the fewest rows that hold them."""
    for rows in range(1, count + 1):
        if count % rows:
            continue
        cols = count // rows
        spans = []
        for n, length, low in ((cols, area.width(), area.left), (rows, area.height(), area.bottom)):
            if n * side + (n - 1) * tech.CAPM_SPACE > length + 1e-9:
                break
            # the pitch is rounded down to the grid, which keeps it at least side + capm.2a
            pitch = math.floor((side + (length - n * side) / (n - 1)) / tech.GRID + 1e-6) * tech.GRID if n > 1 else side
            start = tech.snap(low + (length - (n - 1) * pitch - side) / 2)
            spans.append([tech.snap(start + i * pitch) for i in range(n)])
        else:
            xs, ys = spans
            return [kdb.DBox(x, y, tech.snap(x + side), tech.snap(y + side)) for y in ys for x in xs]
    raise ValueError(f"XM: {count} squares of {side} um do not fit in the {area.width():.2f} x {area.height():.2f} um over the MOS capacitor")


def vcm_decap(layout: kdb.Layout, sizes: dict[str, tuple] | None = None) -> kdb.Cell:
    mos, side, count = check_sizes(SIZES if sizes is None else sizes)
    scratch = kdb.Layout()
    scratch.dbu = layout.dbu
    try:
        probe = finger_row(scratch, "probe", "nfet", mos.w, mos.l, ["VCM"], ["VSS", "VSS"])
    except ValueError as error:
        raise ValueError(f"XC: {error}") from None
    clearance = stripe_clearance(scratch, probe.cell, "nsdm")
    rows, per_group = _arrangement(mos, probe.box.height(), clearance)
    per_row = mos.fingers // rows
    device = finger_row(layout, "vcm_decap_xc", "nfet", mos.w, mos.l, ["VCM"] * per_row, ["VSS"] * (per_row + 1))
    cell = layout.create_cell("vcm_decap")

    # ROWS
    ys, stripes, _ = _stack(device.box.height(), rows, per_group, *clearance)
    lift = -device.box.bottom
    ys = [tech.snap(y + lift) for y in ys]
    stripes = [tech.snap(y + lift) for y in stripes]
    for y in ys:
        cell.insert(kdb.DCellInstArray(device.cell.cell_index(), kdb.DTrans(0, y)))
    gate_bars = [device.bars["VCM"][0].moved(0, y) for y in ys]
    vss_bars = [device.bars["VSS"][0].moved(0, y) for y in ys]

    # RING
    strap_x = tech.snap(device.box.left - STRAP_GAP - STRAP / 2)
    content = kdb.DBox(tech.snap(strap_x - STRAP / 2), ys[0] + device.box.bottom, device.box.right, ys[-1] + device.box.top)
    ring = guard_ring(layout, cell, content, "ptap", "VSS")
    for y in stripes:
        tap_stripe(layout, cell, ring, y, "psdm")
    outer = ring.outer

    # VCM STRAP
    # via2 and via3 cuts take turns along the strap, so that none sits on another
    strap = kdb.DBox(tech.snap(strap_x - STRAP / 2), gate_bars[0].bottom, tech.snap(strap_x + STRAP / 2), gate_bars[-1].top)
    draw_box(cell, layout, "met2", strap)
    draw_box(cell, layout, "met3", strap)
    for bar in gate_bars:
        draw_box(cell, layout, "met2", kdb.DBox(strap.right - tech.GRID, bar.bottom, bar.left + tech.GRID, bar.top))
    reach = VIA3.size / 2 + VIA3.below_end
    for index, y in enumerate(cut_positions(strap.bottom + reach, strap.top - reach, VIA2.size, VIA2.space)):
        draw_box(cell, layout, "via2" if index % 2 == 0 else "via3", square(strap_x, y, VIA2.size))

    # MIM SQUARES
    area = kdb.DBox(
        tech.snap(max(outer.left + MIM_EDGE, strap.right + tech.CAPM_OTHER_MET3_SPACE)),
        tech.snap(outer.bottom + MIM_EDGE),
        tech.snap(outer.right - MIM_EDGE),
        tech.snap(outer.top - MIM_EDGE),
    )
    span = kdb.DBox()
    inset = tech.CAPM_VIA3_ENCLOSURE
    space = MIM_VIA_PITCH - VIA3.size
    for capm in _mim_grid(side, count, area):
        span += capm
        draw_box(cell, layout, "capm", capm)
        for x in cut_positions(capm.left + inset, capm.right - inset, VIA3.size, space):
            for y in cut_positions(capm.bottom + inset, capm.top - inset, VIA3.size, space):
                draw_box(cell, layout, "via3", square(x, y, VIA3.size))
    grow = tech.CAPM_MET3_ENCLOSURE
    plate = kdb.DBox(tech.snap(span.left - grow), tech.snap(span.bottom - grow), outer.right, tech.snap(span.top + grow))
    draw_box(cell, layout, "met3", plate)

    # VSS STRIP
    # a met2 strip over the right side of the ring, vias down to it and via2 cuts up to the plate taking turns
    strip = kdb.DBox(tech.snap(ring.inner.right - VSS_INSET), ring.inner.bottom, outer.right, ring.inner.top)
    draw_box(cell, layout, "met2", strip)
    for bar in vss_bars:
        draw_box(cell, layout, "met2", kdb.DBox(bar.right - tech.GRID, bar.bottom, strip.left, bar.top))
    via_x = ring.centre_x("right")
    via2_x = tech.snap((strip.left + strip.right) / 2)
    reach = VIA2.size / 2 + VIA2.above
    margin = CORNER_MARGIN + VIA.below_end
    for index, y in enumerate(cut_positions(strip.bottom + margin, strip.top - margin, VIA2.size, VIA2.space)):
        if index % 2 == 0:
            draw_box(cell, layout, "via", square(via_x, y, VIA.size))
        elif plate.bottom + reach <= y <= plate.top - reach:
            draw_box(cell, layout, "via2", square(via2_x, y, VIA2.size))

    # VCM SHEET AND PINS
    draw_box(cell, layout, "met4", outer)
    middle = tech.snap((outer.left + outer.right) / 2)
    width, height = PIN
    label(cell, layout, "met4", "VCM", kdb.DBox(tech.snap(middle - width / 2), outer.bottom, tech.snap(middle + width / 2), tech.snap(outer.bottom + height)))
    return cell


GENERATORS = {"vcm_decap": vcm_decap}
