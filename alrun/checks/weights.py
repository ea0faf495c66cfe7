from __future__ import annotations

import argparse
import csv
import math
import pathlib
import sys
from dataclasses import dataclass

from alrun.checks import CheckError, parse_jumps, run
from alrun.checks.coupling import group_units, spice_value, top_coupling
from alrun.primitives.capacitor import mim_value_ff
from alrun.spice import joined_lines

LIMIT_UNITS = 0.01
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class GroupSum:
    group: str
    devices: int
    mim_ff: float
    wiring_ff: float

    @property
    def total_ff(self) -> float:
        return self.mim_ff + self.wiring_ff


def _parameters(fields: list[str], where: str) -> dict[str, float]:
    values = {}
    for field in fields:
        if "=" not in field:
            raise CheckError(f"{where}: '{field}' is not a parameter")
        name, text = field.split("=", 1)
        values[name.lower()] = spice_value(text)
    return values


def group_sums(netlist: pathlib.Path, groups: list[str], top: str) -> dict[str, GroupSum]:
    """Capacitance from each group to the top plate, summed device by device from an extracted netlist.

    Each MIM takes the kit formula at tt without mismatch; the wiring is Magic's coupling capacitors.
    """
    wiring, nets_seen = top_coupling(netlist, top)
    if top not in nets_seen:
        raise CheckError(f"no net {top} in {netlist}")
    mim = {g: 0.0 for g in groups}
    devices = {g: 0 for g in groups}
    for number, line in joined_lines(netlist.read_text()):
        fields = line.split()
        where = f"{netlist}:{number}"
        if not fields or fields[0][0] not in "Xx" or top not in fields[1:3]:
            continue
        if len(fields) < 4:
            raise CheckError(f"{where}: instance line without two nets and a model")
        if fields[3] != MIM_MODEL:
            raise CheckError(f"{where}: {fields[3]} on {top} has no hand value")
        if fields[1] != top:
            raise CheckError(f"{where}: MIM with its top plate on {fields[1]}, not {top}")
        other = fields[2]
        if other not in mim:
            continue
        sizes = _parameters(fields[4:], where)
        if "w" not in sizes or "l" not in sizes:
            raise CheckError(f"{where}: MIM without w and l")
        mim[other] += mim_value_ff(sizes["w"], sizes["l"])
        devices[other] += 1
    empty = [g for g in groups if devices[g] == 0]
    if empty:
        raise CheckError(f"no MIM device from {top} to {', '.join(empty)} in {netlist}")
    return {g: GroupSum(g, devices[g], mim[g], wiring.get(g, 0.0)) for g in groups}


def hand_units(sums: dict[str, GroupSum], n_bits: int) -> dict[str, float]:
    total = sum(s.total_ff for s in sums.values())
    return {g: s.total_ff / total * 2 ** n_bits for g, s in sums.items()}


def read_bench_units(path: pathlib.Path, groups: list[str]) -> dict[str, float]:
    """The units column of the weights.csv that the linearity bench writes."""
    if not path.is_file():
        raise CheckError(f"bench weights {path} not found")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames is None or "group" not in reader.fieldnames or "units" not in reader.fieldnames:
        raise CheckError(f"{path} has no header with group and units")
    units = {}
    for row in reader:
        try:
            value = float(row["units"])
        except (TypeError, ValueError):
            raise CheckError(f"{path}: units '{row['units']}' of {row['group']} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}: units of {row['group']} is {value}")
        units[row["group"]] = value
    missing = [g for g in groups if g not in units]
    if missing:
        raise CheckError(f"{path} has no weight for {', '.join(missing)}")
    return units


def compare(hand: dict[str, float], bench: dict[str, float], sums: dict[str, GroupSum], limit: float) -> tuple[list[str], bool]:
    lines = ["weights: group  devices  mim_fF  wiring_fF  hand_units  bench_units  difference"]
    worst_group, worst = None, -1.0
    for group, value in hand.items():
        difference = bench[group] - value
        flag = "  FAIL" if abs(difference) > limit else ""
        s = sums[group]
        lines.append(f"weights: {group:5s} {s.devices:8d} {s.mim_ff:8.2f} {s.wiring_ff:10.3f} {value:11.4f} {bench[group]:12.4f} {difference:+11.4f}{flag}")
        if abs(difference) > worst or (abs(difference) == worst and group < worst_group):
            worst_group, worst = group, abs(difference)
    lines.append(f"weights: largest difference {worst:.4f} units on {worst_group}")
    passed = worst <= limit
    verdict = "WEIGHTS PASS: every group within" if passed else "WEIGHTS FAIL: a group differs by more than"
    lines.append(f"{verdict} {limit:g} units of the hand sum")
    return lines, passed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="weights of the linearity bench against a sum of the extracted capacitors")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("bench_weights", type=pathlib.Path)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--jumps", required=True, help="J as comma-separated integers")
    parser.add_argument("--top", default="TOP")
    parser.add_argument("--limit-units", type=float, default=LIMIT_UNITS)
    args = parser.parse_args(argv)

    def judge():
        groups = list(group_units(args.bits, parse_jumps(args.jumps)))
        sums = group_sums(args.netlist, groups, args.top)
        bench = read_bench_units(args.bench_weights, groups)
        return compare(hand_units(sums, args.bits), bench, sums, args.limit_units)

    return run("weights", judge, "the weights")


if __name__ == "__main__":
    sys.exit(main())
