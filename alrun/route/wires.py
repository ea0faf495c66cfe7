from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from alrun import tech
from alrun.draw import layer_index, square
from alrun.route.grid import Grid


@dataclass
class NetRoute:
    nodes: set[tuple[int, int, int]] = field(default_factory=set)  # (layer, column, row)
    wires: set[tuple[int, int, int, int]] = field(default_factory=set)  # (layer, column, row, direction 0 across 1 along)
    vias: set[tuple[int, int]] = field(default_factory=set)
    length: float = 0.0

    def has_wire_at(self, layer: int, column: int, row: int) -> bool:
        """Whether a wire of this net on the layer ends at the node."""
        wires = self.wires
        return (
            (layer, column, row, 0) in wires
            or (layer, column - 1, row, 0) in wires
            or (layer, column, row, 1) in wires
            or (layer, column, row - 1, 1) in wires
        )


@dataclass
class Routing:
    grid: Grid
    nets: dict[str, NetRoute]
    ripups: int = 0

    def shapes(self) -> dict[str, dict[str, list[kdb.DBox]]]:
        """Wire boxes, via cuts and pads of every net, by layer."""
        grid = self.grid
        half = {layer: tech.WIDTH[layer] / 2 for layer in grid.layers}
        pad = {layer: grid.pad(layer) for layer in grid.layers}
        lone_pad = {layer: grid.lone_pad(layer) for layer in grid.layers}
        cut_layer = grid.via
        cut = tech.VIAS[cut_layer]
        out: dict[str, dict[str, list[kdb.DBox]]] = {}
        for net, route in self.nets.items():
            boxes: dict[str, list[kdb.DBox]] = {layer: [] for layer in grid.layers}
            boxes[cut_layer] = []
            for index, column, row, direction in sorted(route.wires):
                layer = grid.layers[index]
                h = half[layer]
                x0, y0 = grid.x(column), grid.y(row)
                if direction == 0:
                    box = kdb.DBox(x0 - h, y0 - h, grid.x(column + 1) + h, y0 + h)
                else:
                    box = kdb.DBox(x0 - h, y0 - h, x0 + h, grid.y(row + 1) + h)
                boxes[layer].append(box)
            for index, column, row in route.nodes:
                # a lone node (a pin reached by a via only) still gets its wire stub
                layer = grid.layers[index]
                h = half[layer]
                boxes[layer].append(kdb.DBox(grid.x(column) - h, grid.y(row) - h, grid.x(column) + h, grid.y(row) + h))
            for column, row in sorted(route.vias):
                x, y = grid.x(column), grid.y(row)
                boxes[cut_layer].append(square(x, y, cut.size))
                for index, layer in enumerate(grid.layers):
                    # a pad with no wire beside it is stretched to the min area; the router kept room for it at the pin
                    if lone_pad[layer] is not None and not route.has_wire_at(index, column, row):
                        boxes[layer].append(lone_pad[layer].moved(x, y))
                    else:
                        boxes[layer].append(square(x, y, pad[layer]))
            out[net] = boxes
        return out

    def regions(self, layout: kdb.Layout) -> dict[str, dict[str, kdb.Region]]:
        """Merged shapes of every net, by layer, in the layout's database units."""
        out = {}
        for net, boxes in self.shapes().items():
            out[net] = {}
            for layer, items in boxes.items():
                region = kdb.Region()
                for box in items:
                    region.insert(box.to_itype(layout.dbu))
                out[net][layer] = region.merged()
        return out

    def draw(self, layout: kdb.Layout, cell: kdb.Cell) -> None:
        for by_layer in self.regions(layout).values():
            for layer, region in by_layer.items():
                cell.shapes(layer_index(layout, layer)).insert(region)

    def table(self) -> list[str]:
        """The grid, the rip-ups, and nodes, wire length and vias of every net, one line each."""
        grid = self.grid
        lines = [
            f"grid of {grid.columns} x {grid.rows} nodes at {grid.pitch} um on {' and '.join(grid.layers)}, {self.ripups} rip-ups",
            "net    nodes  length_um  vias",
        ]
        for net, route in self.nets.items():
            lines.append(f"{net:5s} {len(route.nodes):6d} {route.length:10.1f} {len(route.vias):5d}")
        return lines
