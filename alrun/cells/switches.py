from __future__ import annotations

import math
from dataclasses import dataclass
from typing import NamedTuple

import klayout.db as kdb

from alrun import tech
from alrun.draw import draw_box, label, layer_index, square
from alrun.primitives.guard import CLEARANCE, TAP, Ring, guard_ring
from alrun.primitives.mos import BAR, Device, finger_row

L = 0.35


class Size(NamedTuple):
    w: float  # finger width, um
    fingers: int


class Switch(NamedTuple):
    input: Size  # XI, VIN to the bottom plate while BOOT is high
    vref: Size  # XR
    vss: Size  # XZ
    gp_p: Size  # XP<g>IP and XP<g>IN, the inverter on GP
    gp_n: Size
    gn_p: Size  # XN<g>IP and XN<g>IN, the inverter on GN
    gn_n: Size


# DEVICE SIZES
# Finger width in um and finger count of each sized device, by the unit count of the group,
# in the order of Switch.
SIZES = {
    142: ((4.97, 10), (4.735, 9), (4.735, 6), (4.26, 1), (4.26, 1), (5.68, 1), (5.68, 1)),
    172: ((4.63, 13), (4.69, 11), (4.915, 7), (2.58, 2), (2.58, 2), (6.88, 1), (6.88, 1)),
    79: ((4.61, 6), (4.74, 5), (3.95, 4), (2.37, 1), (2.37, 1), (3.16, 1), (3.16, 1)),
    57: ((4.99, 4), (4.275, 4), (3.8, 3), (1.71, 1), (1.71, 1), (2.28, 1), (2.28, 1)),
    30: ((3.5, 3), (4.5, 2), (3, 2), (1, 1), (1, 1), (1.2, 1), (1.2, 1)),
    16: ((2.8, 2), (4.8, 1), (3.2, 1), (1, 1), (1, 1), (1, 1), (1, 1)),
    8: ((2.8, 1), (2.4, 1), (1.6, 1), (1, 1), (1, 1), (1, 1), (1, 1)),
    4: ((1.4, 1), (1.2, 1), (0.8, 1), (1, 1), (1, 1), (1, 1), (1, 1)),
    2: ((0.7, 1), (0.6, 1), (0.42, 1), (1, 1), (1, 1), (1, 1), (1, 1)),
    1: ((0.42, 1), (0.42, 1), (0.42, 1), (1, 1), (1, 1), (1, 1), (1, 1)),
}

# logic, one finger a device: pfet and nfet width in um
NAND = (1.0, 1.0)  # the nfets in series
NOR = (4.0, 1.0)  # XB<g>, the pfets in series
STRONG_NOR = (4.0, 1.0)  # XP<g> and XH
DELAY = (1.0, 0.5)  # inverters of the TRACK and HOLDB chains
DELAY_L = 0.35  # TRACK chain only
BUFFERS = {"XHB": (4.0, 2.0), "XHA": (3.0, 1.5), "XHC": (8.0, 4.0), "XTD": (2.0, 1.0)}  # HOLDB, HOLDX, HOLD, TRACKD

# FLOORPLAN
# units of A<k> and S<k> (AU and SU have one)
JUMPS = {2: 142, 3: 172, 4: 79, 5: 57, 6: 30, 7: 16, 8: 8, 9: 4, 10: 2, 11: 1}
# left to right, in the order of the DAC's bottom-plate pins
ROW = tuple(f"A{k}" for k in range(2, 12)) + ("AU", "SU") + tuple(f"S{k}" for k in range(11, 1, -1))

TRACK = 0.64  # met3 column pitch, also the finger pitch at L = 0.35
ROW_GAP = 0.6
MIXED_GAP = 1.2  # p+ ring to n+ ring and its nwell
STRAP_GAP = 0.6
WIRE = 0.33  # met3 column
COLUMN_END = 0.2  # met3 past its last via
COLUMN_MIN = 0.75  # met3 area rule
PAD_REACH = 0.185  # via2 landing on met2, along the bar
PAD_GROW = 0.02  # a bar of 0.26 um grows to 0.28 um under a via2
TIE_REACH = 0.32  # diffusion end to the via of a supply tie
PIN = 0.5

# The input nfet is folded into two rows that face each other, IA with its gates below and IB with
# its gates above, and their BOOT bars are filled into one line under the BOOT rail. At 1.3 um the
# bars would coincide, but the npc of the two rows would then be 0.26 um apart, and any spacing
# up to 1.6 um puts the gate vias of the rows on top of each other.
FACING = 1.62

# met3 tracks of one switch cell
G_TRACK = 2
VIN_TRACKS = (1, 4)  # first track and step
BOOT_TRACKS = (3, 4)
# The columns of a row's gates lie in the order of its fingers. A via2 landing grows 0.02 um toward
# one neighbouring bar, and this order leaves it a side with no bar of another net.
LOGIC = {"HOLD": 0, "CTRL": 1, "HOLDB": 2, "UP": 3, "GN": 4, "GP": 5, "DN": 6, "GPB": 7, "GNB": 8}
LOGIC_TRACKS = 9
DELAY_COLUMNS = {
    "TRACK": 1, "TD1": 2, "TD2": 3, "TD3": 4, "TD": 5,
    "HOLDB": 6, "HOLDB1": 7, "HOLDB2": 8, "HOLDB3": 9, "HOLDBD": 10,
    "TRACKDB": 11, "TRACKD": 12,
}
HOLD_COLUMNS = {"HOLD0": 1, "TRACK": 2, "TD": 3, "HOLDB": 4, "HOLDX": 5, "HOLD": 6}
# TRACK and TD cross from the delay cell to the hold cell on met4, this far under the nfet tier's top
LINKS = {"TRACK": 0.6, "TD": 1.3}

# met4 rails, as (low, high) from the reference of their tier
VIN_RAIL = (1.0, 3.0)  # over IA, up to the top of the tier where that is higher
VIN_VIAS = 1.3
BOOT_RAIL = (-2.0, 0.6)
VSS_RAIL = (-3.9, -2.4)
VREF_RAIL = (-2.7, -1.2)
RAIL_GAP = 0.4

SUPPLIES = ("VDD", "VSS")
VIA = tech.VIAS["via"]
VIA2 = tech.VIAS["via2"]
VIA3 = tech.VIAS["via3"]


def units(group: str) -> int:
    return 1 if group in ("AU", "SU") else JUMPS[int(group[1:])]


def control(group: str) -> str:
    if group == "AU":
        return "VSS"
    if group == "SU":
        return "VDD"
    return ("ADD" if group[0] == "A" else "SUB") + group[1:]


def track(index: int) -> float:
    return tech.snap(TRACK / 2 + index * TRACK)


def check_sizes(sizes: dict) -> dict[int, Switch]:
    needed = sorted({units(group) for group in ROW})
    missing = [n for n in needed if n not in sizes]
    unknown = sorted(set(sizes) - set(needed))
    if missing or unknown:
        raise ValueError(f"size table: missing unit counts {missing or 'none'}, unknown {unknown or 'none'}")
    table = {}
    for count, entry in sizes.items():
        if len(entry) != len(Switch._fields):
            raise ValueError(f"{count} units: {len(entry)} entries, not one for each of {', '.join(Switch._fields)}")
        devices = []
        for role, size in zip(Switch._fields, entry):
            if len(size) != 2:
                raise ValueError(f"{count} units, {role}: {size} is not (width per finger, fingers)")
            w, fingers = size
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise ValueError(f"{count} units, {role}: {fingers!r} fingers is not a whole number of at least 1")
            devices.append(Size(float(w), fingers))
        table[count] = Switch(*devices)
    return table


def _beside(lower: int) -> int:
    """First track of the VSS switch, one track right of IB, or at the left edge without IB."""
    return lower + 2 if lower else 1


def _alternate(first: str, second: str, fingers: int) -> list[str]:
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def _rows(layout: kdb.Layout, cell: str):
    """Row makers for the pfets and nfets of one cell, each naming its row after the cell."""

    def make(kind: str):
        def row(part: str, w: float, gates: list[str], regions: list[str], order: list[str], gate_side: str = "top", l: float = L) -> Device:
            name = f"{cell}_{part}"
            try:
                return finger_row(layout, name, kind, w, l, gates, regions, gate_side=gate_side, bar_order=order)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None

        return row

    return make("pfet"), make("nfet")


def _diff(device: Device) -> kdb.DBox:
    return device.cell.dbbox_per_layer(layer_index(device.cell.layout(), "diff"))


def _reach(device: Device, gate_side: str) -> tuple[float, float]:
    """Conductor extent below and above the diffusion edge on the gate side."""
    diff = _diff(device)
    edge = diff.top if gate_side == "top" else diff.bottom
    return device.box.bottom - edge, device.box.top - edge


def _stack(rows: list[tuple[Device, int]]) -> float:
    """Height of rows stacked with gates up, ROW_GAP apart."""
    return sum(device.box.height() for device, _ in rows) + ROW_GAP * (len(rows) - 1)


def _regions(device: Device) -> int:
    return round((_diff(device).width() - 2 * _diff_end()) / TRACK) + 1


def _diff_end() -> float:
    return tech.snap(tech.LICON / 2 + tech.LICON_DIFF_ENCLOSURE_END)


def _distance(a: kdb.DBox, b: kdb.DBox) -> float:
    return max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)


@dataclass
class Placed:
    device: Device
    trans: kdb.DTrans

    def bars(self, net: str) -> list[kdb.DBox]:
        return [self.trans * b for b in self.device.bars[net]]

    def bar(self, net: str) -> kdb.DBox:
        return self.bars(net)[0]

    @property
    def diff(self) -> kdb.DBox:
        return self.trans * _diff(self.device)


class Board:
    """One cell of the row: its transistor rows and the net-tagged met2 and met3 that wire them."""

    def __init__(self, layout: kdb.Layout, name: str, tracks: int):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.tracks = tracks
        self.width = tech.snap(tracks * TRACK)
        self.metal1: list[kdb.DBox] = []  # of the rows
        self.ties: list[kdb.DBox] = []
        self.metal2: list[tuple[str, kdb.DBox]] = []
        self.metal3: list[tuple[str, kdb.DBox]] = []
        self.pads: list[tuple[str, kdb.DBox, float]] = []
        self.columns: dict[tuple[str, float], list[float]] = {}

    def draw(self, layer: str, box: kdb.DBox, net: str | None = None) -> kdb.DBox:
        box = kdb.DBox(tech.snap(box.left), tech.snap(box.bottom), tech.snap(box.right), tech.snap(box.top))
        draw_box(self.cell, self.layout, layer, box)
        if layer == "met2":
            self.metal2.append((net, box))
        elif layer == "met3":
            self.metal3.append((net, box))
        return box

    def place(self, device: Device, first: int, edge: float, gate_side: str) -> Placed:
        """Put the leftmost source/drain region on a track and the gate-side diffusion edge on edge."""
        diff = _diff(device)
        dx = tech.snap(track(first) - _diff_end() - diff.left)
        dy = tech.snap(edge - (diff.top if gate_side == "top" else diff.bottom))
        trans = kdb.DTrans(dx, dy)
        self.cell.insert(kdb.DCellInstArray(device.cell.cell_index(), trans))
        # net of every met2 shape of the row, through the bars it touches
        known = [(net, trans * b) for net, boxes in device.bars.items() for b in boxes]
        index = layer_index(self.layout, "met2")
        rest = [trans * shape.dbbox() for shape in device.cell.shapes(index).each()]
        while rest:
            found = [(next((n for n, b in known if box.touches(b)), None), box) for box in rest]
            if all(net is None for net, _ in found):
                raise ValueError(f"{device.cell.name}: met2 at {rest[0].center()} joins no bar")
            known += [(net, box) for net, box in found if net is not None]
            rest = [box for net, box in found if net is None]
        self.metal2 += known
        self.metal1 += [trans * shape.dbbox() for shape in device.cell.shapes(layer_index(self.layout, "met1")).each()]
        return Placed(device, trans)

    def tap(self, net: str, bar: kdb.DBox, x: float) -> None:
        """via2 from a met2 bar, run on to x if need be, up to the net's met3 column at x."""
        x = tech.snap(x)
        self.draw("met2", kdb.DBox(min(bar.left, x - PAD_REACH), bar.bottom, max(bar.right, x + PAD_REACH), bar.top), net)
        self.pads.append((net, bar, x))

    def via3(self, net: str, x: float, y: float) -> None:
        draw_box(self.cell, self.layout, "via3", square(x, y, VIA3.size))
        self.reach(net, x, y)

    def reach(self, net: str, x: float, y: float) -> None:
        self.columns.setdefault((net, tech.snap(x)), []).append(tech.snap(y))

    def tie(self, net: str, row: Placed, side: str | None = None) -> None:
        """Carry a supply bar past one end of its row and down to met1, which runs out to the ring."""
        bar = row.bar(net)
        diff = row.diff
        y = tech.snap(bar.center().y)
        reach = VIA.size / 2 + VIA.above_end
        half = BAR / 2
        if side is None:
            side = "left" if bar.center().x < self.width / 2 else "right"
        if side == "left":
            x = tech.snap(diff.left - TIE_REACH)
            self.draw("met2", kdb.DBox(x - reach, bar.bottom, bar.left, bar.top), net)
            self.ties.append(self.draw("met1", kdb.DBox(0, y - half, x + reach, y + half)))
        else:
            x = tech.snap(diff.right + TIE_REACH)
            self.draw("met2", kdb.DBox(bar.right, bar.bottom, x + reach, bar.top), net)
            self.ties.append(self.draw("met1", kdb.DBox(x - reach, y - half, self.width, y + half)))
        draw_box(self.cell, self.layout, "via", square(x, y, VIA.size))

    def wire(self, row: Placed, columns: dict[str, int], side: str | None = None) -> None:
        """Tap every net of a row that has a column, and tie its supply to the ring."""
        for net in row.device.bars:
            if net in SUPPLIES:
                self.tie(net, row, side)
            elif net in columns:
                for bar in row.bars(net):
                    self.tap(net, bar, track(columns[net]))

    def finish(self) -> None:
        space = tech.SPACE["met1"] - 1e-6
        for tie in self.ties:
            if any(_distance(tie, box) < space for box in self.metal1):
                raise ValueError(f"{self.cell.name}: the supply tie at {tie.center()} runs into a row")
        space = tech.SPACE["met2"] - 1e-6
        for net, bar, x in self.pads:
            for grow in (1, -1):
                low = bar.bottom - (PAD_GROW if grow < 0 else 0)
                pad = kdb.DBox(x - PAD_REACH, low, x + PAD_REACH, low + bar.height() + PAD_GROW)
                if all(other == net or _distance(pad, box) >= space for other, box in self.metal2):
                    break
            else:
                raise ValueError(f"{self.cell.name}: no room for the via2 of {net} at ({x}, {bar.center().y})")
            pad = self.draw("met2", pad, net)
            y = tech.snap(pad.center().y)
            draw_box(self.cell, self.layout, "via2", square(x, y, VIA2.size))
            self.reach(net, x, y)
        for (net, x), ys in self.columns.items():
            low, high = min(ys) - COLUMN_END, max(ys) + COLUMN_END
            short = COLUMN_MIN - (high - low)
            if short > 0:
                low, high = low - short / 2, high + short / 2
            self.draw("met3", kdb.DBox(x - WIRE / 2, low, x + WIRE / 2, high), net)
        for layer, shapes in (("met2", self.metal2), ("met3", self.metal3)):
            space = tech.SPACE[layer] - 1e-6
            for i, (net, box) in enumerate(shapes):
                for other, near in shapes[i + 1 :]:
                    if other != net and _distance(box, near) < space:
                        raise ValueError(f"{self.cell.name}: no room for the wiring, {layer} of {net} and {other} meet near {box.center()}")


@dataclass
class Frame:
    """Heights shared by every cell of the row, from the top edge at y = 0 down."""

    input: float  # bottom of IA's diffusion
    vref: float  # top of XR's diffusion
    content: dict[str, tuple[float, float]]  # each tier's devices, low and high
    bottom: float


class SwitchCell:
    """Three-way switch of one group size, with its break-before-make drivers."""

    def __init__(self, layout: kdb.Layout, name: str, size: Switch):
        self.name = name
        self.size = size
        nand_p, nand_n = NAND
        nor_p, nor_n = NOR
        strong_p, strong_n = STRONG_NOR
        p, n = _rows(layout, name)

        # INPUT, VREF AND VSS SWITCHES
        # IA takes at least half of the input fingers, as many as keep the cell narrowest.
        fingers = size.input.fingers
        self.upper = min(range(math.ceil(fingers / 2), fingers + 1), key=lambda k: (self._input_end(k), -k))
        lower = fingers - self.upper
        self.ia = n("xi_a", size.input.w, ["BOOT"] * self.upper, _alternate("VIN", "G", self.upper), ["G", "VIN"], "bottom")
        self.ib = n("xi_b", size.input.w, ["BOOT"] * lower, _alternate("VIN", "G", lower), ["VIN", "G"], "top") if lower else None
        self.xz = n("xz", size.vss.w, ["GN"] * size.vss.fingers, _alternate("VSS", "G", size.vss.fingers), ["VSS", "G"], "bottom")
        self.xz_first = _beside(lower)
        self.xr = p("xr", size.vref.w, ["GP"] * size.vref.fingers, _alternate("VREF", "G", size.vref.fingers), ["G", "VREF"])

        # DRIVERS
        # a row and its first track
        self.pfets = [
            (p("xni_p", size.gn_p.w, ["GNB"] * size.gn_p.fingers, _alternate("GN", "VDD", size.gn_p.fingers), ["GN", "VDD"]), LOGIC["GN"]),
            (p("xpi_p", size.gp_p.w, ["GPB"] * size.gp_p.fingers, _alternate("GP", "VDD", size.gp_p.fingers), ["GP", "VDD"]), LOGIC["GP"]),
            (p("xbp", nor_p, ["CTRL", "HOLDB"], ["DN", "XB_M", "VDD"], ["DN", "XB_M", "VDD"]), 1),
            (p("xpp", strong_p, ["UP", "GN"], ["VDD", "XP_M", "GPB"], ["VDD", "XP_M", "GPB"]), 3),
            (p("xap", nand_p, ["HOLD", "CTRL", "GP", "DN"], ["VDD", "UP", "VDD", "GNB", "VDD"], ["UP", "VDD", "GNB"]), 1),
        ]
        self.nfets = [
            (n("xan", nand_n, ["HOLD", "CTRL", "GP", "DN"], ["UP", "XA_M", "VSS", "XN_M", "GNB"], ["UP", "XA_M", "VSS", "XN_M", "GNB"]), 1),
            (n("xbn", nor_n, ["CTRL", "HOLDB"], ["VSS", "DN", "VSS"], ["DN", "VSS"]), 1),
            (n("xpn", strong_n, ["UP", "GN"], ["VSS", "GPB", "VSS"], ["GPB", "VSS"]), 3),
            (n("xpi_n", size.gp_n.w, ["GPB"] * size.gp_n.fingers, _alternate("GP", "VSS", size.gp_n.fingers), ["GP", "VSS"]), LOGIC["GP"]),
            (n("xni_n", size.gn_n.w, ["GNB"] * size.gn_n.fingers, _alternate("GN", "VSS", size.gn_n.fingers), ["GN", "VSS"]), LOGIC["GN"]),
        ]
        used = max(self.upper + 1, self._input_end(self.upper), size.vref.fingers + 1)
        for device, first in self.pfets + self.nfets:
            used = max(used, first + _regions(device) - 1)
        self.tracks = max(LOGIC_TRACKS, used + 2)

    def _input_end(self, upper: int) -> int:
        """Last track of the lower input row and the VSS switch beside it."""
        return max(upper + 1, _beside(self.size.input.fingers - upper) + self.size.vss.fingers)

    def input_extent(self) -> tuple[float, float]:
        low, high = _reach(self.ia, "bottom")
        if self.ib:
            below, _ = _reach(self.ib, "top")
            low = min(low, below - FACING)
        below, _ = _reach(self.xz, "bottom")
        low = min(low, below - FACING - self.size.vss.w)
        return low, high

    def vref_extent(self) -> tuple[float, float]:
        low, high = _reach(self.xr, "top")
        return low, high

    def draw(self, layout: kdb.Layout, frame: Frame) -> Board:
        board = Board(layout, self.name, self.tracks)
        g = track(G_TRACK)

        # INPUT SWITCH
        y_a = frame.input
        ia = board.place(self.ia, 1, y_a, "bottom")
        lines = [ia.bar("BOOT")]
        vin_bars = [ia.bar("VIN")]
        board.tap("G", ia.bar("G"), g)
        if self.ib:
            ib = board.place(self.ib, 1, y_a - FACING, "top")
            lines.append(ib.bar("BOOT"))
            vin_bars.append(ib.bar("VIN"))
            board.tap("G", ib.bar("G"), g)
        first, step = BOOT_TRACKS
        boot = [track(t) for t in range(first, self.tracks, step)]
        line = kdb.DBox(min(b.left for b in lines), min(b.bottom for b in lines), max(max(b.right for b in lines), boot[0] + PAD_REACH), max(b.top for b in lines))
        line = board.draw("met2", line, "BOOT")
        for x in boot:
            if x < line.right:
                board.tap("BOOT", line, x)
                board.via3("BOOT", x, line.center().y)
        first, step = VIN_TRACKS
        rail = tech.snap(frame.input + VIN_VIAS)
        for t in range(first, self.upper + 2, step):
            x = track(t)
            for bar in vin_bars:
                if bar.left - TRACK / 2 < x < bar.right + TRACK / 2:
                    board.tap("VIN", bar, x)
            board.via3("VIN", x, rail)

        # VSS SWITCH
        xz = board.place(self.xz, self.xz_first, y_a - FACING - self.size.vss.w, "bottom")
        if self.ib:
            # implant across the 0.35 um between the two rows, narrower than the nsdm space
            low = max(ib.diff.bottom, xz.diff.bottom) - tech.IMPLANT_ENCLOSURE
            high = xz.diff.top + tech.IMPLANT_ENCLOSURE
            board.draw("nsdm", kdb.DBox(ib.diff.right, low, xz.diff.left, high))
        board.tap("G", xz.bar("G"), g)
        board.tap("GN", xz.bar("GN"), track(LOGIC["GN"]))
        board.tie("VSS", xz, "right")
        board.reach("G", g, -COLUMN_END)

        # VREF SWITCH
        xr = board.place(self.xr, 1, frame.vref, "top")
        board.tap("G", xr.bar("G"), g)
        board.tap("GP", xr.bar("GP"), track(LOGIC["GP"]))
        rail = tech.snap(frame.vref + sum(VREF_RAIL) / 2)
        vref = xr.bar("VREF")
        for t in range(1, self.size.vref.fingers + 2, 2):
            x = track(t)
            if t != LOGIC["GP"] and x < vref.right:
                board.tap("VREF", vref, x)
                board.via3("VREF", x, rail)

        # DRIVERS
        for tier, rows in (("pfet", self.pfets), ("nfet", self.nfets)):
            _stack_rows(board, rows, frame.content[tier][1], LOGIC)
        board.reach("CTRL", track(LOGIC["CTRL"]), frame.bottom + COLUMN_END)
        return board


class LogicCell:
    """Rows of shared logic in the driver tiers, with a met3 column for each net."""

    def __init__(self, name: str, pfets: list[tuple[Device, int]], nfets: list[tuple[Device, int]], columns: dict[str, int], pins: tuple[str, ...] = ()):
        self.name = name
        self.pfets = pfets
        self.nfets = nfets
        self.columns = columns
        self.pins = pins  # met3 pins on the lower edge
        used = max(first + _regions(device) - 1 for device, first in pfets + nfets)
        self.tracks = max(max(columns.values()) + 1, used + 2)

    def draw(self, layout: kdb.Layout, frame: Frame) -> Board:
        board = Board(layout, self.name, self.tracks)
        # The rows join a net to its own gate with a strap on the left, so their supplies leave on the right.
        for tier, rows in (("pfet", self.pfets), ("nfet", self.nfets)):
            _stack_rows(board, rows, frame.content[tier][1], self.columns, "right")
        for net in self.pins:
            board.reach(net, track(self.columns[net]), frame.bottom + COLUMN_END)
        for net, y in _links(frame).items():
            if net in self.columns:
                board.via3(net, track(self.columns[net]), y)
        return board


def delay_cell(layout: kdb.Layout) -> LogicCell:
    """TD, TRACK delayed by four inverters, and TRACKD, TRACK gated by HOLDB delayed by four more."""
    delay_p, delay_n = DELAY
    nand_p, nand_n = NAND
    driver_p, driver_n = BUFFERS["XTD"]
    p, n = _rows(layout, "sar10_switches_delay")
    pfets = [
        (p("xd12p", delay_p, ["TRACK", "TD1"], ["TD1", "VDD", "TD2"], ["TD2", "VDD", "TD1"], l=DELAY_L), 1),
        (p("xd34p", delay_p, ["TD2", "TD3"], ["TD3", "VDD", "TD"], ["TD", "VDD", "TD3"], l=DELAY_L), 1),
        (p("xq12p", delay_p, ["HOLDB", "HOLDB1"], ["HOLDB1", "VDD", "HOLDB2"], ["HOLDB2", "VDD", "HOLDB1"]), 6),
        (p("xq34p", delay_p, ["HOLDB2", "HOLDB3"], ["HOLDB3", "VDD", "HOLDBD"], ["HOLDBD", "VDD", "HOLDB3"]), 6),
        (p("xtp", nand_p, ["TRACK", "HOLDBD"], ["VDD", "TRACKDB", "VDD"], ["TRACKDB", "VDD"]), 10),
        (p("xtdp", driver_p, ["TRACKDB"], ["VDD", "TRACKD"], ["TRACKD", "VDD"]), 11),
    ]
    nfets = [
        (n("xtdn", driver_n, ["TRACKDB"], ["VSS", "TRACKD"], ["TRACKD", "VSS"]), 11),
        (n("xtn", nand_n, ["TRACK", "HOLDBD"], ["TRACKDB", "XT_M", "VSS"], ["TRACKDB", "XT_M", "VSS"]), 10),
        (n("xq34n", delay_n, ["HOLDB2", "HOLDB3"], ["HOLDB3", "VSS", "HOLDBD"], ["HOLDBD", "VSS", "HOLDB3"]), 6),
        (n("xq12n", delay_n, ["HOLDB", "HOLDB1"], ["HOLDB1", "VSS", "HOLDB2"], ["HOLDB2", "VSS", "HOLDB1"]), 6),
        (n("xd34n", delay_n, ["TD2", "TD3"], ["TD3", "VSS", "TD"], ["TD", "VSS", "TD3"], l=DELAY_L), 1),
        (n("xd12n", delay_n, ["TRACK", "TD1"], ["TD1", "VSS", "TD2"], ["TD2", "VSS", "TD1"], l=DELAY_L), 1),
    ]
    return LogicCell("sar10_switches_delay", pfets, nfets, DELAY_COLUMNS, ("TRACK", "TRACKD"))


def hold_cell(layout: kdb.Layout) -> LogicCell:
    """HOLD0, the NOR of TRACK and TD, and the drivers of HOLDB and HOLD for every group."""
    strong_p, strong_n = STRONG_NOR
    holdb_p, holdb_n = BUFFERS["XHB"]
    holdx_p, holdx_n = BUFFERS["XHA"]
    hold_p, hold_n = BUFFERS["XHC"]
    if holdb_p != strong_p:
        raise ValueError(f"the XHB pfet shares the row of XH and needs its width, {strong_p} um, not {holdb_p} um")
    p, n = _rows(layout, "sar10_switches_hold")
    # HOLD0 must be the first gate of xhp, so that the strap to its drain stays under the TRACK and TD
    # bars on their way left to the columns.
    pfets = [
        (p("xhp", strong_p, ["HOLD0", "TRACK", "TD"], ["HOLDB", "VDD", "XH_M", "HOLD0"], ["HOLDB", "HOLD0", "XH_M", "VDD"]), 1),
        (p("xhap", holdx_p, ["HOLD0"], ["HOLDX", "VDD"], ["HOLDX", "VDD"]), 1),
        (p("xhcp", hold_p, ["HOLDX"], ["HOLD", "VDD"], ["HOLD", "VDD"]), 4),
    ]
    nfets = [
        (n("xhcn", hold_n, ["HOLDX"], ["HOLD", "VSS"], ["HOLD", "VSS"]), 4),
        (n("xhan", holdx_n, ["HOLD0"], ["HOLDX", "VSS"], ["HOLDX", "VSS"]), 1),
        (n("xhbn", holdb_n, ["HOLD0"], ["HOLDB", "VSS"], ["HOLDB", "VSS"]), 1),
        (n("xhn", strong_n, ["TRACK", "TD"], ["HOLD0", "VSS", "HOLD0"], ["HOLD0", "VSS"]), 2),
    ]
    return LogicCell("sar10_switches_hold", pfets, nfets, HOLD_COLUMNS)


def _stack_rows(board: Board, rows: list[tuple[Device, int]], top: float, columns: dict[str, int], side: str | None = None) -> None:
    """Place rows gates up from top down, and wire each to the columns."""
    for device, first in rows:
        low, high = _reach(device, "top")
        edge = top - high
        board.wire(board.place(device, first, edge, "top"), columns, side)
        top = edge + low - ROW_GAP


def _frame(switches: list[SwitchCell], logic: list[LogicCell]) -> Frame:
    inset = CLEARANCE + TAP
    low = min(min(s.input_extent()[0] for s in switches), VSS_RAIL[0] - RAIL_GAP)
    high = max(s.input_extent()[1] for s in switches)
    y_input = -inset - high
    content = {"input": (y_input + low, y_input + high)}
    ring_bottom = y_input + low - inset

    low = min(min(s.vref_extent()[0] for s in switches), VREF_RAIL[0] - RAIL_GAP)
    high = max(s.vref_extent()[1] for s in switches)
    y_vref = ring_bottom - MIXED_GAP - inset - high
    content["vref"] = (y_vref + low, y_vref + high)
    ring_bottom = y_vref + low - inset

    # the pfet ring shares its upper side with the VREF ring
    top = ring_bottom + TAP - inset
    height = max(_stack(cell.pfets) for cell in [*switches, *logic])
    content["pfet"] = (top - height, top)
    top = top - height - inset - MIXED_GAP - inset
    height = max(_stack(cell.nfets) for cell in [*switches, *logic])
    content["nfet"] = (top - height, top)
    return Frame(y_input, y_vref, content, tech.snap(top - height - inset))


def _links(frame: Frame) -> dict[str, float]:
    return {net: tech.snap(frame.content["nfet"][1] - depth) for net, depth in LINKS.items()}


def _ring_box(x: float, width: float, content: tuple[float, float]) -> kdb.DBox:
    reach = TAP / 2 + CLEARANCE
    return kdb.DBox(tech.snap(x + reach), content[0], tech.snap(x + width - reach), content[1])


def _stack_via(layout: kdb.Layout, cell: kdb.Cell, x: float, y: float, top: str) -> None:
    """via1 and via2 from a ring side up to met3 at (x, y), and via3 on to met4 if top is met4."""
    reach = VIA2.size / 2 + VIA2.below_end
    draw_box(cell, layout, "via", square(x, y, VIA.size))
    draw_box(cell, layout, "met2", square(x, y, 2 * reach))
    draw_box(cell, layout, "via2", square(x, y, VIA2.size))
    draw_box(cell, layout, "met3", kdb.DBox(tech.snap(x - WIRE / 2), tech.snap(y - COLUMN_MIN / 2), tech.snap(x + WIRE / 2), tech.snap(y + COLUMN_MIN / 2)))
    if top == "met4":
        draw_box(cell, layout, "via3", square(x, y, VIA3.size))


def sar10_switches(layout: kdb.Layout, sizes: dict | None = None) -> kdb.Cell:
    table = check_sizes(SIZES if sizes is None else sizes)
    cell = layout.create_cell("sar10_switches")

    # CELLS
    # Groups of one size share a cell, and AU and SU tie their control in the top cell.
    logic = {"DELAY": delay_cell(layout), "HOLD": hold_cell(layout)}
    kinds = {}
    for group in ROW:
        count = units(group)
        if count not in kinds:
            kinds[count] = SwitchCell(layout, f"sar10_switches_u{count}", table[count])
    frame = _frame(list(kinds.values()), list(logic.values()))
    boards = {count: kind.draw(layout, frame) for count, kind in kinds.items()}
    boards.update({name: part.draw(layout, frame) for name, part in logic.items()})
    for board in boards.values():
        board.finish()

    # PLACEMENT
    slots = []
    x = 0.0
    for name in (*logic, *ROW):
        board = boards[name if name in logic else units(name)]
        cell.insert(kdb.DCellInstArray(board.cell.cell_index(), kdb.DTrans(x, 0)))
        slots.append((name, x, board))
        x = tech.snap(x + board.width)
    origin = {name: x0 for name, x0, _ in slots}

    def column(name: str, net: str) -> float:
        columns = logic[name].columns if name in logic else LOGIC
        return tech.snap(origin[name] + track(columns[net]))

    # GUARD RINGS
    rings: dict[str, dict[str, Ring]] = {tier: {} for tier in frame.content}
    for name, x0, board in slots:
        for tier in ("pfet", "nfet") if name in logic else frame.content:
            kind, net = ("ntap", "VDD") if tier in ("vref", "pfet") else ("ptap", "VSS")
            rings[tier][name] = guard_ring(layout, cell, _ring_box(x0, board.width, frame.content[tier]), kind, net, labelled=False)

    # VSS STRAPS
    # The input ring and the driver nfet ring are joined on met1 beyond both ends of the row.
    start, first, last = slots[0][0], ROW[0], ROW[-1]
    top = rings["input"][first].outer.top
    bottom = rings["nfet"][start].outer.bottom
    left = tech.snap(rings["nfet"][start].outer.left - STRAP_GAP - TAP)
    right = tech.snap(rings["nfet"][last].outer.right + STRAP_GAP + TAP)
    draw_box(cell, layout, "met1", kdb.DBox(left, bottom, left + TAP, top))
    draw_box(cell, layout, "met1", kdb.DBox(right - TAP, bottom, right, top))
    for y, near_left in ((rings["input"][first].outer.bottom, rings["input"][first].outer.left), (rings["nfet"][start].outer.top - TAP, rings["nfet"][start].outer.left)):
        draw_box(cell, layout, "met1", kdb.DBox(left, y, near_left, y + TAP))
        draw_box(cell, layout, "met1", kdb.DBox(rings["nfet"][last].outer.right, y, right, y + TAP))

    # RAILS
    rails = {
        "VIN": (frame.input + VIN_RAIL[0], max(frame.content["input"][1], frame.input + VIN_RAIL[1])),
        "BOOT": (frame.input + BOOT_RAIL[0], frame.input + BOOT_RAIL[1]),
        "VSS": (frame.input + VSS_RAIL[0], frame.input + VSS_RAIL[1]),
        "VREF": (frame.vref + VREF_RAIL[0], frame.vref + VREF_RAIL[1]),
    }
    low = frame.content["nfet"][1]
    high = frame.content["pfet"][0]
    middle = tech.snap((low + high) / 2)
    rails["HOLD"] = (middle + RAIL_GAP / 2, high)
    rails["HOLDB"] = (low, middle - RAIL_GAP / 2)
    for net, (y0, y1) in rails.items():
        draw_box(cell, layout, "met4", kdb.DBox(0 if net.startswith("HOLD") else left, tech.snap(y0), right, tech.snap(y1)))
    y = tech.snap(sum(rails["VSS"]) / 2)
    for ring in rings["input"].values():
        for x0 in (ring.outer.left + TAP / 2, ring.outer.right - TAP / 2):
            _stack_via(layout, cell, tech.snap(x0), y, "met4")
    for name, x0, board in slots:
        for net in ("HOLD", "HOLDB"):
            if name not in logic or net in logic[name].columns:
                draw_box(cell, layout, "via3", square(column(name, net), tech.snap(sum(rails[net]) / 2), VIA3.size))

    # LINKS
    half = VIA3.size / 2 + VIA3.above
    for net, y in _links(frame).items():
        ends = [column(name, net) for name in logic]
        draw_box(cell, layout, "met4", kdb.DBox(tech.snap(min(ends) - half), tech.snap(y - half), tech.snap(max(ends) + half), tech.snap(y + half)))

    # PORTS
    for net in ("VIN", "BOOT", "VREF"):
        y0, y1 = rails[net]
        label(cell, layout, "met4", net, kdb.DBox(left, tech.snap(y0), left + 2 * PIN, tech.snap(y1)))
    side = rings["pfet"][start].sides[2]
    y = tech.snap(side.center().y)
    label(cell, layout, "met1", "VDD", kdb.DBox(side.left, y - PIN / 2, side.right, y + PIN / 2))
    label(cell, layout, "met1", "VSS", kdb.DBox(left, bottom, left + TAP, bottom + PIN))
    for name, part in logic.items():
        for net in part.pins:
            x = column(name, net)
            label(cell, layout, "met3", net, kdb.DBox(x - WIRE / 2, frame.bottom, x + WIRE / 2, frame.bottom + PIN))
    for name, x0, board in slots[len(logic) :]:
        x = tech.snap(x0 + track(G_TRACK))
        label(cell, layout, "met3", name, kdb.DBox(x - WIRE / 2, -PIN, x + WIRE / 2, 0))
        x = column(name, "CTRL")
        net = control(name)
        if net in SUPPLIES:
            ring = rings["nfet" if net == "VSS" else "pfet"][name]
            _stack_via(layout, cell, x, tech.snap(ring.outer.bottom + TAP / 2), "met3")
        else:
            label(cell, layout, "met3", net, kdb.DBox(x - WIRE / 2, frame.bottom, x + WIRE / 2, frame.bottom + PIN))
    return cell


GENERATORS = {"sar10_switches": sar10_switches}
