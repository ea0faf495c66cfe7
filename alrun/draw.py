from __future__ import annotations

import math

import klayout.db as kdb

from alrun import tech


def layer_index(layout: kdb.Layout, name: str) -> int:
    info = tech.LAYERS[name]
    return layout.layer(info.layer, info.datatype)


def draw_box(cell: kdb.Cell, layout: kdb.Layout, name: str, box: kdb.DBox) -> None:
    cell.shapes(layer_index(layout, name)).insert(box)


def draw_text(cell: kdb.Cell, layout: kdb.Layout, name: str, text: str, point: kdb.DPoint) -> None:
    cell.shapes(layer_index(layout, name)).insert(kdb.DText(text, kdb.DTrans(point.x, point.y)))


def label(cell: kdb.Cell, layout: kdb.Layout, metal: str, text: str, box: kdb.DBox) -> None:
    """Port label: pin shape and text on the metal's pin purpose, text also on its label purpose."""
    draw_box(cell, layout, f"{metal}.pin", box)
    draw_text(cell, layout, f"{metal}.pin", text, box.center())
    draw_text(cell, layout, f"{metal}.label", text, box.center())


def square(x: float, y: float, size: float) -> kdb.DBox:
    """Square cut of the given size centred on (x, y), snapped to the grid."""
    half = size / 2
    return kdb.DBox(tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half))


def cut_positions(low: float, high: float, size: float, space: float) -> list[float]:
    """Centres of as many cuts as fit between low and high, centred in the span."""
    if high - low < size - 1e-9:
        return []
    pitch = tech.snap(size + space)
    count = int((high - low - size) / pitch + 1e-9) + 1
    # rounded down, so that a span and cut on the grid keep both ends inside
    first = math.floor(((low + high) / 2 - (count - 1) * pitch / 2) / tech.GRID + 1e-6) * tech.GRID
    return [round(first + i * pitch, 6) for i in range(count)]
