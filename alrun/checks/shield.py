from __future__ import annotations

import argparse
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as kdb

from alrun.checks import CheckError, load_flat, run
from alrun.checks.nets import by_label, net_shapes

WIRING = ("met1", "met2", "met3", "met4")
SHOWN = 5  # uncovered pieces printed


@dataclass
class Report:
    top: str
    vss: str
    wire_um2: float  # top-plate wiring outside the units
    uncovered: list[tuple[str, kdb.DBox, float]]  # layer, box, area in um2

    @property
    def passed(self) -> bool:
        return not self.uncovered

    def lines(self) -> list[str]:
        out = [f"shield: {self.wire_um2:.2f} um2 of {self.top} wiring outside the units"]
        for layer, box, area in self.uncovered[:SHOWN]:
            out.append(
                f"shield: {layer} of {self.top} uncovered at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}), {area:.4f} um2"
            )
        if len(self.uncovered) > SHOWN:
            out.append(f"shield: {len(self.uncovered) - SHOWN} more uncovered pieces")
        if self.passed:
            out.append(f"SHIELD PASS: every {self.top} wire outside the units lies under met5 on {self.vss}")
        else:
            area = sum(a for _, _, a in self.uncovered)
            out.append(f"SHIELD FAIL: {len(self.uncovered)} pieces of {self.top} wiring ({area:.4f} um2) not under met5 on {self.vss}")
        return out


def check_layout(gds: pathlib.Path, cell_name: str, top: str = "TOP", vss: str = "VSS") -> Report:
    layout, cell = load_flat(gds, cell_name)
    try:
        nets = by_label(net_shapes(layout, cell), [top, vss])
    except CheckError as error:
        raise CheckError(f"{error} in {cell_name}") from None
    plate = nets[top]
    units = plate.get("capm", kdb.Region())
    if units.is_empty():
        raise CheckError(f"net {top} has no capm, so the units cannot be told")
    shield = nets[vss].get("met5", kdb.Region())
    dbu = layout.dbu

    wire_area = 0.0
    uncovered = []
    for layer in WIRING + ("met5",):
        wiring = plate.get(layer, kdb.Region()) - units
        wire_area += wiring.area() * dbu * dbu
        # a top-plate wire on met5 cannot be under the shield
        bare = wiring if layer == "met5" else wiring - shield
        for polygon in bare.merged().each():
            box = polygon.bbox().to_dtype(dbu)
            uncovered.append((layer, box, polygon.area() * dbu * dbu))
    uncovered.sort(key=lambda item: (-item[2], item[1].left, item[1].bottom))
    return Report(top, vss, wire_area, uncovered)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="check that the top-plate wiring outside the units lies under the VSS met5 shield")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("--top", default="TOP", help="top-plate net")
    parser.add_argument("--vss", default="VSS", help="net of the shield")
    args = parser.parse_args(argv)

    def judge():
        report = check_layout(args.gds, args.cell, args.top, args.vss)
        return report.lines(), report.passed

    return run("shield", judge)


if __name__ == "__main__":
    sys.exit(main())
