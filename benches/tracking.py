from __future__ import annotations

import pathlib
import sys

import numpy as np

from alrun.measure.post import run_post
from alrun.measure.spectrum import SpectrumError, harmonics_dbc, read_wrdata, value_at

# TIMING OF benches/tracking.sp
FS = 5e6
WARMUP = 2
COUNT = 64
CYCLES = 31
DELAY = 10e-9
SAMPLE_HIGH = 31.25e-9
TRACK_HIGH = 37.5e-9
AHEAD = 0.5e-9  # gate lines are read this long before their switches open
VECTORS = ["top", "vin", "boot", "bootc", "track"]


def conversion_starts() -> np.ndarray:
    return (WARMUP + np.arange(COUNT)) / FS + DELAY


def figures(workdir: pathlib.Path, vdd: float) -> dict[str, float]:
    time, waves = read_wrdata(workdir / "tracking.txt", VECTORS)
    starts = conversion_starts()

    # TRACK must have been what the figures assume
    high = value_at(time, waves["track"], starts + TRACK_HIGH - AHEAD)
    low = value_at(time, waves["track"], starts + TRACK_HIGH + 2 * AHEAD)
    if np.any(high < 0.9 * vdd) or np.any(low > 0.1 * vdd):
        raise SpectrumError("TRACK is not high through each tracking phase and low after it")

    # SETTLED TOP PLATE
    # read just before the next conversion starts
    samples = value_at(time, waves["top"], starts + 1 / FS - DELAY)
    levels = harmonics_dbc(samples, CYCLES, (2, 3))

    # GATE DRIVE
    instants = starts + TRACK_HIGH - AHEAD
    drive = value_at(time, waves["boot"], instants) - value_at(time, waves["vin"], instants)
    instants = starts + SAMPLE_HIGH - AHEAD
    top_drive = value_at(time, waves["bootc"], instants) - 0.6
    return {
        "hd2_dbc": levels[2],
        "hd3_dbc": levels[3],
        "boost_ratio": float(drive.min() / vdd),
        "top_boost_ratio": float(top_drive.min() / vdd),
        "sample_span_mv": float(1e3 * (samples.max() - samples.min())),
    }


def main() -> int:
    return run_post("tracking", figures, (SpectrumError,))


if __name__ == "__main__":
    sys.exit(main())
