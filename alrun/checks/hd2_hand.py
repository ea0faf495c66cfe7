from __future__ import annotations

import argparse
import math
import pathlib
import sys

from alrun.checks import run
from alrun.checks.noise_hand import read_figures

FACTOR = 2.0  # in amplitude, so 6.02 dB either way


def compare(hd2_dbc: float, hand_dbc: float, factor: float = FACTOR) -> tuple[list[str], bool]:
    ratio = 10 ** ((hd2_dbc - hand_dbc) / 20)
    passed = 1 / factor <= ratio <= factor
    lines = [f"hd2-hand: tracking HD2 {hd2_dbc:.2f} dBc, omega delta-tau / 4 gives {hand_dbc:.2f} dBc, amplitude ratio {ratio:.3f}"]
    verdict = "HD2-HAND PASS: within" if passed else "HD2-HAND FAIL: outside"
    lines.append(f"{verdict} a factor {factor:g} ({20 * math.log10(factor):.2f} dB) of the estimate")
    return lines, passed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="the tracking bench's HD2 against omega delta-tau / 4 from the measured input resistance")
    parser.add_argument("tracking", type=pathlib.Path, help="printout of one tracking run, usually the tt one")
    parser.add_argument("sampling", type=pathlib.Path, help="printout of the sampling run at the same corner")
    parser.add_argument("--factor", type=float, default=FACTOR)
    args = parser.parse_args(argv)

    def judge():
        hd2 = read_figures(args.tracking, ("hd2_dbc",), positive=False)["hd2_dbc"]
        hand = read_figures(args.sampling, ("hd2_hand_dbc",), positive=False)["hd2_hand_dbc"]
        return compare(hd2, hand, args.factor)

    return run("hd2-hand", judge, "the tracking HD2")


if __name__ == "__main__":
    sys.exit(main())
