from __future__ import annotations

import argparse
import math
import pathlib
import re
import sys

from alrun.checks import CheckError, run

FACTOR = 2.0  # the hand estimate must catch a noise figure that is off by this much or more
FIGURE = re.compile(r"(\w+) = (\S+)$")


def read_figures(log: pathlib.Path, names: tuple[str, ...], positive: bool = True) -> dict[str, float]:
    """name = value lines of a bench's printout, each name exactly once."""
    if not log.is_file():
        raise CheckError(f"bench printout {log} not found")
    values: dict[str, float] = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in values:
            raise CheckError(f"{log}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"{log}: {name} is '{text}', not a number") from None
        if not math.isfinite(value) or (positive and value <= 0):
            raise CheckError(f"{log}: {name} = {text} is not a {'positive ' if positive else ''}figure")
        values[name] = value
    missing = [n for n in names if n not in values]
    if missing:
        raise CheckError(f"{log} prints no {', '.join(missing)}")
    return values


def compare(noise_uv: float, hand_uv: float, factor: float = FACTOR) -> tuple[list[str], bool]:
    ratio = noise_uv / hand_uv
    passed = 1 / factor <= ratio <= factor
    lines = [f"noise-hand: transient noise {noise_uv:.2f} uV, hand estimate {hand_uv:.2f} uV, ratio {ratio:.3f}"]
    verdict = "NOISE-HAND PASS: within" if passed else "NOISE-HAND FAIL: outside"
    lines.append(f"{verdict} a factor {factor:g} of the hand estimate")
    return lines, passed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="the noise bench's figure against the hand estimate of integration-phase noise")
    parser.add_argument("log", type=pathlib.Path, help="printout of one noise run, usually the tt one")
    parser.add_argument("--factor", type=float, default=FACTOR)
    args = parser.parse_args(argv)

    def judge():
        values = read_figures(args.log, ("noise_uv", "hand_uv"))
        return compare(values["noise_uv"], values["hand_uv"], args.factor)

    return run("noise-hand", judge, "the noise figure")


if __name__ == "__main__":
    sys.exit(main())
