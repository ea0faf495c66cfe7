from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from alrun import tech
from alrun.cells.sizes import L, Size, read_table
from alrun.draw import cut_positions, draw_box, draw_text, label, layer_index, square
from alrun.primitives.guard import CLEARANCE, CORNER_MARGIN, TAP, Ring, guard_ring, stripe_clearance, tap_stripe, tie_to_ring
from alrun.primitives.mos import GATE_BAR_OFFSET, MET1_STRIP, SD, VIA_REACH, Device, finger_row

# DEVICE SIZES
# width of one finger in um, number of fingers, and the gate length in um where it is not L
SIZES = {
    "XC": (10.0, 48, 6.0),  # boost capacitor
    "XN1": (5.0, 2),
    "XP2": (5.0, 2),
    "XP3": (5.0, 1),
    "XN4": (5.0, 2),
    "XN5": (1.0, 1),
    "XN6": (1.0, 1),
    "XP7": (1.0, 1),
    "XN9": (5.0, 4),
    "XN8": (5.0, 4),
    "XIP": (2.0, 2),
    "XIN": (1.0, 2),
    "XDP": (1.0, 1, 1.0),
    "XDN": (0.5, 1, 1.0),
    "XEP": (2.0, 1, 1.0),
    "XEN": (1.0, 1, 1.0),
}
PFETS = ("XC", "XP2", "XP3", "XP7", "XIP", "XDP", "XEP")
TOP_SWITCH = (5.0, 24)  # XS



# Each pair shares one diffusion, joined at a region of the net they have in common.
SHARED = (("XP3", "XP2"), ("XN4", "XN1"), ("XN9", "XN8"), ("XN5", "XN6"))

# PLACEMENT
WIRE = 0.33  # met3 column over a single via2 or via3
WIDE = 1.0  # met3 and met4 of CT, X and BOOT
# A via3 under a track of this width has 0.1 um of met3 along the column, past the 0.09 um end rule.
TRACK = 0.4
WIRE_GAP = 0.32  # between met3 columns of one row
ROW_GAP = 0.3  # between the conductors of two capacitor rows
SLOT_GAP = 0.75  # between rows side by side, for the 0.38 um lvtn space
MIXED_GAP = 1.2  # between a p+ ring and an n+ ring with its nwell
NWELL_SPACE = 1.27  # nwell.2a
TRACK_GAP = 0.3  # between met4 tracks, and from the channel to the rings
PIN = 0.5
TIE_REACH = 0.3  # a tie strap runs this far up into the met1 of its region
MET2_SPACE = tech.SPACE["met2"]
VIA2 = tech.VIAS["via2"]
VIA3 = tech.VIAS["via3"]
PAD_HEIGHT = VIA2.size + 2 * VIA2.below

# Magic's LU.3 wants every p+ diffusion within 15 um of an n+ tap, so the capacitor's well gets a
# tap stripe across it after every STRIPE_ROWS rows.
STRIPE_ROWS = 2

# Channel between the row of small devices and the capacitor's well, from the bottom up. The nets
# that come down from the capacitor take the upper tracks.
TRACKS = (
    ("BOOT", WIDE),
    ("EN", TRACK),
    ("ENB", TRACK),
    ("ENBB", TRACK),
    ("ENBD", TRACK),
    ("X", WIDE),
    ("P", TRACK),
    ("VDD", TRACK),
)
NFET_ROWS = ("xen", "xdn", "xin", "xn5", "xn4", "xn9")  # left to right in the p+ ring
VDD_ROWS = ("xp7", "xip", "xdp", "xep")  # right to left in the VDD well


def check_sizes(sizes: dict[str, tuple]) -> dict[str, Size]:
    table = read_table(sizes, SIZES)
    for a, b in SHARED:
        if (table[a].w, table[a].l) != (table[b].w, table[b].l):
            raise ValueError(f"{a} {tuple(sizes[a])} and {b} {tuple(sizes[b])} differ in W or L, but they share one diffusion")
    return table


def _alternate(first: str, second: str, fingers: int) -> list[str]:
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def _joined(shared: str, left: str, left_fingers: int, right: str, right_fingers: int) -> list[str]:
    """Regions of two devices on one diffusion, the left one ending on the shared net where the right one starts."""
    return _alternate(shared, left, left_fingers)[::-1] + _alternate(shared, right, right_fingers)[1:]


@dataclass
class Row:
    """A transistor row placed by a translation, its met2 kept with the net of each piece."""

    device: Device
    regions: list[str]
    pitch: float
    taps: list[tuple[str, float]]  # net and column width, left to right
    ties: tuple[str, ...] = ()  # nets whose regions are strapped in met1 down to the ring
    x: float = 0.0
    y: float = 0.0
    met2: list[tuple[str, kdb.DBox]] = field(default_factory=list)

    @property
    def centre(self) -> float:
        """Middle of the diffusion from the origin."""
        return tech.snap((len(self.regions) - 1) * self.pitch / 2 + SD / 2)

    def bar(self, net: str) -> kdb.DBox:
        return self.device.bars[net][0].moved(self.x, self.y)

    def region_x(self, index: int) -> float:
        return tech.snap(self.x + index * self.pitch + SD / 2)

    def offsets(self) -> list[tuple[str, float, float]]:
        """Net, width and x from the origin of each column, packed left to right about the middle."""
        widths = [w for _, w in self.taps]
        left = self.centre - (sum(widths) + WIRE_GAP * (len(widths) - 1)) / 2
        placed = []
        for net, width in self.taps:
            placed.append((net, width, tech.snap(left + width / 2)))
            left += width + WIRE_GAP
        return placed

    def column_x(self, net: str) -> float:
        return tech.snap(self.x + next(x for n, _, x in self.offsets() if n == net))

    def extent(self) -> kdb.DBox:
        """Conductors and tap pads."""
        box = self.device.box
        left, right = box.left, box.right
        for _, width, x in self.offsets():
            left = min(left, x - _pad_reach(width))
            right = max(right, x + _pad_reach(width))
        return kdb.DBox(tech.snap(self.x + left), tech.snap(self.y + box.bottom), tech.snap(self.x + right), tech.snap(self.y + box.top))


def _row(layout: kdb.Layout, name: str, kind: str, size: Size, gates: list[str], regions: list[str], bar_order: list[str], taps, ties=()) -> Row:
    try:
        device = finger_row(layout, f"bootstrap_{name}", kind, size.w, size.l, gates, regions, bar_order=bar_order)
    except ValueError as error:
        raise ValueError(f"{name.upper()}: {error}") from None
    return Row(device, regions, tech.snap(size.l + SD), taps, tuple(ties))


def _rows(layout: kdb.Layout, table: dict[str, Size]) -> dict[str, Row]:
    t = table
    return {
        # BOOT's column is placed over the strap that joins its two bars, and the CT bar, which runs out to
        # the ring, at the bottom. Otherwise the via2 pad of P or VDD comes too close to one of them.
        "xp3": _row(
            layout, "xp3", "pfet", t["XP3"],
            ["P"] * t["XP3"].fingers + ["BOOT"] * t["XP2"].fingers,
            _joined("CT", "BOOT", t["XP3"].fingers, "VDD", t["XP2"].fingers),
            ["BOOT", "VDD", "CT"],
            [("BOOT", WIDE), ("P", WIRE), ("CT", WIDE), ("VDD", WIRE)],
        ),
        "xn4": _row(
            layout, "xn4", "nfet", t["XN4"],
            ["BOOT"] * t["XN4"].fingers + ["ENBD"] * t["XN1"].fingers,
            _joined("X", "IN", t["XN4"].fingers, "VSS", t["XN1"].fingers),
            ["X", "VSS", "IN"],
            [("BOOT", WIRE), ("IN", WIRE), ("X", WIRE), ("ENBD", WIRE)],
            ("VSS",),
        ),
        "xn9": _row(
            layout, "xn9", "nfet", t["XN9"],
            ["VDD"] * t["XN9"].fingers + ["ENB"] * t["XN8"].fingers,
            _joined("M", "BOOT", t["XN9"].fingers, "VSS", t["XN8"].fingers),
            ["BOOT", "M", "VSS"],
            [("BOOT", 0.73), ("VDD", WIRE), ("ENB", WIRE)],
            ("VSS",),
        ),
        "xn5": _row(
            layout, "xn5", "nfet", t["XN5"],
            ["BOOT"] * t["XN5"].fingers + ["EN"] * t["XN6"].fingers,
            _joined("P", "X", t["XN5"].fingers, "X", t["XN6"].fingers),
            ["X", "P"],
            [("BOOT", WIRE), ("P", WIRE), ("EN", WIRE), ("X", WIRE)],
        ),
        "xin": _row(
            layout, "xin", "nfet", t["XIN"],
            ["EN"] * t["XIN"].fingers,
            _alternate("VSS", "ENB", t["XIN"].fingers),
            ["VSS", "ENB"],
            [("EN", WIRE), ("ENB", WIRE)],
            ("VSS",),
        ),
        "xp7": _row(
            layout, "xp7", "pfet", t["XP7"],
            ["EN"] * t["XP7"].fingers,
            _alternate("VDD", "P", t["XP7"].fingers),
            ["VDD", "P"],
            [("EN", WIRE), ("P", WIRE)],
            ("VDD",),
        ),
        "xip": _row(
            layout, "xip", "pfet", t["XIP"],
            ["EN"] * t["XIP"].fingers,
            _alternate("VDD", "ENB", t["XIP"].fingers),
            ["VDD", "ENB"],
            [("VDD", WIRE), ("EN", WIRE), ("ENB", WIRE)],
            ("VDD",),
        ),
        "xdn": _inverter(layout, "xdn", "nfet", t["XDN"], "ENB", "ENBB"),
        "xdp": _inverter(layout, "xdp", "pfet", t["XDP"], "ENB", "ENBB"),
        "xen": _inverter(layout, "xen", "nfet", t["XEN"], "ENBB", "ENBD"),
        "xep": _inverter(layout, "xep", "pfet", t["XEP"], "ENBB", "ENBD"),
    }


def _inverter(layout: kdb.Layout, name: str, kind: str, size: Size, gate: str, out: str) -> Row:
    rail = "VSS" if kind == "nfet" else "VDD"
    regions = _alternate(rail, out, size.fingers)
    return _row(layout, name, kind, size, [gate] * size.fingers, regions, [rail, out], [(gate, WIRE), (out, WIRE)], (rail,))


def _pad_reach(width: float) -> float:
    """Half the length of the met2 pad under a column of the given width."""
    half = width / 2 - VIA2.above
    cuts = cut_positions(-half, half, VIA2.size, VIA2.space)
    return (cuts[-1] - cuts[0]) / 2 + VIA2.size / 2 + VIA2.below_end


def _met2_of_nets(layout: kdb.Layout, device: Device) -> list[tuple[str, kdb.DBox]]:
    """Every met2 box of a row with the net of the bar it touches, joining straps included."""
    index = layer_index(layout, "met2")
    pieces = [shape.dbox for shape in device.cell.shapes(index).each()]
    merged = kdb.Region([piece.to_itype(layout.dbu) for piece in pieces]).merged()
    shapes = []
    for net, bars in device.bars.items():
        touching = kdb.Region([bar.to_itype(layout.dbu) for bar in bars])
        # a joining strap reaches its bar only through other met2 pieces
        connected = merged.interacting(touching)
        for piece in pieces:
            if not connected.interacting(kdb.Region(piece.to_itype(layout.dbu))).is_empty():
                shapes.append((net, piece))
    return shapes


class Wiring:
    """met3 columns that gather each net's via2 taps, and met4 tracks across them."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout = layout
        self.cell = cell
        self.columns: dict[tuple[str, float], list] = {}
        self.tracks: list[tuple[str, kdb.DBox]] = []

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> kdb.DBox:
        box = kdb.DBox(tech.snap(min(x0, x1)), tech.snap(min(y0, y1)), tech.snap(max(x0, x1)), tech.snap(max(y0, y1)))
        draw_box(self.cell, self.layout, layer, box)
        return box

    def column(self, net: str, x: float, y: float, width: float = WIRE) -> None:
        entry = self.columns.setdefault((net, tech.snap(x)), [width, []])
        entry[0] = max(entry[0], width)
        entry[1].append(tech.snap(y))

    def width(self, net: str, x: float) -> float:
        return self.columns[(net, tech.snap(x))][0]

    def span(self, net: str, x: float) -> tuple[float, float]:
        ys = self.columns[(net, tech.snap(x))][1]
        return min(ys), max(ys)

    def tap(self, net: str, bar: kdb.DBox, x: float, width: float, others: list[kdb.DBox], own: list[kdb.DBox] = ()) -> kdb.DBox:
        """via2 from a met2 bar up to the net's column at x, the pad grown to the side that others leave free."""
        half = width / 2 - VIA2.above
        cuts = cut_positions(x - half, x + half, VIA2.size, VIA2.space)
        reach = VIA2.size / 2 + VIA2.below_end
        left, right = cuts[0] - reach, cuts[-1] + reach
        extra = max(0.0, PAD_HEIGHT - bar.height())
        for low, high in ((bar.bottom, bar.top + extra), (bar.bottom - extra, bar.top)):
            pad = kdb.DBox(tech.snap(left), tech.snap(low), tech.snap(right), tech.snap(high))
            near = pad.enlarged(MET2_SPACE - 1e-6, MET2_SPACE - 1e-6)
            if not any(near.overlaps(other) for other in others):
                break
        else:
            raise ValueError(f"no room for the via2 of {net} at x = {x} um: other met2 lies on both sides of its bar")
        self.box("met2", min(pad.left, bar.right), bar.bottom, max(pad.right, bar.left), bar.top)
        self.box("met2", pad.left, pad.bottom, pad.right, pad.top)
        # fill the notch that a pad taller than its bar leaves beside a strap of the same net
        for box in own:
            low, high = max(pad.bottom, box.bottom), min(pad.top, box.top)
            if high <= low:
                continue
            if 0 < pad.left - box.right < MET2_SPACE:
                self.box("met2", box.right, low, pad.left, high)
            if 0 < box.left - pad.right < MET2_SPACE:
                self.box("met2", pad.right, low, box.left, high)
        y = tech.snap(pad.center().y)
        for cut in cuts:
            draw_box(self.cell, self.layout, "via2", square(cut, y, VIA2.size))
        landing = VIA2.size / 2 + VIA2.above
        self.column(net, x, y - landing, width)
        self.column(net, x, y + landing, width)
        return pad

    def track(self, net: str, y: float, width: float, xs: list[float]) -> kdb.DBox:
        """met4 along y across the net's columns at xs, with via3 cuts where they cross."""
        cuts: list[kdb.DBox] = []
        for x in xs:
            column = self.width(net, x)
            self.column(net, x, y - width / 2, column)
            self.column(net, x, y + width / 2, column)
            across = column / 2 - VIA3.below
            along = width / 2 - VIA3.below_end
            for cx in cut_positions(x - across, x + across, VIA3.size, VIA3.space):
                for cy in cut_positions(y - along, y + along, VIA3.size, VIA3.space):
                    cut = square(cx, cy, VIA3.size)
                    # two columns of one net that overlap share the cuts of the first
                    if not any(cut.enlarged(VIA3.space - 1e-6, VIA3.space - 1e-6).overlaps(other) for other in cuts):
                        cuts.append(cut)
                        draw_box(self.cell, self.layout, "via3", cut)
        left = min(x - self.width(net, x) / 2 for x in xs)
        right = max(x + self.width(net, x) / 2 for x in xs)
        track = self.box("met4", left, y - width / 2, right, y + width / 2)
        self.tracks.append((net, track))
        return track

    def clear(self, net: str, x: float, width: float, low: float, high: float) -> bool:
        """Whether a column of net from low to high at x keeps its met3 space to the other nets' columns."""
        space = tech.SPACE["met3"]
        for (other, at), (other_width, ys) in self.columns.items():
            if other == net:
                continue
            dx = abs(at - x) - (width + other_width) / 2
            dy = max(min(ys) - high, low - max(ys))
            if dx < space and dy < space:
                return False
        return True

    def finish(self) -> None:
        drawn = [(net, self.box("met3", x - width / 2, min(ys), x + width / 2, max(ys))) for (net, x), (width, ys) in self.columns.items()]
        for layer, shapes in (("met3", drawn), ("met4", self.tracks)):
            space = tech.SPACE[layer] - 1e-6
            for i, (net, box) in enumerate(shapes):
                for other, near in shapes[i + 1 :]:
                    dx = max(near.left - box.right, box.left - near.right)
                    dy = max(near.bottom - box.top, box.bottom - near.top)
                    if max(dx, dy) >= space or max(dx, dy) <= 0:
                        continue
                    if other != net:
                        raise ValueError(f"no room for the wiring: {layer} of {net} and {other} meet near {box.center()}")
                    if min(dx, dy) > 0:
                        raise ValueError(f"no room for the wiring: {layer} of {net} comes corner to corner with itself near {box.center()}")
                    # close the gap between two pieces of one net
                    if dx > 0:
                        self.box(layer, min(box.right, near.right), max(box.bottom, near.bottom), max(box.left, near.left), min(box.top, near.top))
                    else:
                        self.box(layer, max(box.left, near.left), min(box.top, near.top), min(box.right, near.right), max(box.bottom, near.bottom))


def _place_taps(wiring: Wiring, row: Row) -> None:
    row.met2 = [(net, box.moved(row.x, row.y)) for net, box in _met2_of_nets(wiring.layout, row.device)]
    for net, width, _ in row.offsets():
        others = [box for other, box in row.met2 if other != net]
        own = [box for other, box in row.met2 if other == net]
        row.met2.append((net, wiring.tap(net, row.bar(net), row.column_x(net), width, others, own)))


def _tie_down(wiring: Wiring, row: Row, ring: Ring) -> None:
    """Strap the met1 of every region of a tied net straight down onto the bottom of the ring."""
    for index, net in enumerate(row.regions):
        if net in row.ties:
            x = row.region_x(index)
            wiring.box("met1", x - MET1_STRIP / 2, ring.inner.bottom - TAP / 2, x + MET1_STRIP / 2, row.y + TIE_REACH)


def _outer(content: kdb.DBox) -> kdb.DBox:
    """Outer edge of the guard ring that guard_ring draws around content."""
    grow = CLEARANCE + TAP
    return kdb.DBox(tech.snap(content.left - grow), tech.snap(content.bottom - grow), tech.snap(content.right + grow), tech.snap(content.top + grow))


def _union(boxes) -> kdb.DBox:
    result = kdb.DBox()
    for box in boxes:
        result += box
    return result


def _cap_rows(size: Size, band: float) -> tuple[int, int]:
    """Fingers per row and rows of the capacitor: the divisor of its fingers that draws the squarest cell over a band this high."""
    best = None
    for count in range(1, size.fingers + 1):
        if size.fingers % count:
            continue
        per_row = size.fingers // count
        width = per_row * (size.l + SD) + SD
        height = count * (size.w + GATE_BAR_OFFSET + VIA_REACH + tech.POLY_ENDCAP + ROW_GAP) + band
        if best is None or abs(width - height) < best[0]:
            best = (abs(width - height), per_row, count)
    return best[1], best[2]


def _well_label(layout: kdb.Layout, cell: kdb.Cell, ring: Ring) -> None:
    """Name the ring's net in met1 text, with no pin, so that the net stays internal."""
    bottom = ring.sides[0]
    draw_text(cell, layout, "met1.label", ring.net, kdb.DPoint(tech.snap(bottom.left + 1.5 * TAP), tech.snap(bottom.center().y)))


def bootstrap(layout: kdb.Layout, sizes: dict[str, tuple] | None = None) -> kdb.Cell:
    table = check_sizes(SIZES if sizes is None else sizes)
    cell = layout.create_cell("bootstrap")
    wiring = Wiring(layout, cell)
    rows = _rows(layout, table)
    xp3 = rows["xp3"]

    # CAPACITOR ROWS
    cap = table["XC"]
    band = max(r.device.box.height() for r in rows.values()) + 2 * (CLEARANCE + TAP) + PIN + sum(w + TRACK_GAP for _, w in TRACKS)
    per_row, count = _cap_rows(cap, band)
    try:
        cap_device = finger_row(layout, "bootstrap_xc", "pfet", cap.w, cap.l, ["CT"] * per_row, ["X"] * (per_row + 1))
    except ValueError as error:
        raise ValueError(f"XC: {error}") from None
    cap_rows = [Row(cap_device, ["X"] * (per_row + 1), tech.snap(cap.l + SD), []) for _ in range(count)]
    ends = [cap_rows[0].region_x(i) for i in range(per_row + 1)]
    x_columns, ct_columns = ends[0::2], ends[1::2]

    # ROW OF SMALL DEVICES
    # nfets in one p+ ring, the other pfets in the VDD well to its left, XP3 and XP2 in a well of CT to its right
    edge = 0.0
    for name in NFET_ROWS:
        row = rows[name]
        row.x = tech.snap(edge - (row.extent().left - row.x))
        edge = row.extent().right + SLOT_GAP
    nfet_outer = _outer(_union(rows[n].extent() for n in NFET_ROWS))
    xp3.x = tech.snap(nfet_outer.right + MIXED_GAP + TAP + CLEARANCE - (xp3.extent().left - xp3.x))
    edge = nfet_outer.left - MIXED_GAP - TAP - CLEARANCE
    for name in VDD_ROWS:
        row = rows[name]
        row.x = tech.snap(edge - (row.extent().right - row.x))
        edge = row.extent().left - SLOT_GAP
    vdd_outer = _outer(_union(rows[n].extent() for n in VDD_ROWS))

    # The CT column of XP3 rises into the capacitor on the capacitor's CT column that best centres the row under it.
    middle = (vdd_outer.left + _outer(xp3.extent()).right) / 2
    ct_down = min(ct_columns, key=lambda x: abs(middle + x - xp3.column_x("CT") - ends[-1] / 2))
    shift = tech.snap(ct_down - xp3.column_x("CT"))
    for row in rows.values():
        row.x = tech.snap(row.x + shift)
        _place_taps(wiring, row)
        cell.insert(kdb.DCellInstArray(row.device.cell.cell_index(), kdb.DTrans(row.x, row.y)))
    nfet_ring = guard_ring(layout, cell, _union(rows[n].extent() for n in NFET_ROWS), "ptap", "VSS")
    vdd_ring = guard_ring(layout, cell, _union(rows[n].extent() for n in VDD_ROWS), "ntap", "VDD")
    switch_ring = guard_ring(layout, cell, xp3.extent(), "ntap", "CT", labelled=False)
    _well_label(layout, cell, switch_ring)
    tie_to_ring(layout, cell, xp3.bar("CT"), switch_ring, "right")
    for name in NFET_ROWS:
        _tie_down(wiring, rows[name], nfet_ring)
    for name in VDD_ROWS:
        _tie_down(wiring, rows[name], vdd_ring)

    # CHANNEL
    y = max(r.outer.top for r in (nfet_ring, vdd_ring, switch_ring)) + TRACK_GAP
    track_y = {}
    for net, width in TRACKS:
        track_y[net] = tech.snap(y + width / 2)
        y += width + TRACK_GAP

    # BOOST CAPACITOR
    grow = tech.NWELL_NTAP_ENCLOSURE
    well_bottom = max(y, switch_ring.outer.top + 2 * grow + NWELL_SPACE)
    above, below = stripe_clearance(layout, cap_device.cell, "psdm")
    row_pitch = tech.snap(cap_device.box.height() + ROW_GAP)
    y = tech.snap(well_bottom + TAP + CLEARANCE - cap_device.box.bottom)
    stripes = []
    for index, row in enumerate(cap_rows):
        if index and index % STRIPE_ROWS == 0:
            stripes.append(tech.snap(cap_rows[index - 1].y + above))
            y = tech.snap(stripes[-1] + TAP + below)
        row.y = y
        y = tech.snap(y + row_pitch)
        cell.insert(kdb.DCellInstArray(cap_device.cell.cell_index(), kdb.DTrans(row.x, row.y)))
        row.met2 = [(net, box.moved(row.x, row.y)) for net, box in _met2_of_nets(layout, cap_device)]
        for net, xs in (("X", x_columns), ("CT", ct_columns)):
            others = [box for other, box in row.met2 if other != net]
            for x in xs:
                row.met2.append((net, wiring.tap(net, row.bar(net), x, WIDE, others)))
    well_ring = guard_ring(layout, cell, _union(r.extent() for r in cap_rows), "ntap", "X", labelled=False)
    _well_label(layout, cell, well_ring)
    for y in stripes:
        tap_stripe(layout, cell, well_ring, y, "nsdm")
    for row in cap_rows:
        for side in ("left", "right"):
            tie_to_ring(layout, cell, row.bar("X"), well_ring, side)
    wiring.track("CT", tech.snap(cap_rows[0].y + cap.w / 2), WIDE, ct_columns)

    # PINS
    y_pin = tech.snap(min(r.outer.bottom for r in (nfet_ring, vdd_ring, switch_ring)) - PIN)
    en_x = tech.snap(vdd_ring.outer.left - PIN - WIRE / 2)
    pins = {"IN": rows["xn4"].column_x("IN"), "BOOT": xp3.column_x("BOOT"), "EN": en_x}
    wiring.column("EN", en_x, y_pin)
    for net, x in pins.items():
        width = wiring.width(net, x)
        wiring.column(net, x, y_pin, width)
        label(cell, layout, "met3", net, kdb.DBox(tech.snap(x - width / 2), y_pin, tech.snap(x + width / 2), tech.snap(y_pin + PIN)))

    # TRACKS
    joined = {net: [en_x] if net == "EN" else [] for net, _ in TRACKS}
    for row in rows.values():
        for net, _, _ in row.offsets():
            if net in joined:
                joined[net].append(row.column_x(net))
    for net, width in TRACKS:
        if net != "X":
            wiring.track(net, track_y[net], width, joined[net])
    # X comes down from the capacitor on the first of its columns, nearest the row's X taps, that finds room
    low = track_y["X"] - WIDE / 2
    high = wiring.span("X", x_columns[0])[0]
    target = sum(joined["X"]) / len(joined["X"])
    for x in sorted(x_columns, key=lambda x: abs(x - target)):
        if wiring.clear("X", x, WIDE, low, high):
            joined["X"].append(x)
            break
    else:
        raise ValueError("no room for the wiring: every X column of the capacitor meets another net on its way down")
    wiring.track("X", track_y["X"], WIDE, joined["X"])

    wiring.finish()
    return cell


def top_switch(layout: kdb.Layout, size: tuple[float, int] = TOP_SWITCH) -> kdb.Cell:
    w, fingers = size
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"XS: {fingers!r} fingers is not a whole number of at least 1")
    try:
        device = finger_row(layout, "top_switch_xs", "nfet", w, L, ["BOOT"] * fingers, _alternate("VCM", "TOP", fingers), gate_side="both")
    except ValueError as error:
        raise ValueError(f"XS: {error}") from None
    cell = layout.create_cell("top_switch")
    cell.insert(kdb.DCellInstArray(device.cell.cell_index(), kdb.DTrans()))
    wiring = Wiring(layout, cell)
    ring = guard_ring(layout, cell, device.box, "ptap", "VSS")

    # BOOT
    # one wide column joins the gate bars above and below the row
    x = tech.snap((device.box.left + device.box.right) / 2)
    met2 = _met2_of_nets(layout, device)
    for bar in device.bars["BOOT"]:
        others = [box for net, box in met2 if net != "BOOT"]
        wiring.tap("BOOT", bar, x, WIDE, others)
    y_pin = tech.snap(ring.outer.bottom - PIN)
    wiring.column("BOOT", x, y_pin, WIDE)
    label(cell, layout, "met3", "BOOT", kdb.DBox(tech.snap(x - WIDE / 2), y_pin, tech.snap(x + WIDE / 2), tech.snap(y_pin + PIN)))

    # TOP AND VCM
    for net in ("TOP", "VCM"):
        bar = device.port(net)
        label(cell, layout, "met2", net, kdb.DBox(bar.left, bar.bottom, tech.snap(bar.left + bar.height()), bar.top))

    wiring.finish()
    return cell


GENERATORS = {"bootstrap": bootstrap, "top_switch": top_switch}
