from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from alrun import tech
from alrun.cells import bootstrap, comparator, dac, decap, switches
from alrun.draw import cut_positions, draw_box, label
from alrun.route import Blockage, Grid, Pin, Router, Routing

METALS = tech.METALS
CUT_ABOVE = {"met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
# smallest square of each metal that holds a cut of the via above or below it and meets min area
PAD = {"met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5, "met5": 1.42}


@dataclass
class Block:
    """A placed instance of a signed-off cell and its pins in core coordinates."""

    cell: kdb.Cell
    trans: kdb.DTrans
    pins: dict[str, list[tuple[str, kdb.DBox]]] = field(default_factory=dict)

    @property
    def box(self) -> kdb.DBox:
        return self.cell.dbbox().transformed(self.trans)

    def pin(self, name: str, metal: str | None = None) -> kdb.DBox:
        found = [box for layer, box in self.pins.get(name, []) if metal in (None, layer)]
        if len(found) != 1:
            raise ValueError(f"{self.cell.name} has {len(found)} pins {name}{' on ' + metal if metal else ''}")
        return found[0]


def cell_pins(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, list[tuple[str, kdb.DBox]]]:
    """Pin shapes of a cell by name: the pin-purpose box under each pin text."""
    pins: dict[str, list[tuple[str, kdb.DBox]]] = {}
    for metal in METALS:
        info = tech.LAYERS[f"{metal}.pin"]
        index = layout.find_layer(info.layer, info.datatype)
        if index is None:
            continue
        boxes, texts = [], []
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.append((shape.text_string, shape.dtext.trans.disp.to_p()))
            elif shape.is_box() or shape.is_polygon():
                boxes.append(shape.dbbox())
        for name, point in texts:
            under = [box for box in boxes if box.contains(point)]
            if not under:
                raise ValueError(f"pin text {name} of {cell.name} on {metal} lies on no pin shape")
            pins.setdefault(name, []).append((metal, min(under, key=lambda b: b.area())))
    return pins


def place(layout: kdb.Layout, parent: kdb.Cell, child: kdb.Cell, trans: kdb.DTrans) -> Block:
    parent.insert(kdb.DCellInstArray(child.cell_index(), trans))
    pins = {name: [(metal, box.transformed(trans)) for metal, box in items] for name, items in cell_pins(layout, child).items()}
    return Block(child, trans, pins)


def snapped(box: kdb.DBox) -> kdb.DBox:
    return kdb.DBox(tech.snap(box.left), tech.snap(box.bottom), tech.snap(box.right), tech.snap(box.top))


class Wires:
    """The core's own metal, drawn by net, so that the router can be told what is already there."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout = layout
        self.cell = cell
        self.shapes: list[tuple[str, kdb.DBox, str]] = []  # layer, box, net

    def box(self, layer: str, box: kdb.DBox, net: str) -> kdb.DBox:
        box = snapped(box)
        draw_box(self.cell, self.layout, layer, box)
        self.shapes.append((layer, box, net))
        return box

    def run(self, layer: str, start: tuple[float, float], end: tuple[float, float], width: float, net: str) -> kdb.DBox:
        """Straight wire between two points, square ends reaching half a width past them."""
        (x0, y0), (x1, y1) = start, end
        if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
            raise ValueError(f"{net}: run from {start} to {end} on {layer} is not straight")
        half = width / 2
        return self.box(layer, kdb.DBox(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net)

    def path(self, layer: str, points: list[tuple[float, float]], width: float, net: str) -> None:
        for start, end in zip(points, points[1:]):
            self.run(layer, start, end, width, net)

    def stack(self, box: kdb.DBox, low: str, high: str, net: str) -> None:
        """Vias from one metal up to another over a box, as many cuts as fit, with the box drawn on every metal between."""
        first, last = METALS.index(low), METALS.index(high)
        if first >= last:
            raise ValueError(f"{net}: a via stack from {low} to {high} goes nowhere")
        for index in range(first, last + 1):
            metal = METALS[index]
            grown = box
            need = PAD[metal]
            if grown.width() < need or grown.height() < need:
                centre = grown.center()
                grown = kdb.DBox(centre.x - max(need, grown.width()) / 2, centre.y - max(need, grown.height()) / 2,
                                 centre.x + max(need, grown.width()) / 2, centre.y + max(need, grown.height()) / 2)
            self.box(metal, grown, net)
        for index in range(first, last):
            cut = CUT_ABOVE[METALS[index]]
            rule = tech.VIAS[cut]
            margin = max(rule.below_end, rule.above_end)
            inner = box.enlarged(-margin, -margin)
            xs = cut_positions(inner.left, inner.right, rule.size, rule.space)
            ys = cut_positions(inner.bottom, inner.top, rule.size, rule.space)
            if not xs or not ys:
                centre = box.center()
                xs, ys = [tech.snap(centre.x)], [tech.snap(centre.y)]
            for x in xs:
                for y in ys:
                    half = rule.size / 2
                    draw_box(self.cell, self.layout, cut, snapped(kdb.DBox(x - half, y - half, x + half, y + half)))

    def port(self, layer: str, name: str, box: kdb.DBox) -> None:
        label(self.cell, self.layout, layer, name, snapped(box))

    def blockages(self, layers: tuple[str, ...]) -> list[Blockage]:
        return [Blockage(layer, box, net) for layer, box, net in self.shapes if layer in layers]


# FLOORPLAN
BOTTOM = 8.0  # strip below the switch row: VSS bus, TRACKD and the port stubs
CHANNEL = 14.0  # between the input bootstrap and the switch row
PLATE_CHANNEL = 10.0  # between the switch row and the array, 19 routing tracks
TOP_ROW = 4.0  # from the array's upper edge to the comparator and the decoupling capacitor
TOP_RUN = 2.5  # from the top-plate run to the comparator's left edge
SWITCH_GAP = 4.0  # from the top-plate switch to the top-plate run
CLOCK_GAP = 6.0  # from the comparator to the decoupling capacitor: CLKC, INN and the capacitor's VSS tie
EDGE = 1.0  # ports to the nearest other metal
JOIN_DEPTH = 3.0  # from the array's upper edge into the comb's join bar

VSS_BUS = (0.8, 2.8)
TRACKD_Y = 5.2

# vertical runs beside the input bootstrap, from its edge: (net, offset, width)
LEFT_RUNS = (("TRACKD", 0.75, 0.4), ("VSS", 2.05, 1.0), ("VDDB", 3.55, 1.0), ("VDD", 5.15, 1.2),
             ("VIN", 7.35, 2.0), ("BOOT", 9.15, 0.6), ("VREF", 11.15, 2.0))
# runs beside the second bootstrap that rise into the top row
UPPER_RUNS = (("VCM", 6.55, 0.8), ("SAMPLE", 7.65, 0.4), ("BOOTC", 8.55, 0.6))


def turned(cell: kdb.Cell, left: float, bottom: float) -> kdb.DTrans:
    """Quarter turn that brings a bootstrap's pin edge to its right, with its box at (left, bottom)."""
    rotate = kdb.DTrans(kdb.DTrans.R90, kdb.DVector(0, 0))
    box = cell.dbbox().transformed(rotate)
    return kdb.DTrans(kdb.DVector(tech.snap(left - box.left), tech.snap(bottom - box.bottom))) * rotate


def at(box: kdb.DBox, x: float, y: float) -> kdb.DTrans:
    return kdb.DTrans(kdb.DVector(tech.snap(x - box.left), tech.snap(y - box.bottom)))


def floorplan(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, Block]:
    array = dac.sar10_dac(layout)
    row = switches.sar10_switches(layout)
    boost = bootstrap.bootstrap(layout)
    top_switch = bootstrap.top_switch(layout)
    latch = comparator.sar_comparator(layout)

    blocks = {}
    blocks["XBI"] = place(layout, cell, boost, turned(boost, 0.0, BOTTOM))
    left = blocks["XBI"].box.right + CHANNEL
    blocks["XSW"] = place(layout, cell, row, at(row.dbbox(), left, BOTTOM))

    # ARRAY, its pins centred over those of the switch row and on the channel's tracks
    groups = dac.sar10_pin_order(dac.sar10_placement())
    switch_row = blocks["XSW"]
    wanted = (switch_row.pin(groups[0]).center().x + switch_row.pin(groups[-1]).center().x) / 2
    pins = cell_pins(layout, array)
    centre = (pins[groups[0]][0][1].center().x + pins[groups[-1]][0][1].center().x) / 2
    x = round((wanted - centre) / tech.ROUTE_PITCH) * tech.ROUTE_PITCH
    y = switch_row.box.top + PLATE_CHANNEL - array.dbbox().bottom
    blocks["XDAC"] = place(layout, cell, array, kdb.DTrans(kdb.DVector(tech.snap(x), tech.snap(y))))
    array_box = blocks["XDAC"].box

    # SECOND BOOTSTRAP, beside the array's upper half
    height = boost.dbbox().width()
    blocks["XBC"] = place(layout, cell, boost, turned(boost, 0.0, tech.snap(array_box.top - height)))

    # TOP ROW
    # The decoupling capacitor ends at the array's right edge with the comparator beside it. The
    # top-plate run rises from the comb's join bar at the comparator's left, not from the array's
    # own TOP pin, so that the row fits over the array.
    capacitor = decap.vcm_decap(layout)
    bottom = array_box.top + TOP_ROW
    blocks["XDEC"] = place(layout, cell, capacitor, at(capacitor.dbbox(), array_box.right - capacitor.dbbox().width(), bottom))
    right = blocks["XDEC"].box.left - CLOCK_GAP
    blocks["XCMP"] = place(layout, cell, latch, at(latch.dbbox(), right - latch.dbbox().width(), bottom))
    run_x = blocks["XCMP"].box.left - TOP_RUN
    inp = blocks["XCMP"].pin("INP", "met2").center().y
    mirror = kdb.DTrans(kdb.DTrans.M90, kdb.DVector(0, 0))
    switch_box = top_switch.dbbox().transformed(mirror)
    bar = cell_pins(layout, top_switch)["TOP"][0][1].transformed(mirror).center().y
    shift = kdb.DVector(tech.snap(run_x - SWITCH_GAP - switch_box.right), tech.snap(inp - bar))
    blocks["XTS"] = place(layout, cell, top_switch, kdb.DTrans(shift) * mirror)
    return blocks


def _left_runs(blocks: dict[str, Block]) -> dict[str, tuple[float, float]]:
    edge = blocks["XBI"].box.right
    runs = {net: (tech.snap(edge + offset), width) for net, offset, width in LEFT_RUNS}
    runs.update({net: (tech.snap(edge + offset), width) for net, offset, width in UPPER_RUNS})
    return runs


def _to_pin(wires: Wires, pin: kdb.DBox, metal: str, run: tuple[float, float], net: str, up: str = "met4") -> None:
    """A bootstrap pin on its right edge to a vertical run: a stack onto met3 at the pin, met3 across, a via3 at the run."""
    x, width = run
    y = pin.center().y
    if metal == "met1":
        landing = kdb.DBox(pin.right, y - 0.25, pin.right + 0.5, y + 0.25)
        wires.box("met1", kdb.DBox(pin.left, pin.bottom, landing.right, pin.top), net)
        wires.stack(landing, "met1", "met3", net)
        start = landing.left
    else:
        start = pin.left
    height = max(0.5, pin.height()) if metal == "met3" else 0.5
    wires.box("met3", kdb.DBox(start, y - height / 2, x + width / 2, y + height / 2), net)
    wires.stack(kdb.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2), "met3", up, net)


def wire_core(layout: kdb.Layout, cell: kdb.Cell, blocks: dict[str, Block]) -> tuple[Wires, Routing]:
    wires = Wires(layout, cell)
    runs = _left_runs(blocks)
    row, array, first, second = blocks["XSW"], blocks["XDAC"], blocks["XBI"], blocks["XBC"]
    right = max(block.box.right for block in blocks.values())

    # VSS BUS
    wires.box("met1", kdb.DBox(0.0, VSS_BUS[0], right, VSS_BUS[1]), "VSS")
    wires.port("met1", "VSS", kdb.DBox(0.0, VSS_BUS[0], 2.0, VSS_BUS[1]))
    pin = row.pin("VSS", "met1")
    wires.box("met1", kdb.DBox(pin.left, VSS_BUS[1] - 0.1, pin.right, pin.top), "VSS")

    # SWITCH ROW CONTROLS
    for name, items in row.pins.items():
        if name == "TRACK" or name.startswith(("ADD", "SUB")):
            pin = row.pin(name, "met3")
            wires.box("met3", kdb.DBox(pin.left, 0.0, pin.right, pin.top), name)
            wires.port("met3", name, kdb.DBox(pin.left, 0.0, pin.right, 0.5))

    # TRACKD, under the switch row to the input bootstrap's EN
    pin = row.pin("TRACKD", "met3")
    x_pin, (x_run, width) = pin.center().x, runs["TRACKD"]
    wires.box("met3", kdb.DBox(pin.left, TRACKD_Y - 0.25, pin.right, pin.top), "TRACKD")
    wires.stack(kdb.DBox(x_pin - 0.25, TRACKD_Y - 0.25, x_pin + 0.25, TRACKD_Y + 0.25), "met2", "met3", "TRACKD")
    wires.run("met2", (x_run, TRACKD_Y), (x_pin, TRACKD_Y), 0.3, "TRACKD")
    wires.stack(kdb.DBox(x_run - 0.25, TRACKD_Y - 0.25, x_run + 0.25, TRACKD_Y + 0.25), "met2", "met3", "TRACKD")
    enable = first.pin("EN", "met3")
    wires.run("met3", (x_run, TRACKD_Y), (x_run, enable.center().y), width, "TRACKD")
    wires.box("met3", kdb.DBox(enable.left, enable.bottom, x_run + width / 2, enable.top), "TRACKD")

    # SUPPLY AND INPUT RUNS BESIDE THE INPUT BOOTSTRAP
    x, width = runs["VSS"]
    wires.stack(kdb.DBox(x - width / 2, VSS_BUS[0], x + width / 2, VSS_BUS[1]), "met1", "met4", "VSS")
    _to_pin(wires, first.pin("VSS", "met1"), "met1", runs["VSS"], "VSS")
    _to_pin(wires, first.pin("VDD", "met1"), "met1", runs["VDDB"], "VDDB")
    _to_pin(wires, first.pin("IN", "met3"), "met3", runs["VIN"], "VIN")
    _to_pin(wires, first.pin("BOOT", "met3"), "met3", runs["BOOT"], "BOOT")
    _to_pin(wires, second.pin("VSS", "met1"), "met1", runs["VSS"], "VSS")
    _to_pin(wires, second.pin("VDD", "met1"), "met1", runs["VDDB"], "VDDB")

    # the DAC's dummy ring
    ring = array.pin("VSS", "met3")
    x, width = runs["VSS"]
    wires.box("met3", kdb.DBox(x - width / 2, ring.bottom, ring.right, ring.top), "VSS")
    wires.stack(kdb.DBox(x - width / 2, ring.bottom, x + width / 2, ring.top), "met3", "met4", "VSS")

    # VDD of the switch row sits behind its VSS strap, so it is reached on met2
    pin = row.pin("VDD", "met1")
    x, width = runs["VDD"]
    y = pin.center().y
    landing = kdb.DBox(pin.left, y - 0.25, pin.right + 0.2, y + 0.25)
    wires.stack(landing, "met1", "met2", "VDD")
    wires.box("met2", kdb.DBox(x - width / 2, y - 0.25, landing.right, y + 0.25), "VDD")
    wires.stack(kdb.DBox(x - width / 2, y - 0.25, x + width / 2, y + 0.25), "met2", "met4", "VDD")

    for net, name in (("VIN", "VIN"), ("BOOT", "BOOT"), ("VREF", "VREF")):
        pin = row.pin(name, "met4")
        x, width = runs[net]
        low = 0.0 if net in ("VIN", "VREF") else first.pin("BOOT", "met3").center().y - 0.25
        wires.box("met4", kdb.DBox(x - width / 2, low, x + width / 2, pin.top), net)
        wires.box("met4", kdb.DBox(x - width / 2, pin.bottom, pin.left + 0.5, pin.top), net)
    for net in ("VIN", "VREF", "VDD", "VDDB"):
        x, width = runs[net]
        wires.port("met4", net, kdb.DBox(x - width / 2, 0.0, x + width / 2, 1.0))

    # RUNS UP THE LEFT SIDE
    x, width = runs["VSS"]
    wires.box("met4", kdb.DBox(x - width / 2, VSS_BUS[0], x + width / 2, second.pin("VSS", "met1").center().y + 0.25), "VSS")
    x, width = runs["VDDB"]
    wires.box("met4", kdb.DBox(x - width / 2, 0.0, x + width / 2, second.pin("VDD", "met1").center().y + 0.25), "VDDB")

    routing = _route_plates(wires, row, array)
    _top_row(wires, blocks, runs)
    return wires, routing


def sar10_core(layout: kdb.Layout) -> kdb.Cell:
    cell = layout.create_cell("sar10_core")
    blocks = floorplan(layout, cell)
    wire_core(layout, cell, blocks)
    return cell


GENERATORS = {"sar10_core": sar10_core}


def _route_plates(wires: Wires, row: Block, array: Block) -> Routing:
    """Bottom-plate channel: the router joins each switch pin to its group's pin on the array."""
    groups = [name for name in dac.sar10_pin_order(dac.sar10_placement())]
    pitch = tech.ROUTE_PITCH
    top = array.box.bottom
    rows = int(round((top - row.box.top) / pitch))
    bottom = tech.snap(top - (rows - 1) * pitch)
    plate_x = {group: array.pin(group, "met2").center().x for group in groups}
    switch_pins = {group: row.pin(group, "met3") for group in groups}
    low = min(min(plate_x.values()), min(box.center().x for box in switch_pins.values())) - 2.0
    high = max(max(plate_x.values()), max(box.center().x for box in switch_pins.values())) + 2.0
    reference = plate_x[groups[0]]
    origin = tech.snap(reference - int((reference - low) / pitch) * pitch)
    grid = Grid(kdb.DPoint(origin, bottom), int((high - origin) / pitch) + 1, rows)

    landing = grid.y(2)
    nets = {}
    blockages = []
    for group in groups:
        pin = switch_pins[group]
        column = int(round((pin.center().x - origin) / pitch))
        x = grid.x(column)
        half = tech.WIDTH["met3"] / 2 + 0.015
        wires.box("met3", kdb.DBox(min(pin.left, x - half), pin.bottom, max(pin.right, x + half), landing + 0.25), group)
        wires.stack(kdb.DBox(x - 0.25, landing - 0.25, x + 0.25, landing + 0.25), "met2", "met3", group)
        stub = array.pin(group, "met2")
        blockages.append(Blockage("met2", stub, group))
        nets[group] = [Pin(group, "met2", plate_x[group], top), Pin(group, "met2", x, landing)]
    router = Router(grid, wires.blockages(grid.layers) + blockages)
    routing = router.route(nets)
    routing.draw(wires.layout, wires.cell)
    return routing


def _ring_top(layout: kdb.Layout, block: Block, x: float) -> float:
    """Upper edge of the highest met1 under the comparator's VDD label column, below its pins."""
    index = layout.find_layer(tech.LAYERS["met1"].layer, tech.LAYERS["met1"].datatype)
    metal = kdb.Region(block.cell.begin_shapes_rec(index)).transformed(block.trans.to_itype(layout.dbu))
    probe = kdb.DBox(x - 0.1, block.box.bottom, x + 0.1, block.box.top).to_itype(layout.dbu)
    tops = [polygon.bbox().top * layout.dbu for polygon in (metal & kdb.Region(probe)).merged().each()]
    if not tops:
        raise ValueError("no met1 under the comparator's centre line")
    return max(tops)


def _top_row(wires: Wires, blocks: dict[str, Block], runs: dict[str, tuple[float, float]]) -> None:
    array, latch, switch, second, capacitor = (blocks[name] for name in ("XDAC", "XCMP", "XTS", "XBC", "XDEC"))

    # TOP-PLATE RUN
    # It rises from the comb's join bar, which lies under the array's upper edge between 2 and 4 um down.
    inp = latch.pin("INP", "met2")
    y = tech.snap(inp.center().y)
    run_x = tech.snap(latch.box.left - TOP_RUN)
    wires.box("met4", kdb.DBox(run_x - 0.5, array.box.top - JOIN_DEPTH, run_x + 0.5, y + 0.25), "TOP")
    near = kdb.DBox(inp.left - 1.0, y - 0.25, inp.left - 0.5, y + 0.25)
    wires.stack(near, "met2", "met4", "TOP")
    wires.box("met2", kdb.DBox(near.left, inp.bottom, inp.right, inp.top), "TOP")
    bar = switch.pin("TOP", "met2")
    reach = tech.snap(switch.box.right + 2.2)
    wires.box("met2", kdb.DBox(bar.left, bar.bottom, reach + 0.185, bar.top), "TOP")
    landing = kdb.DBox(reach - 0.25, y - 0.25, reach + 0.25, y + 0.25)
    wires.stack(landing, "met2", "met4", "TOP")
    wires.box("met4", kdb.DBox(landing.left, y - 0.25, near.right, y + 0.25), "TOP")
    wires.cell.shapes(wires.layout.layer(tech.LAYERS["met4.label"].layer, tech.LAYERS["met4.label"].datatype)).insert(
        kdb.DText("TOP", kdb.DTrans(run_x, tech.snap((array.box.top + y) / 2))))

    # VCM OF THE SWITCH
    # The landing sits above the VCM bar's centre, to keep 0.14 um of met2 from the TOP extension below it.
    bar = switch.pin("VCM", "met2")
    common = tech.snap(switch.box.right + 0.8)
    wires.box("met2", kdb.DBox(bar.left, bar.bottom, common + 0.25, bar.top), "VCM")
    vcm_landing = kdb.DBox(common - 0.25, bar.top - 0.25, common + 0.25, bar.top + 0.25)
    wires.stack(vcm_landing, "met2", "met3", "VCM")

    # HEIGHTS OF THE TRACKS
    clock_y = tech.snap(latch.box.bottom - 1.0)
    low_y = tech.snap(capacitor.box.bottom - 1.5)
    boot_y = tech.snap(switch.box.bottom - 2.0)
    vcm_y = tech.snap(max(latch.box.top, switch.box.top) + 1.5)
    vdd_y = tech.snap(vcm_y + 2.0)
    sample_y = tech.snap(vcm_y - 2.0)
    edge = tech.snap(max(vdd_y + 2.0, capacitor.box.top + EDGE))

    # BOOTC
    _to_pin(wires, second.pin("BOOT", "met3"), "met3", runs["BOOTC"], "BOOTC")
    x, width = runs["BOOTC"]
    gate = switch.pin("BOOT", "met3")
    wires.box("met4", kdb.DBox(x - width / 2, second.pin("BOOT", "met3").center().y, x + width / 2, boot_y + 0.3), "BOOTC")
    wires.run("met4", (x, boot_y), (gate.center().x, boot_y), 0.6, "BOOTC")
    wires.stack(kdb.DBox(gate.left, boot_y - 0.3, gate.right, boot_y + 0.3), "met3", "met4", "BOOTC")
    wires.box("met3", kdb.DBox(gate.left, boot_y - 0.3, gate.right, gate.top), "BOOTC")

    # VCM, over the row to the gap beside the comparator, down to INN and under the capacitor to its pin
    _to_pin(wires, second.pin("IN", "met3"), "met3", runs["VCM"], "VCM")
    x, width = runs["VCM"]
    wires.box("met4", kdb.DBox(x - width / 2, second.pin("IN", "met3").center().y, x + width / 2, vcm_y + 0.4), "VCM")
    inn = latch.pin("INN", "met2")
    inn_x = tech.snap(latch.box.right + 2.4)
    inn_y = inn.center().y
    wires.run("met4", (x, vcm_y), (inn_x, vcm_y), 0.8, "VCM")
    wires.run("met3", (common, vcm_landing.center().y), (common, vcm_y), 0.4, "VCM")
    wires.stack(kdb.DBox(common - 0.25, vcm_y - 0.4, common + 0.25, vcm_y + 0.4), "met3", "met4", "VCM")
    wires.box("met2", kdb.DBox(inn.left, inn.bottom, inn_x + 0.25, inn.top), "VCM")
    wires.stack(kdb.DBox(inn_x - 0.25, inn_y - 0.25, inn_x + 0.25, inn_y + 0.25), "met2", "met4", "VCM")
    wires.run("met4", (inn_x, low_y), (inn_x, vcm_y), 0.8, "VCM")
    pin = capacitor.pin("VCM", "met4")
    wires.run("met4", (inn_x, low_y), (pin.center().x, low_y), 0.8, "VCM")
    wires.box("met4", kdb.DBox(pin.left, low_y - 0.4, pin.right, pin.top), "VCM")
    wires.stack(kdb.DBox(inn_x - 0.25, vcm_y - 0.4, inn_x + 0.25, vcm_y + 0.4), "met3", "met4", "VCM")
    wires.run("met3", (inn_x, vcm_y), (inn_x, edge), 0.4, "VCM")
    wires.port("met3", "VCM", kdb.DBox(inn_x - 0.2, edge - 0.5, inn_x + 0.2, edge))

    # SAMPLE
    _to_pin(wires, second.pin("EN", "met3"), "met3", runs["SAMPLE"], "SAMPLE")
    x, width = runs["SAMPLE"]
    wires.box("met4", kdb.DBox(x - width / 2, second.pin("EN", "met3").center().y, x + width / 2, sample_y + 0.25), "SAMPLE")
    wires.stack(kdb.DBox(x - 0.25, sample_y - 0.25, x + 0.25, sample_y + 0.25), "met3", "met4", "SAMPLE")
    wires.run("met3", (x, sample_y), (x, edge), width, "SAMPLE")
    wires.port("met3", "SAMPLE", kdb.DBox(x - width / 2, edge - 0.5, x + width / 2, edge))

    # VDD OF THE COMPARATOR, dropped onto the top side of its latch ring
    x, width = runs["VDD"]
    wires.box("met4", kdb.DBox(x - width / 2, 0.0, x + width / 2, vdd_y + 0.4), "VDD")
    centre = tech.snap(latch.box.center().x)
    wires.run("met4", (x, vdd_y), (centre, vdd_y), 0.8, "VDD")
    wires.stack(kdb.DBox(centre - 0.3, vdd_y - 0.4, centre + 0.3, vdd_y + 0.4), "met3", "met4", "VDD")
    ring = _ring_top(wires.layout, latch, centre)
    drop = kdb.DBox(centre - 0.3, ring - 0.29, centre + 0.3, ring + 0.4)
    wires.stack(drop, "met1", "met3", "VDD")
    wires.run("met3", (centre, drop.center().y), (centre, vdd_y), 0.6, "VDD")

    # CLKC, down under the comparator and up beside it
    pin = latch.pin("CLKC", "met3")
    clock_x = tech.snap(latch.box.right + 1.0)
    wires.box("met3", kdb.DBox(pin.left, clock_y - 0.2, pin.right, pin.top), "CLKC")
    wires.run("met3", (pin.center().x, clock_y), (clock_x, clock_y), 0.4, "CLKC")
    wires.run("met3", (clock_x, clock_y), (clock_x, edge), 0.4, "CLKC")
    wires.port("met3", "CLKC", kdb.DBox(clock_x - 0.2, edge - 0.5, clock_x + 0.2, edge))

    # DECISIONS
    for name in ("OUTP", "OUTN"):
        pin = latch.pin(name, "met3")
        wires.box("met3", kdb.DBox(pin.left, pin.bottom, pin.right, edge), name)
        wires.port("met3", name, kdb.DBox(pin.left, edge - 0.5, pin.right, edge))

    # SHIELD AND ITS TIES
    pin = switch.pin("VSS", "met1")
    tie = kdb.DBox(switch.box.right + 0.3, switch.box.bottom, switch.box.right + 1.72, switch.box.bottom + 1.42)
    wires.box("met1", kdb.DBox(pin.left, pin.bottom, tie.left + 0.3, pin.top), "VSS")
    wires.stack(tie, "met1", "met5", "VSS")
    pin = latch.pin("VSS", "met1")
    tie = kdb.DBox(latch.box.left - 1.6, latch.box.bottom, latch.box.left - 0.18, latch.box.bottom + 1.42)
    wires.box("met1", kdb.DBox(tie.right - 0.3, pin.bottom, pin.right, pin.top), "VSS")
    wires.stack(tie, "met1", "met5", "VSS")
    pin = capacitor.pin("VSS", "met1")
    tie = kdb.DBox(capacitor.box.left - 1.72, capacitor.box.bottom - 0.2, capacitor.box.left - 0.3, capacitor.box.bottom + 1.22)
    wires.box("met1", kdb.DBox(tie.right - 0.3, pin.bottom, pin.right, pin.top), "VSS")
    wires.stack(tie, "met1", "met5", "VSS")
    wires.box("met5", kdb.DBox(switch.box.left - 1.0, array.box.top - 1.0, capacitor.box.right, latch.box.top + 0.5), "VSS")
