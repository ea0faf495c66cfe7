from __future__ import annotations

import pathlib
import sys

from alrun.measure.oxide import OxideError, deck_instances, read_raw, transistors, worst_stress
from alrun.measure.post import run_post

CELLS = ["bootstrap", "top_switch", "sar10_switches"]


def figures(workdir: pathlib.Path, vdd: float) -> dict[str, float]:
    decks = sorted(workdir.glob("*.sp"))
    if len(decks) != 1:
        raise OxideError(f"expected one deck in {workdir}, found {len(decks)}")
    cells = workdir / "cells.spice"
    if not cells.is_file():
        raise OxideError(f"{cells} does not exist")
    netlist = cells.read_text()
    instances = deck_instances(decks[0].read_text(), CELLS)
    missing = set(CELLS) - {cell for _, _, cell in instances}
    if missing:
        raise OxideError(f"the deck has no instance of {', '.join(sorted(missing))}")
    names, data = read_raw(workdir / "bootstrap.raw")

    results = {}
    for cell in CELLS:
        devices = transistors(netlist, [instance for instance in instances if instance[2] == cell])
        worst, screened = worst_stress(devices, names, data)
        results[cell] = (worst, screened)
        print(f"# {cell}: {len(devices)} transistors, worst |V{worst.terminal}| {worst.volts:.4f} V on {worst.device.name} at {worst.time * 1e9:.3f} ns")
    worst = max((stress for stress, _ in results.values()), key=lambda stress: stress.volts)
    return {
        "oxide_margin_mv": 1e3 * (vdd - worst.volts),
        "oxide_bootstrap_margin_mv": 1e3 * (vdd - results["bootstrap"][0].volts),
        "gate_body_screened_v": max(screened for _, screened in results.values()),
    }


def main() -> int:
    return run_post("bootstrap", figures, (OxideError,))


if __name__ == "__main__":
    sys.exit(main())
