# ------------------------------------------------------------------------------
# routing.py   routing model of one placement in CP-SAT
# ------------------------------------------------------------------------------
"""Each net picks elements of the catalogue that join all its terminals.

Connectivity is a single-commodity flow per net from its root terminal to
each other terminal and to its pin, through the vertices and elements that
the net uses. A piece that joins nothing is left out of the result, since
it keeps every rule from the other nets. A routing is searched first
without the objective and then improved from it as a hint.
"""

import dataclasses
from collections import defaultdict

from ortools.sat.python import cp_model

from .. import layers
from .geometry import CLASH, MERGE
from .netlist import SUPPLIES

SEED = 1

# Weights: Metal2 tracks, then Metal1 length, then poly length, each per nm;
# every diffusion contact counts as 0.1 um of poly saved, so wider windows win ties
TRACK_WEIGHT = 10 ** 11
METAL_WEIGHT = 10 ** 5
POLY_WEIGHT = 1
CONTACT_REWARD = 100

AREA_LAYERS = (layers.GATPOLY, layers.METAL1, layers.METAL2)

OPTIMAL, FEASIBLE, INFEASIBLE, UNKNOWN = "OPTIMAL", "FEASIBLE", "INFEASIBLE", "UNKNOWN"


@dataclasses.dataclass
class Routing:
    status: str
    objective: int = None
    nets: dict = None          # net: sorted element names
    tracks: int = None         # Metal2 tracks used
    deterministic_time: float = 0.0


class Router:
    def __init__(self, catalogue, fixed=None, only=None):
        """fixed {net: element names} pins every element's use, for a replay of a committed solution.

        only routes a subset of the nets, to find which of them block a placement.
        """
        self.c = catalogue
        self.only = only
        self.model = cp_model.CpModel()
        self.use = {}              # (net, element): bool
        self.fixed = fixed
        self._build()

    # ------------------------------------------------------------------
    # Model
    # ------------------------------------------------------------------

    def _candidates(self):
        c = self.c
        terminals = self.terminals = c.terminals()
        routed = [net for net in c.netlist.nets
                  if len(set(terminals.get(net, []))) > 1 or net in c.netlist.pins]
        if self.only is not None:
            routed = [net for net in routed if net in self.only]
        self.nets = routed
        candidates = defaultdict(list)
        for element in c.elements.values():
            if element.fixed is not None:
                continue
            for net in routed:
                if element.nets is not None and net not in element.nets:
                    continue
                if element.nets is None and net in SUPPLIES and self._supply_only_diffusion(net):
                    continue
                candidates[net].append(element.name)
        return candidates

    def _supply_only_diffusion(self, net):
        return all(place.startswith("d") or place.startswith("rail") for place in self.terminals.get(net, []))

    def _build(self):
        m, c = self.model, self.c
        candidates = self._candidates()
        users = defaultdict(list)
        for net, names in candidates.items():
            for name in names:
                var = m.NewBoolVar(f"u_{net}_{name}")
                self.use[(net, name)] = var
                users[name].append(net)

        def used(name):
            return sum(self.use[(net, name)] for net in users[name])

        # one net an element
        for name, nets in users.items():
            if len(nets) > 1:
                m.AddAtMostOne(self.use[(net, name)] for net in nets)

        # pairs
        fixed = {e.name: e.fixed for e in c.elements.values() if e.fixed is not None}
        def bridged(net, first, second, between):
            """first and second on net need every element between them on net too."""
            for name in between:
                if (net, name) in self.use:
                    m.Add(first + second - 1 <= self.use[(net, name)])
                elif fixed.get(name) != net:
                    m.Add(first + second <= 1)

        for (a, b), kind in c.pairs.items():
            if a in fixed and b in fixed:
                continue
            if a in fixed or b in fixed:
                owner, other = (fixed[a], b) if a in fixed else (fixed[b], a)
                for net in users[other]:
                    if kind == CLASH or net != owner:
                        m.Add(self.use[(net, other)] == 0)
                    elif kind != MERGE:
                        bridged(net, self.use[(net, other)], 1, kind)
                continue
            if kind == CLASH:
                if users[a] and users[b]:
                    m.Add(used(a) + used(b) <= 1)
                continue
            for net in users[a]:
                others = [self.use[(other, b)] for other in users[b] if other != net]
                if others:
                    m.Add(self.use[(net, a)] + sum(others) <= 1)
                if kind != MERGE and (net, b) in self.use:
                    bridged(net, self.use[(net, a)], self.use[(net, b)], kind)

        # area of every connected shape, held on the elements that merge with a small one: one
        # that brings it over the rule, or two
        def on(net, name):
            return 1 if fixed.get(name) == net else self.use.get((net, name), 0)

        for name, nets in users.items():
            for layer in AREA_LAYERS:
                if not c.small(name, layer):
                    continue
                partners = c.area_partners(name, layer)
                pairs = c.area_pairs(name, layer)
                for net in nets:
                    if any(fixed.get(p) == net for p in partners):
                        continue
                    ways = [self.use[(net, p)] for p in partners if (net, p) in self.use]
                    held = False
                    for p, q in pairs:
                        first, second = on(net, p), on(net, q)
                        if isinstance(first, int) and isinstance(second, int):
                            held = held or bool(first and second)
                            continue
                        both = m.NewBoolVar("")
                        m.Add(both <= first)
                        m.Add(both <= second)
                        ways.append(both)
                    if held:
                        continue
                    if ways:
                        m.Add(self.use[(net, name)] <= sum(ways))
                    else:
                        m.Add(self.use[(net, name)] == 0)

        # one contact window a diffusion column
        columns = defaultdict(list)
        for name in users:
            element = c.elements[name]
            if element.kind == "contact":
                columns[element.vertices[0]].append(used(name))
        for variants in columns.values():
            if len(variants) > 1:
                m.Add(sum(variants) <= 1)

        # pins: one access point a pin net
        for net in [pin for pin in c.netlist.pins if pin in self.nets]:
            pins = [self.use[(net, e.name)] for e in c.elements.values() if e.kind == "pin" and (net, e.name) in self.use]
            m.AddExactlyOne(pins)

        self._connect(candidates)
        self._objective(users)

        if self.fixed is not None:
            refused = [f"{name} on {net}" for net, names in self.fixed.items() for name in names
                       if (net, name) not in self.use]
            if refused:
                raise ValueError(f"the model gives no {', '.join(refused[:3])}")
            for (net, name), var in self.use.items():
                m.Add(var == int(name in self.fixed.get(net, ())))

    def _connect(self, candidates):
        m, c = self.model, self.c
        owner = {}
        for net, places in self.terminals.items():
            for place in places:
                owner[place] = net
        self.vertex_use = {}
        for net in self.nets:
            names = candidates[net]
            incidence = defaultdict(list)
            for name in names:
                for vertex in c.elements[name].vertices:
                    incidence[vertex].append(name)
            terminals = list(dict.fromkeys(self.terminals.get(net, [])))
            for place in terminals:
                if place not in incidence:
                    incidence[place] = []
            vertex_use = {}
            for vertex, touching in incidence.items():
                if vertex in owner and owner[vertex] != net:
                    for name in touching:
                        m.Add(self.use[(net, name)] == 0)
                    continue
                if vertex in terminals:
                    vertex_use[vertex] = 1
                else:
                    var = m.NewBoolVar(f"w_{net}_{vertex}")
                    vertex_use[vertex] = var
                    m.Add(var <= sum(self.use[(net, name)] for name in touching))
                for name in touching:
                    m.Add(self.use[(net, name)] <= vertex_use[vertex])
            self.vertex_use[net] = vertex_use
            if not terminals:
                raise ValueError(f"net {net} has no terminal")

            # flow from the root to every other terminal and to the chosen pin, through used
            # vertices and elements only; what no terminal needs is pruned after the solve
            root = terminals[0]
            pins = [name for name in names if c.elements[name].kind == "pin"]
            sinks = len(terminals) - 1 + (1 if pins else 0)
            balance = defaultdict(int)
            for vertex, touching in incidence.items():
                if vertex not in vertex_use:
                    continue
                for name in touching:
                    forward = m.NewIntVar(0, sinks, "")
                    backward = m.NewIntVar(0, sinks, "")
                    element = self.use[(net, name)]
                    m.Add(forward <= sinks * element)
                    m.Add(backward <= sinks * element)
                    balance[vertex] += backward - forward
                    balance[name] += forward - backward
            for vertex in vertex_use:
                if vertex == root:
                    m.Add(-balance[vertex] == sinks)
                elif vertex in terminals:
                    m.Add(balance[vertex] == 1)
                else:
                    m.Add(balance[vertex] == 0)
            for name in names:
                m.Add(balance[name] == (self.use[(net, name)] if name in pins else 0))

        # a vertex carries one net
        shared = defaultdict(list)
        for net, vertex_use in self.vertex_use.items():
            for vertex, var in vertex_use.items():
                if not isinstance(var, int):
                    shared[vertex].append(var)
        for vertex, variables in shared.items():
            if len(variables) > 1:
                m.AddAtMostOne(variables)

    def _objective(self, users):
        m, c = self.model, self.c
        track_use = {}
        for name, nets in users.items():
            element = c.elements[name]
            if element.kind != "m2":
                continue
            if element.track not in track_use:
                track_use[element.track] = m.NewBoolVar(f"track_{element.track}")
            for net in nets:
                m.Add(self.use[(net, name)] <= track_use[element.track])
        self.track_use = track_use
        m.Add(sum(track_use.values()) <= len(c.tracks) // 2)
        cost = TRACK_WEIGHT * sum(track_use.values())
        for (net, name), var in self.use.items():
            element = c.elements[name]
            if element.kind == "m1":
                cost += METAL_WEIGHT * element.cost * var
            elif element.kind == "poly":
                cost += POLY_WEIGHT * element.cost * var
            elif element.kind == "contact":
                cuts = sum(1 for shape in element.shapes if shape.layer == layers.CONT)
                cost -= CONTACT_REWARD * cuts * var
        m.Minimize(cost)

    # ------------------------------------------------------------------
    # Solve
    # ------------------------------------------------------------------

    def connected(self, net, names):
        """Elements of names joined to the net's terminals through shared vertices or merged shapes.

        The flow needs only the terminals joined, so a solution may hold pieces that join
        nothing; they keep every rule from the other nets and are left out of the drawing.
        """
        c = self.c
        names = set(names)
        fixed = {e.name for e in c.elements.values() if e.fixed == net}
        by_vertex = defaultdict(set)
        for name in names | fixed:
            for vertex in c.elements[name].vertices:
                by_vertex[c.vertex(vertex)].add(name)
        reached = set()
        todo = [name for name in names | fixed
                if any(c.vertex(v) in self.terminals.get(net, ()) for v in c.elements[name].vertices)]
        while todo:
            name = todo.pop()
            if name in reached:
                continue
            reached.add(name)
            for vertex in c.elements[name].vertices:
                todo.extend(by_vertex[c.vertex(vertex)] - reached)
            for layer_merges in c.merges[name].values():
                todo.extend((layer_merges & (names | fixed)) - reached)
        return reached & names

    def solve(self, time_limit=10.0):
        """Routing within time_limit deterministic units: a feasible routing first, without the
        objective, then the objective from that routing as a hint in the units left."""
        first = self.model.clone()
        first.ClearObjective()
        code, values, spent = self._run(first, time_limit)
        if code == cp_model.INFEASIBLE:
            return Routing(INFEASIBLE, deterministic_time=spent)
        if values is None:
            return Routing(UNKNOWN, deterministic_time=spent)
        status = FEASIBLE
        if time_limit - spent > 0:
            self.model.ClearHints()
            for index, value in enumerate(values):
                self.model.AddHint(self.model.GetIntVarFromProtoIndex(index), value)
            code, better, more = self._run(self.model, time_limit - spent)
            spent += more
            if better is not None:
                values = better
                status = OPTIMAL if code == cp_model.OPTIMAL else FEASIBLE
        objective = self.model.Proto().objective
        result = Routing(status, deterministic_time=spent)
        result.objective = int(round(objective.offset + sum(
            coefficient * values[index] for index, coefficient in zip(objective.vars, objective.coeffs))))
        nets = defaultdict(list)
        for (net, name), var in self.use.items():
            if values[var.Index()]:
                nets[net].append(name)
        result.nets = {net: sorted(self.connected(net, names)) for net, names in sorted(nets.items())}
        result.tracks = sum(values[var.Index()] for var in self.track_use.values())
        return result

    @staticmethod
    def _run(model, time_limit):
        """(status code, every variable's value or None, deterministic time) of one solve."""
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = time_limit
        code = solver.Solve(model)
        values = None
        if code in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            values = list(solver.ResponseProto().solution)
        return code, values, solver.deterministic_time
