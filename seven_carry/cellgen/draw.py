# ------------------------------------------------------------------------------
# draw.py   GDS of a generated cell from its committed solution
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from .. import layers
from ..layout import RowCell
from ..rules import rules as kit_rules
from ..template import CELL_SITES, template
from . import netlist as cdl
from . import placefile
from .catalogue import Catalogue
from .geometry import NM
from .placement import Placement

ROOT = Path(__file__).resolve().parents[2]


class DrawError(Exception):
    """A solution that cannot be drawn."""


def load(name, root=None):
    """(netlist, solution, catalogue) of a generated cell, its solution checked against its inputs."""
    t, r = template(), kit_rules()
    root = root or ROOT
    cdl_path = Path(root) / "cells" / name / f"{name}.cdl"
    place_path = Path(root) / "cells" / name / f"{name}.place"
    try:
        text = cdl_path.read_text()
    except OSError as error:
        raise DrawError(f"cannot read {cdl_path}: {error.strerror}") from None
    netlist = cdl.parse(text, str(cdl_path))
    solution = placefile.read(place_path, name)
    placefile.check(solution, text, r, t, place_path)
    names = {device.name for device in netlist.devices}
    placed = {device for device, _, _ in solution.devices}
    if names != placed:
        raise DrawError(f"{place_path} places {', '.join(sorted(placed ^ names))}, which the CDL does not match")
    catalogue = Catalogue(netlist, Placement(tuple(solution.devices), 0), solution.sites, t, r)
    for net, elements in solution.nets.items():
        unknown = [element for element in elements if element not in catalogue.elements]
        if unknown:
            raise DrawError(f"{place_path}: net {net} uses {', '.join(unknown[:3])}, which the model does not make")
    return netlist, solution, catalogue


def draw(name, root=None):
    netlist, solution, catalogue = load(name, root)
    if CELL_SITES.get(name) != solution.sites:
        raise DrawError(f"{name}.place is {solution.sites} sites wide, the template gives {CELL_SITES.get(name)}")
    cell = RowCell(name, solution.sites)
    t, r = cell.t, cell.r
    if abs(2 * catalogue.columns.pitch / NM - t.gate_pitch) > 1e-9:
        raise DrawError(f"lane pitch {catalogue.columns.pitch} nm is not half the PCells' gate pitch {t.gate_pitch} um")
    cell.frame()

    # one finger set a device, with the contact windows that the routing chose; neighbours'
    # activs overlap on their shared diffusion and merge
    chosen = {}
    for elements in solution.nets.values():
        for element in elements:
            if element in catalogue.contacts:
                contact = catalogue.contacts[element]
                chosen[(contact.band, contact.lane)] = contact.window
    reach = r["Cnt_a"] / 2 + r["Cnt_c"]
    drawn = set()
    for device in netlist.devices:
        lane, _ = catalogue.placement.of(device.name)
        band = device.band
        windows = []
        for side in (lane - 1, lane + 1):
            window = chosen.get((band, side))
            if window is None or (band, side) in drawn:
                windows.append("-")
            else:
                windows.append(f"{window[0] / NM:g}:{window[1] / NM:g}")
                drawn.add((band, side))
        x = catalogue.columns.x(lane - 1) / NM - reach
        bottom = catalogue.activ[device.name][1] / NM
        cap = catalogue.caps[(band, lane)] / NM
        caps = (r["Gat_c"], cap) if band == "n" else (cap, r["Gat_c"])
        cell.device("MOS", x, bottom, polarity=band, w=device.w, l=device.l, fingers=1,
                    contacts=",".join(windows), poly_below=caps[0], poly_above=caps[1])

    # routed shapes
    for net, elements in sorted(solution.nets.items()):
        for element in elements:
            item = catalogue.elements[element]
            for shape in item.shapes:
                if item.kind == "pin":
                    x1, y1, x2, y2 = shape.microns()
                    cell.pin(net, x1, y1, x2, y2, at=((x1 + x2) / 2, (y1 + y2) / 2))
                else:
                    cell.box(shape.layer, *shape.microns())

    # inner nets that the benches probe
    for net in solution.labels:
        shapes = [shape for element in solution.nets.get(net, ()) for shape in catalogue.elements[element].shapes
                  if shape.layer == layers.METAL1]
        if not shapes:
            raise DrawError(f"{name}: labelled net {net} has no Metal1 shape")
        x1, y1, x2, y2 = shapes[0].microns()
        cell.label(net, (x1 + x2) / 2, (y1 + y2) / 2)
    return cell


def main(name):
    """Entry point of a generated cell's script: write the GDS named on the command line."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.gds")
    try:
        cell = draw(name)
    except (DrawError, placefile.PlaceError, cdl.NetlistError) as error:
        sys.exit(f"{name}: {error}")
    cell.write(sys.argv[1])
