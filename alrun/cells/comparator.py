from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from alrun import tech
from alrun.cells.sizes import L, Size, read_table
from alrun.draw import draw_box, label, layer_index, square
from alrun.primitives.guard import CLEARANCE, TAP, Ring, guard_ring, tie_to_ring
from alrun.primitives.mos import Device, finger_row
from alrun.primitives.pair import abba_pair

# DEVICE SIZES
# width of one finger in um, number of fingers, and the gate length in um where it is not L
SIZES = {
    "XIA": (20.0, 8),  # input pair, a multiple of 4 fingers a side
    "XIB": (20.0, 8),
    "XT": (20.0, 8),  # tail, an even number of fingers, half of them on each side of the pair
    "XCA": (4.0, 1, 2.0),  # MOS capacitors on PA and PB
    "XCB": (4.0, 1, 2.0),
    "XNA": (1.0, 2),
    "XNB": (1.0, 2),
    "XPA": (0.5, 2),
    "XPB": (0.5, 2),
    "XRA": (0.5, 2),
    "XRB": (0.5, 2),
    "XRC": (4.0, 2),
    "XRD": (4.0, 2),
    "XBAP": (1.0, 2),
    "XBBP": (1.0, 2),
    "XBAN": (0.5, 1),
    "XBBN": (0.5, 1),
    "XLAP": (1.0, 2),
    "XLBP": (1.0, 2),
    "XLAQ": (1.0, 2),
    "XLBQ": (1.0, 2),
    "XLAN": (0.5, 2),
    "XLBN": (0.5, 2),
    "XLAM": (0.5, 2),
    "XLBM": (0.5, 2),
}


# One cell draws both devices of a pair, mirrored for the A half, so their sizes must agree.
MATCHED = (
    ("XIA", "XIB"),
    ("XCA", "XCB"),
    ("XNA", "XNB"),
    ("XPA", "XPB"),
    ("XRA", "XRB"),
    ("XRC", "XRD"),
    ("XBAP", "XBBP"),
    ("XBAN", "XBBN"),
    ("XLAP", "XLBP"),
    ("XLAQ", "XLBQ"),
    ("XLAN", "XLBN"),
    ("XLAM", "XLBM"),
)

# A half left of x = 0, B half right
HALVES = {
    -1: {"drain": "PA", "latch": "XA", "buffer": "SA", "output": "OUTN"},
    1: {"drain": "PB", "latch": "XB", "buffer": "SB", "output": "OUTP"},
}

# PLACEMENT
WIRE = 0.33  # met3 and met4 width, the landing of a via2 or via3
PITCH = 0.65  # met3 columns and met4 tracks
ROW_GAP = 0.6  # between the rows of one ring
SLOT_GAP = 0.75  # between devices side by side, for the 0.38 um lvtn space
SAME_GAP = 0.8  # between rings of one kind, for the 0.38 um implant space
MIXED_GAP = 1.2  # between a p+ ring and an n+ ring with its nwell
STRAP_GAP = 0.6  # VSS strap to the nearest ring
PIN = 0.5
TAIL_REACH = 0.35  # bar end to the TAIL column, clear of the neighbouring bars
# The tail halves sit two bar pitches above the pair. INN runs out under the B half, and this
# keeps it 0.54 um from the CLKC gate bar there.
TAIL_RISE = 0.8

VIA2 = tech.VIAS["via2"]
VIA3 = tech.VIAS["via3"]
PAD_REACH = VIA2.size / 2 + VIA2.below_end  # along the bar
PAD_HEIGHT = VIA2.size + 2 * VIA2.below


def check_sizes(sizes: dict[str, tuple]) -> dict[str, Size]:
    table = read_table(sizes, SIZES)
    for a, b in MATCHED:
        if table[a] != table[b]:
            raise ValueError(f"{a} {tuple(sizes[a])} and {b} {tuple(sizes[b])} differ: the A and B halves are drawn as mirror images")
    if table["XIA"].fingers % 4:
        raise ValueError(f"XIA, XIB: the ABBA pair needs a multiple of 4 fingers a side, not {table['XIA'].fingers}")
    if table["XT"].fingers % 2:
        raise ValueError(f"XT: the tail is split between the two sides of the pair, so {table['XT'].fingers} fingers must be even")
    return table


def _row(layout: kdb.Layout, name: str, kind: str, size: Size, gate_side: str, near: str = "S") -> Device:
    """A row of source regions S and drain regions D, near naming the S/D bar next to the gate bar."""
    regions = ["S" if i % 2 == 0 else "D" for i in range(size.fingers + 1)]
    far = "D" if near == "S" else "S"
    order = [near, far] if gate_side == "top" else [far, near]
    try:
        return finger_row(layout, f"sar_comparator_{name.lower()}", kind, size.w, size.l, ["G"] * size.fingers, regions, gate_side=gate_side, bar_order=order)
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def _capacitor(layout: kdb.Layout, name: str, size: Size) -> Device:
    """An nfet with every source/drain region on one bar S, gate G contacted below."""
    try:
        return finger_row(layout, f"sar_comparator_{name.lower()}", "nfet", size.w, size.l, ["G"] * size.fingers, ["S"] * (size.fingers + 1), gate_side="bottom")
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


@dataclass
class Placed:
    device: Device
    trans: kdb.DTrans

    def bar(self, role: str) -> kdb.DBox:
        return self.trans * self.device.bars[role][0]

    @property
    def box(self) -> kdb.DBox:
        return self.trans * self.device.box


class Board:
    """The top cell with the met3 columns that gather each net's via2 taps."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout = layout
        self.cell = cell
        self.columns: dict[tuple[str, float], list[float]] = {}
        self.met3: list[tuple[str, kdb.DBox]] = []

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> kdb.DBox:
        box = kdb.DBox(tech.snap(min(x0, x1)), tech.snap(min(y0, y1)), tech.snap(max(x0, x1)), tech.snap(max(y0, y1)))
        draw_box(self.cell, self.layout, layer, box)
        return box

    def diff(self, device: Device) -> kdb.DBox:
        return device.cell.dbbox_per_layer(layer_index(self.layout, "diff"))

    def place(self, device: Device, x: float, edge: float, gate_side: str, mirror: bool = False) -> Placed:
        """Centre the diffusion on x, its gate-side edge on edge; mirror turns it about its centre line."""
        diff = self.diff(device)
        dy = tech.snap(edge - (diff.top if gate_side == "top" else diff.bottom))
        if mirror:
            trans = kdb.DTrans(kdb.DTrans.M90, tech.snap(x + diff.center().x), dy)
        else:
            trans = kdb.DTrans(tech.snap(x - diff.center().x), dy)
        self.cell.insert(kdb.DCellInstArray(device.cell.cell_index(), trans))
        return Placed(device, trans)

    def half(self, device: Device) -> float:
        centre = self.diff(device).center().x
        return max(device.box.right - centre, centre - device.box.left)

    def below(self, device: Device, gate_side: str) -> float:
        """Reach of the device below the diffusion edge that place aligns."""
        diff = self.diff(device)
        return (diff.top if gate_side == "top" else diff.bottom) - device.box.bottom

    def line(self, bars: list[kdb.DBox]) -> kdb.DBox:
        """One met2 bar over bars of one net that lie on one track."""
        if len({(tech.snap(b.bottom), tech.snap(b.top)) for b in bars}) != 1:
            raise ValueError(f"bars {', '.join(str(b) for b in bars)} are not on one track")
        return self.box("met2", min(b.left for b in bars), bars[0].bottom, max(b.right for b in bars), bars[0].top)

    def tap(self, net: str, bar: kdb.DBox, x: float, grow: int) -> kdb.DBox:
        """via2 from a met2 bar up to the net's column at x; the bar runs on to x, and its pad grows up (1) or down (-1)."""
        x = tech.snap(x)
        self.box("met2", min(bar.left, x - PAD_REACH), bar.bottom, max(bar.right, x + PAD_REACH), bar.top)
        extra = max(0.0, PAD_HEIGHT - bar.height())
        low, high = (bar.bottom, bar.top + extra) if grow > 0 else (bar.bottom - extra, bar.top)
        pad = self.box("met2", x - PAD_REACH, low, x + PAD_REACH, high)
        y = tech.snap((pad.bottom + pad.top) / 2)
        draw_box(self.cell, self.layout, "via2", square(x, y, VIA2.size))
        self.column(net, x, y)
        return pad

    def column(self, net: str, x: float, y: float) -> None:
        self.columns.setdefault((net, tech.snap(x)), []).append(tech.snap(y))

    def bridge(self, net: str, y: float, *xs: float) -> None:
        """met4 across columns of the net, a via3 onto each."""
        y = tech.snap(y)
        end = VIA3.size / 2 + VIA3.below_end
        for x in xs:
            draw_box(self.cell, self.layout, "via3", square(x, y, VIA3.size))
            self.met3.append((net, self.box("met3", x - WIRE / 2, y - end, x + WIRE / 2, y + end)))
            self.column(net, x, y)
        self.box("met4", min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)

    def jog(self, net: str, y: float, x_from: float, x_to: float) -> None:
        """met3 across between two columns of the net."""
        y = tech.snap(y)
        self.met3.append((net, self.box("met3", x_from, y - WIRE / 2, x_to, y + WIRE / 2)))
        self.column(net, x_from, y)
        self.column(net, x_to, y)

    def finish(self) -> None:
        for (net, x), ys in self.columns.items():
            box = self.box("met3", x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
            self.met3.append((net, box))
        space = tech.SPACE["met3"] - 1e-6
        for i, (net, box) in enumerate(self.met3):
            for other, near in self.met3[i + 1 :]:
                if other == net:
                    continue
                dx = max(near.left - box.right, box.left - near.right)
                dy = max(near.bottom - box.top, box.bottom - near.top)
                if max(dx, dy) < space:
                    raise ValueError(f"no room for the wiring: met3 of {net} and {other} meet near {box.center()}")


def sar_comparator(layout: kdb.Layout, sizes: dict[str, tuple] | None = None) -> kdb.Cell:
    table = check_sizes(SIZES if sizes is None else sizes)
    cell = layout.create_cell("sar_comparator")
    board = Board(layout, cell)

    # DEVICES
    pair_size = table["XIA"]
    try:
        pair = abba_pair(layout, "sar_comparator_pair", "nfet", pair_size.w, pair_size.l, pair_size.fingers, ("PA", "PB", "INP", "INN", "TAIL"))
    except ValueError as error:
        raise ValueError(f"XIA, XIB: {error}") from None
    tail = _row(layout, "XT", "nfet", table["XT"]._replace(fingers=table["XT"].fingers // 2), "bottom")
    capacitor = _capacitor(layout, "XCA", table["XCA"])
    cross = _row(layout, "XNA", "nfet", table["XNA"], "top")
    latch = _row(layout, "XPA", "pfet", table["XPA"], "top")
    reset_latch = _row(layout, "XRA", "pfet", table["XRA"], "bottom", near="D")
    reset_drain = _row(layout, "XRC", "pfet", table["XRC"], "bottom", near="D")
    buffer_p = _row(layout, "XBAP", "pfet", table["XBAP"], "top")
    nor_p = _row(layout, "XLAP", "pfet", table["XLAP"], "top")
    nor_q = _row(layout, "XLAQ", "pfet", table["XLAQ"], "top", near="D")
    buffer_n = _row(layout, "XBAN", "nfet", table["XBAN"], "bottom", near="D")
    nor_n = _row(layout, "XLAN", "nfet", table["XLAN"], "bottom", near="D")
    nor_m = _row(layout, "XLAM", "nfet", table["XLAM"], "bottom", near="D")

    # CENTRE COLUMNS
    half = board.half
    x_latch = tech.snap(max(max(half(cross), half(latch), half(reset_latch)) + SLOT_GAP / 2, 2 * PITCH))
    x_gate = tech.snap(x_latch - PITCH)
    x_drain = tech.snap(max(x_latch + PITCH, x_latch + half(reset_latch) + SLOT_GAP + half(reset_drain)))
    x_tail = tech.snap(half(pair) + TAIL_REACH)
    if x_drain > x_tail - PITCH:
        raise ValueError(f"XIA, XIB: the pair is too short to carry the PA and PB columns, which run {x_drain} um from the centre over it")
    x_tail_half = tech.snap(max(x_tail + PAD_REACH + tech.SPACE["met2"], half(pair) + SLOT_GAP) + half(tail))

    # INPUT PAIR AND TAIL
    pair_row = board.place(pair, 0, 0, "bottom")
    content = [pair_row.box]
    tail_sources = {}
    for side in (-1, 1):
        row = board.place(tail, side * x_tail_half, TAIL_RISE, "bottom", mirror=side < 0)
        content.append(row.box)
        content.append(board.tap("TAIL", pair_row.bar("TAIL"), side * x_tail, 1))
        content.append(board.tap("TAIL", row.bar("D"), side * x_tail, 1))
        content.append(board.tap("CLKC", row.bar("G"), side * x_tail_half, 1))
        tail_sources[side] = row.bar("S")
    content.append(board.tap("PA", pair_row.bar("PA"), -x_drain, 1))
    content.append(board.tap("PB", pair_row.bar("PB"), x_drain, -1))
    input_ring = guard_ring(layout, cell, _union(content), "ptap", "VSS", labelled=False)
    tie_to_ring(layout, cell, tail_sources[-1], input_ring, "left")
    tie_to_ring(layout, cell, tail_sources[1], input_ring, "right")

    # CROSS NFETS
    bottom = input_ring.outer.top + SAME_GAP + TAP + CLEARANCE
    edge = bottom + board.below(cross, "top")
    content = []
    drain_bars = {}
    for side, nets in HALVES.items():
        other = HALVES[-side]
        row = board.place(cross, side * x_latch, edge, "top", mirror=side < 0)
        content.append(row.box)
        drain_bars[side] = row.bar("S")
        content.append(board.tap(nets["drain"], row.bar("S"), side * x_drain, 1))
        content.append(board.tap(nets["latch"], row.bar("D"), side * x_latch, -1))
        content.append(board.tap(other["latch"], row.bar("G"), side * x_gate, 1))
    cross_ring = guard_ring(layout, cell, _union(content), "ptap", "VSS", labelled=False)

    # LATCH PFETS
    bottom = cross_ring.outer.top + MIXED_GAP + TAP + CLEARANCE
    edge = bottom + board.below(latch, "top")
    content = []
    sources = []
    for side, nets in HALVES.items():
        other = HALVES[-side]
        row = board.place(latch, side * x_latch, edge, "top", mirror=side < 0)
        content.append(row.box)
        sources.append(row.bar("S"))
        content.append(board.tap(nets["latch"], row.bar("D"), side * x_latch, -1))
        content.append(board.tap(other["latch"], row.bar("G"), side * x_gate, 1))
    lower_sources = board.line(sources)

    # reset row, gates down
    edge = max(b.top for b in content) + ROW_GAP + max(board.below(reset_latch, "bottom"), board.below(reset_drain, "bottom"))
    gates, sources = [], []
    latch_tops = {}
    for side, nets in HALVES.items():
        for device, x, net in ((reset_latch, x_latch, nets["latch"]), (reset_drain, x_drain, nets["drain"])):
            row = board.place(device, side * x, edge, "bottom", mirror=side < 0)
            content.append(row.box)
            gates.append(row.bar("G"))
            sources.append(row.bar("S"))
            pad = board.tap(net, row.bar("D"), side * x, -1)
            content.append(pad)
            if device is reset_latch:
                latch_tops[side] = pad.center().y
    content.append(board.tap("CLKC", board.line(gates), 0, -1))
    upper_sources = board.line(sources)
    latch_ring = guard_ring(layout, cell, _union(content), "ntap", "VDD", labelled=False)
    for side in ("left", "right"):
        tie_to_ring(layout, cell, lower_sources, latch_ring, side)
        tie_to_ring(layout, cell, upper_sources, latch_ring, side)

    # SIDE COLUMNS
    # The capacitor and the buffer and NOR devices of each half stand beside the latch, buffer nearest.
    inner = tech.snap(max(cross_ring.outer.right + SAME_GAP, latch_ring.outer.right + MIXED_GAP) + TAP + CLEARANCE)
    slots = [max(half(buffer_p), half(buffer_n)), max(half(nor_p), half(nor_n)), max(half(nor_q), half(nor_m))]
    x_buffer_gate = tech.snap(inner + PAD_REACH)
    x_buffer = tech.snap(max(x_buffer_gate + PITCH, inner + slots[0]))
    x_nor = tech.snap(x_buffer + slots[0] + SLOT_GAP + slots[1])
    x_output = tech.snap(x_nor + slots[1] + SLOT_GAP + slots[2])
    x_feedback = tech.snap(x_output - PITCH)
    x_capacitor = tech.snap(inner + half(capacitor))

    # The capacitor gate shares the track of the cross nfet's PA or PB bar, so one met2 line joins them.
    lift = board.diff(capacitor).bottom - capacitor.bars["G"][0].center().y
    capacitor_edge = tech.snap(drain_bars[1].center().y + lift)
    if capacitor_edge - board.below(capacitor, "bottom") < cross_ring.outer.bottom + TAP + CLEARANCE - 1e-9:
        raise ValueError("XCA, XCB: the gate track of the capacitor falls below its ring, because XNA is too narrow")

    # capacitor, buffer and NOR nfets
    nfets, pfets = {}, {}
    for side, nets in HALVES.items():
        other = HALVES[-side]
        mirror = side < 0
        row = board.place(capacitor, side * x_capacitor, capacitor_edge, "bottom", mirror)
        board.line([drain_bars[side], row.bar("G")])
        capacitor_source = row.bar("S")
        content = [row.box]
        edge = row.box.top + ROW_GAP + max(board.below(d, "bottom") for d in (nor_m, nor_n, buffer_n))
        m = board.place(nor_m, side * x_output, edge, "bottom", mirror)
        n = board.place(nor_n, side * x_nor, edge, "bottom", mirror)
        b = board.place(buffer_n, side * x_buffer, edge, "bottom", mirror)
        content += [m.box, n.box, b.box]
        board.line([n.bar("D"), m.bar("D")])
        content.append(board.tap(nets["output"], m.bar("D"), side * x_output, -1))
        content.append(board.tap(other["output"], m.bar("G"), side * x_feedback, -1))
        content.append(board.tap(nets["buffer"], n.bar("G"), side * x_nor, -1))
        content.append(board.tap(nets["buffer"], b.bar("D"), side * x_buffer, -1))
        content.append(board.tap(nets["latch"], b.bar("G"), side * x_buffer_gate, -1))
        sources = board.line([b.bar("S"), n.bar("S"), m.bar("S")])
        nfets[side] = (_union(content), [capacitor_source, sources])
    lower_rings = _side_rings(layout, cell, "sar_comparator_nfet_ring", nfets[1][0], "ptap", "VSS")
    for side, (_, bars) in nfets.items():
        for bar in bars:
            tie_to_ring(layout, cell, bar, lower_rings[side], "left" if side < 0 else "right")

    # buffer and NOR pfets
    bottom = lower_rings[1].outer.top + MIXED_GAP + TAP + CLEARANCE
    edge = bottom + max(board.below(d, "top") for d in (nor_q, nor_p, buffer_p))
    for side, nets in HALVES.items():
        other = HALVES[-side]
        mirror = side < 0
        q = board.place(nor_q, side * x_output, edge, "top", mirror)
        p = board.place(nor_p, side * x_nor, edge, "top", mirror)
        b = board.place(buffer_p, side * x_buffer, edge, "top", mirror)
        content = [q.box, p.box, b.box]
        content.append(board.tap(nets["output"], q.bar("D"), side * x_output, 1))
        content.append(board.tap(other["output"], q.bar("G"), side * x_feedback, 1))
        board.line([p.bar("D"), q.bar("S")])
        content.append(board.tap(nets["buffer"], p.bar("G"), side * x_nor, 1))
        content.append(board.tap(nets["buffer"], b.bar("D"), side * x_buffer, -1))
        content.append(board.tap(nets["latch"], b.bar("G"), side * x_buffer_gate, 1))
        pfets[side] = (_union(content), board.line([b.bar("S"), p.bar("S")]))
    upper_rings = _side_rings(layout, cell, "sar_comparator_pfet_ring", pfets[1][0], "ntap", "VDD")
    for side, (_, supply) in pfets.items():
        tie_to_ring(layout, cell, supply, upper_rings[side], "right" if side < 0 else "left")

    # CROSSINGS
    # Each latch node and each output reaches the gates of the other half on a met4 track of its own.
    # The two tracks of a pair are equal in length and sit one pitch apart.
    middle = (cross_ring.outer.top + latch_ring.outer.bottom) / 2
    for side, nets in HALVES.items():
        board.bridge(nets["latch"], middle + side * PITCH / 2, side * x_latch, -side * x_gate)
    middle = tech.snap((lower_rings[1].outer.top + upper_rings[1].outer.bottom) / 2)
    for side, nets in HALVES.items():
        board.bridge(nets["output"], middle + side * PITCH / 2, side * x_output, -side * x_feedback)
        board.jog(nets["buffer"], middle, side * x_buffer, side * x_nor)
    # latch node out to its buffer gates, below the output tracks
    y = tech.snap(min(middle - 3 * PITCH / 2, latch_tops[1]))
    for side, nets in HALVES.items():
        board.bridge(nets["latch"], y, side * x_latch, side * x_buffer_gate)

    # SUPPLY STRAPS
    outer = max(r.outer.right for r in (input_ring, lower_rings[1], upper_rings[1]))
    strap = tech.snap(outer + STRAP_GAP + TAP / 2)
    edge_x = tech.snap(strap + TAP / 2)
    for side in (-1, 1):
        board.box("met1", side * (strap - TAP / 2), input_ring.outer.bottom, side * edge_x, lower_rings[side].outer.top)
        for ring in (input_ring, lower_rings[side]):
            y = tech.snap(ring.outer.center().y)
            reach = ring.outer.right if side > 0 else -ring.outer.left
            board.box("met1", side * reach, y - TAP / 2, side * (strap - TAP / 2), y + TAP / 2)

        # cross ring to the side column, and the latch ring to the pfets beside it
        near = _facing(lower_rings[side], side)
        y = tech.snap(cross_ring.outer.center().y)
        board.box("met1", side * cross_ring.outer.right, y - TAP / 2, near, y + TAP / 2)
        ring = upper_rings[side]
        near = _facing(ring, side)
        y = tech.snap(ring.outer.center().y)
        board.box("met1", side * latch_ring.outer.right, y - TAP / 2, near, y + TAP / 2)
        grow = tech.NWELL_NTAP_ENCLOSURE
        board.box("nwell", side * latch_ring.outer.right, ring.outer.bottom - grow, near, ring.outer.top + grow)

    # PORTS
    # The tail halves share CLKC on met4, which keeps the clock farther from the INN contacts along the bottom of the pair.
    y_low = tech.snap(input_ring.outer.bottom - PIN)
    board.bridge("CLKC", y_low + VIA3.size / 2 + VIA3.below_end, -x_tail_half, 0, x_tail_half)
    label(cell, layout, "met3", "CLKC", kdb.DBox(-WIRE / 2, y_low, WIRE / 2, y_low + WIRE))
    y_high = tech.snap(max(latch_ring.outer.top, upper_rings[1].outer.top) + PIN)
    for side, nets in HALVES.items():
        x = tech.snap(side * x_output)
        board.column(nets["output"], x, y_high - WIRE / 2)
        label(cell, layout, "met3", nets["output"], kdb.DBox(x - WIRE / 2, y_high - WIRE, x + WIRE / 2, y_high))
    for name, side in (("INP", -1), ("INN", 1)):
        bar = pair_row.bar(name)
        end = bar.left if side < 0 else bar.right
        pin = board.box("met2", side * edge_x, bar.bottom, end, bar.top)
        x = pin.left if side < 0 else pin.right - PIN
        label(cell, layout, "met2", name, kdb.DBox(x, pin.bottom, x + PIN, pin.top))
    y = input_ring.outer.bottom
    label(cell, layout, "met1", "VSS", kdb.DBox(-edge_x, y, -edge_x + TAP, y + PIN))
    left = latch_ring.sides[2]
    y = tech.snap(left.center().y)
    label(cell, layout, "met1", "VDD", kdb.DBox(left.left, y - TAP / 2, left.right, y + TAP / 2))

    board.finish()
    return cell


def _side_rings(layout: kdb.Layout, cell: kdb.Cell, name: str, around: kdb.DBox, kind: str, net: str) -> dict[int, Ring]:
    """A guard ring around a box of the B half, drawn in a cell of its own and placed again mirrored for the A half.

    A ring drawn apart for the A half would round its contacts the other way along the grid.
    """
    ring_cell = layout.create_cell(name)
    ring = guard_ring(layout, ring_cell, around, kind, net, labelled=False)
    mirror = kdb.DTrans(kdb.DTrans.M90, 0, 0)
    for trans in (kdb.DTrans(), mirror):
        cell.insert(kdb.DCellInstArray(ring_cell.cell_index(), trans))
    return {1: ring, -1: Ring(kind, net, mirror * ring.inner, mirror * ring.outer)}


def _facing(ring: Ring, side: int) -> float:
    """x of the edge of a side-column ring that faces the centre."""
    return ring.outer.left if side > 0 else ring.outer.right


def _union(boxes: list[kdb.DBox]) -> kdb.DBox:
    result = kdb.DBox()
    for box in boxes:
        result += box
    return result


GENERATORS = {"sar_comparator": sar_comparator}
