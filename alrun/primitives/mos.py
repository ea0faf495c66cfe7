from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from alrun import tech
from alrun.draw import cut_positions, draw_box, square

KINDS = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}
MIN_L = 0.35  # project floor for every analog device
SD = tech.snap(tech.LICON + 2 * tech.LICON_DIFF_ENCLOSURE_END)  # contacted source/drain, also the row's end
MET1_STRIP = 0.26  # met1 over a via: 0.055 on the sides, 0.085 at the ends
BAR = 0.26  # met2 bar over a row of vias
BAR_PITCH = 0.40  # bar, m2.2 space, bar
VIA_REACH = 0.16  # via half size and its end enclosure
# diffusion to poly licon, far enough for the gate li pad to clear the S/D li
PC_GAP = tech.snap(max(tech.LI_SPACE + tech.LI_LICON_ENCLOSURE_END, tech.POLY_LICON_PDIFF_SPACE, tech.POLY_LICON_DIFF_SPACE))
GATE_BAR_OFFSET = 0.65  # diffusion edge to the first gate bar's centre
JOIN_GAP = 0.5  # strap that joins a gate bar to a S/D bar of the same net
SIDES = {"top": (1,), "bottom": (-1,), "both": (1, -1)}


@dataclass
class Device:
    """A drawn transistor row and the met2 bars that carry its nets."""

    cell: kdb.Cell
    kind: str
    bars: dict[str, list[kdb.DBox]] = field(default_factory=dict)
    box: kdb.DBox = field(default_factory=kdb.DBox)

    def port(self, net: str) -> kdb.DBox:
        return self.bars[net][0]


def _check(kind: str, w: float, l: float) -> None:
    if kind not in KINDS:
        raise ValueError(f"device kind '{kind}' is not one of {', '.join(KINDS)}")
    if l < MIN_L - 1e-9:
        raise ValueError(f"L = {l} um is under the {MIN_L} um floor of the analog devices")
    if w < tech.MOS_MIN_WIDTH - 1e-9:
        raise ValueError(f"W = {w} um is under the {tech.MOS_MIN_WIDTH} um transistor width (diff/tap.2)")
    for name, value in (("W", w), ("L", l)):
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"{name} = {value} um is off the {tech.GRID} um grid")


def finger_row(
    layout: kdb.Layout,
    name: str,
    kind: str,
    w: float,
    l: float,
    gates: list[str | None],
    regions: list[str],
    gate_side: str = "top",
    net_sides: dict[str, str] | None = None,
    even_bars: bool = False,
    bar_order: list[str] | None = None,
) -> Device:
    """One diffusion strip with a poly finger per entry of gates.

    regions names the net of each source/drain region, one more than the
    fingers. A finger whose gate is None is a dummy: it must sit at an end of
    the row, and its gate is tied in li to the outer region beside it. Every
    S/D net gets a met2 bar over the diffusion and every gate net a met2 bar
    beyond its gate contacts; a net on both is joined by a met2 strap on the
    left. net_sides contacts a gate net on its own side instead of gate_side,
    and even_bars runs every bar of a kind over the whole row, so that
    matched nets see the same wiring. bar_order stacks the S/D bars from the
    top down.
    """
    _check(kind, w, l)
    fingers = len(gates)
    if fingers < 1:
        raise ValueError("a row needs at least one finger")
    if len(regions) != fingers + 1:
        raise ValueError(f"{fingers} fingers need {fingers + 1} source/drain nets, not {len(regions)}")
    for index, gate in enumerate(gates):
        if gate is None and index not in (0, fingers - 1):
            raise ValueError(f"dummy finger {index} is not at an end of the row")
    if all(gate is None for gate in gates):
        raise ValueError("a row of dummies only")
    gate_nets = list(dict.fromkeys(g for g in gates if g is not None))
    choice = {net: (net_sides or {}).get(net, gate_side) for net in gate_nets}
    for net, side in choice.items():
        if side not in SIDES:
            raise ValueError(f"gate side '{side}' of {net} is not top, bottom or both")
    row_sides = tuple(s for s in (1, -1) if any(s in SIDES[c] for c in choice.values()))
    finger_sides = [SIDES[choice[g]] if g is not None else row_sides[:1] for g in gates]

    cell = layout.create_cell(name)
    device = Device(cell, kind)
    pitch = tech.snap(l + SD)
    region_x = [tech.snap(i * pitch + SD / 2) for i in range(fingers + 1)]
    finger_x = [tech.snap(i * pitch + SD + l / 2) for i in range(fingers)]
    length = tech.snap(fingers * pitch + SD)

    def box(name_, x0, y0, x1, y1):
        draw_box(cell, layout, name_, kdb.DBox(tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1)))

    # DIFFUSION AND IMPLANTS
    box("diff", 0, 0, length, w)
    grow = tech.IMPLANT_ENCLOSURE
    box("nsdm" if kind == "nfet" else "psdm", -grow, -grow, length + grow, w + grow)
    grow = tech.LVTN_GATE_ENCLOSURE
    box("lvtn", -grow, -grow, length + grow, w + grow)
    if kind == "pfet":
        grow = tech.LVTN_GATE_ENCLOSURE + tech.NWELL_LVTN_ENCLOSURE
        box("nwell", -grow, -grow, length + grow, w + grow)

    # GATES
    licon = tech.LICON
    pc_low = PC_GAP
    pc_high = PC_GAP + licon
    head = pc_high + tech.LICON_POLY_ENCLOSURE
    for x, gate, sides in zip(finger_x, gates, finger_sides):
        top = w + head if 1 in sides else w + tech.POLY_ENDCAP
        bottom = -head if -1 in sides else -tech.POLY_ENDCAP
        box("poly", x - l / 2, bottom, x + l / 2, top)
        for side in sides:
            low, high = _side(side, w, pc_low, pc_high)
            box("licon", x - licon / 2, low, x + licon / 2, high)
            pad_low, pad_high = _side(side, w, pc_low - tech.LI_LICON_ENCLOSURE_END, pc_high + tech.LI_LICON_ENCLOSURE_END + 0.02)
            box("li1", x - tech.LI_WIDTH / 2, pad_low, x + tech.LI_WIDTH / 2, pad_high)
            if gate is not None:
                box("mcon", x - tech.MCON / 2, low, x + tech.MCON / 2, high)
    for side in row_sides:
        xs = [x for x, sides in zip(finger_x, finger_sides) if side in sides]
        low, high = _side(side, w, pc_low - tech.NPC_LICON_ENCLOSURE, pc_high + tech.NPC_LICON_ENCLOSURE)
        reach = licon / 2 + tech.NPC_LICON_ENCLOSURE
        box("npc", min(xs) - reach, low, max(xs) + reach, high)

    # SOURCE/DRAIN CONTACTS
    inset = tech.LI_LICON_ENCLOSURE_END
    licon_ys = cut_positions(inset, w - inset, licon, tech.LICON_SPACE)
    li_low = licon_ys[0] - licon / 2 - inset
    li_high = licon_ys[-1] + licon / 2 + inset
    if li_high - li_low < tech.LI_MIN_AREA / tech.LI_WIDTH:
        grow = (tech.LI_MIN_AREA / tech.LI_WIDTH - (li_high - li_low)) / 2
        li_low, li_high = tech.snap(li_low - grow - tech.GRID), tech.snap(li_high + grow + tech.GRID)
    # S/D met1 stops short of the gate stubs on each contacted side
    met1_top = w + 0.05 if 1 in row_sides else None
    met1_bottom = -0.05 if -1 in row_sides else None
    mcon_low = li_low if met1_bottom is None else max(li_low, met1_bottom + tech.MET1_MCON_ENCLOSURE_END)
    mcon_high = li_high if met1_top is None else min(li_high, met1_top - tech.MET1_MCON_ENCLOSURE_END)
    mcon_ys = cut_positions(mcon_low, mcon_high, tech.MCON, tech.MCON_SPACE)
    if not mcon_ys:
        raise ValueError(f"W = {w} um leaves no room for an mcon on the source/drain contacts")

    # DUMMY TIES
    for index, gate in enumerate(gates):
        if gate is not None:
            continue
        x_region = region_x[0 if index == 0 else fingers]
        x_finger = finger_x[index]
        side = finger_sides[index][0]
        half = tech.LI_WIDTH / 2
        pad_low, pad_high = _side(side, w, pc_low - tech.LI_LICON_ENCLOSURE_END, pc_high + tech.LI_LICON_ENCLOSURE_END)
        box("li1", min(x_region, x_finger) - half, pad_low, max(x_region, x_finger) + half, pad_high)
        strip_end = li_high - w if side > 0 else -li_low
        low, high = _side(side, w, strip_end - tech.GRID, pc_low)
        box("li1", x_region - half, low, x_region + half, high)

    # SOURCE/DRAIN BARS
    sd_nets = list(dict.fromkeys(regions))
    if bar_order is not None:
        if sorted(bar_order) != sorted(sd_nets):
            raise ValueError(f"bar order {bar_order} does not name exactly the S/D nets {sd_nets}")
        sd_nets = list(bar_order)
    span = (len(sd_nets) - 1) * BAR_PITCH
    if met1_top is not None and met1_bottom is not None:
        if span > met1_top - met1_bottom - 2 * VIA_REACH + 1e-9:
            raise ValueError(f"W = {w} um is too narrow for {len(sd_nets)} source/drain bars with gate contacts on both sides")
        first = tech.snap(w / 2 + span / 2)
    elif met1_top is not None:
        first = met1_top - VIA_REACH
    else:
        first = met1_bottom + VIA_REACH + span
    bar_y = {net: tech.snap(first - j * BAR_PITCH) for j, net in enumerate(sd_nets)}
    for x, net in zip(region_x, regions):
        for y in licon_ys:
            draw_box(cell, layout, "licon", square(x, y, licon))
        box("li1", x - tech.LI_WIDTH / 2, li_low, x + tech.LI_WIDTH / 2, li_high)
        for y in mcon_ys:
            draw_box(cell, layout, "mcon", square(x, y, tech.MCON))
        y = bar_y[net]
        low = min(mcon_ys[0] - tech.MCON / 2 - tech.MET1_MCON_ENCLOSURE_END, y - VIA_REACH)
        high = max(mcon_ys[-1] + tech.MCON / 2 + tech.MET1_MCON_ENCLOSURE_END, y + VIA_REACH)
        box("met1", x - MET1_STRIP / 2, low, x + MET1_STRIP / 2, high)
        draw_box(cell, layout, "via", square(x, y, tech.VIAS["via"].size))
    for net in sd_nets:
        xs = region_x if even_bars else [x for x, n in zip(region_x, regions) if n == net]
        device.bars.setdefault(net, []).append(_bar(box, min(xs), max(xs), bar_y[net]))

    # GATE BARS
    stub_base = pc_low - tech.MET1_MCON_ENCLOSURE_END
    live_x = [x for x, g in zip(finger_x, gates) if g is not None]
    for side in row_sides:
        nets = [net for net in gate_nets if side in SIDES[choice[net]]]
        for j, net in enumerate(nets):
            y = tech.snap(w + GATE_BAR_OFFSET + j * BAR_PITCH) if side > 0 else tech.snap(-(GATE_BAR_OFFSET + j * BAR_PITCH))
            xs = [x for x, g in zip(finger_x, gates) if g == net]
            for x in xs:
                if side > 0:
                    box("met1", x - MET1_STRIP / 2, w + stub_base, x + MET1_STRIP / 2, y + VIA_REACH)
                else:
                    box("met1", x - MET1_STRIP / 2, y - VIA_REACH, x + MET1_STRIP / 2, -stub_base)
                draw_box(cell, layout, "via", square(x, y, tech.VIAS["via"].size))
            reach = live_x if even_bars else xs
            device.bars.setdefault(net, []).append(_bar(box, min(reach), max(reach), y))

    # JOINED NETS
    strap_x = tech.snap(region_x[0] - VIA_REACH - JOIN_GAP)
    for net in gate_nets:
        if net not in sd_nets:
            continue
        ys = [b.center().y for b in device.bars[net]]
        half = BAR / 2
        box("met2", strap_x - half, min(ys) - half, strap_x + half, max(ys) + half)
        for bar in device.bars[net]:
            box("met2", strap_x, bar.bottom, bar.left, bar.top)

    device.box = _conductor_box(layout, cell)
    return device


def _side(side: int, w: float, low: float, high: float) -> tuple[float, float]:
    """A span given as distances beyond the diffusion edge on one side."""
    if side > 0:
        return w + low, w + high
    return -high, -low


def _bar(box, x_low: float, x_high: float, y: float) -> kdb.DBox:
    bar = kdb.DBox(tech.snap(x_low - VIA_REACH), tech.snap(y - BAR / 2), tech.snap(x_high + VIA_REACH), tech.snap(y + BAR / 2))
    box("met2", bar.left, bar.bottom, bar.right, bar.top)
    return bar


CONDUCTORS = ("diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2")


def _conductor_box(layout: kdb.Layout, cell: kdb.Cell) -> kdb.DBox:
    result = kdb.DBox()
    for name in CONDUCTORS:
        info = tech.LAYERS[name]
        index = layout.find_layer(info.layer, info.datatype)
        if index is not None:
            result += cell.dbbox_per_layer(index)
    return result


def unit_row(units: list[tuple[str, str]], source: str) -> tuple[list[str | None], list[str]]:
    """Gates and S/D nets of a row of two-finger units (gate, drain), each around its own drain.

    Every unit boundary is the source, and a dummy finger at each end is tied
    to the source beside it.
    """
    gates: list[str | None] = [None]
    regions = [source, source]
    for gate, drain in units:
        gates += [gate, gate]
        regions += [drain, source]
    return gates + [None], regions + [source]


def mos_finger(
    layout: kdb.Layout,
    name: str,
    kind: str,
    w: float,
    l: float,
    fingers: int,
    gate_side: str = "top",
) -> Device:
    """fingers parallel devices with shared source and drain (nets D, G, S)."""
    if fingers < 1:
        raise ValueError(f"a row needs at least one finger, not {fingers} fingers")
    regions = ["S" if i % 2 == 0 else "D" for i in range(fingers + 1)]
    return finger_row(layout, name, kind, w, l, ["G"] * fingers, regions, gate_side)
