# ------------------------------------------------------------------------------
# schematic.py   block schematic from structural Verilog and cell CDL
# ------------------------------------------------------------------------------
"""CDL of a routed block, made from its structural Verilog and the cells' CDL.

The block's LVS compares the layout with this netlist, so it is never made
from the layout. Supplies are global, since the structural Verilog has none.
"""

import argparse
import sys
from pathlib import Path

from seven_carry.lef import LefError, pininfo
from seven_carry.placed import PlacedError, read_verilog

SUPPLIES = ("VDD", "VSS")


class SchematicError(Exception):
    """A block netlist that cannot be turned into CDL."""


def cell_cdl(cells, master):
    path = Path(cells) / master / f"{master}.cdl"
    if not path.is_file():
        raise SchematicError(f"no schematic {path} for the cell {master}")
    try:
        name, ports, _ = pininfo(path)
    except LefError as error:
        raise SchematicError(str(error)) from None
    if name != master:
        raise SchematicError(f"{path} holds {name}, not {master}")
    body = [line for line in path.read_text().splitlines() if not line.startswith("* ---")]
    return ports, body


def block_cdl(verilog, cells):
    """The CDL text of the block in verilog, with each used cell's subcircuit ahead of it."""
    try:
        netlist = read_verilog(verilog)
    except PlacedError as error:
        raise SchematicError(str(error)) from None
    clash = [port for port in netlist.ports if port in SUPPLIES]
    if clash:
        raise SchematicError(f"{verilog}: port {clash[0]} is a supply name")
    # SPICE folds case, so two nets that differ only in case would be one
    folded = {}
    for net in sorted(set(netlist.nets) | set(netlist.ports)):
        other = folded.setdefault(net.lower(), net)
        if other != net:
            raise SchematicError(f"{verilog}: nets {other} and {net} differ only in case")

    lines = [f"* {netlist.top} schematic, written by seven_carry.schematic from {verilog}", ""]
    orders = {}
    for master in sorted(set(netlist.masters.values())):
        orders[master], body = cell_cdl(cells, master)
        lines += body + [""]

    lines.append(f".SUBCKT {netlist.top} {' '.join(netlist.ports + list(SUPPLIES))}")
    for name in netlist.masters:
        master, connections = netlist.masters[name], netlist.pins[name]
        unknown = sorted(set(connections) - set(orders[master]))
        if unknown:
            raise SchematicError(f"{verilog}: instance {name} has no pin {unknown[0]} on {master}")
        nodes = []
        for port in orders[master]:
            if port in SUPPLIES:
                nodes.append(port)
            else:
                # an open pin gets a net of its own
                nodes.append(connections.get(port, f"{name}_{port}"))
        lines.append(f"X{name} {' '.join(nodes)} {master}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a block's CDL from its structural Verilog.")
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--cells", default="cells")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = block_cdl(args.verilog, args.cells)
    except SchematicError as error:
        sys.exit(f"schematic: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
