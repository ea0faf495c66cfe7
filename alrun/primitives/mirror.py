from __future__ import annotations

import klayout.db as kdb

from alrun.primitives.mos import Device, finger_row, unit_row


def unit_order(reference: int, output: int) -> list[str]:
    """Units from left to right, the reference units taking the most central places in mirror pairs."""
    if reference < 1 or output < 1:
        raise ValueError(f"ratio {reference}:{output} needs at least one unit a side")
    total = reference + output
    if reference % 2 and not total % 2:
        raise ValueError(f"ratio {reference}:{output} cannot be placed symmetrically (odd reference in an even row)")
    centre = (total - 1) / 2
    by_distance = sorted(range(total), key=lambda i: (abs(i - centre), i))
    order = ["O"] * total
    for index in by_distance[:reference]:
        order[index] = "R"
    return order


def current_mirror(
    layout: kdb.Layout,
    name: str,
    kind: str,
    w: float,
    l: float,
    ratio: tuple[int, int],
    nets: tuple[str, str, str] = ("IN", "OUT", "VSS"),
) -> Device:
    """Diode device and output device in units of two fingers, interdigitated, with end dummies.

    ratio counts units (reference, output). The diode gate and drain are one
    net, joined by the row's strap.
    """
    diode, output, source = nets
    units = [(diode, diode if unit == "R" else output) for unit in unit_order(*ratio)]
    gates, regions = unit_row(units, source)
    return finger_row(layout, name, kind, w, l, gates, regions)
