from __future__ import annotations

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

TEMP = re.compile(r"^\.temp[ \t]+\S+[ \t]*$", re.MULTILINE)
VDD = re.compile(r"^\.param vdd=\S+[ \t]*$", re.MULTILINE)
TITLE = re.compile(r"^\* run at .*$", re.MULTILINE)


class CrossingError(RuntimeError):
    pass


def crossed(deck: str, process: str, vdd: float, temp: float) -> str:
    """A deck that signoff wrote for one corner, moved to another supply and temperature."""
    # signoff writes its parameters twice, ahead of the netlist and after the control section
    for pattern, what in ((TEMP, ".temp"), (VDD, ".param vdd"), (TITLE, "title")):
        if not pattern.findall(deck):
            raise CrossingError(f"the deck holds no {what} line")
    deck = TEMP.sub(f".temp {temp:g}", deck)
    deck = VDD.sub(f".param vdd={vdd:g}", deck)
    return TITLE.sub(f"* run at {process}, {vdd:g} V, {temp:g} C (crossing)", deck)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="rerun a signoff bench folder at another supply and temperature of the same process")
    parser.add_argument("source", type=pathlib.Path, help="a run folder of signoff, such as build/signoff/sar10/spec/tracking/ss_cold")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--process", required=True, help="the process of the source folder, for the title")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--post", help="post script to run in the new folder, such as benches/tracking.py")
    args = parser.parse_args(argv)

    try:
        deck = crossed((args.source / "run.sp").read_text(), args.process, args.vdd, args.temp)
    except (OSError, CrossingError) as error:
        print(f"crossing: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.source / "cells.spice", args.out / "cells.spice")
    (args.out / "run.sp").write_text(deck)
    with open(args.out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"crossing: ngspice exited with {result.returncode}; see {args.out / 'run.log'}", file=sys.stderr)
        return 1
    if args.post:
        environment = dict(os.environ, SIGNOFF_DIR=str(args.out.resolve()), SIGNOFF_VDD=f"{args.vdd:g}", SIGNOFF_TEMP=f"{args.temp:g}")
        result = subprocess.run([sys.executable, args.post], env=environment)
        return result.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
