import re
from collections import Counter, defaultdict

import klayout.db as kdb

from alrun import tech
from alrun.spice import joined_lines
from tests.test_mos import region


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


def drawn_gates(layout, cell):
    """Count of the drawn gates of a flat or hierarchical cell, as (kind, w, l): count."""
    nwell = region(layout, cell, "nwell")
    found = Counter()
    for polygon in (region(layout, cell, "poly") & region(layout, cell, "diff")).merged().each():
        kind = "nfet" if (kdb.Region(polygon) & nwell).is_empty() else "pfet"
        box = polygon.bbox().to_dtype(layout.dbu)
        found[(kind, round(box.height(), 3), round(box.width(), 3))] += 1
    return found


def schematic_devices(path, suffix=r"_\d+$"):
    """Fingers of every device of a SPICE schematic, as name without the finger suffix: [(kind, w, l)]."""
    devices = defaultdict(list)
    for _, line in joined_lines(path.read_text()):
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        values = dict(field.split("=") for field in fields if "=" in field)
        kind = "pfet" if "pfet" in fields[5] else "nfet"
        devices[re.sub(suffix, "", fields[0])].append((kind, float(values["w"]), float(values["l"])))
    return devices
