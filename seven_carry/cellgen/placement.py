# ------------------------------------------------------------------------------
# placement.py   device placements of one width, by estimated wire length
# ------------------------------------------------------------------------------
"""Placement model: each device a gate slot and a flip in its band.

Slots lie at the contacted gate pitch, and a spacer lane may follow any
slot. Flip 0 puts the source on the left. The placements of one width are
enumerated by solving, recording and forbidding the solution, so they come
in order of estimated wire length while each solve is optimal.
"""

import dataclasses

from ortools.sat.python import cp_model

from .netlist import SUPPLIES

SEED = 1

# Estimate, in lanes, of the poly that a PMOS gate needs when no NMOS gate of its net is below it,
# and more where the gate below carries another net
UNALIGNED = 2
MIXED = 4
# and of a contacted diffusion shared at the dense pitch, where the gates beside it cannot
# both take a gate contact next to the wire that leaves it
DENSE = 3


@dataclasses.dataclass(frozen=True)
class Placement:
    lanes: tuple      # ((device, gate lane, flip), ...) in netlist order
    estimate: int     # lane spans summed over the signal nets

    def of(self, name):
        for device, lane, flip in self.lanes:
            if device == name:
                return lane, flip
        raise KeyError(name)


def terminals(device, lane, flip):
    """(left net, right net) of a device at its gate lane and flip."""
    return (device.drain, device.source) if flip else (device.source, device.drain)


class Enumerator:
    """Every placement of a netlist on a lane grid, in order of estimated wire length."""

    def __init__(self, netlist, lanes, time_limit=10.0):
        self.netlist, self.lanes, self.time_limit = netlist, lanes, time_limit
        self.model = cp_model.CpModel()
        self.position, self.flip = {}, {}
        self.dense = []
        self.ordered = True
        self.deterministic_time = 0.0
        self.solves = 0
        self._build()

    def _build(self):
        m, devices = self.model, self.netlist.devices
        slots = max(0, (self.lanes - 1) // 2)
        self.slot = {}

        # a spacer lane after a slot widens, in both bands, the diffusion between that slot and
        # the next, so a gate contact and a wire rising from the shared diffusion fit side by side
        self.spacer = [m.NewBoolVar(f"spacer_{number}") for number in range(max(0, slots - 1))]
        prefix = [0]
        for spacer in self.spacer:
            prefix.append(prefix[-1] + spacer)
        shifts = []
        for number, value in enumerate(prefix):
            shift = m.NewIntVar(0, max(0, slots), f"shift_{number}")
            m.Add(shift == value)
            shifts.append(shift)
        for device in devices:
            self.slot[device.name] = m.NewIntVar(0, max(0, slots - 1), f"slot_{device.name}")
            shift = m.NewIntVar(0, max(0, slots), f"shift_{device.name}")
            if shifts:
                m.AddElement(self.slot[device.name], shifts, shift)
            self.position[device.name] = 2 * self.slot[device.name] + 1 + shift
            m.Add(self.position[device.name] <= self.lanes - 2)
            self.flip[device.name] = m.NewBoolVar(f"flip_{device.name}")
        if slots < 1:
            m.Add(self.slot[devices[0].name] == -1)

        # the leftmost device takes the first slot, since a placement shifted right as a whole
        # has the same estimate and is not enumerated
        first = m.NewIntVar(0, max(0, slots - 1), "first")
        m.AddMinEquality(first, list(self.slot.values()))
        m.Add(first == 0)

        # one gate a slot; neighbours in a band share a diffusion column or keep a break slot
        for band in ("n", "p"):
            members = [device for device in devices if device.band == band]
            m.AddAllDifferent([self.slot[device.name] for device in members])
            for first_device in members:
                for second in members:
                    if first_device is second:
                        continue
                    share = self._shared_flips(first_device, second)
                    next_to = m.NewBoolVar("")
                    gap = self.slot[second.name] - self.slot[first_device.name]
                    m.Add(gap == 1).OnlyEnforceIf(next_to)
                    m.Add(gap != 1).OnlyEnforceIf(next_to.Not())
                    if not share:
                        m.Add(next_to == 0)
                        continue
                    if self.spacer and self._contacted(first_device, second):
                        widened = m.NewBoolVar("")
                        m.AddElement(self.slot[first_device.name], self.spacer + [0], widened)
                        dense = m.NewBoolVar("")
                        m.AddBoolOr([next_to.Not(), widened, dense])
                        self.dense.append(dense)
                    for left_flip in (0, 1):
                        for right_flip in (0, 1):
                            if (left_flip, right_flip) not in share:
                                m.AddBoolOr([next_to.Not(), self._literal(first_device, 1 - left_flip),
                                             self._literal(second, 1 - right_flip)])

        # estimated wire length: lane span of each signal net
        spans = []
        for net in self.netlist.nets:
            if net in SUPPLIES:
                continue
            places = []
            for device in devices:
                position, flip = self.position[device.name], self.flip[device.name]
                if device.gate == net:
                    places.append(position)
                if device.source == net:
                    places.append(position - 1 + 2 * flip)
                if device.drain == net:
                    places.append(position + 1 - 2 * flip)
            if len(places) < 2:
                continue
            low = m.NewIntVar(0, self.lanes, f"low_{net}")
            high = m.NewIntVar(0, self.lanes, f"high_{net}")
            m.AddMinEquality(low, places)
            m.AddMaxEquality(high, places)
            spans.append(high - low)

        # the poly of the gap: a PMOS gate with no NMOS gate of its net below it needs a jog,
        # and it cannot take a gate contact where the gate below carries another net
        penalties = []
        nmos = [device for device in devices if device.band == "n"]
        for device in (d for d in devices if d.band == "p"):
            aligned = []
            for other in nmos:
                same = m.NewBoolVar("")
                m.Add(self.slot[device.name] == self.slot[other.name]).OnlyEnforceIf(same)
                m.Add(self.slot[device.name] != self.slot[other.name]).OnlyEnforceIf(same.Not())
                if other.gate == device.gate:
                    aligned.append(same)
                else:
                    penalties.append(MIXED * same)
            if aligned:
                any_aligned = m.NewBoolVar("")
                m.AddMaxEquality(any_aligned, aligned)
                penalties.append(UNALIGNED * (1 - any_aligned))
            else:
                penalties.append(UNALIGNED)
        self.estimate = sum(spans) + sum(penalties) + DENSE * sum(self.dense)
        m.Minimize(self.estimate)

    def _literal(self, device, value):
        flip = self.flip[device.name]
        return flip if value else flip.Not()

    def _contacted(self, left, right):
        """True where the diffusion that left and right could share carries a net used elsewhere too."""
        shared = {left.drain, left.source} & {right.drain, right.source}
        for net in shared:
            uses = sum((device.drain == net) + (device.source == net) + (device.gate == net)
                       for device in self.netlist.devices)
            if uses > 2 or net in self.netlist.pins or net in SUPPLIES:
                return True
        return False

    @staticmethod
    def _shared_flips(left, right):
        """Flips (left, right) under which the two devices can share the column between them."""
        if left.w != right.w or left.l != right.l:
            return set()
        return {(a, b) for a in (0, 1) for b in (0, 1)
                if terminals(left, 0, a)[1] == terminals(right, 0, b)[0]}

    def forbid(self, trap):
        """Excludes every placement that repeats the trap: its blockers at their lane offsets from the
        anchor, none of the anchor's own-net PMOS gates inside the walked span, and the anchor's lane
        where the cell edge was a wall."""
        m, anchor = self.model, self.position[trap.anchor]
        held = []
        for name, offset in trap.blockers:
            there = m.NewBoolVar("")
            m.Add(self.position[name] - anchor == offset).OnlyEnforceIf(there)
            m.Add(self.position[name] - anchor != offset).OnlyEnforceIf(there.Not())
            held.append(there)
        escapes = []
        low, high = trap.span
        for name in trap.friends:
            inside = m.NewBoolVar("")
            below, above = m.NewBoolVar(""), m.NewBoolVar("")
            m.Add(self.position[name] - anchor < low).OnlyEnforceIf(below)
            m.Add(self.position[name] - anchor >= low).OnlyEnforceIf(below.Not())
            m.Add(self.position[name] - anchor > high).OnlyEnforceIf(above)
            m.Add(self.position[name] - anchor <= high).OnlyEnforceIf(above.Not())
            m.AddBoolOr([below, above, inside])
            m.AddImplication(inside, below.Not())
            m.AddImplication(inside, above.Not())
            escapes.append(inside)
        if trap.lane is not None:
            there = m.NewBoolVar("")
            m.Add(anchor == trap.lane).OnlyEnforceIf(there)
            m.Add(anchor != trap.lane).OnlyEnforceIf(there.Not())
            held.append(there)
        m.AddBoolOr([literal.Not() for literal in held] + escapes)

    def __iter__(self):
        return self

    def __next__(self):
        """The next placement, StopIteration when none is left; raises Undecided on a solver limit."""
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = self.time_limit
        status = solver.Solve(self.model)
        self.deterministic_time += solver.deterministic_time
        self.solves += 1
        if status == cp_model.INFEASIBLE:
            raise StopIteration
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            raise Undecided(f"placement model ended with {solver.StatusName(status)} after {self.solves} solves")
        # a solve stopped by its limit still gives a placement, only out of estimate order; the
        # enumeration stays complete, since every placement is forbidden once it is returned
        self.ordered = self.ordered and status == cp_model.OPTIMAL
        lanes, differs = [], []
        for device in self.netlist.devices:
            lane = solver.Value(self.position[device.name])
            flip = solver.Value(self.flip[device.name])
            lanes.append((device.name, lane, flip))
            moved = self.model.NewBoolVar("")
            self.model.Add(self.position[device.name] != lane).OnlyEnforceIf(moved)
            self.model.Add(self.position[device.name] == lane).OnlyEnforceIf(moved.Not())
            differs += [moved, self._literal(device, 1 - flip)]
        self.model.AddBoolOr(differs)
        return Placement(tuple(lanes), int(round(solver.Value(self.estimate))))


class Undecided(Exception):
    """A solve that ended on its limit without a verdict."""


# ------------------------------------------------------------------------------
# Gates that no poly can leave
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Trap:
    """A gate hemmed in by gates of other nets, as lane offsets from the anchor's gate."""
    anchor: str
    blockers: tuple       # ((device, lane offset), ...)
    lane: int = None      # the anchor's own lane, where the cell edge is one of the walls
    span: tuple = (0, 0)  # lane offsets that the high jog walked
    friends: tuple = ()   # PMOS devices of the anchor's net, which would free it inside the span


def traps(netlist, placement, lanes, tall):
    """Every gate of the placement whose poly has no way out of its column.

    An NMOS gate under a PMOS gate of another net takes no gate contact in its
    own column, a pad beside it sits under that PMOS gate's cap, and a pad two
    lanes out meets the next NMOS gate when that gate is two or three lanes
    away, so it is trapped where both sides hold such gates of other nets or
    the cell edge. A PMOS gate over an NMOS gate of another net leaves only
    along the high jog, which merges into every PMOS gate that it passes and
    comes down only in a lane with no NMOS gate in or beside it. tall names
    the PMOS devices whose gates reach the top poly row; those are never called
    trapped.
    """
    devices = {device.name: device for device in netlist.devices}
    gates = {"n": {}, "p": {}}
    for name, lane, _ in placement.lanes:
        gates[devices[name].band][lane] = devices[name]
    found = []
    for name, lane, _ in placement.lanes:
        device = devices[name]
        other = "p" if device.band == "n" else "n"
        across = gates[other].get(lane)
        if across is None or across.gate == device.gate:
            continue
        blockers, edge = [(across.name, 0)], False
        if device.band == "n":
            free = False
            for step in (-1, 1):
                near = next(((k, gates["n"][lane + step * k]) for k in (2, 3) if lane + step * k in gates["n"]), None)
                if near is not None:
                    if near[1].gate == device.gate:
                        free = True
                    else:
                        blockers.append((near[1].name, step * near[0]))
                elif not 0 <= lane + 2 * step <= lanes - 1:
                    edge = True
                else:
                    free = True
            if not free:
                found.append(Trap(name, tuple(blockers), lane if edge else None))
            continue
        if name in tall:
            continue
        free, walked = False, [0]
        for step in (-1, 1):
            at = lane
            while True:
                at += step
                if not 0 <= at <= lanes - 1:
                    edge = True
                    break
                walked.append(at - lane)
                pmos = gates["p"].get(at)
                if pmos is not None:
                    if pmos.gate == device.gate:
                        free = True
                    else:
                        blockers.append((pmos.name, at - lane))
                    break
                near = [(k, gates["n"][at + k]) for k in (-1, 0, 1) if at + k in gates["n"]]
                if not near or (len(near) == 1 and near[0][0] == 0 and near[0][1].gate == device.gate):
                    free = True
                    break
                for k, nmos in near:
                    if (nmos.name, at + k - lane) not in blockers:
                        blockers.append((nmos.name, at + k - lane))
            if free:
                break
        if not free:
            friends = tuple(d.name for d in netlist.band("p") if d.gate == device.gate and d.name != name)
            found.append(Trap(name, tuple(blockers), lane if edge else None, (min(walked), max(walked)), friends))
    return found
