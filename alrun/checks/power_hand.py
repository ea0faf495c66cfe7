from __future__ import annotations

import argparse
import math
import pathlib
import sys

import numpy as np

from alrun.checks import CheckError, run
from alrun.checks.noise_hand import read_figures
from alrun.sar.energy import reference_energy
from alrun.sar.loop import SplitArray
from alrun.sar.search import SAR10_JUMPS, search
from alrun.spice import joined_lines

FACTOR = 2.0
PLAN = search(10, SAR10_JUMPS)
UNIT_F = 19.97e-15  # cap_mim_m3_1 unit at tt
OXIDE_F_PER_UM2 = 8.32e-15  # 3.9 eps0 over toxe = 4.148 nm of the 1.8 V devices
VCM = 0.6
COMPARISONS = 11
ROOT = pathlib.Path(__file__).resolve().parents[2]
# gates driven from outside the VDD supply: the input pair (top plate and VCM), the tail (CLKC from
# the logic) and the input switches (the bootstrapped line)
COMPARATOR = (ROOT / "cells" / "sar_comparator.spice", ("INP", "INN", "CLK", "CLKC"))
SWITCHES = (ROOT / "cells" / "sar10_switches.spice", ("BOOT",))


def gate_area(netlist: pathlib.Path, skipped: tuple[str, ...]) -> float:
    """Gate area in um2 of every transistor whose gate is not on one of the skipped nets."""
    if not netlist.is_file():
        raise CheckError(f"schematic {netlist} not found")
    area = 0.0
    count = 0
    for number, line in joined_lines(netlist.read_text()):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or not any("fet_01v8" in word for word in words):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise CheckError(f"{netlist}:{number} has no readable w and l") from None
        count += 1
        if words[2].upper() not in skipped:
            area += width * length
    if not count:
        raise CheckError(f"{netlist} holds no transistor")
    return area


def read_record(path: pathlib.Path) -> tuple[dict[str, float], float, tuple[float, float, float], int, int]:
    """Weights, attenuation, alignment, sample count and cycles of an fft record."""
    if not path.is_file():
        raise CheckError(f"fft record {path} not found")
    weights: dict[str, float] = {}
    attenuation = None
    alignment = None
    cycles = None
    count = 0
    try:
        for line in path.read_text().splitlines():
            fields = line.split(",")
            if fields[0] == "weight":
                weights[fields[1]] = float(fields[2])
            elif fields[0] == "attenuation":
                attenuation = float(fields[1])
            elif fields[0] == "align":
                alignment = tuple(float(value) for value in fields[1:4])
            elif fields[0] == "cycles":
                cycles = int(fields[1])
            elif fields[0] == "code":
                count += 1
    except (IndexError, ValueError):
        raise CheckError(f"{path}: unreadable line {line!r}") from None
    if attenuation is None or alignment is None or cycles is None or not count or len(alignment) != 3:
        raise CheckError(f"{path} lacks the attenuation, alignment, cycles or codes")
    return weights, attenuation, alignment, count, cycles


def hand_power(weights, attenuation, alignment, count, cycles, vdd: float, fs: float) -> dict[str, float]:
    """VREF energy of the converted inputs in the logic model's sequence, and C V^2 f of the comparator and switch drivers."""
    try:
        array = SplitArray.from_weights(PLAN, weights)
    except ValueError as error:
        raise CheckError(f"weights: {error}") from None
    mean, amplitude, phase = alignment
    inputs = mean + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)
    parasitic = 2**PLAN.n_bits * (1 / attenuation - 1)
    units = reference_energy(array, inputs, VCM / vdd, parasitic, repeat_first=True).mean()
    comparator = OXIDE_F_PER_UM2 * gate_area(*COMPARATOR) * vdd**2 * COMPARISONS * fs
    # every driven gate of the switch row charged once a conversion
    drivers = OXIDE_F_PER_UM2 * gate_area(*SWITCHES) * vdd**2 * fs
    return {"vref": units * UNIT_F * vdd**2 * fs, "comparator": comparator, "drivers": drivers, "units": units}


def compare(measured_uw: float, hand: dict[str, float], factor: float = FACTOR) -> tuple[list[str], bool]:
    total = 1e6 * (hand["vref"] + hand["comparator"] + hand["drivers"])
    if not (math.isfinite(measured_uw) and measured_uw > 0 and total > 0):
        raise CheckError(f"no ratio of {measured_uw} uW to a hand figure of {total} uW")
    ratio = measured_uw / total
    passed = 1 / factor <= ratio <= factor
    lines = [
        f"power-hand: VREF {hand['units']:.1f} Cu VREF^2 a conversion, {1e6 * hand['vref']:.1f} uW; comparator {1e6 * hand['comparator']:.1f} uW; drivers {1e6 * hand['drivers']:.1f} uW",
        f"power-hand: fft bench {measured_uw:.1f} uW, hand figure {total:.1f} uW, ratio {ratio:.3f}",
        f"{'POWER-HAND PASS: within' if passed else 'POWER-HAND FAIL: outside'} a factor {factor:g} of the hand figure",
    ]
    return lines, passed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="the fft bench's power at one corner against a hand figure")
    parser.add_argument("log", type=pathlib.Path, help="printout of one fft run, usually the tt one")
    parser.add_argument("record", type=pathlib.Path, help="fft_record.csv of the same run")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--fs", type=float, default=5e6)
    parser.add_argument("--factor", type=float, default=FACTOR)
    args = parser.parse_args(argv)

    def judge():
        measured = read_figures(args.log, ("power_uw",))["power_uw"]
        hand = hand_power(*read_record(args.record), args.vdd, args.fs)
        return compare(measured, hand, args.factor)

    return run("power-hand", judge, "the power figure")


if __name__ == "__main__":
    sys.exit(main())
