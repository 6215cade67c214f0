# ------------------------------------------------------------------------------
# __main__.py   make solve: the width search of one cell
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ..rules import rules as kit_rules
from ..template import template
from . import netlist as cdl
from . import placefile
from .search import Limits, solve


def main(argv=None):
    parser = argparse.ArgumentParser(description="place and route a cell from its CDL and write CELL.place")
    parser.add_argument("cell")
    parser.add_argument("--root", default=".")
    parser.add_argument("--start", type=int, help="first width in sites (default: the rules' floor)")
    parser.add_argument("--label", action="append", default=[], help="inner net to label for the benches")
    parser.add_argument("--output", help="default: cells/CELL/CELL.place")
    args = parser.parse_args(argv)
    folder = Path(args.root) / "cells" / args.cell
    try:
        text = (folder / f"{args.cell}.cdl").read_text()
        netlist = cdl.parse(text, str(folder / f"{args.cell}.cdl"))
    except (OSError, cdl.NetlistError) as error:
        print(f"solve: {error}", file=sys.stderr)
        return 1
    solution, widths = solve(netlist, text, template(), kit_rules(), Limits(), args.label, args.start)
    for width in widths:
        print(f"{args.cell}: {width.sites} sites {width.status}, {width.placements} placements, "
              f"{width.deterministic_time:.2f} deterministic")
    if solution is None:
        print(f"solve: {args.cell} routed at no width from {widths[0].sites} to {widths[-1].sites} sites", file=sys.stderr)
        return 1
    output = Path(args.output or folder / f"{args.cell}.place")
    placefile.write(output, solution)
    print(f"solve: {output}, {solution.sites} sites, {solution.status}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
