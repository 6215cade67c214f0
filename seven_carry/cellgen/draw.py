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


def runs(netlist, catalogue, band):
    """Devices of a band in lane order, grouped where neighbours share a diffusion column."""
    placed = sorted((catalogue.placement.of(device.name)[0], device) for device in netlist.band(band))
    groups = []
    for lane, device in placed:
        if groups and lane == groups[-1][-1][0] + 2:
            groups[-1].append((lane, device))
        else:
            groups.append([(lane, device)])
    return groups


def draw(name, root=None):
    netlist, solution, catalogue = load(name, root)
    if CELL_SITES.get(name) != solution.sites:
        raise DrawError(f"{name}.place is {solution.sites} sites wide, the template gives {CELL_SITES.get(name)}")
    cell = RowCell(name, solution.sites)
    t, r = cell.t, cell.r
    if abs(2 * catalogue.columns.pitch / NM - t.gate_pitch) > 1e-9:
        raise DrawError(f"lane pitch {catalogue.columns.pitch} nm is not half the PCells' gate pitch {t.gate_pitch} um")
    cell.frame()

    # finger sets, with the contact windows that the routing chose
    chosen = {}
    for elements in solution.nets.values():
        for element in elements:
            if element in catalogue.contacts:
                contact = catalogue.contacts[element]
                chosen[(contact.band, contact.lane)] = contact.window
    reach = r["Cnt_a"] / 2 + r["Cnt_c"]
    for band in ("n", "p"):
        for group in runs(netlist, catalogue, band):
            first = group[0][1]
            lanes = [group[0][0] - 1] + [lane + 1 for lane, _ in group]
            windows = []
            for lane in lanes:
                window = chosen.get((band, lane))
                windows.append("-" if window is None else f"{window[0] / NM:g}:{window[1] / NM:g}")
            x = catalogue.columns.x(lanes[0]) / NM - reach
            bottom = catalogue.activ[first.name][1] / NM
            cap = catalogue.caps[(band, group[0][0])] / NM
            caps = (r["Gat_c"], cap) if band == "n" else (cap, r["Gat_c"])
            cell.device("MOS", x, bottom, polarity=band, w=first.w, l=first.l, fingers=len(group),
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
