from __future__ import annotations

import klayout.db as kdb

from alrun import tech
from alrun.checks import CheckError

METALS = tech.METALS
CUTS = {"via": ("met1", "met2"), "via2": ("met2", "met3"), "via4": ("met4", "met5")}


def net_shapes(layout: kdb.Layout, cell: kdb.Cell) -> dict[str, dict[str, kdb.Region]]:
    """Shapes of every net from met1 to met5, with the MIM top plate, by layer.

    Nets are named by their labels; an unlabelled net is named by its number
    ($12). Pieces that carry the same label are joined under one name. via3
    joins capm to met4 where it lands on capm, and met3 to met4 elsewhere.
    """
    index = {}
    for name in METALS + tuple(CUTS) + ("via3", "capm"):
        info = tech.LAYERS[name]
        index[name] = layout.find_layer(info.layer, info.datatype)
    if all(index[name] is None for name in METALS):
        raise CheckError(f"cell {cell.name} has no metal")

    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    extractor.name = cell.name

    def polygons(name):
        if index[name] is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index[name]))

    layers = {}
    for name in METALS + tuple(CUTS) + ("capm",):
        layers[name] = polygons(name)
    via3 = polygons("via3")
    layers["via3_capm"] = via3 & layers["capm"]
    layers["via3_met3"] = via3 - layers["capm"]
    for name, region in layers.items():
        extractor.register(region, name)
    for name in layers:
        extractor.connect(layers[name])
    for cut, (below, above) in CUTS.items():
        extractor.connect(layers[cut], layers[below])
        extractor.connect(layers[cut], layers[above])
    extractor.connect(layers["via3_capm"], layers["capm"])
    extractor.connect(layers["via3_capm"], layers["met4"])
    extractor.connect(layers["via3_met3"], layers["met3"])
    extractor.connect(layers["via3_met3"], layers["met4"])

    # LABELS
    for metal in METALS:
        for purpose in ("label", "pin"):
            info = tech.LAYERS[f"{metal}.{purpose}"]
            text_index = layout.find_layer(info.layer, info.datatype)
            if text_index is None:
                continue
            texts = extractor.make_text_layer(text_index, f"{metal}_{purpose}")
            extractor.connect(layers[metal], texts)

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"cell {cell.name} gave no circuit")
    out: dict[str, dict[str, kdb.Region]] = {}
    for net in circuit.each_net():
        name = net.name or net.expanded_name()
        by_layer = out.setdefault(name, {})
        for layer in METALS + ("capm",):
            shapes = extractor.shapes_of_net(net, layers[layer], True)
            if shapes.is_empty():
                continue
            by_layer[layer] = (by_layer[layer] + shapes).merged() if layer in by_layer else shapes.merged()
    return out


def by_label(nets: dict[str, dict[str, kdb.Region]], wanted: list[str]) -> dict[str, dict[str, kdb.Region]]:
    """The nets, with the one that carries each wanted label renamed to that label.

    A net with several labels is named by all of them, joined by commas (INP,TOP
    where a block's pin meets the core's net). A wanted label on no net, on two
    separate nets, or sharing its net with another wanted label cannot be judged.
    """
    found: dict[str, str] = {}
    for name in wanted:
        keys = [key for key in nets if name in key.split(",")]
        if not keys:
            raise CheckError(f"no net labelled {name}")
        if len(keys) > 1:
            raise CheckError(f"label {name} sits on {len(keys)} separate nets ({', '.join(sorted(keys))})")
        found[name] = keys[0]
    by_key: dict[str, list[str]] = {}
    for name, key in found.items():
        by_key.setdefault(key, []).append(name)
    shared = [names for names in by_key.values() if len(names) > 1]
    if shared:
        raise CheckError(f"labels {' and '.join(shared[0])} share one net")
    out = {key: shapes for key, shapes in nets.items() if key not in by_key}
    for name, key in found.items():
        out[name] = nets[key]
    return out
