# ------------------------------------------------------------------------------
# islands.py   row cells placed by islands and wired by the grid router
# ------------------------------------------------------------------------------
"""A cell from a table of islands: devices of one activ in a row of columns.

The cell scripts give the widths, the gate net of every device, the islands,
the pins and the router seed; this module draws the devices and turns the
router's result into shapes.
"""

import dataclasses

import klayout.db as db

from . import layers
from .layout import RowCell, um
from .route import METAL, METAL2, POLY, Grid, Router
from .template import snap

SUPPLIES = ("VSS", "VDD")

# Metal2 of the jumpers, which the LEF covers with an OBS
M2_WIDTH = 0.20
M2_SPACE = 0.21

# Metal2 clear zone around a pin's access point: a 0.29 um via landing, the
# block router's minimum-area patch (0.72 um long) and M2_SPACE to a jumper
PIN_CLEAR_X = 0.50
PIN_CLEAR_Y = 0.72
PITCH = 0.17
X0 = 0.17
Y0 = 0.19
ROWS = 16


@dataclasses.dataclass(frozen=True)
class Spec:
    """What a cell script gives: see the islands format of Plan.island."""
    name: str
    widths: dict        # device: W in um
    gates: dict         # device: gate net
    nmos: list          # (first column, tokens)
    pmos: list
    pins: list          # (net, x, y) at a crossing of a Metal2 and a Metal1 track
    labels: tuple       # inner nets labelled for the probes
    seed: int = 2
    cost_metal2: float = 10.0


# ------------------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------------------

def region(boxes):
    reg = db.Region()
    for x1, y1, x2, y2 in boxes:
        reg.insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    return reg.merged()


def square(x, y, half):
    return (snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def distance(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return (dx * dx + dy * dy) ** 0.5


def inside(reg, box):
    probe = region([box])
    return (probe - reg).is_empty()


class Plan:
    """Devices, diffusion columns and gate columns of the placement."""

    def __init__(self, c, spec):
        self.c, self.spec = c, spec
        self.activ = []
        self.gates = []  # (x, net, y1, y2)
        self.diffusions = []  # (x, net, polarity)
        for polarity, islands in (("n", spec.nmos), ("p", spec.pmos)):
            for start, text in islands:
                self.island(polarity, start, text.split())

    def column_x(self, column):
        return snap(X0 + PITCH * column)

    def band(self, polarity, width):
        t = self.c.t
        if polarity == "n":
            return t.nmos_bottom, snap(t.nmos_bottom + width)
        top = t.pmos_top if width >= 0.38 else snap(2.40 + 0.15)
        return snap(top - width), top

    def island(self, polarity, start, tokens):
        """One activ from its first column and tokens.

        A token is a contacted diffusion (its net), a device (its gate), "~"
        for the uncontacted node inside a series stack, or a run of "+", each
        of which adds two empty columns. Contacted diffusions and gates
        alternate two columns apart; the gates of a stack sit two columns apart.
        """
        column = start
        previous = None
        gates = []  # (x, y1, y2)
        count = len(self.diffusions)
        for token in tokens:
            if set(token) == {"+"}:
                column += 2 * len(token)
            elif token in self.spec.widths:
                if previous is not None:
                    column += 2
                width = self.spec.widths[token]
                y1, y2 = self.band(polarity, width)
                xg = self.column_x(column)
                self.c.device("MOS", snap(xg - 0.405), y1, polarity=polarity, w=width, fingers=1, contacts="-,-")
                self.gates.append((xg, self.spec.gates[token], snap(y1 - self.c.r["Gat_c"]), snap(y2 + self.c.r["Gat_c"])))
                gates.append((xg, y1, y2))
                previous = "gate"
            elif token == "~":
                previous = "stack"
            else:
                if previous is not None:
                    column += 2
                self.diffusions.append((self.column_x(column), token, polarity))
                previous = "diffusion"
        # activ of every gate, the diffusion between neighbours at the lower
        # height of the two, and out to the end contacts
        for x, y1, y2 in gates:
            self.activ.append((snap(x - 0.405), y1, snap(x + 0.405), y2))
        for (xa, a1, a2), (xb, b1, b2) in zip(gates, gates[1:]):
            self.activ.append((xa, max(a1, b1), xb, min(a2, b2)))
        reach = self.c.r["Cnt_a"] / 2 + self.c.r["Cnt_c"]
        ends = [x for x, _, p in self.diffusions[count:]]
        first_x, first_y1, first_y2 = gates[0]
        last_x, last_y1, last_y2 = gates[-1]
        self.activ.append((snap(min(ends[0], first_x - 0.34) - reach), first_y1, first_x, first_y2))
        self.activ.append((last_x, last_y1, snap(max(ends[-1], last_x + 0.34) + reach), last_y2))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def draw(spec):
    """The cell of spec, placed as its islands say and wired by the grid router."""
    c = RowCell(spec.name)
    t, r = c.t, c.r
    c.frame()
    plan = Plan(c, spec)
    for box in plan.activ:
        c.box(layers.ACTIV, *box)
    activ = region(plan.activ)

    # grid and its validity
    nx = int((c.width - X0 - 0.17) / PITCH + 1e-6) + 1
    g = Grid(X0, nx, Y0, ROWS, PITCH)
    rail_low = t.rail_inner_vss + r["M1_b"] + r["M1_a"] / 2
    rail_high = t.rail_inner_vdd - r["M1_b"] - r["M1_a"] / 2
    poly_keepout = activ.sized(um(r["Gat_d"] + r["Gat_a"] / 2))
    via_keepout = activ.sized(um(r["Cnt_e"] + r["Cnt_a"] / 2))
    edge = r["Gat_b"] / 2 + r["Gat_a"] / 2
    for j in range(ROWS):
        y = g.y(j)
        for i in range(nx):
            k = g.index(i, j)
            x = g.x(i)
            point = db.Region(db.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1))
            metal = rail_low - 1e-6 <= y <= rail_high + 1e-6
            poly = edge - 1e-6 <= y <= t.row_height - edge + 1e-6 and x >= edge - 1e-6 and x <= c.width - edge + 1e-6
            poly = poly and (point & poly_keepout).is_empty()
            g.valid[METAL][k] = metal
            g.valid[POLY][k] = poly
            g.via_ok[k] = metal and poly and (point & via_keepout).is_empty()
            m2_edge = M2_WIDTH / 2 + M2_SPACE / 2
            g.valid[METAL2][k] = m2_edge - 1e-6 <= y <= t.row_height - m2_edge + 1e-6 and m2_edge - 1e-6 <= x <= c.width - m2_edge + 1e-6
            g.via1_ok[k] = metal and g.valid[METAL2][k]

    # Metal2 kept clear around each pin's access point, so the block router can
    # drop a Via1 there and grow its landing to the Metal2 minimum area
    for k in range(g.size):
        i, j = g.coords(k)
        for _, x, y in spec.pins:
            if abs(g.x(i) - x) < PIN_CLEAR_X - 1e-6 and abs(g.y(j) - y) < PIN_CLEAR_Y - 1e-6:
                g.valid[METAL2][k] = False
                g.via1_ok[k] = False

    for i in range(nx):
        for j in range(ROWS):
            y = g.y(j)
            # a cap 0.05 um past a contact on the first or last row keeps M1_b to the rail
            if rail_low - PITCH - 1e-6 <= y < rail_low - 1e-6 or rail_high + 1e-6 < y <= rail_high + PITCH + 1e-6:
                g.short_cap.add(g.index(i, j))
    router = Router(g, cost_metal2=spec.cost_metal2)

    def keep_clear(net, layer, box):
        """Block the nodes where another net's wire or via would come too close to a fixed shape."""
        wire, big = (r["M1_a"] / 2, r["M1_a"] / 2) if layer == METAL else (r["Gat_a"] / 2, r["Cnt_a"] / 2 + r["Cnt_d"])
        space = r["M1_b"] if layer == METAL else r["Gat_b"]
        near, near_big, over = [], [], []
        for k in range(g.size):
            i, j = g.coords(k)
            x, y = g.x(i), g.y(j)
            d = distance(box, square(x, y, wire))
            if d < space - 1e-6:
                near.append(k)
            if d <= 0:
                over.append(k)
            if distance(box, square(x, y, big)) < space - 1e-6:
                near_big.append(k)
        g.block(net, layer, near)
        g.block(net, layer, near_big, big=True)
        return over

    # gate columns: fixed poly, allowed only to their own net
    gate_terminals = {}
    for xg, net, y1, y2 in plan.gates:
        box = (snap(xg - r["Gat_a"] / 2), y1, snap(xg + r["Gat_a"] / 2), y2)
        nodes = [k for k in keep_clear(net, POLY, box) if g.coords(k)[0] == g.column(xg)]
        for k in nodes:
            g.own[(POLY, k)] = net
        gate_terminals.setdefault(net, []).append([(POLY, k, "wire") for k in nodes])

    # supply contacts straight to the rails
    for x, net, polarity in plan.diffusions:
        if net not in SUPPLIES:
            continue
        half = r["Cnt_a"] / 2
        column = [b for b in plan.activ if b[0] < x < b[2]]
        if polarity == "n":
            low = min(b[1] for b in column) + r["Cnt_c"]
            cont = (snap(x - half), low, snap(x + half), snap(low + r["Cnt_a"]))
            metal = (snap(x - half - r["M1_c1"]), 0, snap(x + half + r["M1_c1"]), cont[3])
        else:
            high = max(b[3] for b in column) - r["Cnt_c"]
            cont = (snap(x - half), snap(high - r["Cnt_a"]), snap(x + half), high)
            metal = (snap(x - half - r["M1_c1"]), cont[1], snap(x + half + r["M1_c1"]), t.row_height)
        c.box(layers.CONT, *cont)
        c.box(layers.METAL1, *metal)
        keep_clear(net, METAL, metal)

    # pins: Metal1 patches over a via's reach
    pin_terminals = {}
    pin_boxes = {}
    for net, x, y in spec.pins:
        box = c.via_reach(x, y)
        pin_boxes[net] = box
        nodes = [k for k in keep_clear(net, METAL, box) if g.valid[METAL][k]]
        pin_terminals[net] = [[(METAL, k, "wire") for k in nodes]]

    # diffusion terminals: contact candidates down the column
    diffusion_terminals = {}
    for x, net, polarity in plan.diffusions:
        if net in SUPPLIES:
            continue
        i = g.column(x)
        candidates = []
        for j in range(ROWS):
            k = g.index(i, j)
            own_band = (g.y(j) < t.well_edge) == (polarity == "n")
            if own_band and g.valid[METAL][k] and inside(activ, square(x, g.y(j), r["Cnt_a"] / 2 + r["Cnt_c"])):
                candidates.append((METAL, k, "contact"))
        diffusion_terminals.setdefault(net, []).append(candidates)

    nets = set(gate_terminals) | set(diffusion_terminals) | set(pin_terminals)
    for net in sorted(nets):
        terminals = gate_terminals.get(net, []) + diffusion_terminals.get(net, []) + pin_terminals.get(net, [])
        router.add_net(net, terminals)
    router.run(seed=spec.seed)

    # shapes of the routes
    for net, route in sorted(router.routes.items()):
        metal, poly, conts, metal2, vias1 = [pin_boxes[net]] if net in pin_boxes else [], [], [], [], []
        for layer, keep in ((METAL, metal), (POLY, poly), (METAL2, metal2)):
            half = {METAL: r["M1_a"], POLY: r["Gat_a"], METAL2: M2_WIDTH}[layer] / 2
            nodes = set(route.nodes[layer])
            for k in nodes:
                i, j = g.coords(k)
                keep.append(square(g.x(i), g.y(j), half))
            for a, b in route.edges[layer]:
                (ia, ja), (ib, jb) = g.coords(a), g.coords(b)
                keep.append((snap(min(g.x(ia), g.x(ib)) - half), snap(min(g.y(ja), g.y(jb)) - half),
                             snap(max(g.x(ia), g.x(ib)) + half), snap(max(g.y(ja), g.y(jb)) + half)))
        for k, m in route.caps:
            (i, j), (ii, jj) = g.coords(k), g.coords(m)
            x, y = g.x(i), g.y(j)
            dx, dy = ii - i, jj - j
            reach = r["Cnt_a"] / 2 + r["M1_c1"]
            half = r["M1_a"] / 2
            metal.append((snap(x - (reach if dx < 0 else half)), snap(y - (reach if dy < 0 else half)),
                          snap(x + (reach if dx > 0 else half)), snap(y + (reach if dy > 0 else half))))
        for k in route.vias | route.contacts:
            i, j = g.coords(k)
            x, y = g.x(i), g.y(j)
            conts.append(square(x, y, r["Cnt_a"] / 2))
            if k in route.vias:
                poly.append(square(x, y, r["Cnt_a"] / 2 + r["Cnt_d"]))
        for k in route.via1s:
            i, j = g.coords(k)
            x, y = g.x(i), g.y(j)
            vias1.append(square(x, y, r["V1_a"] / 2))
            # end caps left and right, so the landing stays clear of the rails on the outer rows
            landing = (snap(x - r["V1_a"] / 2 - r["V1_c1"]), snap(y - r["V1_a"] / 2 - r["V1_c"]),
                       snap(x + r["V1_a"] / 2 + r["V1_c1"]), snap(y + r["V1_a"] / 2 + r["V1_c"]))
            metal.append(landing)
            metal2.append((landing[0], snap(y - M2_WIDTH / 2), landing[2], snap(y + M2_WIDTH / 2)))
        for box in vias1:
            c.box(layers.VIA1, *box)
        for layer, boxes, gap in ((layers.METAL1, metal, r["M1_b"]), (layers.GATPOLY, poly, r["Gat_b"]), (layers.METAL2, metal2, M2_SPACE)):
            shapes = region(boxes).sized(um(gap / 2)).sized(-um(gap / 2))
            c.cell.shapes(c.layout.layer(*layer)).insert(shapes)
        for box in conts:
            c.box(layers.CONT, *box)

    for net, x, y in spec.pins:
        box = pin_boxes[net]
        c.pin(net, *box, at=(x, y))

    # a neck inside one polygon is one net's own, so it is filled out to the minimum width
    for layer, width in ((layers.METAL1, r["M1_a"]), (layers.METAL2, M2_WIDTH), (layers.GATPOLY, r["Gat_a"])):
        shapes = c.cell.shapes(c.layout.layer(*layer))
        for pair in db.Region(shapes).merged().width_check(um(width)).each():
            box = pair.bbox()
            grow_x = max(0, um(width) + 10 - box.width()) // 2
            grow_y = max(0, um(width) + 10 - box.height()) // 2
            box = box.enlarged(grow_x, grow_y)
            shapes.insert(db.Box(box.left // 5 * 5, box.bottom // 5 * 5, -(-box.right // 5) * 5, -(-box.top // 5) * 5))

    # a contact under a Via1 with no wire of its own is under the Metal1 area;
    # its bounding box is filled where that keeps M1_b to every other piece
    shapes = c.cell.shapes(c.layout.layer(*layers.METAL1))
    metal = db.Region(shapes).merged()
    for piece in metal.each():
        if piece.area() >= um(r["M1_d"]) * um(1):
            continue
        box = db.Region(piece.bbox())
        others = metal - db.Region(piece)
        if box.area() < um(r["M1_d"]) * um(1) or not others.interacting(box.sized(um(r["M1_b"]) - 1)).is_empty():
            raise RuntimeError(f"Metal1 piece at {piece.bbox()} is under M1_d and cannot grow to its bounding box")
        shapes.insert(box)

    for net in spec.labels:
        route = router.routes[net]
        k = min(route.nodes[METAL])
        i, j = g.coords(k)
        c.label(net, g.x(i), g.y(j))
    return c

