from __future__ import annotations

import heapq
import math

import klayout.db as kdb

from alrun import tech
from alrun.route.grid import EPS, Blockage, Grid, Pin
from alrun.route.wires import NetRoute, Routing

FREE = -1
BLOCKED = -2


class RouteError(Exception):
    """A net that the router cannot complete; the message names the net."""


class Router:
    """Maze router on a two-layer grid, one net after another.

    A net grows as a tree from its first pin: every other pin, nearest first
    along a spanning tree of the pins, is joined to the tree by the cheapest
    path. A pin walled in by routed nets takes the cheapest path through them,
    and those nets are ripped up and routed again at the end of the queue.
    A pin that has no path even so, or that needs more rip-ups than the
    limit allows, raises RouteError naming its net.
    """

    def __init__(
        self,
        grid: Grid,
        blockages: list[Blockage] = (),
        costs: tuple[float, float, float] = (1.0, 2.5, 3.0),
        max_ripups: int = 200,
        rip_cost: float = 40.0,
    ):
        self.grid = grid
        self.step, self.off_step, self.via_cost = costs
        self.max_ripups = max_ripups
        self.rip_cost = rip_cost
        self.ripups = 0
        self.net_ids: dict[str, int] = {}
        self.names: list[str] = []
        columns, rows = grid.columns, grid.rows
        size = columns * rows
        # owner of each node's wire footprint and via-pad footprint, and of the wire to the next node
        self.wire_owner = [[FREE] * size for _ in grid.layers]
        self.pad_owner = [[FREE] * size for _ in grid.layers]
        self.across_owner = [[FREE] * size for _ in grid.layers]
        self.along_owner = [[FREE] * size for _ in grid.layers]
        self.blockages = [blockage for blockage in blockages if blockage.layer in grid.layers]
        for blockage in self.blockages:
            self._block(blockage)

    # OWNERSHIP
    def _id(self, net: str) -> int:
        if net not in self.net_ids:
            self.net_ids[net] = len(self.names)
            self.names.append(net)
        return self.net_ids[net]

    @staticmethod
    def _claim(table: list[int], index: int, owner: int) -> None:
        current = table[index]
        if current == FREE:
            table[index] = owner
        elif current != owner:
            table[index] = BLOCKED

    def _block(self, blockage: Blockage) -> None:
        grid = self.grid
        if blockage.layer not in grid.layers:
            return
        layer = grid.layers.index(blockage.layer)
        owner = BLOCKED if blockage.net is None else self._id(blockage.net)
        space = 0.0 if blockage.net is None else tech.SPACE[blockage.layer]
        half = tech.WIDTH[blockage.layer] / 2
        pad = grid.pad(blockage.layer) / 2
        box = blockage.box

        def hits(left, bottom, right, top):
            return _near(box, left, bottom, right, top, space)

        reach = space + pad + grid.pitch
        first_column = max(0, math.floor((box.left - reach - grid.origin.x) / grid.pitch))
        last_column = min(grid.columns - 1, math.ceil((box.right + reach - grid.origin.x) / grid.pitch))
        first_row = max(0, math.floor((box.bottom - reach - grid.origin.y) / grid.pitch))
        last_row = min(grid.rows - 1, math.ceil((box.top + reach - grid.origin.y) / grid.pitch))
        for row in range(first_row, last_row + 1):
            y = grid.y(row)
            for column in range(first_column, last_column + 1):
                x = grid.x(column)
                index = row * grid.columns + column
                if hits(x - half, y - half, x + half, y + half):
                    self._claim(self.wire_owner[layer], index, owner)
                if hits(x - pad, y - pad, x + pad, y + pad):
                    self._claim(self.pad_owner[layer], index, owner)
                if column + 1 < grid.columns and hits(x - half, y - half, grid.x(column + 1) + half, y + half):
                    self._claim(self.across_owner[layer], index, owner)
                if row + 1 < grid.rows and hits(x - half, y - half, x + half, grid.y(row + 1) + half):
                    self._claim(self.along_owner[layer], index, owner)

    def _occupy(self, net: int, node: tuple[int, int, int]) -> None:
        # the pad footprint keeps its keep-out or neighbour, so no via lands on them later
        layer, column, row = node
        index = row * self.grid.columns + column
        self.wire_owner[layer][index] = net
        if self.pad_owner[layer][index] == FREE:
            self.pad_owner[layer][index] = net

    # ROUTING
    def route(self, nets: dict[str, list[Pin]]) -> Routing:
        grid = self.grid
        ids = {net: self._id(net) for net in nets}
        pins = {}
        # pins are claimed first, so no net runs over another's pin
        for net, items in nets.items():
            if not items:
                raise RouteError(f"net {net} has no pins")
            nodes = []
            for pin in items:
                if pin.net != net:
                    raise RouteError(f"net {net} lists a pin of net {pin.net}")
                if pin.layer not in grid.layers:
                    raise RouteError(f"net {net} has a pin on {pin.layer}, which the grid does not route")
                column, row = grid.node_of(pin.x, pin.y)
                node = (grid.layers.index(pin.layer), column, row)
                index = row * grid.columns + column
                if self.wire_owner[node[0]][index] not in (FREE, ids[net]):
                    raise RouteError(f"net {net} has a pin at ({pin.x}, {pin.y}) on {pin.layer} that is blocked")
                self._occupy(ids[net], node)
                nodes.append(node)
            pins[net] = nodes

        # ROOM FOR MIN-AREA PADS
        # A pin reached by a via alone gets a pad with no wire beside it, and where that pad is
        # under the layer's min area it is drawn stretched. The stretched pad is claimed for
        # its net now, because the router cannot tell which pins will end up that way.
        rooms = []
        for net, nodes in pins.items():
            for layer, column, row in nodes:
                room = grid.lone_pad(grid.layers[layer])
                if room is not None:
                    x, y = grid.x(column), grid.y(row)
                    rooms.append((net, x, y, Blockage(grid.layers[layer], room.moved(x, y), net)))
        fixed = self.blockages + [room for *_, room in rooms]
        for net, x, y, room in rooms:
            for other in fixed:
                if other.layer != room.layer or other.net == net:
                    continue
                space = 0.0 if other.net is None else tech.SPACE[room.layer]
                if _near(room.box, other.box.left, other.box.bottom, other.box.right, other.box.top, space):
                    raise RouteError(f"net {net} has a pin at ({x}, {y}) on {room.layer} with no room for its min-area pad")
        for *_, room in rooms:
            self._block(room)

        self._base = [
            [list(table) for table in tables] for tables in (self.wire_owner, self.pad_owner, self.across_owner, self.along_owner)
        ]

        routes: dict[str, NetRoute] = {}
        queue = list(pins)
        ripups = 0
        while queue:
            net = queue.pop(0)
            route = NetRoute()
            routes[net] = route
            tree = {pins[net][0]}
            route.nodes.add(pins[net][0])
            for pin in _spanning_order(pins[net]):
                if pin in tree:
                    continue
                path = self._search(ids[net], pin, tree)
                if path is None:
                    where = f"its pin at ({grid.x(pin[1])}, {grid.y(pin[2])}) on {grid.layers[pin[0]]}"
                    if ripups >= self.max_ripups:
                        raise RouteError(f"net {net} cannot be routed: {where} is still blocked after {ripups} rip-ups")
                    path = self._search(ids[net], pin, tree, force=True)
                    if path is None:
                        raise RouteError(f"net {net} cannot be routed: {where} has no path to the rest of the net")
                    # rip up every net in the way and route it again later
                    for victim in self._owners_on(ids[net], path):
                        name = self.names[victim]
                        self._rip(victim, routes.pop(name))
                        queue.append(name)
                    ripups += 1
                self._commit(ids[net], path, route)
                tree.update(path)
        self.ripups = ripups
        return Routing(grid, {net: routes[net] for net in nets}, ripups)

    def _owners_on(self, net: int, path: list[tuple[int, int, int]]) -> set[int]:
        columns = self.grid.columns
        owners = set()
        for layer, column, row in path:
            index = row * columns + column
            owners.add(self.wire_owner[layer][index])
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                index = a[2] * columns + a[1]
                owners.update((self.pad_owner[0][index], self.pad_owner[1][index]))
                continue
            index = min(a[2], b[2]) * columns + min(a[1], b[1])
            table = self.across_owner if a[2] == b[2] else self.along_owner
            owners.add(table[a[0]][index])
        return {owner for owner in owners if owner >= 0 and owner != net}

    def _rip(self, net: int, route: NetRoute) -> None:
        """Give back a routed net's nodes and wires; its pins and shapes stay claimed."""
        columns = self.grid.columns
        wire, pad, across, along = self._base
        for layer, column, row in route.nodes:
            index = row * columns + column
            self.wire_owner[layer][index] = wire[layer][index]
            self.pad_owner[layer][index] = pad[layer][index]
        for column, row in route.vias:
            index = row * columns + column
            for layer in (0, 1):
                self.pad_owner[layer][index] = pad[layer][index]
        for layer, column, row, direction in route.wires:
            index = row * columns + column
            if direction == 0:
                self.across_owner[layer][index] = across[layer][index]
            else:
                self.along_owner[layer][index] = along[layer][index]

    def _commit(self, net: int, path: list[tuple[int, int, int]], route: NetRoute) -> None:
        columns = self.grid.columns
        for node in path:
            self._occupy(net, node)
            route.nodes.add(node)
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                index = a[2] * columns + a[1]
                self.pad_owner[0][index] = self.pad_owner[1][index] = net
                route.vias.add((a[1], a[2]))
                continue
            layer = a[0]
            column, row = min(a[1], b[1]), min(a[2], b[2])
            index = row * columns + column
            if a[2] == b[2]:
                self.across_owner[layer][index] = net
                route.wires.add((layer, column, row, 0))
            else:
                self.along_owner[layer][index] = net
                route.wires.add((layer, column, row, 1))
            route.length += self.grid.pitch

    def _search(self, net: int, start: tuple[int, int, int], tree: set[tuple[int, int, int]], force: bool = False):
        """A* from a pin to the nearest node of the tree, or None.

        With force, nodes and wires of other routed nets may be crossed at a
        high cost; their pins and fixed shapes may not.
        """
        grid = self.grid
        columns, rows = grid.columns, grid.rows
        size = columns * rows
        wire, pad, across, along = self.wire_owner, self.pad_owner, self.across_owner, self.along_owner
        base_wire, base_pad, base_across, base_along = self._base
        step, off_step, via_cost = self.step, self.off_step, self.via_cost
        penalty = self.rip_cost
        min_column = min(n[1] for n in tree)
        max_column = max(n[1] for n in tree)
        min_row = min(n[2] for n in tree)
        max_row = max(n[2] for n in tree)
        targets = {n[0] * size + n[2] * columns + n[1] for n in tree}

        def estimate(column, row):
            dx = min_column - column if column < min_column else (column - max_column if column > max_column else 0)
            dy = min_row - row if row < min_row else (row - max_row if row > max_row else 0)
            return (dx + dy) * step

        def extra(table, base, layer, index):
            owner = table[layer][index]
            if owner == FREE or owner == net:
                return 0.0
            if force and owner >= 0 and base[layer][index] in (FREE, net):
                return penalty
            return None

        start_key = start[0] * size + start[2] * columns + start[1]
        best = {start_key: 0.0}
        parent = {start_key: -1}
        heap = [(estimate(start[1], start[2]), 0.0, start_key)]
        while heap:
            _, cost, key = heapq.heappop(heap)
            if cost > best.get(key, math.inf):
                continue
            if key in targets:
                path = []
                while key != -1:
                    layer, rest = divmod(key, size)
                    row, column = divmod(rest, columns)
                    path.append((layer, column, row))
                    key = parent[key]
                return path[::-1]
            layer, rest = divmod(key, size)
            row, column = divmod(rest, columns)
            # the lower layer prefers the across direction, the upper the along direction
            across_cost = step if layer == 0 else off_step
            along_cost = off_step if layer == 0 else step
            moves = []
            if column + 1 < columns:
                moves.append((key + 1, across_cost, across, base_across, rest, rest + 1))
            if column > 0:
                moves.append((key - 1, across_cost, across, base_across, rest - 1, rest - 1))
            if row + 1 < rows:
                moves.append((key + columns, along_cost, along, base_along, rest, rest + columns))
            if row > 0:
                moves.append((key - columns, along_cost, along, base_along, rest - columns, rest - columns))
            for next_key, move_cost, edges, base_edges, edge, node in moves:
                edge_extra = extra(edges, base_edges, layer, edge)
                if edge_extra is None:
                    continue
                node_extra = extra(wire, base_wire, layer, node)
                if node_extra is None:
                    continue
                self._relax(heap, best, parent, key, next_key, cost + move_cost + edge_extra + node_extra, estimate, size, columns)
            other = 1 - layer
            via_extra = [extra(pad, base_pad, 0, rest), extra(pad, base_pad, 1, rest), extra(wire, base_wire, other, rest)]
            if None not in via_extra:
                self._relax(heap, best, parent, key, other * size + rest, cost + via_cost + sum(via_extra), estimate, size, columns)
        return None

    @staticmethod
    def _relax(heap, best, parent, key, next_key, new_cost, estimate, size, columns):
        if new_cost < best.get(next_key, math.inf) - EPS:
            best[next_key] = new_cost
            parent[next_key] = key
            next_row, next_column = divmod(next_key % size, columns)
            heapq.heappush(heap, (new_cost + estimate(next_column, next_row), new_cost, next_key))


def _near(box: kdb.DBox, left: float, bottom: float, right: float, top: float, space: float) -> bool:
    """Whether a rectangle overlaps the box or, given a spacing, comes closer to it than that."""
    return (
        left < box.right + space - EPS
        and right > box.left - space + EPS
        and bottom < box.top + space - EPS
        and top > box.bottom - space + EPS
    )


def _spanning_order(pins: list[tuple[int, int, int]]) -> list[tuple[int, int, int]]:
    """Pins in the order Prim's algorithm adds them to a Manhattan spanning tree grown from the first."""
    if len(pins) <= 1:
        return list(pins)
    remaining = list(pins[1:])
    distance = [abs(p[1] - pins[0][1]) + abs(p[2] - pins[0][2]) for p in remaining]
    order = [pins[0]]
    while remaining:
        index = min(range(len(remaining)), key=distance.__getitem__)
        chosen = remaining.pop(index)
        distance.pop(index)
        order.append(chosen)
        for i, p in enumerate(remaining):
            d = abs(p[1] - chosen[1]) + abs(p[2] - chosen[2])
            if d < distance[i]:
                distance[i] = d
    return order
