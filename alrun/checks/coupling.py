from __future__ import annotations

import argparse
import pathlib
import re
import sys
from dataclasses import dataclass

from alrun.checks import CheckError, load_flat, parse_jumps, run
from alrun.checks.nets import by_label, net_shapes
from alrun.route.overlap import Share, overlap_report, shares, shares_of, worst
from alrun.sar.search import JumpVectorError, group_counts, search
from alrun.spice import joined_lines

LIMIT_FF = 4.0
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


@dataclass
class Report:
    source: str
    top: str
    rows: list[Share]
    limit_ff: float

    def failures(self) -> list[Share]:
        return [row for row in self.rows if abs(row.excess_ff) > self.limit_ff]

    def lines(self) -> list[str]:
        total = sum(row.coupling_ff for row in self.rows)
        out = [f"coupling: {self.source}, {total:.2f} fF from the groups to {self.top}"]
        out.append("coupling: group  units  coupling_fF  share_fF  excess_fF")
        for row in self.rows:
            flag = "  FAIL" if abs(row.excess_ff) > self.limit_ff else ""
            out.append(f"coupling: {row.group:5s} {row.units:6d} {row.coupling_ff:12.3f} {row.share_ff:9.3f} {row.excess_ff:+10.3f}{flag}")
        top = worst(self.rows)
        out.append(f"coupling: worst group {top.group}, {top.excess_ff:+.3f} fF against its share")
        failed = self.failures()
        if failed:
            out.append(f"COUPLING FAIL: {len(failed)} groups more than {self.limit_ff:g} fF from their share")
        else:
            out.append(f"COUPLING PASS: every group within {self.limit_ff:g} fF of its share")
        return out


def group_units(n_bits: int, jumps) -> dict[str, int]:
    try:
        return group_counts(search(n_bits, jumps))
    except JumpVectorError as error:
        raise CheckError(str(error)) from None


def from_layout(gds: pathlib.Path, cell_name: str, units: dict[str, int], top: str) -> list[Share]:
    layout, cell = load_flat(gds, cell_name)
    try:
        nets = by_label(net_shapes(layout, cell), [top, *units])
    except CheckError as error:
        raise CheckError(f"{error} in {cell_name}") from None
    report = overlap_report(nets, layout.dbu, set(units) | {top})
    return shares(report, top, units)


def spice_value(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise CheckError(f"'{text}' is not a SPICE number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix[:1] not in SCALE:
        raise CheckError(f"'{text}' has an unknown scale")
    return float(match.group(1)) * SCALE[suffix[:1]]


def top_coupling(netlist: pathlib.Path, top: str) -> tuple[dict[str, float], set[str]]:
    """Capacitors of an extracted netlist from each net to the top plate, in fF, and every net named.

    Net names are compared in upper case, as SPICE does: Magic keeps the schematic's
    case on ports and writes the internal nets of a larger cell in lower case.
    """
    top = top.upper()
    if not netlist.is_file():
        raise CheckError(f"netlist {netlist} not found")
    coupling: dict[str, float] = {}
    nets_seen: set[str] = set()
    for number, line in joined_lines(netlist.read_text()):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            if fields and fields[0].lower() == ".subckt":
                nets_seen.update(name.upper() for name in fields[2:])
            continue
        if len(fields) < 4:
            raise CheckError(f"{netlist}:{number}: capacitor line without two nets and a value")
        first, second = fields[1].upper(), fields[2].upper()
        value = spice_value(fields[3]) * 1e15
        nets_seen.update((first, second))
        if top in (first, second):
            other = second if first == top else first
            coupling[other] = coupling.get(other, 0.0) + value
    return coupling, nets_seen


def from_netlist(netlist: pathlib.Path, units: dict[str, int], top: str) -> list[Share]:
    """Coupling capacitors of an extracted netlist between each group and the top plate."""
    coupling, nets_seen = top_coupling(netlist, top)
    missing = [name for name in [top, *units] if name.upper() not in nets_seen]
    if missing:
        raise CheckError(f"no net {', '.join(missing)} in {netlist}")
    return shares_of(coupling, units)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="coupling of each DAC group to the top plate against its share by unit count")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("cell")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--jumps", required=True, help="J as comma-separated integers")
    parser.add_argument("--top", default="TOP")
    parser.add_argument("--limit-ff", type=float, default=LIMIT_FF)
    parser.add_argument("--extracted", type=pathlib.Path, help="read the coupling from this extracted netlist instead of the drawn overlaps")
    args = parser.parse_args(argv)

    def judge():
        units = group_units(args.bits, parse_jumps(args.jumps))
        if args.extracted:
            rows = from_netlist(args.extracted, units, args.top)
            source = f"extracted netlist {args.extracted}"
        else:
            rows = from_layout(args.gds, args.cell, units, args.top)
            source = f"area overlaps of {args.cell}"
        report = Report(source, args.top, rows, args.limit_ff)
        return report.lines(), not report.failures()

    return run("coupling", judge, "the coupling")


if __name__ == "__main__":
    sys.exit(main())
