from __future__ import annotations

import argparse
import math
import pathlib
import sys

from alrun.checks import CheckError, run
from alrun.checks.noise_hand import read_figures


def corner_figures(runs: pathlib.Path, figure: str) -> dict[str, float]:
    """The figure that each corner's run of a bench printed, by the name of its folder."""
    if not runs.is_dir():
        raise CheckError(f"no bench runs under {runs}")
    logs = sorted(runs.glob("*/command.log"))
    if not logs:
        raise CheckError(f"no command.log under {runs}")
    return {log.parent.name: read_figures(log, (figure,))[figure] for log in logs}


def judge(figures: dict[str, float], bound: float) -> tuple[list[str], bool]:
    """The fault is caught when the largest figure over the corners breaks the goal's upper bound."""
    if not math.isfinite(bound):
        raise CheckError(f"goal bound {bound} is not a number")
    lines = [f"goal-fault: {corner} {value:g}" for corner, value in figures.items()]
    worst = max(figures, key=lambda corner: (figures[corner], corner))
    caught = figures[worst] > bound
    lines.append(f"goal-fault: largest {figures[worst]:g} at {worst} against the goal's {bound:g}")
    verdict = "GOAL-FAULT PASS: the goal catches the fault" if caught else "GOAL-FAULT FAIL: the goal does not catch the fault"
    lines.append(verdict)
    return lines, caught


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="whether a goal's upper bound catches a planted fault, from the fault run's figures")
    parser.add_argument("runs", type=pathlib.Path, help="the bench's run folders in the fault run, one a corner")
    parser.add_argument("--figure", required=True)
    parser.add_argument("--max", type=float, required=True)
    args = parser.parse_args(argv)
    return run("goal-fault", lambda: judge(corner_figures(args.runs, args.figure), args.max), "the fault run")


if __name__ == "__main__":
    sys.exit(main())
