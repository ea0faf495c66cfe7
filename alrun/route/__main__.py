from __future__ import annotations

import argparse
import sys

import klayout.db as kdb

from alrun import tech
from alrun.cells import dac
from alrun.checks.nets import net_shapes
from alrun.route.overlap import overlap_report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="route the sar10 DAC and print the router's report")
    parser.add_argument("--all-pairs", action="store_true", help="print every overlap row, not only those with the top plate")
    args = parser.parse_args(argv)

    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, routing = dac.draw_sar10_dac(layout)
    grid = routing.grid
    print(f"route: grid of {grid.columns} x {grid.rows} nodes at {grid.pitch} um on {' and '.join(grid.layers)}, {routing.ripups} rip-ups")
    print("route: net    nodes  length_um  vias")
    for net, route in routing.nets.items():
        print(f"route: {net:5s} {len(route.nodes):6d} {route.length:10.1f} {len(route.vias):5d}")

    cell.flatten(True)
    rows = overlap_report(net_shapes(layout, cell), layout.dbu)
    print("overlap: lower_net lower_layer upper_net upper_layer area_um2 coupling_fF")
    for row in sorted(rows, key=lambda r: (r.lower_net, r.lower_layer, r.upper_net, r.upper_layer)):
        if args.all_pairs or dac.TOP in (row.lower_net, row.upper_net):
            print(f"overlap: {row.lower_net} {row.lower_layer} {row.upper_net} {row.upper_layer} {row.area_um2:.4f} {row.coupling_ff:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
