# ------------------------------------------------------------------------------
# devices.py   shapes of the MOS finger sets behind the PCells
# ------------------------------------------------------------------------------
"""Boxes of a finger set, in um, with the activ's lower left corner at (0, 0)."""

import dataclasses
import math

from .. import layers
from ..rules import rules as kit_rules
from ..template import snap, snap_down, snap_up


@dataclasses.dataclass
class Shapes:
    boxes: list = dataclasses.field(default_factory=list)  # (layer, (x1, y1, x2, y2))
    columns: list = dataclasses.field(default_factory=list)  # x centre of each diffusion column
    gates: list = dataclasses.field(default_factory=list)  # (x1, x2) of each gate
    handles: dict = dataclasses.field(default_factory=dict)  # name: x centres or (x1, x2) ranges

    def add(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, (snap(x1), snap(y1), snap(x2), snap(y2))))

    def moved(self, dx, dy):
        def shift(value):
            return tuple(snap(x + dx) for x in value) if isinstance(value, tuple) else snap(value + dx)

        moved = Shapes([], [shift(x) for x in self.columns], [shift(gate) for gate in self.gates],
                       {name: [shift(value) for value in values] for name, values in self.handles.items()})
        for layer, (x1, y1, x2, y2) in self.boxes:
            moved.add(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        return moved

    def extend(self, other):
        self.boxes += other.boxes
        self.columns += other.columns
        self.gates += other.gates
        for name, values in other.handles.items():
            self.handles.setdefault(name, []).extend(values)


def parse_window(text, height, r):
    """A contact window 'low:high' in um above the activ's bottom; '' is the whole finger, '-' none."""
    text = (text or "").strip()
    if text == "-":
        return None
    if not text:
        if height - 2 * r["Cnt_c"] < r["Cnt_a"] - 1e-9:
            raise ValueError(f"a finger {height:g} um wide is too narrow for a contact")
        return (r["Cnt_c"], height - r["Cnt_c"])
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
    poly_below, poly_above = gate_ends(polarity, w, l, poly_below, poly_above, r)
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


def gate_ends(polarity, w, l, poly_below, poly_above, r):
    """Poly past the activ below and above, Gat_c where not given.

    A narrow gate with bare Gat_c end caps falls below the Gat_e area (W of
    0.30 um at the minimum L does), so a default end grows, the one facing
    the gap between the bands first, because the gate contact goes there.
    """
    below = r["Gat_c"] if poly_below is None else poly_below
    above = r["Gat_c"] if poly_above is None else poly_above
    short = r["Gat_e"] / l - (w + below + above)
    if short > 1e-9:
        if polarity == "p" and poly_below is None:
            below = snap_up(below + short)
        elif poly_above is None:
            above = snap_up(above + short)
        elif poly_below is None:
            below = snap_up(below + short)
    return below, above


def mos(polarity, w, l, fingers, contacts=(), poly_below=None, poly_above=None, rules=None):
    """Plain finger set: every diffusion column contacted, gates at the contacted pitch."""
    r = rules or kit_rules()
    inner = snap(2 * r["Cnt_f"] + r["Cnt_a"])
    windows = list(contacts) or [""] * (fingers + 1)
    return finger_set(polarity, w, l, fingers, [inner] * (fingers - 1), windows, poly_below, poly_above, r)


def stack(polarity, w, l, devices, contacts=(), poly_below=None, poly_above=None, rules=None, inner=None):
    """Series stack: devices gates on one activ, the inner diffusion uncontacted at Gat_b.

    inner widens the uncontacted diffusion between gates.
    """
    r = rules or kit_rules()
    ends = list(contacts) or ["", ""]
    if len(ends) != 2:
        raise ValueError("a stack takes two contact windows, one for each end")
    if devices < 1:
        raise ValueError("a stack needs at least one device")
    inner = r["Gat_b"] if inner is None else snap(inner)
    if inner < r["Gat_b"] - 1e-9:
        raise ValueError(f"inner diffusion {inner:g} is below Gat_b")
    windows = [ends[0]] + ["-"] * (devices - 1) + [ends[1]]
    return finger_set(polarity, w, l, devices, [inner] * (devices - 1), windows, poly_below, poly_above, r)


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


def crossed_load(w, l, fingers, drains="", sources="", poly_below=None, poly_above=None, cross=False, rules=None):
    """Two PMOS of fingers each on one activ around the shared VDD source, for a cross-coupled load.

    Handles: gates_left and gates_right hold each device's gate (x1, x2), drains_left (P) and drains_right (PN)
    its drain column centres, sources the VDD columns. cross (one finger only) wires each gate to the other
    device's drain in poly and Metal1 below the activ, down to cross_levels()[2], and leaves VDD to the cell.
    """
    r = rules or kit_rules()
    if fingers < 1:
        raise ValueError("a cross-coupled load needs at least one finger per device")
    if "-" in (drains.strip(), sources.strip()):
        raise ValueError("every diffusion column of a cross-coupled load needs contacts")
    if cross and fingers != 1:
        raise ValueError("the drawn cross takes one finger per device")
    if cross and poly_below is not None:
        raise ValueError("the drawn cross sets the poly below the activ itself")

    roles = []
    for column in range(2 * fingers + 1):
        if (fingers - column) % 2 == 0:
            roles.append("sources")
        else:
            roles.append("drains_left" if column < fingers else "drains_right")
    windows = [sources if role == "sources" else drains for role in roles]
    shapes = mos("p", w, l, 2 * fingers, windows, poly_below, poly_above, r)

    shapes.handles = {"gates_left": shapes.gates[:fingers], "gates_right": shapes.gates[fingers:]}
    for role, centre in zip(roles, shapes.columns):
        shapes.handles.setdefault(role, []).append(centre)
    if cross:
        draw_cross(shapes, r)
    return shapes


def cross_levels(r=None):
    """Tops of the right gate's contact and of the left gate's poly jog below the activ, and the lowest poly.

    The right gate's contact keeps Cnt_e and its pad Gat_d from the activ, and
    its wire, which runs under the VDD column, keeps M1_b from that column's
    Metal1. The left gate's jog and contact pad sit Gat_b under that pad.
    """
    r = r or kit_rules()
    contact_top = -snap_up(max(r["Cnt_e"], r["Gat_d"] + r["Cnt_d"], r["M1_b"] + r["M1_c1"] - r["Cnt_c"]))
    jog_top = snap(contact_top - r["Cnt_a"] - r["Cnt_d"] - r["Gat_b"])
    lowest = snap(jog_top - 2 * r["Cnt_d"] - r["Cnt_a"])
    return contact_top, jog_top, lowest


def draw_cross(shapes, r):
    """Right gate to the left drain in Metal1 over the left gate's poly, which runs under it to the right drain."""
    (left_gate,), (right_gate,) = shapes.handles["gates_left"], shapes.handles["gates_right"]
    (p_drain,), (pn_drain,) = shapes.handles["drains_left"], shapes.handles["drains_right"]
    half, cap = r["Cnt_a"] / 2, r["M1_c1"]
    strips = {round((box[0] + box[2]) / 2, 6): box for layer, box in shapes.boxes if layer == layers.METAL1}
    contact_top, jog_top, _ = cross_levels(r)

    # right gate to P
    centre = (right_gate[0] + right_gate[1]) / 2
    low = contact_top - r["Cnt_a"]
    shapes.add(layers.CONT, centre - half, low, centre + half, contact_top)
    shapes.add(layers.GATPOLY, centre - half - r["Cnt_d"], low - r["Cnt_d"], centre + half + r["Cnt_d"], contact_top + r["Cnt_d"])
    wire_end = centre + half + cap
    shapes.add(layers.METAL1, p_drain - half, low, wire_end, contact_top)
    shapes.add(layers.METAL1, p_drain - half, low, p_drain + half, strips[p_drain][3])

    # left gate to PN, its poly under the right gate's pad
    across = wire_end + r["M1_b"] + half
    shapes.add(layers.GATPOLY, left_gate[0], jog_top - r["Gat_a"], left_gate[1], 0)
    shapes.add(layers.GATPOLY, left_gate[0], jog_top - r["Gat_a"], across, jog_top)
    top = jog_top - r["Cnt_d"]
    shapes.add(layers.CONT, across - half, top - r["Cnt_a"], across + half, top)
    shapes.add(layers.GATPOLY, across - half - r["Cnt_d"], top - r["Cnt_a"] - r["Cnt_d"], across + half + r["Cnt_d"], jog_top)
    strip = strips[pn_drain]
    shapes.add(layers.METAL1, across - half, top - r["Cnt_a"] - cap, across + half, strip[3])
    shapes.add(layers.METAL1, pn_drain - half, strip[1], across + half, strip[3])


def mirror_pair(wn, wp, l, devices, pitch, n_contacts=(), p_contacts=(), inner=None, rules=None):
    """Matched NMOS and PMOS series stacks on common gates that run across the gap between them.

    pitch is the distance from the NMOS activ's bottom to the PMOS activ's
    bottom. ends holds the centres of the two contacted end columns, shared
    by both stacks.
    """
    r = rules or kit_rules()
    if devices < 1:
        raise ValueError("a mirror pair needs at least one device in each stack")
    pitch = snap(pitch)
    well = r["NW_c"] + r["NW_d"]
    implant = max(r["pSD_c"], r["pSD_i"]) + r["pSD_j"]
    if pitch - wn < max(well, implant) - 1e-9:
        raise ValueError(f"pitch {pitch:g} leaves less than {max(well, implant):g} between the NMOS and PMOS activ")

    shapes = stack("n", wn, l, devices, n_contacts, None, snap(pitch - wn), r, inner)
    upper = stack("p", wp, l, devices, p_contacts, 0, None, r, inner).moved(0, pitch)
    shapes.boxes += upper.boxes
    shapes.handles = {"ends": [shapes.columns[0], shapes.columns[-1]]}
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
