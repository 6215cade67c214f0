# ------------------------------------------------------------------------------
# layout.py   drawing helpers shared by the cell scripts
# ------------------------------------------------------------------------------
"""A row cell on the template: frame, PCell instances, gate contacts, pins."""

import sys
from pathlib import Path

import klayout.db as db

from . import layers, pcells
from .rules import rules as kit_rules
from .template import CELL_SITES, snap, template


def um(value):
    return int(round(value * 1000))


class RowCell:
    def __init__(self, name, sites=None):
        self.t = template()
        self.r = kit_rules()
        self.name = name
        self.sites = sites or CELL_SITES[name]
        self.width = snap(self.sites * self.t.site_width)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        pcells.library()
        self.cell = self.layout.create_cell(name)

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*layers.METAL1_TEXT)).insert(db.Text(text, um(x), um(y)))

    def pin(self, name, x1, y1, x2, y2, at=None):
        """A Metal1 pin shape with its label; at places the label inside the shape."""
        self.box(layers.METAL1, x1, y1, x2, y2)
        self.box(layers.METAL1_PIN, x1, y1, x2, y2)
        x, y = at or ((x1 + x2) / 2, (y1 + y2) / 2)
        self.label(name, x, y)

    def device(self, kind, x, y, **params):
        """Place a SEVEN_CARRY PCell with its activ's lower left corner at (x, y).

        Returns the PCell's shapes at that place, so the cell can use its columns, gates and handles.
        """
        shapes = pcells.shapes(kind, **params)
        variant = self.layout.create_cell(kind, pcells.LIBRARY, params)
        if variant is None:
            raise RuntimeError(f"PCell {kind} is not in the {pcells.LIBRARY} library")
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(um(x), um(y))))
        return shapes.moved(x, y)

    # ------------------------------------------------------------------
    # Template parts
    # ------------------------------------------------------------------

    def frame(self, nwell=True, psd=True):
        """Rails with their pins, the boundary, and the NWell and pSD bands."""
        t, w = self.t, self.width
        half = t.rail_width / 2
        self.pin("VSS", 0, -half, w, half, at=(w / 2, 0))
        self.pin("VDD", 0, t.row_height - half, w, t.row_height + half, at=(w / 2, t.row_height))
        self.box(layers.PR_BOUNDARY, 0, 0, w, t.row_height)
        if nwell:
            self.box(layers.NWELL, -t.nwell_side, t.well_edge, w + t.nwell_side, t.row_height)
        if psd:
            self.box(layers.PSD, -t.psd_side, t.well_edge, w + t.psd_side, t.row_height)

    def gate_contact(self, x, poly_from, metal=None):
        """A contact in the gap row at centre x, its poly pad joined by a jog to the gate at poly_from.

        poly_from is the (x1, x2) of the gate column that the pad joins.
        metal gives (y1, y2) of the Metal1 over the contact; by default it has
        end caps above and below.
        """
        r, t = self.r, self.t
        half = r["Cnt_a"] / 2
        self.box(layers.CONT, x - half, t.gate_cont_bottom, x + half, t.gate_cont_top)
        pad = half + r["Cnt_d"]
        left = min(x - pad, poly_from[0])
        right = max(x + pad, poly_from[1])
        self.box(layers.GATPOLY, left, t.gate_cont_bottom - r["Cnt_d"], right, t.gate_cont_top + r["Cnt_d"])
        low, high = metal or (t.gate_cont_bottom - r["M1_c1"], t.gate_cont_top + r["M1_c1"])
        self.box(layers.METAL1, x - half, low, x + half, high)

    def via_reach(self, x, y):
        """The Metal1 box that a Via1 at a track crossing needs, with end caps above and below."""
        r = self.r
        half = r["V1_a"] / 2
        side = 0.01
        return (snap(x - half - side), snap(y - half - r["V1_c1"]), snap(x + half + side), snap(y + half + r["V1_c1"]))

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def write(self, path):
        self.cell.flatten(True)
        self.layout.cleanup()
        text = self.layout.layer(*layers.METAL1_TEXT)
        for index in self.layout.layer_indexes():
            if index != text:
                merged = db.Region(self.cell.shapes(index)).merged()
                self.cell.shapes(index).clear()
                self.cell.shapes(index).insert(merged)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


def main(draw):
    """Entry point of a cell script: draw(cell) and write the GDS named on the command line."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.gds")
    cell = draw()
    cell.write(sys.argv[1])
