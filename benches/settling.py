from __future__ import annotations

import math
import pathlib
import re
import sys

from alrun.measure.post import run_post
from alrun.measure.settling import SettlingError, Timing, settling, time_constant
from alrun.measure.spectrum import SpectrumError, read_wrdata

# TIMING OF benches/settling.sp
TIMING = Timing(release=50e-9 + 37.5e-9, cycle=12.5e-9, stretch=10.0, steps=11)
LSB_STEP = 2  # A2 moves up by the whole reference before comparison 2
LSB_UNITS = 142

# HAND ESTIMATE OF STEP 6
# A6 moves up to VREF half a cycle before comparison 6, through its VREF pfet, whose resistance
# the deck prints; the plate sees its own units in series with the rest of the array.
MOVE_6 = TIMING.release + 5.5 * TIMING.cycle
UNIT = 19.97e-15  # cap_mim_m3_1 of 3.01 um at tt
GROUP_6 = 30 * UNIT
TOTAL = 1024 * UNIT + 50e-15
VCM = 0.6
RON = re.compile(r"^\s*ron6\s*=\s*(\S+)\s*$", re.MULTILINE)


def figures(workdir: pathlib.Path, vdd: float) -> dict[str, float]:
    fast_time, fast = read_wrdata(workdir / "settling_fast.txt", ["top", "a6"])
    long_time, final = read_wrdata(workdir / "settling_long.txt", ["top"])
    result = settling((fast_time, fast["top"]), (long_time, final["top"]), TIMING, LSB_STEP, LSB_UNITS)
    _, first = result.worst(1, 1)
    _, coarse = result.worst(2, 5)
    _, fine = result.worst(6, 11)

    ron_file = workdir / "settling_ron.txt"
    found = RON.search(ron_file.read_text()) if ron_file.is_file() else None
    if not found:
        raise SettlingError(f"{ron_file} holds no ron6")
    ron = float(found.group(1))
    if not (math.isfinite(ron) and ron > 0):
        raise SettlingError(f"ron6 = {ron} is not a resistance")
    tau = time_constant(fast_time, fast["a6"], vdd, MOVE_6)
    hand = ron * GROUP_6 * (TOTAL - GROUP_6) / TOTAL
    return {
        "settle_first_lsb": first,
        "settle_coarse_lsb": coarse,
        "settle_fine_lsb": fine,
        "settle_step6_lsb": abs(float(result.errors[5])),
        "lsb_uv": 1e6 * result.lsb,
        # the input sits at half the reference, where the first pattern leaves the top plate at VCM
        "top_offset_lsb": (float(result.settled[0]) - VCM) / result.lsb,
        "tau6_ns": 1e9 * tau,
        "tau6_hand_ns": 1e9 * hand,
        "tau6_ratio": tau / hand,
    }


def main() -> int:
    return run_post("settling", figures, (SettlingError, SpectrumError))


if __name__ == "__main__":
    sys.exit(main())
