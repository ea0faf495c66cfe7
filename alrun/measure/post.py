from __future__ import annotations

import math
import os
import pathlib
import sys
from typing import Callable


def run_post(bench: str, figures: Callable[[pathlib.Path, float], dict[str, float]], errors: tuple[type[Exception], ...]) -> int:
    """Print a deck's figures as name = value from what it wrote in SIGNOFF_DIR; 2 without a supply, 1 on bad data."""
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd):
        print(f"{bench}: SIGNOFF_VDD is needed", file=sys.stderr)
        return 2
    try:
        values = figures(workdir, vdd)
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0
