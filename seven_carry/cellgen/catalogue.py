# ------------------------------------------------------------------------------
# catalogue.py   candidate shapes of a placed cell and their pair rules
# ------------------------------------------------------------------------------
"""Every piece of layout that the router may use, for one placement.

Each element is a set of rectangles that is drawn whole when a net uses it,
and it joins the vertices it names. Pairs of elements are related once, from
their rectangles: a clash may never be drawn together, a merge only on one
net. Fixed elements (rails, gates) always carry their own net.
"""

import dataclasses
from collections import defaultdict

from .. import layers
from ..template import M2_OFFSET, M2_PITCH
from .columns import derive
from .geometry import CLASH, MERGE, NM, Rect, distance, layer_rules, nm, relation, union_area
from .netlist import SUPPLIES
from .placement import terminals



def activ_rows(device, t, r):
    """(bottom, top) in nm of a device's activ: NMOS against the gap, a PMOS as wide as its band
    across it, and a narrower PMOS as high as a drain contact allows while its gate keeps Gat_b
    from the poly row along the top of the band, so its contacts leave the through track free,
    its gate reaches down to the gap, and the top row passes over it."""
    if device.band == "n":
        return nm(t.nmos_top) - nm(device.w), nm(t.nmos_top)
    if nm(device.w) < nm(t.wp_max):
        top = min(nm(t.pmos_drain_ceiling + r["Cnt_c"]), nm(t.pmos_top + r["Gat_d"] - r["Gat_b"] - r["Gat_c"]))
        return top - nm(device.w), top
    return nm(t.pmos_bottom), nm(t.pmos_bottom) + nm(device.w)


def reaches_top_row(device, t, r):
    """True where a PMOS gate's cap reaches the poly row along the top of the band."""
    return device.band == "p" and activ_rows(device, t, r)[1] + nm(r["Gat_c"]) > nm(t.pmos_top + r["Gat_d"])


def clear_of(shape, boxes, space):
    """True where shape keeps space in nm from every (x1, y1, x2, y2) box."""
    return all(distance(shape, Rect(shape.layer, *box)) >= space for box in boxes)


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    kind: str
    shapes: tuple
    vertices: tuple
    nets: frozenset = None    # nets that may use it; None for any signal net
    cost: int = 0             # nm of wire
    track: int = None         # Metal2 track of a strap
    fixed: str = None         # net that always uses it


@dataclasses.dataclass(frozen=True)
class Contact:
    """Diffusion contacts of one column: the drawn window and its Metal1."""
    band: str
    lane: int
    window: tuple   # (low, high) in nm above the activ's bottom


class Catalogue:
    def __init__(self, netlist, placement, sites, template, rules):
        self.netlist, self.placement, self.sites = netlist, placement, sites
        self.t, self.r = template, rules
        self.width = nm(sites * template.site_width)
        self.columns = derive(rules, self.width)
        self.rules = layer_rules(rules)
        self.elements = {}
        self.alias = {}
        self.lines = []     # (layer, horizontal, low, high, [(name, rect)]) of each chain of segments
        self._devices()
        self._lanes()
        self._fixed()
        self._metal()
        self._contacts()
        self._poly()
        self._pins()
        self._relate()

    # ------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------

    def _devices(self):
        t, r = self.t, self.r
        self.gates = {"n": {}, "p": {}}       # lane: device
        self.diffusion = {"n": {}, "p": {}}   # lane: (net, activ bottom, activ top in nm, terminal vertex)
        self.activ = {}                       # device: (x1, y1, x2, y2) in nm
        for device in self.netlist.devices:
            lane, flip = self.placement.of(device.name)
            band = device.band
            if lane in self.gates[band]:
                raise ValueError(f"lane {lane} holds two gates in band {band}")
            self.gates[band][lane] = device
            bottom, top = activ_rows(device, t, r)
            if bottom < nm(t.nmos_bottom if band == "n" else t.pmos_bottom) or top > nm(t.nmos_top if band == "n" else t.pmos_top):
                raise ValueError(f"{device.name} is {device.w:g} um wide, more than its band holds")
            left, right = terminals(device, lane, flip)
            for side, net in ((lane - 1, left), (lane + 1, right)):
                held = self.diffusion[band].get(side)
                if held and held[0] != net:
                    raise ValueError(f"diffusion lane {side} of band {band} joins {held[0]} and {net}")
                self.diffusion[band][side] = (net, bottom, top, f"d{band}{side}")
            reach = nm(r["Cnt_a"] / 2 + r["Cnt_c"])
            self.activ[device.name] = (self.columns.x(lane - 1) - reach, bottom, self.columns.x(lane + 1) + reach, top)

        # Diffusion lanes one lane apart form one widened column of one net, whose single contact
        # may sit on either lane; two lanes of different nets that close cannot both be drawn
        for band in ("n", "p"):
            lanes = sorted(self.diffusion[band])
            for first, second in zip(lanes, lanes[1:]):
                if second != first + 1:
                    continue
                one, other = self.diffusion[band][first], self.diffusion[band][second]
                if one[0] != other[0] or one[1:3] != other[1:3]:
                    raise ValueError(f"diffusion lanes {first} and {second} of band {band} are too close for a break")
                self.diffusion[band][second] = (other[0], other[1], other[2], one[3])

    def _lanes(self):
        t, r = self.t, self.r
        half = nm(r["M1_a"] / 2)
        margin = nm(t.metal_margin)
        # Metal1 runs on the lanes and on one lane at each cell edge, outside the first
        # diffusion column; a pin or via on a Metal2 track joins the nearest lane, so no
        # wire is cut into pieces shorter than a lane pitch
        xs = {self.columns.x(k) for k in range(self.columns.lanes)} | {margin + half, self.width - margin - half}
        self.tracks = [nm(M2_OFFSET + M2_PITCH * k) for k in range(self.sites)]
        self.m1_lanes = sorted(x for x in xs if x - half >= margin and x + half <= self.width - margin)
        self.edge_lanes = {margin + half, self.width - margin - half} - {self.columns.x(k) for k in range(self.columns.lanes)}
        self.lane_index = {x: i for i, x in enumerate(self.m1_lanes)}
        self.signal_rows = [nm(y) for y in t.signal_tracks()]
        self.gate_row = (nm(t.gate_cont_bottom) + nm(t.gate_cont_top)) // 2
        self.rows = sorted(set(self.signal_rows) | {self.gate_row})

    def _chain(self, layer, horizontal, low, high, stops, name, vertex, kind, reach):
        """Segments of one line between consecutive stops, registered as a chain for the pair rules.

        The line runs along x between low and high in y where horizontal, and along y otherwise;
        each segment reaches past its stops by reach.
        """
        line = []
        for a, b in zip(stops, stops[1:]):
            if horizontal:
                shape = Rect(layer, a - reach, low, b + reach, high)
            else:
                shape = Rect(layer, low, a - reach, high, b + reach)
            element = Element(name(a, b), kind, (shape,), (vertex(a), vertex(b)), cost=b - a)
            self.add(element)
            line.append((element.name, shape))
        self.lines.append((layer, horizontal, low, high, line))

    def add(self, element):
        if element.name in self.elements:
            raise ValueError(f"element {element.name} is made twice")
        self.elements[element.name] = element

    def m1_vertex(self, x, y):
        return f"m{self.lane_index[x]}_{y}"

    def nearest_lane(self, x):
        return min((lane for lane in self.m1_lanes if lane not in self.edge_lanes), key=lambda lane: (abs(lane - x), lane))

    # ------------------------------------------------------------------
    # Fixed shapes
    # ------------------------------------------------------------------

    def _fixed(self):
        t, r = self.t, self.r
        half = nm(t.rail_width / 2)
        height = nm(t.row_height)
        self.add(Element("railVSS", "rail", (Rect(layers.METAL1, 0, -half, self.width, half),), ("railVSS",), fixed="VSS"))
        self.add(Element("railVDD", "rail", (Rect(layers.METAL1, 0, height - half, self.width, height + half),),
                         ("railVDD",), fixed="VDD"))
        length = nm(r["Gat_a"])
        self.caps = {}
        for band in ("n", "p"):
            for lane, device in sorted(self.gates[band].items()):
                x = self.columns.x(lane)
                _, bottom, _, top = self.activ[device.name]
                cap = nm(r["Gat_c"])
                gap_cap = self._gap_cap(device, top - bottom)
                # the cap covers its poly row of the gap, so a jog along the row meets the gate flush
                if band == "n":
                    gap_cap = max(gap_cap, nm(t.nmos_top + r["Gat_d"] + r["Gat_a"]) - top)
                else:
                    gap_cap = max(gap_cap, bottom - nm(t.pmos_bottom - r["Gat_d"] - r["Gat_a"]))
                self.caps[(band, lane)] = gap_cap
                if band == "n":
                    shape = Rect(layers.GATPOLY, x - length // 2, bottom - cap, x + length // 2, top + gap_cap)
                    vertex = f"pl{lane}"
                else:
                    # the gap-side cap is part of the gate, so a jog that meets it joins the gate
                    shape = Rect(layers.GATPOLY, x - length // 2, bottom - gap_cap, x + length // 2, top + cap)
                    vertex = f"gp{lane}"
                    self.alias[f"ph{lane}"] = vertex
                    if reaches_top_row(device, t, r):
                        self.alias[f"pt{lane}"] = vertex
                self.add(Element(f"g{device.name}", "gate", (shape,), (vertex,), fixed=device.gate))

    def _gap_cap(self, device, width):
        """End cap facing the gap, grown where bare Gat_c caps leave the gate under Gat_e."""
        r = self.r
        cap = nm(r["Gat_c"])
        needed = -(-round(r["Gat_e"] / device.l * 1e3) // 5) * 5 - width - cap
        return max(cap, needed)

    # ------------------------------------------------------------------
    # Metal1, Via1 and Metal2
    # ------------------------------------------------------------------

    def _metal(self):
        r = self.r
        half = nm(r["M1_a"] / 2)
        for y in self.rows:
            self._chain(layers.METAL1, True, y - half, y + half, self.m1_lanes,
                        lambda a, b: f"h{self.lane_index[a]}_{y}", lambda x: self.m1_vertex(x, y), "m1", half)
        for x in self.m1_lanes:
            self._chain(layers.METAL1, False, x - half, x + half, self.rows,
                        lambda a, b: f"v{self.lane_index[x]}_{a}", lambda y: self.m1_vertex(x, y), "m1", half)

        via = nm(r["V1_a"] / 2)
        m1_side, m1_end = via + nm(r["V1_c"]), via + nm(r["V1_c1"])
        # the table holds the Metal2 endcap of Via1 (M2.c1 of the deck) as Vn_c1
        m2_side, m2_end = max(nm(r["Mn_a"] / 2), via + nm(r["Mn_c"])), via + nm(r["Vn_c1"])
        area = round(r["Mn_d"] * NM * NM)
        for track, x in enumerate(self.tracks):
            lane = self.nearest_lane(x)
            for y in self.signal_rows:
                self.add(Element(f"via{track}_{y}", "via",
                                 (Rect(layers.VIA1, x - via, y - via, x + via, y + via),
                                  Rect(layers.METAL1, x - m1_side, y - m1_end, x + m1_side, y + m1_end),
                                  Rect(layers.METAL2, x - m2_side, y - m2_end, x + m2_side, y + m2_end)),
                                 (self.m1_vertex(lane, y), f"M{track}_{y}")))
            for i, low in enumerate(self.signal_rows):
                for high in self.signal_rows[i + 1:]:
                    y1, y2 = low - m2_end, high + m2_end
                    short = area // (2 * m2_side) - (y2 - y1)
                    if short > 0:
                        grow = -(-short // 10) * 5
                        y1, y2 = y1 - grow, y2 + grow
                    if y1 < 0 or y2 > nm(self.t.row_height):
                        continue
                    self.add(Element(f"s{track}_{low}_{high}", "m2",
                                     (Rect(layers.METAL2, x - m2_side, y1, x + m2_side, y2),),
                                     (f"M{track}_{low}", f"M{track}_{high}"), cost=high - low, track=track))

    # ------------------------------------------------------------------
    # Diffusion contacts
    # ------------------------------------------------------------------

    def _contacts(self):
        t, r = self.t, self.r
        size, space, enclosure = nm(r["Cnt_a"]), nm(r["Cnt_b"]), nm(r["Cnt_c"])
        cover, half = nm(r["M1_c1"]), nm(r["M1_a"] / 2)
        step = size + space
        height = nm(t.row_height)
        floor, ceiling = nm(t.nmos_drain_floor), nm(t.pmos_drain_ceiling)
        through_clear = nm(t.through_track) + half + nm(r["M1_b"]) + cover
        self.contacts = {}
        for band in ("n", "p"):
            for lane, (net, bottom, top, terminal) in sorted(self.diffusion[band].items()):
                x = self.columns.x(lane)
                low, high = bottom + enclosure, top - enclosure - size
                rail = {"n": "VSS", "p": "VDD"}[band] == net
                if not rail:
                    low = max(low, floor) if band == "n" else low
                    high = min(high, ceiling - size) if band == "p" else high
                if high < low:
                    continue
                starts = {low, high}
                if band == "p" and not rail and low <= through_clear <= high:
                    starts.add(through_clear)
                variants = set()
                for start in starts:
                    for count in range(1, 8):
                        # packed upward from the start, or downward when it is the highest start
                        if start == high and start != low:
                            bottoms = [start - k * step for k in range(count)]
                        else:
                            bottoms = [start + k * step for k in range(count)]
                        if min(bottoms) < low or max(bottoms) > high:
                            break
                        variants.add(tuple(sorted(bottoms)))
                for number, bottoms in enumerate(sorted(variants)):
                    y1, y2 = bottoms[0] - cover, bottoms[-1] + size + cover
                    if rail and band == "n":
                        y1 = 0
                    if rail and band == "p":
                        y2 = height
                    shapes = [Rect(layers.CONT, x - size // 2, b, x + size // 2, b + size) for b in bottoms]
                    shapes.append(Rect(layers.METAL1, x - half, y1, x + half, y2))
                    vertices = [terminal]
                    if x in self.lane_index:
                        vertices += [self.m1_vertex(x, y) for y in self.rows if y - half <= y2 and y + half >= y1]
                    if rail:
                        vertices.append(f"rail{net}")
                    name = f"dc{band}{lane}_{number}"
                    self.add(Element(name, "contact", tuple(shapes), tuple(vertices), nets=frozenset([net])))
                    self.contacts[name] = Contact(band, lane, (bottoms[0] - bottom, bottoms[-1] + size - bottom))

    # ------------------------------------------------------------------
    # Poly and gate contacts
    # ------------------------------------------------------------------

    def _poly(self):
        t, r = self.t, self.r
        length = nm(r["Gat_a"])
        half = length // 2
        low1 = nm(t.nmos_top + r["Gat_d"])
        high2 = nm(t.pmos_bottom - r["Gat_d"])
        top1 = nm(t.pmos_top + r["Gat_d"])
        rows = {"pl": (low1, low1 + length), "ph": (high2 - length, high2)}
        if top1 + length <= nm(t.row_height - r["Gat_b"] / 2):
            rows["pt"] = (top1, top1 + length)
        lanes = [k for k in range(self.columns.lanes)
                 if self.columns.x(k) - half >= nm(t.poly_margin) and self.columns.x(k) + half <= self.width - nm(t.poly_margin)]
        positions = {self.columns.x(k): k for k in lanes}
        for prefix, (y1, y2) in rows.items():
            self._chain(layers.GATPOLY, True, y1, y2, sorted(positions),
                        lambda a, b: f"{prefix}{positions[a]}_{positions[b]}",
                        lambda x: self.vertex(f"{prefix}{positions[x]}"), "poly", half)

        cont = nm(r["Cnt_a"])
        enclosure, cover = nm(r["Cnt_d"]), nm(r["M1_c1"])
        c1, c2 = nm(t.gate_cont_bottom), nm(t.gate_cont_top)
        for k in lanes:
            x = self.columns.x(k)
            nmos, pmos = self.gates["n"].get(k), self.gates["p"].get(k)
            y1 = nm(t.nmos_top) if nmos else low1
            y2 = nm(t.pmos_bottom) if pmos else high2
            vertices = [f"pl{k}", self.vertex(f"ph{k}")]
            element = Element(f"pv{k}", "poly", (Rect(layers.GATPOLY, x - half, y1, x + half, y2),), tuple(vertices),
                              cost=y2 - y1)
            self.add(element)
            self.lines.append((layers.GATPOLY, False, x - half, x + half, [(element.name, element.shapes[0])]))

            if x in self.lane_index:
                shapes = (Rect(layers.CONT, x - cont // 2, c1, x + cont // 2, c2),
                          Rect(layers.GATPOLY, x - cont // 2 - enclosure, c1 - enclosure, x + cont // 2 + enclosure, c2 + enclosure),
                          Rect(layers.METAL1, x - cont // 2, c1 - cover, x + cont // 2, c2 + cover))
                self.add(Element(f"pc{k}", "gatecontact", shapes, (f"pl{k}", self.m1_vertex(x, self.gate_row))))
                # the same contact with its Metal1 end caps to the sides, which keeps M1_b to a
                # wire on the through track above it
                sideways = shapes[:2] + (Rect(layers.METAL1, x - cont // 2 - cover, c1, x + cont // 2 + cover, c2),)
                self.add(Element(f"pch{k}", "gatecontact", sideways, (f"pl{k}", self.m1_vertex(x, self.gate_row))))
        self._field_poly(lanes, rows)

    def _field_poly(self, lanes, rows):
        """Poly and gate contacts off the gap's rows, wherever they keep clear of every activ.

        Poly runs along each signal track that lies inside a band, and along each lane
        between the poly rows, where it keeps Gat_d from the activ; a PMOS gate under
        the top row may rise to it on its own lane; a gate contact sits on the through
        track or a band's signal track at any lane where its cut keeps Cnt_e from the
        activ. So a gate may be reached from above or below a device narrower than its
        band.
        """
        t, r = self.t, self.r
        length = nm(r["Gat_a"])
        half = length // 2
        space = nm(r["Gat_b"])
        band_rows = [y for y in self.signal_rows
                     if all(y + half + space <= y1 or y - half - space >= y2 for y1, y2 in rows.values())]
        # a gate whose poly covers a band row on its lane is that row's vertex there
        for band in ("n", "p"):
            for lane, device in self.gates[band].items():
                gate = self.elements[f"g{device.name}"].shapes[0]
                for y in band_rows:
                    if gate.y1 <= y - half and gate.y2 >= y + half:
                        self.alias[f"py{y}_{lane}"] = f"pl{lane}" if band == "n" else f"gp{lane}"

        def clear(shape, space):
            return clear_of(shape, self.activ.values(), space)

        gat_d = nm(r["Gat_d"])
        xs = {k: self.columns.x(k) for k in lanes}
        self.columns_of = {x: k for k, x in xs.items()}
        for y in band_rows:
            runs, run = [], []
            for a, b in zip(lanes, lanes[1:]):
                shape = Rect(layers.GATPOLY, xs[a] - half, y - half, xs[b] + half, y + half)
                if clear(shape, gat_d):
                    run = run or [a]
                    run.append(b)
                else:
                    if run:
                        runs.append(run)
                    run = []
            if run:
                runs.append(run)
            for run in runs:
                self._chain(layers.GATPOLY, True, y - half, y + half, [xs[k] for k in run],
                            lambda a, b, y=y: f"py{y}_{self.columns_of[a]}_{self.columns_of[b]}",
                            lambda x, y=y: self.vertex(f"py{y}_{self.columns_of[x]}"), "poly", half)

        # along the lanes: between the band rows and the gap's rows, the gap itself excepted
        named = sorted([(y1 + half, rows_name) for rows_name, (y1, _) in rows.items()] +
                       [(y, None) for y in band_rows])
        def vertex(k, y, name):
            return self.vertex(f"{name}{k}" if name else f"py{y}_{k}")
        for k in lanes:
            x = xs[k]
            run = []
            for (ya, na), (yb, nb) in zip(named, named[1:]):
                shape = Rect(layers.GATPOLY, x - half, ya - half, x + half, yb + half)
                if (na, nb) != ("pl", "ph") and clear(shape, gat_d):
                    run = run or [(ya, na)]
                    run.append((yb, nb))
                else:
                    if len(run) > 1:
                        self._lane_chain(k, x, run, vertex)
                    run = []
            if len(run) > 1:
                self._lane_chain(k, x, run, vertex)

        cont = nm(r["Cnt_a"])
        enclosure, cover = nm(r["Cnt_d"]), nm(r["M1_c1"])
        cnt_e = nm(r["Cnt_e"])
        high = [(y, f"py{y}_") for y in band_rows] + [(nm(t.through_track), "ph")]
        for k in lanes:
            x = xs[k]
            if x not in self.lane_index:
                continue
            for y, prefix in high:
                cut = Rect(layers.CONT, x - cont // 2, y - cont // 2, x + cont // 2, y + cont // 2)
                pad = Rect(layers.GATPOLY, cut.x1 - enclosure, cut.y1 - enclosure, cut.x2 + enclosure, cut.y2 + enclosure)
                if not (clear(cut, cnt_e) and clear(pad, gat_d)):
                    continue
                vertices = (self.vertex(f"{prefix}{k}"), self.m1_vertex(x, y))
                self.add(Element(f"pc{k}_{y}", "gatecontact",
                                 (cut, pad, Rect(layers.METAL1, cut.x1, cut.y1 - cover, cut.x2, cut.y2 + cover)), vertices))
                self.add(Element(f"pch{k}_{y}", "gatecontact",
                                 (cut, pad, Rect(layers.METAL1, cut.x1 - cover, cut.y1, cut.x2 + cover, cut.y2)), vertices))

        # a PMOS gate under the top row may rise to it on its own lane
        if "pt" in rows:
            for lane, device in sorted(self.gates["p"].items()):
                gate = self.elements[f"g{device.name}"].shapes[0]
                shape = Rect(layers.GATPOLY, gate.x1, gate.y2, gate.x2, rows["pt"][1])
                if f"pt{lane}" in self.alias or lane not in lanes or not clear(shape, gat_d):
                    continue
                element = Element(f"pe{lane}", "poly", (shape,), (f"gp{lane}", f"pt{lane}"), cost=shape.height)
                self.add(element)
                self.lines.append((layers.GATPOLY, False, gate.x1, gate.x2, [(element.name, shape)]))

    def _lane_chain(self, k, x, run, vertex):
        half = nm(self.r["Gat_a"]) // 2
        index = {y: (y, name) for y, name in run}
        self._chain(layers.GATPOLY, False, x - half, x + half, [y for y, _ in run],
                    lambda a, b: f"pu{k}_{a}_{b}", lambda y: vertex(k, *index[y]), "poly", half)

    def vertex(self, name):
        return self.alias.get(name, name)

    # ------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------

    def _pins(self):
        r = self.r
        side = nm(r["V1_a"] / 2 + r["V1_c"])
        end = nm(r["V1_a"] / 2 + r["V1_c1"])
        self.clear_x = nm(r["Mn_a"] / 2 + r["Mn_b"])
        self.clear_y = nm(r["Mn_d"] / r["Mn_a"] / 2 + r["Mn_b"])
        for net in self.netlist.pins:
            for track, x in enumerate(self.tracks):
                lane = self.nearest_lane(x)
                for y in self.signal_rows:
                    self.add(Element(f"pin{net}_{track}_{y}", "pin",
                                     (Rect(layers.METAL1, x - side, y - end, x + side, y + end),),
                                     (self.m1_vertex(lane, y),), nets=frozenset([net]), track=track))

    # ------------------------------------------------------------------
    # Pairs
    # ------------------------------------------------------------------

    def _relate(self):
        """pairs[(a, b)]: CLASH, MERGE or the segments that must join a and b on one net, with a < b.

        Two shapes that face each other along a chain of segments, closer than
        the spacing, are legal together where that chain between them is drawn
        on their net and what they hold outside the chain keeps the spacing.
        """
        reach = max(rule.space for rule in self.rules.values())
        bucket = 1000
        index = defaultdict(list)
        for element in self.elements.values():
            for shape in element.shapes:
                for bx in range((shape.x1 - reach) // bucket, (shape.x2 + reach) // bucket + 1):
                    for by in range((shape.y1 - reach) // bucket, (shape.y2 + reach) // bucket + 1):
                        index[(shape.layer, bx, by)].append((element.name, shape))
        found = defaultdict(list)
        self.merges = defaultdict(lambda: defaultdict(set))
        seen = set()
        for (layer, _, _), entries in index.items():
            rule = self.rules[layer]
            for i, (a, shape_a) in enumerate(entries):
                for b, shape_b in entries[i + 1:]:
                    if a == b:
                        continue
                    if b < a:
                        a_, b_, sa, sb = b, a, shape_b, shape_a
                    else:
                        a_, b_, sa, sb = a, b, shape_a, shape_b
                    marker = (a_, b_, sa, sb)
                    if marker in seen:
                        continue
                    seen.add(marker)
                    kind = relation(sa, sb, rule)
                    if kind == CLASH:
                        bridge = self._bridge(sa, sb, rule)
                        found[(a_, b_)].append(CLASH if bridge is None else frozenset(bridge) - {a_, b_})
                    elif kind == MERGE:
                        found[(a_, b_)].append(MERGE)
                        self.merges[a_][layer].add(b_)
                        self.merges[b_][layer].add(a_)

        self.pairs = {}
        for key, kinds in found.items():
            if CLASH in kinds:
                self.pairs[key] = CLASH
                continue
            bridges = [kind for kind in kinds if kind != MERGE]
            self.pairs[key] = frozenset().union(*bridges) if bridges else MERGE

        # a pin's access point keeps its Metal2 clear zone from every strap on its track
        for pin in (e for e in self.elements.values() if e.kind == "pin"):
            shape = pin.shapes[0]
            x, y = (shape.x1 + shape.x2) // 2, (shape.y1 + shape.y2) // 2
            for strap in (e for e in self.elements.values() if e.kind == "m2" and e.track == pin.track):
                s = strap.shapes[0]
                if s.x1 < x + self.clear_x and s.x2 > x - self.clear_x and s.y1 < y + self.clear_y and s.y2 > y - self.clear_y:
                    self.pairs[tuple(sorted((pin.name, strap.name)))] = CLASH

    def _bridge(self, a, b, rule):
        """Segments of one chain that join shapes a and b legally, or None."""
        for layer, horizontal, low, high, line in self.lines:
            if layer != a.layer:
                continue
            if horizontal:
                if not (a.y1 < high and a.y2 > low and b.y1 < high and b.y2 > low):
                    continue
                left, right = (a, b) if a.x2 <= b.x1 else (b, a)
                start, end = left.x2, right.x1
                if start >= end:
                    continue
                span = [(name, s) for name, s in line if s.x1 < end and s.x2 > start]
                covered = sorted((s.x1, s.x2) for _, s in span)
                outside = lambda r: [(side, part) for side, part in
                                     enumerate((Rect(r.layer, r.x1, r.y1, r.x2, low), Rect(r.layer, r.x1, high, r.x2, r.y2)))
                                     if part.height > 0]
            else:
                if not (a.x1 < high and a.x2 > low and b.x1 < high and b.x2 > low):
                    continue
                left, right = (a, b) if a.y2 <= b.y1 else (b, a)
                start, end = left.y2, right.y1
                if start >= end:
                    continue
                span = [(name, s) for name, s in line if s.y1 < end and s.y2 > start]
                covered = sorted((s.y1, s.y2) for _, s in span)
                outside = lambda r: [(side, part) for side, part in
                                     enumerate((Rect(r.layer, r.x1, r.y1, low, r.y2), Rect(r.layer, high, r.y1, r.x2, r.y2)))
                                     if part.width > 0]
            reach = start
            for x1, x2 in covered:
                if x1 > reach:
                    break
                reach = max(reach, x2)
            if reach < end:
                continue
            # parts on opposite sides of the chain face each other only through it, which the
            # kit's deck does not count as a space (a probe of a pad, jog and cap 136 nm apart
            # across the jog passed Gat.b and M1.b); parts on one side form a notch
            if all(distance(p, q) >= rule.space for side, p in outside(left) for other, q in outside(right) if side == other):
                return [name for name, _ in span]
        return None

    def small(self, name, layer):
        """True where the element's own shapes on layer fall under the layer's area rule."""
        rule = self.rules[layer]
        shapes = [s for s in self.elements[name].shapes if s.layer == layer]
        return bool(shapes) and rule.area > 0 and union_area(shapes) < rule.area

    def area_partners(self, name, layer):
        """Elements that merge with name on layer and bring the pair over the layer's area rule."""
        rule = self.rules[layer]
        own = [s for s in self.elements[name].shapes if s.layer == layer]
        found = []
        for other in sorted(self.merges[name][layer]):
            if self.pairs.get(tuple(sorted((name, other)))) == CLASH:
                continue
            theirs = [s for s in self.elements[other].shapes if s.layer == layer]
            if union_area(own + theirs) >= rule.area:
                found.append(other)
        return found

    def area_pairs(self, name, layer):
        """Pairs of elements that merge with name, or with name and each other, and bring the three
        over the layer's area rule where neither alone does, such as the next segments of a chain."""
        rule = self.rules[layer]
        singles = set(self.area_partners(name, layer))
        shapes = lambda element: [s for s in self.elements[element].shapes if s.layer == layer]
        legal = lambda a, b: self.pairs.get(tuple(sorted((a, b)))) != CLASH
        own = shapes(name)
        near = [p for p in sorted(self.merges[name][layer]) if p not in singles and legal(name, p)]
        found = set()
        for p in near:
            for q in sorted((self.merges[p][layer] | self.merges[name][layer]) - {name, p}):
                if q in singles or not legal(name, q) or not legal(p, q):
                    continue
                pair = frozenset((p, q))
                if pair in found:
                    continue
                if union_area(own + shapes(p) + shapes(q)) >= rule.area:
                    found.add(pair)
        return sorted(tuple(sorted(pair)) for pair in found)

    # ------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------

    def terminals(self):
        """{net: [vertex, ...]} of every net, first vertex the root."""
        found = defaultdict(list)
        for net in SUPPLIES:
            found[net].append(f"rail{net}")
        for band in ("n", "p"):
            for lane, device in sorted(self.gates[band].items()):
                vertex = f"pl{lane}" if band == "n" else f"gp{lane}"
                if vertex not in found[device.gate]:
                    found[device.gate].append(vertex)
            for lane, (net, _, _, terminal) in sorted(self.diffusion[band].items()):
                if terminal not in found[net]:
                    found[net].append(terminal)
        return dict(found)
