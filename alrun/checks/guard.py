from __future__ import annotations

import argparse
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as kdb

from alrun import tech
from alrun.checks import CheckError, load_flat, run

RING_OF = {"nfet": "p+", "pfet": "n+"}
_CONDUCTORS = ("tap", "licon", "li1", "mcon", "met1")
_TEXTS = ("li1.label", "li1.pin", "met1.label", "met1.pin")


@dataclass(frozen=True)
class Ring:
    kind: str  # p+ or n+
    polygon: kdb.Polygon
    labels: frozenset[str]


@dataclass(frozen=True)
class Device:
    kind: str  # nfet, pfet, or ? when the type cannot be told
    gate: kdb.Box
    ring: Ring | None
    problem: str | None  # None for a pass

    @property
    def passed(self) -> bool:
        return self.problem is None


@dataclass
class Report:
    devices: list[Device]
    dbu: float

    @property
    def failures(self) -> list[Device]:
        return [d for d in self.devices if not d.passed]

    def lines(self) -> list[str]:
        out = []
        for device in self.devices:
            line = f"guard: {device.kind:4s} at {where(device.gate.center(), self.dbu)}"
            if device.passed:
                line += f"  in {ring_name(device.ring, self.dbu)} on {next(iter(device.ring.labels))}  pass"
            else:
                line += f"  FAIL: {device.problem}"
            out.append(line)
        failed = len(self.failures)
        out.append("GUARD PASS" if not failed else f"GUARD FAIL: {failed} devices without a proper guard ring")
        return out


def um(value: int, dbu: float) -> str:
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def where(point: kdb.Point, dbu: float) -> str:
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def ring_name(ring: Ring, dbu: float) -> str:
    box = ring.polygon.bbox()
    return f"{ring.kind} ring {where(box.p1, dbu)[:-3]}-{where(box.p2, dbu)}"


# RULE
def covered(inner: kdb.Region, outer: kdb.Region) -> bool:
    return (inner - outer).is_empty()


def device_kind(island: kdb.Region, nsdm: kdb.Region, psdm: kdb.Region, nwell: kdb.Region) -> tuple[str | None, str | None]:
    """nfet or pfet from the implant and well of the diffusion island, else the reason it is neither."""
    in_well = not (island & nwell).is_empty()
    if in_well and not covered(island, nwell):
        return None, "diffusion is partly in nwell"
    n_plus = covered(island, nsdm) and (island & psdm).is_empty()
    p_plus = covered(island, psdm) and (island & nsdm).is_empty()
    if not n_plus and not p_plus:
        if (island & nsdm).is_empty() and (island & psdm).is_empty():
            return None, "diffusion has no implant"
        return None, "diffusion is not under exactly one implant"
    if n_plus and in_well:
        return None, "n+ diffusion inside nwell"
    if p_plus and not in_well:
        return None, "p+ diffusion outside nwell"
    return ("pfet" if p_plus else "nfet"), None


def holes_around(ring: Ring, island: kdb.Region) -> bool:
    for n in range(ring.polygon.holes()):
        if covered(island, kdb.Region(kdb.Polygon(list(ring.polygon.each_point_hole(n))))):
            return True
    return False


def judge_device(kind: str, gate: kdb.Box, island: kdb.Region, rings: list[Ring], names: dict[str, tuple[str, ...]], dbu: float) -> Device:
    wanted = RING_OF[kind]
    around = sorted((r for r in rings if holes_around(r, island)), key=lambda r: r.polygon.bbox().area())
    own = [r for r in around if r.kind == wanted]
    if not own:
        other = [r for r in around if r.kind != wanted]
        if other:
            return Device(kind, gate, other[0], f"in {ring_name(other[0], dbu)} only, needs a closed {wanted} ring")
        return Device(kind, gate, None, f"no closed {wanted} ring around it")
    nets = names[wanted]
    for ring in own:
        if len(ring.labels) == 1 and next(iter(ring.labels)) in nets:
            return Device(kind, gate, ring, None)

    # innermost ring names the problem
    ring = own[0]
    if not ring.labels:
        problem = f"{ring_name(ring, dbu)} is unlabelled"
    elif len(ring.labels) > 1:
        problem = f"{ring_name(ring, dbu)} carries labels {', '.join(sorted(ring.labels))}"
    else:
        problem = f"{ring_name(ring, dbu)} is on net {next(iter(ring.labels))} not {' or '.join(nets)}"
    return Device(kind, gate, ring, problem)


# LAYOUT
def labelled_rings(layout: kdb.Layout, cell: kdb.Cell, indexes: dict[str, int | None], rings: dict[str, kdb.Region]) -> list[Ring]:
    """Every tap ring with the texts on its net."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in _CONDUCTORS:
        index = indexes[name]
        layers[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        l2n.connect(layers[name])
    for lower, upper in zip(_CONDUCTORS, _CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    names: dict[int, set[str]] = {}
    for text_layer in _TEXTS:
        index = indexes[text_layer]
        if index is None:
            continue
        conductor = layers[text_layer.split(".")[0]]
        for shape in cell.shapes(index).each(kdb.Shapes.STexts):
            net = l2n.probe_net(conductor, shape.text.trans.disp)
            if net is not None:
                names.setdefault(net.cluster_id, set()).add(shape.text.string)

    # tap of every net, matched to the rings by overlap
    tap_nets = []
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is not None:
        for net in circuit.each_net():
            taps = l2n.shapes_of_net(net, layers["tap"], True)
            if not taps.is_empty():
                tap_nets.append((taps, net.cluster_id))

    out = []
    for kind, region in rings.items():
        for polygon in region.each():
            labels = set()
            for taps, cluster in tap_nets:
                if not (taps & kdb.Region(polygon)).is_empty():
                    labels |= names.get(cluster, set())
            out.append(Ring(kind, polygon, frozenset(labels)))
    return out


def check_layout(gds: pathlib.Path, cell_name: str, vss: str = "VSS", vdd: str = "VDD", wells: tuple[str, ...] = ()) -> Report:
    layout, cell = load_flat(gds, cell_name)
    indexes = {}
    for name in ("diff", "tap", "poly", "nwell", "nsdm", "psdm") + _CONDUCTORS[1:] + _TEXTS:
        info = tech.LAYERS[name]
        indexes[name] = layout.find_layer(info.layer, info.datatype)
    for name in ("diff", "poly"):
        if indexes[name] is None:
            info = tech.LAYERS[name]
            raise CheckError(f"no {name} layer ({info.layer}/{info.datatype}) in {gds}")

    def region(name):
        index = indexes[name]
        return kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()

    diff, tap, poly, nwell, nsdm, psdm = (region(n) for n in ("diff", "tap", "poly", "nwell", "nsdm", "psdm"))
    gates = poly & diff
    if gates.is_empty():
        raise CheckError(f"cell {cell_name} has no MOS gate (poly over diff)")

    # A ring is only the tap under its own implant and well, so a stretch with the
    # wrong implant or well opens the ring rather than passing it. Merge with
    # min_coherence to keep sides that meet only at a corner apart, because such
    # a ring is not closed.
    rings = {"p+": ((tap & psdm) - nwell).merged(True, 0), "n+": (tap & nsdm & nwell).merged(True, 0)}
    report = Report([], layout.dbu)
    all_rings = labelled_rings(layout, cell, indexes, rings)
    names = {"p+": (vss,), "n+": (vdd, *wells)}

    for polygon in sorted(gates.each(), key=lambda p: (p.bbox().center().x, p.bbox().center().y)):
        gate = polygon.bbox()
        island = diff.interacting(kdb.Region(polygon))
        kind, problem = device_kind(island, nsdm, psdm, nwell)
        if kind is None:
            report.devices.append(Device("?", gate, None, problem))
        else:
            report.devices.append(judge_device(kind, gate, island, all_rings, names, layout.dbu))
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="guard-ring check of the MOS devices in a drawn cell")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("--vss", default="VSS", help="net of the p+ rings")
    parser.add_argument("--vdd", default="VDD", help="net of the n+ rings")
    parser.add_argument("--wells", default="", help="comma-separated nets of n-wells that are not on VDD, such as a boosted well")
    args = parser.parse_args(argv)

    def judge():
        wells = tuple(net for net in args.wells.split(",") if net)
        report = check_layout(args.gds, args.cell, args.vss, args.vdd, wells)
        return report.lines(), not report.failures

    return run("guard", judge)


if __name__ == "__main__":
    sys.exit(main())
