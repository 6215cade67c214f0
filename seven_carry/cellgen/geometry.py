# ------------------------------------------------------------------------------
# geometry.py   rectangles, spacing and merging of candidate shapes
# ------------------------------------------------------------------------------
"""Shapes of the model in integer nanometres, and the pair rules between them.

Two shapes on one layer either merge into one legal polygon (they overlap or
abut over at least the layer's width), or keep the layer's spacing. Every
other pair, touching at a corner or over less than the width, or closer than
the spacing without touching, is illegal whatever the nets.
"""

import dataclasses
import math

from .. import layers

NM = 1000


def nm(value):
    return int(round(value * NM))


@dataclasses.dataclass(frozen=True, order=True)
class Rect:
    layer: tuple
    x1: int
    y1: int
    x2: int
    y2: int

    @classmethod
    def um(cls, layer, x1, y1, x2, y2):
        return cls(layer, nm(x1), nm(y1), nm(x2), nm(y2))

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def area(self):
        return self.width * self.height

    def microns(self):
        return tuple(value / NM for value in (self.x1, self.y1, self.x2, self.y2))


# ------------------------------------------------------------------------------
# Layer rules
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class LayerRule:
    width: int
    space: int
    area: int          # nm2, 0 where the layer has no area rule
    cut: bool = False  # cuts never merge unless they are the same cut


def layer_rules(r):
    """Width, spacing and area of every layer that the model draws, from the kit's rules."""
    return {
        layers.GATPOLY: LayerRule(nm(r["Gat_a"]), nm(r["Gat_b"]), round(r["Gat_e"] * NM * NM)),
        layers.CONT: LayerRule(nm(r["Cnt_a"]), nm(r["Cnt_b"]), 0, cut=True),
        layers.METAL1: LayerRule(nm(r["M1_a"]), nm(r["M1_b"]), round(r["M1_d"] * NM * NM)),
        layers.VIA1: LayerRule(nm(r["V1_a"]), nm(r["V1_b"]), 0, cut=True),
        layers.METAL2: LayerRule(nm(r["Mn_a"]), nm(r["Mn_b"]), round(r["Mn_d"] * NM * NM)),
    }


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------

MERGE, CLEAR, CLASH = "merge", "clear", "clash"


def distance(a, b):
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(a.x1 - b.x2, b.x1 - a.x2, 0)
    dy = max(a.y1 - b.y2, b.y1 - a.y2, 0)
    return math.hypot(dx, dy)


def relation(a, b, rule):
    """MERGE, CLEAR or CLASH for two shapes on one layer."""
    if a.layer != b.layer:
        return CLEAR
    if rule.cut:
        if (a.x1, a.y1, a.x2, a.y2) == (b.x1, b.y1, b.x2, b.y2):
            return MERGE
        return CLEAR if distance(a, b) >= rule.space else CLASH
    overlap_x = min(a.x2, b.x2) - max(a.x1, b.x1)
    overlap_y = min(a.y2, b.y2) - max(a.y1, b.y1)
    if overlap_x >= 0 and overlap_y >= 0:
        # touching or overlapping: legal where they meet over the layer's width,
        # and a neck where they meet at a corner
        return MERGE if max(overlap_x, overlap_y) >= rule.width else CLASH
    return CLEAR if distance(a, b) >= rule.space else CLASH


def union_area(shapes):
    """Area of the union of rectangles on one layer, in nm2."""
    xs = sorted({x for shape in shapes for x in (shape.x1, shape.x2)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((shape.y1, shape.y2) for shape in shapes if shape.x1 <= left and shape.x2 >= right)
        covered, top = 0, None
        for y1, y2 in spans:
            if top is None or y1 > top:
                covered += y2 - y1
                top = y2
            elif y2 > top:
                covered += y2 - top
                top = y2
        total += covered * (right - left)
    return total
