from __future__ import annotations

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from alrun.measure import comparator
from comparator_decks import (
    CYCLE_10MS,
    MAX_STEP,
    VCM,
    BenchError,
    checked_inputs,
    clock_source,
    deck_head,
    sample_instants,
    staircase,
    transient,
)

SPAN_MV = 20.0  # either side of VCM, four times the sigma the specification allows
STEP_MV = 0.5


def ramp() -> np.ndarray:
    steps = int(round(2 * SPAN_MV / STEP_MV))
    return (np.arange(steps + 1) * STEP_MV - SPAN_MV) * 1e-3


def decisions(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """One noiseless comparison at each step of a rising staircase on INP, at the 10 MS/s half cycle."""
    inputs = ramp()
    half = CYCLE_10MS / 2
    lines = deck_head("sar_comparator: offset from a rising staircase", header, netlist, vdd)
    lines += [f"VIN INP 0 pwl({staircase(VCM + inputs, half, half)})", clock_source(vdd, half, half)]
    # a step that divides the clock period has stopped ngspice at a CLKC edge with 'timestep too small'
    tran = f".tran 3p {len(inputs) * CYCLE_10MS} 0 {MAX_STEP}"
    time, outp, outn = transient(lines, tran, ["outp", "outn"], workdir, "ramp")
    return inputs, comparator.decisions_at(sample_instants(half, half, len(inputs)), time, outp, outn, vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="comparator offset from one noiseless staircase ramp")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist or not math.isfinite(args.vdd):
        print("offset: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD (or the options) are needed", file=sys.stderr)
        return 2
    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve()
    try:
        checked_inputs(header, netlist)
        inputs, found = decisions(header, netlist, workdir, args.vdd)
        flip = comparator.flip_point(inputs, found)
    except (BenchError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    # FIGURES
    print(f"offset_mv = {flip.offset * 1e3:.4f}")
    print(f"step_mv = {flip.step * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
