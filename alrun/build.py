from __future__ import annotations

import argparse
import pathlib
import sys

import klayout.db as kdb

from alrun import tech
from alrun.cells import bootstrap, comparator, core, dac, decap, switches, testcells

GENERATORS = {
    **dac.GENERATORS,
    **testcells.GENERATORS,
    **comparator.GENERATORS,
    **bootstrap.GENERATORS,
    **switches.GENERATORS,
    **decap.GENERATORS,
    **core.GENERATORS,
}


def build(name: str, outdir: pathlib.Path) -> pathlib.Path:
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    GENERATORS[name](layout)
    path = outdir / f"{name}.gds"
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write the GDS of generated cells")
    parser.add_argument("outdir", type=pathlib.Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or list(GENERATORS)
    unknown = [n for n in names if n not in GENERATORS]
    if unknown:
        print(f"build: no generator for {', '.join(unknown)}", file=sys.stderr)
        return 2
    args.outdir.mkdir(parents=True, exist_ok=True)
    for name in names:
        print(f"build: {build(name, args.outdir)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
