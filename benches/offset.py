from __future__ import annotations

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
    command_inputs,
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
    given = command_inputs("offset", "comparator offset from one noiseless staircase ramp", argv, temperature=False)
    if given is None:
        return 2
    header, netlist, workdir, vdd = given.header, given.netlist, given.workdir, given.vdd
    try:
        checked_inputs(header, netlist)
        inputs, found = decisions(header, netlist, workdir, vdd)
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
