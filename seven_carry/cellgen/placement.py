# ------------------------------------------------------------------------------
# placement.py   device placements of one width, by estimated wire length
# ------------------------------------------------------------------------------
"""Placement model: each device a gate slot and a flip in its band.

Slots lie at the contacted gate pitch, on the odd lanes. Flip 0 puts the
source on the left. The placements of one width are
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
        self.deterministic_time = 0.0
        self.solves = 0
        self._build()

    def _build(self):
        m, devices = self.model, self.netlist.devices
        slots = max(0, (self.lanes - 1) // 2)
        self.slot = {}
        for device in devices:
            self.slot[device.name] = m.NewIntVar(0, max(0, slots - 1), f"slot_{device.name}")
            self.position[device.name] = 2 * self.slot[device.name] + 1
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
        self.estimate = sum(spans) + sum(penalties)
        m.Minimize(self.estimate)

    def _literal(self, device, value):
        flip = self.flip[device.name]
        return flip if value else flip.Not()

    @staticmethod
    def _shared_flips(left, right):
        """Flips (left, right) under which the two devices can share the column between them."""
        if left.w != right.w or left.l != right.l:
            return set()
        return {(a, b) for a in (0, 1) for b in (0, 1)
                if terminals(left, 0, a)[1] == terminals(right, 0, b)[0]}

    def forbid(self, trap):
        """Excludes every placement that repeats the trap's devices at its relative slots."""
        m, anchor = self.model, self.slot[trap.anchor]
        held = []
        for name, offset in trap.blockers:
            there = m.NewBoolVar("")
            m.Add(self.slot[name] == anchor + offset).OnlyEnforceIf(there)
            m.Add(self.slot[name] != anchor + offset).OnlyEnforceIf(there.Not())
            held.append(there)
        if trap.slot is not None:
            there = m.NewBoolVar("")
            m.Add(anchor == trap.slot).OnlyEnforceIf(there)
            m.Add(anchor != trap.slot).OnlyEnforceIf(there.Not())
            held.append(there)
        m.AddBoolOr([literal.Not() for literal in held])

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
        if status != cp_model.OPTIMAL:
            raise Undecided(f"placement model ended with {solver.StatusName(status)} after {self.solves} solves")
        lanes, differs = [], []
        for device in self.netlist.devices:
            slot = solver.Value(self.slot[device.name])
            flip = solver.Value(self.flip[device.name])
            lanes.append((device.name, 2 * slot + 1, flip))
            moved = self.model.NewBoolVar("")
            self.model.Add(self.slot[device.name] != slot).OnlyEnforceIf(moved)
            self.model.Add(self.slot[device.name] == slot).OnlyEnforceIf(moved.Not())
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
    """A gate hemmed in by gates of other nets: anchor's slot, the blockers' slots relative to it."""
    anchor: str
    blockers: tuple       # ((device, slot offset), ...)
    slot: int = None      # the anchor's own slot, where the cell edge is one of the walls


def traps(netlist, placement, slots, tall):
    """Every gate of the placement whose poly has no way out of its column.

    An NMOS gate under a PMOS gate of another net takes no gate contact in its
    own column, and its low jog merges into the next NMOS gate, so it is
    trapped where both neighbouring slots hold NMOS gates of other nets or lie
    outside the cell. A PMOS gate over an NMOS gate of another net leaves only
    along the high jog, which merges into every PMOS gate that it passes, and
    comes down only where no NMOS gate of another net lies in or beside its
    lane. tall names the PMOS devices whose gates reach the top poly row;
    those are never called trapped.
    """
    by_slot = {"n": {}, "p": {}}
    devices = {device.name: device for device in netlist.devices}
    for name, lane, _ in placement.lanes:
        by_slot[devices[name].band][(lane - 1) // 2] = devices[name]
    found = []
    for name, lane, _ in placement.lanes:
        device = devices[name]
        slot = (lane - 1) // 2
        other = "p" if device.band == "n" else "n"
        across = by_slot[other].get(slot)
        if across is None or across.gate == device.gate:
            continue
        blockers, edge = [(across.name, 0)], False
        if device.band == "n":
            free = False
            for step in (-1, 1):
                neighbour = by_slot["n"].get(slot + step)
                if not 0 <= slot + step < slots:
                    edge = True
                elif neighbour is None or neighbour.gate == device.gate:
                    free = True
                else:
                    blockers.append((neighbour.name, step))
            if not free:
                found.append(Trap(name, tuple(blockers), slot if edge else None))
            continue
        if name in tall:
            continue
        free = False
        for step in (-1, 1):
            at = slot
            while True:
                # the even lane between this slot and the next: both NMOS slots beside it empty
                after = at + step
                if not 0 <= after < slots:
                    edge = True
                    break
                beside = [by_slot["n"].get(at), by_slot["n"].get(after)]
                if at != slot and all(n is None for n in beside):
                    free = True
                    break
                pmos = by_slot["p"].get(after)
                if pmos is not None and pmos.gate != device.gate:
                    blockers.append((pmos.name, after - slot))
                    break
                if pmos is not None:
                    free = True
                    break
                nmos = by_slot["n"].get(after)
                if nmos is None or nmos.gate == device.gate:
                    free = True
                    break
                blockers.append((nmos.name, after - slot))
                at = after
            if free:
                break
        if not free:
            found.append(Trap(name, tuple(blockers), slot if edge else None))
    return found
