from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from alrun import tech

EPS = 1e-6


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    x: float
    y: float


@dataclass(frozen=True)
class Blockage:
    """A shape the routes must respect.

    With a net, the shape is metal of that net: other nets keep their spacing
    from it and the net itself may touch it. Without a net it is a keep-out,
    which no routed metal on that layer may overlap.
    """

    layer: str
    box: kdb.DBox
    net: str | None = None


@dataclass(frozen=True)
class Grid:
    """Tracks on two adjacent metals with a common node grid; the lower runs across, the upper along."""

    origin: kdb.DPoint
    columns: int
    rows: int
    layers: tuple[str, str] = ("met1", "met2")
    pitch: float = tech.ROUTE_PITCH

    def __post_init__(self):
        lower, upper = self.layers
        if upper not in tech.VIA_BELOW or tech.VIA_BELOW[upper][1] != lower:
            raise ValueError(f"{lower} and {upper} are not adjacent metals with a via between them")
        for layer in self.layers:
            if self.track_pitch(layer) > self.pitch + EPS:
                raise ValueError(f"pitch {self.pitch} um is under the {layer} track pitch {self.track_pitch(layer)} um")
        cut = tech.VIAS[self.via]
        if cut.size + cut.space > self.pitch + EPS:
            raise ValueError(f"pitch {self.pitch} um is under the {self.via} cut pitch {round(cut.size + cut.space, 6)} um")
        tech.to_dbu(self.origin.x)
        tech.to_dbu(self.origin.y)
        tech.to_dbu(self.pitch)

    # LAYER RULES
    @property
    def via(self) -> str:
        return tech.VIA_BELOW[self.layers[1]][0]

    def pad(self, layer: str) -> float:
        """Side of the square via pad on a layer: the cut enclosed by that layer's end rule on every side."""
        rule = tech.VIAS[self.via]
        if layer == self.layers[0]:
            enclosure = max(rule.below, rule.below_end)
        elif layer == self.layers[1]:
            enclosure = max(rule.above, rule.above_end)
        else:
            raise ValueError(f"the grid does not route {layer}")
        return round(max(rule.size + 2 * enclosure, tech.WIDTH[layer]), 6)

    def track_pitch(self, layer: str) -> float:
        return round(self.pad(layer) + tech.SPACE[layer], 6)

    def lone_pad(self, layer: str) -> kdb.DBox | None:
        """Via pad for a node that has no wire on the layer, centred on (0, 0), or None if the square pad is enough.

        A pad under the layer's min area is stretched along the layer's own
        direction, so it keeps the track pitch to the neighbouring tracks.
        """
        pad = self.pad(layer)
        if pad * pad >= tech.MIN_AREA[layer] - EPS:
            return None
        step = 2 * tech.GRID
        length = round(math.ceil(tech.MIN_AREA[layer] / pad / step - EPS) * step, 6)
        if layer == self.layers[0]:
            return kdb.DBox(-length / 2, -pad / 2, length / 2, pad / 2)
        return kdb.DBox(-pad / 2, -length / 2, pad / 2, length / 2)

    # NODES
    def x(self, column: int) -> float:
        return tech.snap(self.origin.x + column * self.pitch)

    def y(self, row: int) -> float:
        return tech.snap(self.origin.y + row * self.pitch)

    def node_of(self, x: float, y: float) -> tuple[int, int]:
        column = (x - self.origin.x) / self.pitch
        row = (y - self.origin.y) / self.pitch
        if abs(column - round(column)) > EPS or abs(row - round(row)) > EPS:
            raise ValueError(f"({x}, {y}) is not on a track")
        column, row = int(round(column)), int(round(row))
        if not (0 <= column < self.columns and 0 <= row < self.rows):
            raise ValueError(f"({x}, {y}) is outside the grid")
        return column, row

    @property
    def box(self) -> kdb.DBox:
        return kdb.DBox(self.x(0), self.y(0), self.x(self.columns - 1), self.y(self.rows - 1))
