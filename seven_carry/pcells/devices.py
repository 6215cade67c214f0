# ------------------------------------------------------------------------------
# devices.py   shapes of the MOS finger sets behind the PCells
# ------------------------------------------------------------------------------
"""Boxes of a finger set, in um, with the activ's lower left corner at (0, 0)."""

import dataclasses
import math

from .. import layers
from ..rules import rules as kit_rules
from ..template import snap, snap_down


@dataclasses.dataclass
class Shapes:
    boxes: list = dataclasses.field(default_factory=list)  # (layer, (x1, y1, x2, y2))
    columns: list = dataclasses.field(default_factory=list)  # x centre of each diffusion column
    gates: list = dataclasses.field(default_factory=list)  # (x1, x2) of each gate

    def add(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, (snap(x1), snap(y1), snap(x2), snap(y2))))

    def moved(self, dx, dy):
        moved = Shapes([], [snap(x + dx) for x in self.columns], [(snap(a + dx), snap(b + dx)) for a, b in self.gates])
        for layer, (x1, y1, x2, y2) in self.boxes:
            moved.add(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        return moved

    def extend(self, other):
        self.boxes += other.boxes
        self.columns += other.columns
        self.gates += other.gates


def parse_window(text, height, r):
    """A contact window 'low:high' in um above the activ's bottom; '' is the whole finger, '-' none."""
    text = (text or "").strip()
    if text == "-":
        return None
    if not text:
        text = f"{r['Cnt_c']:g}:{height - r['Cnt_c']:g}"
    try:
        low, high = (float(part) for part in text.split(":"))
    except ValueError:
        raise ValueError(f"contact window '{text}' is not low:high") from None
    if low < r["Cnt_c"] - 1e-9 or high > height - r["Cnt_c"] + 1e-9 or high - low < r["Cnt_a"] - 1e-9:
        raise ValueError(f"contact window '{text}' does not fit a contact inside a finger {height:g} um wide")
    return (low, high)


def contact_rows(low, high, r):
    """Bottoms of the contacts that fit in the window, packed from its bottom."""
    count = 1 + math.floor(round((high - low - r["Cnt_a"]) / (r["Cnt_a"] + r["Cnt_b"]), 6))
    return [snap(low + k * (r["Cnt_a"] + r["Cnt_b"])) for k in range(count)]


def finger_set(polarity, w, l, fingers, inner, contacts, poly_below=None, poly_above=None, rules=None):
    """One activ crossed by fingers gates.

    inner gives the diffusion length between each pair of gates, and contacts
    one window string per diffusion column (fingers + 1 of them).
    """
    r = rules or kit_rules()
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity must be n or p, not {polarity!r}")
    if fingers < 1:
        raise ValueError("a finger set needs at least one gate")
    if w < r["Act_a"] - 1e-9 or l < r["Gat_a1"] - 1e-9:
        raise ValueError(f"W {w:g} or L {l:g} is below the kit's minimum")
    if len(inner) != fingers - 1 or len(contacts) != fingers + 1:
        raise ValueError("inner lengths and contact windows do not match the finger count")
    poly_below = r["Gat_c"] if poly_below is None else poly_below
    poly_above = r["Gat_c"] if poly_above is None else poly_above
    end = snap(max(r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], r["Act_c"]))

    shapes = Shapes()
    x, edges = end, [0.0]
    for index in range(fingers):
        shapes.gates.append((snap(x), snap(x + l)))
        shapes.add(layers.GATPOLY, x, -poly_below, x + l, w + poly_above)
        x += l
        edges.append(x)
        x += inner[index] if index < fingers - 1 else end
    length = snap(x)
    shapes.add(layers.ACTIV, 0, 0, length, w)

    # diffusion columns between gate edges
    bounds = [0.0] + [edge for gate in shapes.gates for edge in gate] + [length]
    for column, window in enumerate(contacts):
        left, right = bounds[2 * column], bounds[2 * column + 1]
        centre = snap((left + right) / 2)
        if column == 0:
            centre = snap(right - r["Cnt_f"] - r["Cnt_a"] / 2)
        elif column == fingers:
            centre = snap(left + r["Cnt_f"] + r["Cnt_a"] / 2)
        shapes.columns.append(centre)
        span = parse_window(window, w, r)
        if span is None:
            continue
        if right - left < r["Cnt_a"] + (2 - (column in (0, fingers))) * r["Cnt_f"] - 1e-9:
            raise ValueError(f"diffusion column {column} is too short for a contact")
        bottoms = contact_rows(*span, r)
        half = r["Cnt_a"] / 2
        for bottom in bottoms:
            shapes.add(layers.CONT, centre - half, bottom, centre + half, bottom + r["Cnt_a"])
        shapes.add(layers.METAL1, centre - half, bottoms[0] - r["M1_c1"], centre + half, bottoms[-1] + r["Cnt_a"] + r["M1_c1"])

    # implant and well of a PMOS
    if polarity == "p":
        side, ends = r["pSD_c"], max(r["pSD_c"], r["pSD_i"])
        shapes.add(layers.PSD, -side, -ends, length + side, w + ends)
        shapes.add(layers.NWELL, -r["NW_c"], -r["NW_c"], length + r["NW_c"], w + r["NW_c"])
    return shapes


def mos(polarity, w, l, fingers, contacts=(), poly_below=None, poly_above=None, rules=None):
    """Plain finger set: every diffusion column contacted, gates at the contacted pitch."""
    r = rules or kit_rules()
    inner = snap(2 * r["Cnt_f"] + r["Cnt_a"])
    windows = list(contacts) or [""] * (fingers + 1)
    return finger_set(polarity, w, l, fingers, [inner] * (fingers - 1), windows, poly_below, poly_above, r)


def stack(polarity, w, l, devices, contacts=(), poly_below=None, poly_above=None, rules=None):
    """Series stack: devices gates on one activ, the inner diffusion uncontacted at Gat_b."""
    r = rules or kit_rules()
    ends = list(contacts) or ["", ""]
    if len(ends) != 2:
        raise ValueError("a stack takes two contact windows, one for each end")
    windows = [ends[0]] + ["-"] * (devices - 1) + [ends[1]]
    return finger_set(polarity, w, l, devices, [r["Gat_b"]] * (devices - 1), windows, poly_below, poly_above, r)


def transmission_gate(wn, wp, l, fingers, pitch, rules=None):
    """NMOS and PMOS finger sets on the same gate columns, their diffusion columns strapped in Metal1.

    pitch is the distance from the NMOS activ's bottom to the PMOS activ's
    bottom. The NMOS gates end Gat_c above their activ and the PMOS gates
    Gat_c below theirs, so the cell can tie each set to its own control.
    """
    r = rules or kit_rules()
    if pitch - wn < 2 * r["Gat_c"] + r["Gat_b"] - 1e-9:
        raise ValueError(f"pitch {pitch:g} leaves no Gat_b between the NMOS and PMOS gates")
    shapes = mos("n", wn, l, fingers, rules=r)
    upper = mos("p", wp, l, fingers, rules=r).moved(0, pitch)
    straps = [(layer, box) for layer, box in shapes.boxes + upper.boxes if layer == layers.METAL1]
    shapes.boxes += upper.boxes
    half = r["Cnt_a"] / 2
    for centre in shapes.columns:
        column = [box for layer, box in straps if abs((box[0] + box[2]) / 2 - centre) < 1e-6]
        shapes.add(layers.METAL1, centre - half, min(box[1] for box in column), centre + half, max(box[3] for box in column))
    return shapes


def finger_length(fingers, r=None, inner=None):
    r = r or kit_rules()
    end = snap(max(r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], r["Act_c"]))
    step = snap(2 * r["Cnt_f"] + r["Cnt_a"]) if inner is None else inner
    return snap(2 * end + fingers * r["Gat_a1"] + (fingers - 1) * step)


def window_below(height, top, r=None):
    """Window string for contacts from the finger's bottom up to a Metal1 ceiling."""
    r = r or kit_rules()
    return f"{r['Cnt_c']:g}:{snap_down(top - r['M1_c1']):g}"
