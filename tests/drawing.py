import klayout.db as kdb

from alrun import tech


def draw(top, name, *boxes):
    info = tech.LAYERS[name]
    shapes = top.shapes(top.layout().layer(info.layer, info.datatype))
    for box in boxes:
        shapes.insert(kdb.DBox(*box))


def write_top(tmp_path, *parts, name="case"):
    """Write a cell drawn by each part in turn; a part is a function of the top cell."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)
    for part in parts:
        part(top)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path
