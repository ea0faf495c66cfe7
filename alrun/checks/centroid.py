from __future__ import annotations

import argparse
import pathlib
import sys
from collections import Counter
from dataclasses import dataclass

import klayout.db as kdb

from alrun import tech
from alrun.checks import CheckError, load, load_flat, parse_jumps, parse_list, run
from alrun.primitives.capacitor import VSS
from alrun.sar.search import JumpVectorError, group_counts, search


@dataclass(frozen=True)
class Unit:
    group: str
    x: int  # capm centre, database units
    y: int


@dataclass(frozen=True)
class GroupResult:
    group: str
    units: int
    sum2: tuple[int, int]  # twice the offset sum, database units
    limit2: tuple[int, int]  # twice the allowed |offset sum| on each axis
    exempt: bool

    @property
    def passed(self) -> bool:
        return self.exempt or (abs(self.sum2[0]) <= self.limit2[0] and abs(self.sum2[1]) <= self.limit2[1])


@dataclass
class Report:
    results: list[GroupResult]
    pitch: tuple[int, int]
    dbu: float

    @property
    def failures(self) -> list[GroupResult]:
        return [r for r in self.results if not r.passed]

    def lines(self) -> list[str]:
        nm = self.dbu * 1000
        out = [f"centroid: pitch {self.pitch[0] * nm:g} x {self.pitch[1] * nm:g} nm"]
        for r in self.results:
            state = "exempt" if r.exempt else "pass" if r.passed else "FAIL"
            out.append(
                f"centroid: {r.group:4s} {r.units:4d} units  offset sum x {r.sum2[0] * nm / 2:+9.1f} nm"
                f"  y {r.sum2[1] * nm / 2:+9.1f} nm  limit {r.limit2[0] * nm / 2:g} x {r.limit2[1] * nm / 2:g} nm  {state}"
            )
        for r in self.failures:
            axes = [a for a, s2, l2 in zip("xy", r.sum2, r.limit2) if abs(s2) > l2]
            out.append(f"centroid: group {r.group} is off centre in {' and '.join(axes)}")
        out.append("CENTROID PASS" if not self.failures else f"CENTROID FAIL: {len(self.failures)} groups off centre")
        return out


def grid_pitch(values: list[int], axis: str) -> int:
    """Pitch of the unit grid along one axis: the commonest gap between neighbouring centres."""
    distinct = sorted(set(values))
    if len(distinct) < 2:
        raise CheckError(f"the array has a single unit position along {axis}")
    gaps = Counter(b - a for a, b in zip(distinct, distinct[1:]))
    return min(gaps, key=lambda gap: (-gaps[gap], gap))


def judge(units: list[Unit], counts: dict[str, int], off_centre: tuple[str, ...] = (), dbu: float = tech.DBU) -> Report:
    """Offset sums of every group about the centre of all units, dummies included.

    An even group must sum to exactly zero and an odd group to at most half a
    pitch on each axis. A group named in off_centre is reported and not judged.
    """
    if not units:
        raise CheckError("no capm units found")
    for name in off_centre:
        if name not in counts:
            raise CheckError(f"off-centre group {name} is not a group of this array")
        if counts[name] != 1:
            raise CheckError(f"off-centre group {name} has {counts[name]} units; only one-unit groups may sit off centre")
    known = set(counts) | {VSS}
    for unit in units:
        if unit.group not in known:
            raise CheckError(f"unit at ({unit.x * dbu:g}, {unit.y * dbu:g}) um is on net '{unit.group}', which is no group of this array")
    found = Counter(u.group for u in units)
    missing = [g for g in counts if found[g] == 0]
    if missing:
        raise CheckError(f"group {', '.join(missing)} has no unit in the layout")
    wrong = [f"{g} has {found[g]} units, not {n}" for g, n in counts.items() if found[g] != n]
    if wrong:
        raise CheckError("unit counts differ: " + "; ".join(wrong))

    xs = [u.x for u in units]
    ys = [u.y for u in units]
    pitch = (grid_pitch(xs, "x"), grid_pitch(ys, "y"))
    centre2 = (min(xs) + max(xs), min(ys) + max(ys))
    results = []
    for group, n in counts.items():
        members = [u for u in units if u.group == group]
        sum2 = (sum(2 * u.x - centre2[0] for u in members), sum(2 * u.y - centre2[1] for u in members))
        limit2 = (0, 0) if n % 2 == 0 else pitch
        results.append(GroupResult(group, n, sum2, limit2, group in off_centre))
    return Report(results, pitch, dbu)


# LAYOUT
_CONNECT = (("met1", "via", "met2"), ("met2", "via2", "met3"))


def array_box(gds: pathlib.Path, cell_name: str, array: str) -> kdb.Box:
    """Box of the one instance of the array cell placed directly in the cell, in database units."""
    _, cell = load(gds, cell_name)
    boxes = [instance.bbox() for instance in cell.each_inst() if instance.cell.name == array]
    if len(boxes) != 1:
        raise CheckError(f"cell {cell_name} places {len(boxes)} instances of {array}, not one")
    return boxes[0]


def units_from_layout(gds: pathlib.Path, cell_name: str, array: str | None = None) -> tuple[list[Unit], float]:
    """Every capm square of the cell (or of its one array instance) and the label of the bottom-plate net under it."""
    within = array_box(gds, cell_name, array) if array else None
    layout, cell = load_flat(gds, cell_name)

    def index(name):
        info = tech.LAYERS[name]
        return layout.find_layer(info.layer, info.datatype)

    capm_index = index("capm")
    if capm_index is None:
        raise CheckError(f"no capm layer in {gds}")
    capm = kdb.Region(cell.begin_shapes_rec(capm_index)).merged()
    if within is not None:
        capm = capm.inside(kdb.Region(within))
    if capm.is_empty():
        raise CheckError(f"cell {cell_name} has no capm shapes{' in its ' + array if array else ''}")

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("met1", "via", "met2", "via2", "met3"):
        layer_index = index(name)
        layers[name] = l2n.make_layer(layer_index, name) if layer_index is not None else l2n.make_layer(name)
        l2n.connect(layers[name])
    for lower, via, upper in _CONNECT:
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    text_layers = []
    for metal in ("met1", "met2", "met3"):
        for purpose in ("pin", "label"):
            layer_index = index(f"{metal}.{purpose}")
            if layer_index is None:
                continue
            texts = l2n.make_text_layer(layer_index, f"{metal}.{purpose}")
            l2n.connect(layers[metal], texts)
            text_layers.append((metal, layer_index))
    l2n.extract_netlist()

    # labels of each net, read from the texts themselves
    names: dict[int, set[str]] = {}
    for metal, layer_index in text_layers:
        it = cell.begin_shapes_rec(layer_index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                point = it.trans() * kdb.Point(shape.text.x, shape.text.y)
                net = l2n.probe_net(layers[metal], kdb.Point(point.x, point.y))
                if net is not None:
                    names.setdefault(net.cluster_id, set()).add(shape.text.string)
            it.next()

    units = []
    for polygon in capm.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise CheckError(f"capm shape at {box.center().to_dtype(layout.dbu)} um is not a rectangle")
        centre = box.center()
        net = l2n.probe_net(layers["met3"], centre)
        where = f"({centre.x * layout.dbu:g}, {centre.y * layout.dbu:g}) um"
        if net is None:
            raise CheckError(f"unit at {where} has no met3 bottom plate")
        labels = names.get(net.cluster_id, set())
        if not labels:
            raise CheckError(f"unit at {where} has no labelled bottom-plate net")
        if len(labels) > 1:
            raise CheckError(f"unit at {where} sits on one net with labels {', '.join(sorted(labels))}")
        units.append(Unit(next(iter(labels)), centre.x, centre.y))
    return units, layout.dbu


def check_layout(
    gds: pathlib.Path, cell: str, jumps, n_bits: int, off_centre: tuple[str, ...] = (), array: str | None = None
) -> Report:
    try:
        plan = search(n_bits, jumps)
    except JumpVectorError as error:
        raise CheckError(str(error)) from None
    units, dbu = units_from_layout(gds, cell, array)
    return judge(units, group_counts(plan), off_centre, dbu)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="centroid check of a drawn capacitor array")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--jumps", required=True, help="J as comma-separated integers")
    parser.add_argument("--off-centre", default="", help="one-unit groups that sit off centre by design")
    parser.add_argument("--array", help="judge only the units of the one instance of this cell, when others carry MIM too")
    args = parser.parse_args(argv)

    def judge():
        jumps = parse_jumps(args.jumps)
        off_centre = tuple(parse_list(args.off_centre, "off-centre")) if args.off_centre else ()
        report = check_layout(args.gds, args.cell, jumps, args.bits, off_centre, args.array)
        return report.lines(), not report.failures

    return run("centroid", judge)


if __name__ == "__main__":
    sys.exit(main())
