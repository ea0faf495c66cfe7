from __future__ import annotations

import pathlib

import klayout.db as kdb


class CheckError(Exception):
    """Input that a layout check cannot judge: a missing file, cell, layer, group or label."""


def load_flat(gds: pathlib.Path, cell_name: str) -> tuple[kdb.Layout, kdb.Cell]:
    """Read a GDS and flatten the named cell, so that every probe answers with a net of that cell."""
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
    cell.flatten(True)
    return layout, cell
