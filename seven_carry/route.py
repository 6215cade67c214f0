# ------------------------------------------------------------------------------
# route.py   grid router for Metal1 and GatPoly inside a cell
# ------------------------------------------------------------------------------
"""Negotiated-congestion maze router on a square grid of two layers.

Layer 0 is Metal1 and layer 1 is GatPoly; a via is a contact with a poly pad.
Nodes of different nets keep a halo in Chebyshev steps: one step between
two wires, and on poly two steps from a via's pad. A via or a diffusion
contact gets its Metal1 end caps from its own wire or from a cap node added
on a free side; one that gets neither counts as a conflict. The cell script
turns the result into shapes.
"""

import heapq
import itertools
import random

METAL, POLY, METAL2 = 0, 1, 2
LAYERS = (METAL, POLY, METAL2)


class RouteError(Exception):
    """A problem the router cannot solve or a malformed request."""


class Grid:
    """Nodes at (x0 + pitch i, y0 + pitch j), with validity per layer and vias."""

    def __init__(self, x0, nx, y0, ny, pitch):
        if nx < 1 or ny < 1 or pitch <= 0:
            raise RouteError("the grid needs at least one node and a positive pitch")
        self.x0, self.nx, self.y0, self.ny, self.pitch = x0, nx, y0, ny, pitch
        self.size = nx * ny
        self.valid = [[True] * self.size, [True] * self.size, [False] * self.size]
        self.via_ok = [True] * self.size
        self.via1_ok = [False] * self.size
        self.own = {}  # (layer, node) -> net allowed there only
        # (layer, node) -> nets whose fixed shapes a wire, or a via or contact, would come too close to
        self.blocked = [{}, {}, {}]
        self.blocked_big = [{}, {}, {}]
        # Metal1 nodes outside the routing area where a 0.05 um end cap still keeps its spacing
        self.short_cap = set()

    def block(self, net, layer, nodes, big=False):
        table = self.blocked_big[layer] if big else self.blocked[layer]
        for k in nodes:
            table.setdefault(k, set()).add(net)

    def index(self, i, j):
        return j * self.nx + i

    def coords(self, k):
        return k % self.nx, k // self.nx

    def x(self, i):
        return round(self.x0 + self.pitch * i, 6)

    def y(self, j):
        return round(self.y0 + self.pitch * j, 6)

    def column(self, x):
        i = round((x - self.x0) / self.pitch)
        if abs(self.x0 + i * self.pitch - x) > 1e-6 or not 0 <= i < self.nx:
            raise RouteError(f"x = {x:g} is not on the grid")
        return i

    def row(self, y):
        j = round((y - self.y0) / self.pitch)
        if abs(self.y0 + j * self.pitch - y) > 1e-6 or not 0 <= j < self.ny:
            raise RouteError(f"y = {y:g} is not on the grid")
        return j

    def around(self, k, reach):
        i, j = self.coords(k)
        for jj in range(max(0, j - reach), min(self.ny, j + reach + 1)):
            base = jj * self.nx
            for ii in range(max(0, i - reach), min(self.nx, i + reach + 1)):
                yield base + ii

    def neighbours(self, k):
        i, j = self.coords(k)
        if i > 0:
            yield k - 1
        if i < self.nx - 1:
            yield k + 1
        if j > 0:
            yield k - self.nx
        if j < self.ny - 1:
            yield k + self.nx


class Route:
    """The shapes of one net in grid terms."""

    def __init__(self):
        self.nodes = [set(), set(), set()]  # wire nodes per layer
        self.edges = [set(), set(), set()]  # (k1, k2) with k1 < k2 per layer
        self.vias = set()
        self.via1s = set()  # Metal1 to Metal2
        self.contacts = set()  # diffusion contacts, on Metal1
        self.uncapped = set()
        self.caps = set()  # (node, outside node) for end caps of 0.05 um only

    def big(self, layer):
        return set(self.vias) if layer == POLY else set(self.via1s)


class Router:
    def __init__(self, grid, cost_metal=1.0, cost_poly=1.6, cost_via=4.0, cost_contact=1.0, cost_metal2=10.0, cost_via1=15.0):
        self.g = grid
        self.base = [cost_metal, cost_poly, cost_metal2]
        self.cost_via1 = cost_via1
        self.cost_via = cost_via
        self.cost_contact = cost_contact
        self.nets = {}
        self.fixed = {}
        # cover[layer][kind][node] -> {net: count}; kind 0: wires within 1,
        # 1: wires within 2, 2: big nodes within 2
        self.cover = [[{} for _ in range(3)] for _ in LAYERS]
        self.history = [[0.0] * grid.size for _ in LAYERS]
        self.routes = {}

    # ------------------------------------------------------------------
    # Problem
    # ------------------------------------------------------------------

    def add_fixed(self, net, layer, nodes, big=False):
        """Shapes of a net that the router must keep, such as gate columns and pins."""
        route = self.fixed.setdefault(net, Route())
        for k in nodes:
            route.nodes[layer].add(k)
            if big:
                (route.vias if layer == POLY else route.contacts).add(k)
        self._cover(net, layer, nodes, big, +1)

    def add_net(self, net, terminals):
        """terminals: lists of candidates (layer, node, kind); kind is 'wire' or 'contact'."""
        if len(terminals) < 2:
            raise RouteError(f"net {net} needs at least two terminals")
        for terminal in terminals:
            if not terminal:
                raise RouteError(f"net {net} has a terminal without a candidate")
            for layer, k, kind in terminal:
                if kind not in ("wire", "contact") or layer not in (METAL, POLY):
                    raise RouteError(f"net {net}: candidate {(layer, k, kind)} is malformed")
                if kind == "contact" and layer != METAL:
                    raise RouteError(f"net {net}: a diffusion contact lies on Metal1")
        self.nets[net] = terminals

    # ------------------------------------------------------------------
    # Occupancy
    # ------------------------------------------------------------------

    def _bump(self, layer, kind, k, net, step):
        table = self.cover[layer][kind]
        counts = table.setdefault(k, {})
        counts[net] = counts.get(net, 0) + step
        if counts[net] == 0:
            del counts[net]

    def _cover(self, net, layer, nodes, big, step):
        g = self.g
        for k in nodes:
            for m in g.around(k, 1):
                self._bump(layer, 0, m, net, step)
            for m in g.around(k, 2):
                self._bump(layer, 1, m, net, step)
                if big:
                    self._bump(layer, 2, m, net, step)

    def _others(self, layer, kind, k, net):
        counts = self.cover[layer][kind].get(k)
        if not counts:
            return 0
        return sum(1 for other in counts if other != net)

    def wire_conflict(self, layer, k, net):
        near = 1 if layer == METAL2 else 0
        return self._others(layer, near, k, net) + self._others(layer, 2, k, net)

    def big_conflict(self, layer, k, net, via1=False):
        if layer == METAL and not via1:
            return self._others(layer, 0, k, net) + self._others(layer, 2, k, net)
        return self._others(layer, 1, k, net) + self._others(layer, 2, k, net)

    def allowed(self, layer, k, net, big=False):
        g = self.g
        owner = g.own.get((layer, k))
        if owner is not None and owner != net:
            return False
        if owner is None and not g.valid[layer][k]:
            return False
        if g.blocked[layer].get(k, set()) - {net}:
            return False
        return not (big and g.blocked_big[layer].get(k, set()) - {net})

    def _commit(self, net, route, step):
        for layer in LAYERS:
            big = route.big(layer)
            self._cover(net, layer, route.nodes[layer] - big, False, step)
            self._cover(net, layer, big, True, step)

    # ------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------

    def _node_cost(self, layer, k, net, pressure):
        return self.base[layer] + self.history[layer][k] + pressure * self.wire_conflict(layer, k, net)

    def _capless(self, k, net):
        """1 when no axis through k has free Metal1 on both sides for end caps."""
        g = self.g
        i, j = g.coords(k)
        for di, dj in ((1, 0), (0, 1)):
            free = True
            for sign in (1, -1):
                ii, jj = i + sign * di, j + sign * dj
                if not (0 <= ii < g.nx and 0 <= jj < g.ny):
                    free = False
                    break
                m = g.index(ii, jj)
                if m in g.short_cap:
                    continue
                if not self.allowed(METAL, m, net) or self.wire_conflict(METAL, m, net):
                    free = False
                    break
            if free:
                return 0
        return 1

    def _via_cost(self, k, net, pressure):
        conflict = self.big_conflict(METAL, k, net) + self.big_conflict(POLY, k, net) + 3 * self._capless(k, net)
        history = self.history[METAL][k] + self.history[POLY][k]
        return self.cost_via + history + pressure * conflict

    def _contact_cost(self, k, net, pressure):
        conflict = self.big_conflict(METAL, k, net) + 3 * self._capless(k, net)
        return self.cost_contact + self.history[METAL][k] + pressure * conflict

    def _search(self, net, sources, targets, pressure):
        """Cheapest path from any source state to any target candidate.

        States are (layer, node); sources map states to starting costs and
        targets map states to the kind of candidate.
        """
        g = self.g
        best = {}
        previous = {}
        order = itertools.count()
        heap = []
        for state, cost in sources.items():
            best[state] = cost
            heapq.heappush(heap, (cost, next(order), state))
        while heap:
            cost, _, state = heapq.heappop(heap)
            if cost > best.get(state, float("inf")):
                continue
            if state in targets:
                path = [state]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return cost, path[::-1]
            layer, k = state
            steps = []
            for m in g.neighbours(k):
                nxt = (layer, m)
                contact = targets.get(nxt) == "contact"
                if self.allowed(layer, m, net, big=contact):
                    if contact:
                        add = self.base[layer] + self._contact_cost(m, net, pressure)
                    else:
                        add = self._node_cost(layer, m, net, pressure)
                    steps.append((nxt, add))
            if layer != METAL2 and g.via_ok[k]:
                other = 1 - layer
                if self.allowed(other, k, net, big=True) and self.allowed(layer, k, net, big=True):
                    steps.append(((other, k), self._via_cost(k, net, pressure)))
            if layer != POLY and g.via1_ok[k]:
                other = METAL2 if layer == METAL else METAL
                if self.allowed(other, k, net, big=True) and self.allowed(layer, k, net, big=True):
                    conflict = self.big_conflict(METAL, k, net, True) + self.big_conflict(METAL2, k, net, True)
                    history = self.history[METAL][k] + self.history[METAL2][k]
                    steps.append(((other, k), self.cost_via1 + history + pressure * conflict))
            for nxt, add in steps:
                total = cost + add
                if total < best.get(nxt, float("inf")):
                    best[nxt] = total
                    previous[nxt] = state
                    heapq.heappush(heap, (total, next(order), nxt))
        return None, None

    def _add_path(self, route, path, contact_ends):
        for a, b in zip(path, path[1:]):
            if a[1] == b[1]:
                (route.vias if POLY in (a[0], b[0]) else route.via1s).add(a[1])
                route.nodes[a[0]].add(a[1])
                route.nodes[b[0]].add(a[1])
            else:
                layer = a[0]
                route.edges[layer].add((min(a[1], b[1]), max(a[1], b[1])))
        for layer, k in path:
            route.nodes[layer].add(k)
        for state in contact_ends:
            route.contacts.add(state[1])

    def _caps(self, net, route, own):
        """Give every via and contact Metal1 on two opposite sides, adding cap nodes where free."""
        g = self.g
        metal = route.nodes[METAL] | own
        route.uncapped = set()
        route.caps = set()
        for k in sorted(route.vias | route.contacts):
            i, j = g.coords(k)
            done = False
            for axis in ((-1, 0), (0, -1)):
                sides = []
                for sign in (1, -1):
                    ii, jj = i + sign * axis[0], j + sign * axis[1]
                    if not (0 <= ii < g.nx and 0 <= jj < g.ny):
                        break
                    m = g.index(ii, jj)
                    if m in metal:
                        sides.append((m, False))
                    elif m in g.short_cap:
                        sides.append((m, None))
                    elif self.allowed(METAL, m, net) and not self.wire_conflict(METAL, m, net):
                        sides.append((m, True))
                    else:
                        break
                if len(sides) == 2:
                    for m, new in sides:
                        if new is None:
                            route.caps.add((k, m))
                            continue
                        if new:
                            route.nodes[METAL].add(m)
                            metal.add(m)
                        route.edges[METAL].add((min(k, m), max(k, m)))
                    done = True
                    break
            if not done:
                route.uncapped.add(k)

    def _route_net(self, net, pressure):
        terminals = self.nets[net]
        route = Route()
        fixed = self.fixed.get(net)

        def kinds(terminal):
            return {(layer, k): kind for layer, k, kind in terminal}

        # start from the terminal with the fewest candidates
        order = sorted(range(len(terminals)), key=lambda t: len(terminals[t]))
        first = kinds(terminals[order[0]])
        tree = {}
        for state, kind in first.items():
            if not self.allowed(state[0], state[1], net, big=kind == "contact"):
                continue
            tree[state] = self._contact_cost(state[1], net, pressure) if kind == "contact" else 0.0
        if not tree:
            raise RouteError(f"net {net}: no candidate of its first terminal is free")
        chosen_first = None
        remaining = order[1:]
        while remaining:
            best = None
            for t in remaining:
                targets = kinds(terminals[t])
                cost, path = self._search(net, tree, targets, pressure)
                if path is None:
                    raise RouteError(f"net {net}: terminal {t} cannot be reached")
                if best is None or cost < best[0]:
                    best = (cost, path, t, targets)
            cost, path, t, targets = best
            ends = []
            if path[-1] in targets and targets[path[-1]] == "contact":
                ends.append(path[-1])
            if chosen_first is None:
                chosen_first = path[0]
                if first.get(chosen_first) == "contact":
                    ends.append(chosen_first)
                tree = {}
                # a fixed first terminal stays whole; a contact candidate set shrinks to the one used
                if first.get(chosen_first) == "wire":
                    for state in first:
                        tree[state] = 0.0
            self._add_path(route, path, ends)
            for layer in LAYERS:
                for k in route.nodes[layer]:
                    tree[(layer, k)] = 0.0
            for state, kind in targets.items():
                if kind == "wire":
                    tree[state] = 0.0
            remaining.remove(t)
        if fixed:
            for layer in LAYERS:
                route.nodes[layer] -= fixed.nodes[layer]
            route.vias -= fixed.vias
            route.contacts -= fixed.contacts
        own = {k for terminal in terminals for layer, k, kind in terminal if layer == METAL and kind == "wire"}
        self._caps(net, route, own)
        return route

    # ------------------------------------------------------------------
    # Negotiation
    # ------------------------------------------------------------------

    def conflicts(self):
        """{net: set of (layer, node)} where a net's shape breaks another net's halo."""
        found = {}
        for net, route in self.routes.items():
            for layer in LAYERS:
                big = route.big(layer)
                for k in route.nodes[layer]:
                    n = self.big_conflict(layer, k, net, layer != POLY) if k in big else self.wire_conflict(layer, k, net)
                    if n:
                        found.setdefault(net, set()).add((layer, k))
            for k in route.uncapped:
                found.setdefault(net, set()).add((METAL, k))
                # the crowding nets learn to leave room for the caps
                for m in self.g.around(k, 2):
                    for other in self.cover[METAL][0].get(m, {}):
                        if other != net and other in self.routes and m in self.routes[other].nodes[METAL]:
                            found.setdefault(other, set()).add((METAL, m))
        return found

    def run(self, iterations=150, pressure=0.5, growth=1.08, learning=2.0, seed=2, strict=True):
        """Negotiate until no two nets break each other's halo; returns the passes used."""
        rnd = random.Random(seed)
        order = sorted(self.nets)
        rnd.shuffle(order)
        for iteration in range(iterations):
            for net in order:
                old = self.routes.pop(net, None)
                if old is not None:
                    self._commit(net, old, -1)
                route = self._route_net(net, pressure)
                self.routes[net] = route
                self._commit(net, route, +1)
            found = self.conflicts()
            if not found:
                return iteration + 1
            for spots in found.values():
                for layer, k in spots:
                    self.history[layer][k] += learning
            pressure *= growth
            # nets in conflict are routed first next time
            order = sorted(self.nets, key=lambda n: (n not in found, rnd.random()))
        if not strict:
            return None
        detail = ", ".join(f"{net} ({len(spots)})" for net, spots in sorted(self.conflicts().items()))
        raise RouteError(f"no legal routing after {iterations} passes; conflicts remain on {detail}")
