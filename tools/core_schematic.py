from __future__ import annotations

import pathlib
import sys

from alrun.cells import core_netlist


def schematic() -> str:
    header = [
        "* sar10_core: DAC, bottom-plate switches, sampling network, comparator and VCM decoupling",
        "* Written by tools/core_schematic.py from the instance list in alrun/cells/core_netlist.py, not from the layout.",
    ]
    return "\n".join(header) + "\n" + core_netlist.subckt()


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    target = pathlib.Path(args[0]) if args else pathlib.Path("cells/sar10_core.spice")
    target.write_text(schematic())
    return 0


if __name__ == "__main__":
    sys.exit(main())
