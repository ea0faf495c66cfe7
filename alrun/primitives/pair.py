from __future__ import annotations

import klayout.db as kdb

from alrun.primitives.mos import Device, finger_row, unit_row


def abba_pair(
    layout: kdb.Layout,
    name: str,
    kind: str,
    w: float,
    l: float,
    fingers: int,
    nets: tuple[str, str, str, str, str] = ("DA", "DB", "GA", "GB", "S"),
) -> Device:
    """Matched pair in ABBA order, fingers per side, with a dummy finger at each end.

    Each A or B unit is two fingers around its own drain, so every unit boundary
    and both outer regions are the common source, and the dummies (gate tied to
    the outer region) are shorted devices on it. Gate A is contacted above the
    row and gate B below it.
    """
    if fingers < 4 or fingers % 4:
        raise ValueError(f"an ABBA pair needs a multiple of 4 fingers a side, not {fingers}")
    drain_a, drain_b, gate_a, gate_b, source = nets
    pattern = [(gate_a, drain_a), (gate_b, drain_b), (gate_b, drain_b), (gate_a, drain_a)]
    gates, regions = unit_row(pattern * (fingers // 4), source)
    # A contacted on top and B below, drain bars above and below the source bar,
    # every bar over the whole row: each side sees the same wiring
    return finger_row(
        layout,
        name,
        kind,
        w,
        l,
        gates,
        regions,
        net_sides={gate_a: "top", gate_b: "bottom"},
        even_bars=True,
        bar_order=[drain_a, source, drain_b],
    )
