from __future__ import annotations

import math
import os
import pathlib
import sys

from alrun.measure.oxide import OxideError, deck_instances, read_raw, transistors, worst_stress

CELLS = ["bootstrap", "top_switch", "sar10_switches"]


def main() -> int:
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("bootstrap: SIGNOFF_VDD is needed", file=sys.stderr)
        return 2
    try:
        decks = sorted(workdir.glob("*.sp"))
        if len(decks) != 1:
            raise OxideError(f"expected one deck in {workdir}, found {len(decks)}")
        cells = workdir / "cells.spice"
        if not cells.is_file():
            raise OxideError(f"{cells} does not exist")
        instances = deck_instances(decks[0].read_text(), CELLS)
        missing = set(CELLS) - {cell for _, _, cell in instances}
        if missing:
            raise OxideError(f"the deck has no instance of {', '.join(sorted(missing))}")
        names, data = read_raw(workdir / "bootstrap.raw")
        results = {}
        for cell in CELLS:
            devices = transistors(cells.read_text(), [i for i in instances if i[2] == cell])
            results[cell] = (len(devices), *worst_stress(devices, names, data))
    except OxideError as error:
        print(f"bootstrap: {error}", file=sys.stderr)
        return 1
    for cell, (count, worst, _) in results.items():
        print(f"# {cell}: {count} transistors, worst |V{worst.terminal}| {worst.volts:.4f} V on {worst.device.name} at {worst.time * 1e9:.3f} ns")
    worst = max((result[1] for result in results.values()), key=lambda stress: stress.volts)
    print(f"oxide_margin_mv = {1e3 * (vdd - worst.volts):.1f}")
    print(f"oxide_bootstrap_margin_mv = {1e3 * (vdd - results['bootstrap'][1].volts):.1f}")
    print(f"gate_body_screened_v = {max(result[2] for result in results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
