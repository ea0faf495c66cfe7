from __future__ import annotations

import pathlib
from typing import Callable

import klayout.db as kdb


class CheckError(Exception):
    """Input that a layout check cannot judge: a missing file, cell, layer, group or label."""


def load(gds: pathlib.Path, cell_name: str) -> tuple[kdb.Layout, kdb.Cell]:
    if not gds.is_file():
        raise CheckError(f"layout {gds} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"layout {gds} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"cell {cell_name} not in {gds}")
    return layout, cell


def load_flat(gds: pathlib.Path, cell_name: str) -> tuple[kdb.Layout, kdb.Cell]:
    """Read a GDS and flatten the named cell, so that every probe answers with a net of that cell."""
    layout, cell = load(gds, cell_name)
    cell.flatten(True)
    return layout, cell


def parse_list(text: str, name: str) -> list[str]:
    items = [t.strip() for t in text.split(",")]
    if not text.strip() or any(not t for t in items):
        raise CheckError(f"--{name} '{text}' is not a comma-separated list")
    return items


def parse_jumps(text: str) -> list[int]:
    jumps = []
    for item in parse_list(text, "jumps"):
        try:
            jumps.append(int(item))
        except ValueError:
            raise CheckError(f"jump '{item}' is not an integer") from None
    return jumps


def run(name: str, judge: Callable[[], tuple[list[str], bool]], subject: str = "the layout") -> int:
    """Print a check's report and return its exit code: 0 pass, 1 fail, 2 when it cannot judge."""
    try:
        lines, passed = judge()
    except CheckError as error:
        print(f"{name}: error: {error}")
        print(f"{name.upper()} FAIL: {subject} could not be judged")
        return 2
    print("\n".join(lines))
    return 0 if passed else 1
