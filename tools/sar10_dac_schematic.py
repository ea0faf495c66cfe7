from __future__ import annotations

import pathlib
import sys

from alrun.sar.search import SAR10_JUMPS, search

SIDE = 3.01


def schematic() -> str:
    plan = search(10, SAR10_JUMPS)
    steps = range(2, plan.steps + 1)
    adders = [(f"A{k}", plan.jumps[k - 1]) for k in steps]
    subtractors = [(f"S{k}", plan.jumps[k - 1]) for k in steps]
    ports = ["TOP"] + [g for g, _ in adders + subtractors] + ["AU", "SU", "VSS"]
    lines = [
        "* sar10_dac: split array of the sar10 jump vector, 1024 units of cap_mim_m3_1, top plate first",
        "* Written by tools/sar10_dac_schematic.py from the jump vector, not from the layout.",
        f".subckt sar10_dac {' '.join(ports)}",
    ]
    for title, groups in (("ADDER GROUPS", adders), ("SUBTRACTOR GROUPS", subtractors), ("UNIT CAPACITORS", [("AU", 1), ("SU", 1)])):
        lines.append(f"* {title}")
        for group, units in groups:
            for index in range(1, units + 1):
                lines.append(f"X{group}_{index} TOP {group} sky130_fd_pr__cap_mim_m3_1 w={SIDE} l={SIDE}")
    lines.append("* VSS carries the dummy ring and the shield; no device of the schematic touches it")
    lines.append(".ends sar10_dac")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    target = pathlib.Path(args[0]) if args else pathlib.Path("cells/sar10_dac.spice")
    target.write_text(schematic())
    return 0


if __name__ == "__main__":
    sys.exit(main())
