from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from alrun import tech

# bottom to top; capm lies on the met3 plane in the kit's Magic tech, so it couples as met3
STACK = ("met1", "met2", "met3", "capm", "met4", "met5")
COUPLES_AS = {"capm": "met3"}
# the MIM dielectric itself is the capacitor, not wiring
DEVICE_PAIRS = {("met3", "capm")}


@dataclass(frozen=True)
class Overlap:
    lower_net: str
    lower_layer: str
    upper_net: str
    upper_layer: str
    area_um2: float  # facing area left after every shape on the layers between is taken out
    coupling_ff: float


def overlap_report(shapes: dict[str, dict[str, kdb.Region]], dbu: float, nets: set[str] | None = None) -> list[Overlap]:
    """Facing area of every net against every other, by layer pair, and its area capacitance.

    Shapes of any net on a layer between the two screen the pair. Sidewall and
    fringe capacitance are not counted. With nets given, only pairs among those
    nets are reported, while every net still screens.
    """
    layers = [layer for layer in STACK if any(layer in by_layer for by_layer in shapes.values())]
    unknown = {layer for by_layer in shapes.values() for layer in by_layer} - set(STACK) - {"via", "via2", "via3", "via4"}
    if unknown:
        raise ValueError(f"no place in the layer stack for {', '.join(sorted(unknown))}")
    union = {}
    for layer in layers:
        region = kdb.Region()
        for by_layer in shapes.values():
            if layer in by_layer:
                region += by_layer[layer]
        union[layer] = region.merged()

    rows = []
    for low_index, lower in enumerate(layers):
        for upper in layers[low_index + 1 :]:
            if (lower, upper) in DEVICE_PAIRS:
                continue
            between = kdb.Region()
            for layer in layers[low_index + 1 : layers.index(upper)]:
                between += union[layer]
            coefficient = area_coefficient(lower, upper)
            exposed = {}
            for net, by_layer in shapes.items():
                if nets is not None and net not in nets:
                    continue
                if upper in by_layer and not by_layer[upper].is_empty():
                    exposed[net] = by_layer[upper] - between if not between.is_empty() else by_layer[upper]
            for lower_net, by_layer in shapes.items():
                if nets is not None and lower_net not in nets:
                    continue
                below = by_layer.get(lower)
                if below is None or below.is_empty():
                    continue
                for upper_net, above in exposed.items():
                    if upper_net == lower_net:
                        continue
                    area = (below & above).area() * dbu * dbu
                    if area > 0:
                        rows.append(Overlap(lower_net, lower, upper_net, upper, round(area, 6), area * coefficient / 1000.0))
    return rows


def area_coefficient(lower: str, upper: str) -> float:
    """Area capacitance in aF/um2 between two layers, from the kit's Magic tech."""
    key = (COUPLES_AS.get(lower, lower), COUPLES_AS.get(upper, upper))
    if key[0] == key[1]:
        return 0.0
    return tech.OVERLAP_AF_UM2[key]


def coupling_to(report: list[Overlap], net: str) -> dict[str, float]:
    """Total area coupling of every other net to the given net, in fF."""
    out: dict[str, float] = {}
    for row in report:
        if row.upper_net == net:
            out[row.lower_net] = out.get(row.lower_net, 0.0) + row.coupling_ff
        elif row.lower_net == net:
            out[row.upper_net] = out.get(row.upper_net, 0.0) + row.coupling_ff
    return out


@dataclass(frozen=True)
class Share:
    group: str
    units: int
    coupling_ff: float
    share_ff: float

    @property
    def excess_ff(self) -> float:
        return self.coupling_ff - self.share_ff


def shares(report: list[Overlap], top: str, units: dict[str, int]) -> list[Share]:
    """Each group's coupling to the top plate against its share of the total by unit count."""
    return shares_of(coupling_to(report, top), units)


def shares_of(coupling: dict[str, float], units: dict[str, int]) -> list[Share]:
    total = sum(coupling.get(group, 0.0) for group in units)
    count = sum(units.values())
    if count <= 0:
        raise ValueError("no units in the groups")
    return [Share(group, n, coupling.get(group, 0.0), total * n / count) for group, n in units.items()]


def worst(rows: list[Share]) -> Share:
    """The group furthest from its share; a tie goes to the first group name in sort order."""
    return min(rows, key=lambda s: (-round(abs(s.excess_ff), 9), s.group))
