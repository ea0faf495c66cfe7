from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from alrun import tech
from alrun.draw import cut_positions, draw_box, label, layer_index, square

TAP = tech.snap(tech.LICON + 2 * tech.LICON_DIFF_ENCLOSURE_END)  # tap, li and met1 width of the ring
CLEARANCE = 0.4  # ring to the enclosed conductors, past difftap.3 and the implant rules
CORNER_MARGIN = 0.2  # contacts stay this far along each side from the inner corner


def frame(inner: kdb.DBox, outer: kdb.DBox) -> list[kdb.DBox]:
    """Bottom, top, left and right sides of the frame between two boxes."""
    i, o = inner, outer
    return [
        kdb.DBox(o.left, o.bottom, o.right, i.bottom),
        kdb.DBox(o.left, i.top, o.right, o.top),
        kdb.DBox(o.left, i.bottom, i.left, i.top),
        kdb.DBox(i.right, i.bottom, o.right, i.top),
    ]


@dataclass
class Ring:
    kind: str  # "ptap" to VSS around nfets, "ntap" in nwell to VDD around pfets
    net: str
    inner: kdb.DBox  # the hole
    outer: kdb.DBox

    @property
    def sides(self) -> list[kdb.DBox]:
        return frame(self.inner, self.outer)

    def centre_x(self, side: str) -> float:
        return tech.snap((self.outer.left + self.inner.left) / 2 if side == "left" else (self.inner.right + self.outer.right) / 2)


def guard_ring(
    layout: kdb.Layout,
    cell: kdb.Cell,
    around: kdb.DBox,
    kind: str,
    net: str,
    clearance: float = CLEARANCE,
    labelled: bool = True,
) -> Ring:
    """Closed tap ring around a box, contacted up to met1 all round and labelled with its net.

    labelled=False leaves the label out, for a cell that joins several rings
    of one net and labels that net once.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind '{kind}' is not ptap or ntap")
    inner = kdb.DBox(
        tech.snap(around.left - clearance),
        tech.snap(around.bottom - clearance),
        tech.snap(around.right + clearance),
        tech.snap(around.top + clearance),
    )
    outer = inner.enlarged(TAP, TAP)
    ring = Ring(kind, net, inner, outer)

    # TAP, IMPLANT, LI AND MET1
    implant = "psdm" if kind == "ptap" else "nsdm"
    grow = tech.IMPLANT_TAP_ENCLOSURE
    for side in ring.sides:
        for name in ("tap", "li1", "met1"):
            draw_box(cell, layout, name, side)
    for side in frame(inner.enlarged(-grow, -grow), outer.enlarged(grow, grow)):
        draw_box(cell, layout, implant, side)
    if kind == "ntap":
        grow = tech.NWELL_NTAP_ENCLOSURE
        draw_box(cell, layout, "nwell", outer.enlarged(grow, grow))

    # CONTACTS
    half_tap = TAP / 2
    lines = [
        ("x", tech.snap(outer.bottom + half_tap), inner.left, inner.right),
        ("x", tech.snap(outer.top - half_tap), inner.left, inner.right),
        ("y", tech.snap(outer.left + half_tap), inner.bottom, inner.top),
        ("y", tech.snap(outer.right - half_tap), inner.bottom, inner.top),
    ]
    for axis, fixed, low, high in lines:
        for name, size, space in (("licon", tech.LICON, tech.LICON_SPACE), ("mcon", tech.MCON, tech.MCON_SPACE)):
            for along in cut_positions(low + CORNER_MARGIN, high - CORNER_MARGIN, size, space):
                x, y = (along, fixed) if axis == "x" else (fixed, along)
                draw_box(cell, layout, name, square(x, y, size))

    if not labelled:
        return ring
    bottom = ring.sides[0]
    label(cell, layout, "met1", net, kdb.DBox(bottom.left + TAP, bottom.bottom, bottom.left + 2 * TAP, bottom.top))
    return ring


def tie_to_ring(layout: kdb.Layout, cell: kdb.Cell, bar: kdb.DBox, ring: Ring, side: str = "right") -> None:
    """Run a met2 bar out to one side of the ring and drop a via onto its met1."""
    if side not in ("left", "right"):
        raise ValueError(f"side '{side}' is not left or right")
    via = tech.VIAS["via"]
    x = ring.centre_x(side)
    reach = via.size / 2 + via.above_end
    y = tech.snap(bar.center().y)
    if side == "right":
        draw_box(cell, layout, "met2", kdb.DBox(bar.right - tech.GRID, bar.bottom, tech.snap(x + reach), bar.top))
    else:
        draw_box(cell, layout, "met2", kdb.DBox(tech.snap(x - reach), bar.bottom, bar.left + tech.GRID, bar.top))
    draw_box(cell, layout, "via", square(x, y, via.size))


# TAP STRIPES
POLY_TAP_SPACE = 0.075  # poly.4 of the rule manual
DIFF_TAP_SPACE = 0.27  # difftap.3


def stripe_clearance(layout: kdb.Layout, row: kdb.Cell, implant: str) -> tuple[float, float]:
    """Room that a device row needs between its origin and a tap stripe above it, and below it to a stripe.

    implant is the row's own select layer, which keeps its enclosure from the stripe's tap.
    """
    rules = (
        ("met1", tech.SPACE["met1"]),
        ("li1", tech.LI_SPACE),
        ("poly", POLY_TAP_SPACE),
        ("diff", DIFF_TAP_SPACE),
        (implant, tech.IMPLANT_TAP_ENCLOSURE),
        ("lvtn", 0.0),
        ("npc", 0.0),
    )
    above = below = 0.0
    for name, space in rules:
        box = row.dbbox_per_layer(layer_index(layout, name))
        if not box.empty():
            above = max(above, box.top + space)
            below = max(below, space - box.bottom)
    return tech.snap(above), tech.snap(below)


def tap_stripe(layout: kdb.Layout, cell: kdb.Cell, ring: Ring, y: float, implant: str) -> None:
    """Tap across a ring from one side to the other, contacted up to met1, in psdm or nsdm."""
    stripe = kdb.DBox(ring.inner.left - tech.GRID, y, ring.inner.right + tech.GRID, tech.snap(y + TAP))
    for name in ("tap", "li1", "met1"):
        draw_box(cell, layout, name, stripe)
    draw_box(cell, layout, implant, stripe.enlarged(0, tech.IMPLANT_TAP_ENCLOSURE))
    middle = tech.snap(y + TAP / 2)
    for name, size, space in (("licon", tech.LICON, tech.LICON_SPACE), ("mcon", tech.MCON, tech.MCON_SPACE)):
        for x in cut_positions(ring.inner.left + CORNER_MARGIN, ring.inner.right - CORNER_MARGIN, size, space):
            draw_box(cell, layout, name, square(x, middle, size))
