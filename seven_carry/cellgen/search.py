# ------------------------------------------------------------------------------
# search.py   width search of a generated cell
# ------------------------------------------------------------------------------
"""Widths step up from the rules' floor until a placement routes.

A width is infeasible only when its placement model was exhausted and every
placement's routing was proven infeasible. A limit reached anywhere leaves
it undecided, and the search goes on to the next width.
"""

import dataclasses
import time

from .catalogue import Catalogue, reaches_top_row
from .columns import derive
from .geometry import NM
from .placefile import Solution, Width, digest
from .placement import Enumerator, Undecided, traps
from .routing import FEASIBLE, INFEASIBLE, OPTIMAL, Router

ROUTED, PROVEN, UNDECIDED = "FEASIBLE", "INFEASIBLE", "UNDECIDED"


@dataclasses.dataclass(frozen=True)
class Limits:
    placements: int = 200        # a width
    routing: float = 10.0        # deterministic units a routing
    placement: float = 5.0       # deterministic units a placement solve
    widths: int = 8              # a cell


def least_routed(widths):
    """Least width that routed, whatever order the widths were tried in, or None."""
    routed = [width.sites for width in widths if width.status == ROUTED]
    return min(routed) if routed else None


def floor(netlist, template, rules, limits=Limits(), most=64):
    """Least width in sites at which the placement model is feasible, with the widths below it."""
    below = []
    for sites in range(1, most + 1):
        columns = derive(rules, round(sites * template.site_width * NM))
        enumerator = Enumerator(netlist, columns.lanes, limits.placement)
        try:
            next(enumerator)
        except StopIteration:
            below.append(Width(sites, PROVEN, 0, enumerator.deterministic_time))
            continue
        except Undecided:
            below.append(Width(sites, UNDECIDED, 0, enumerator.deterministic_time))
            continue
        return sites, below
    raise ValueError(f"{netlist.name} does not fit in {most} sites")


def width(netlist, sites, template, rules, limits=Limits(), log=print):
    """(Width, routed placement, routing) of one width; the last two None unless it routed."""
    columns = derive(rules, round(sites * template.site_width * NM))
    enumerator = Enumerator(netlist, columns.lanes, limits.placement)
    tall = {device.name for device in netlist.band("p") if reaches_top_row(device, template, rules)}
    spent, count, decided, trapped = 0.0, 0, True, 0
    while True:
        try:
            placement = next(enumerator)
        except StopIteration:
            break
        except Undecided as error:
            log(f"  {sites} sites: {error}")
            decided = False
            break
        found = traps(netlist, placement, columns.lanes, tall)
        if found:
            trapped += 1
            for trap in found:
                enumerator.forbid(trap)
            continue
        if count == limits.placements:
            # a placement past the limit is left unrouted, so the width stays open
            decided = False
            break
        count += 1
        router = Router(Catalogue(netlist, placement, sites, template, rules))
        routing = router.solve(limits.routing)
        spent += routing.deterministic_time
        log(f"  {sites} sites, placement {count} (estimate {placement.estimate}, {trapped} trapped before it): "
            f"{routing.status} in {routing.deterministic_time:.2f}")
        if routing.status in (OPTIMAL, FEASIBLE):
            return Width(sites, ROUTED, count, spent + enumerator.deterministic_time), placement, routing
        if routing.status != INFEASIBLE:
            decided = False
    status = PROVEN if decided else UNDECIDED
    return Width(sites, status, count, spent + enumerator.deterministic_time), None, None


def solve(netlist, cdl_text, template, rules, limits=Limits(), labels=(), start=None, log=print):
    """(Solution of the least routed width from the floor, or None within the limits; every width tried)."""
    least, below = floor(netlist, template, rules, limits)
    widths = list(below)
    begin = time.process_time()
    for sites in range(max(least, start or least), max(least, start or least) + limits.widths):
        found, placement, routing = width(netlist, sites, template, rules, limits, log)
        widths.append(found)
        if placement is None:
            continue
        proven = [w.sites for w in widths if w.status == PROVEN]
        log(f"{netlist.name}: {sites} sites, {routing.status}, {time.process_time() - begin:.1f} s CPU")
        return Solution(netlist.name, digest(cdl_text, rules, template), sites, least, max(proven) if proven else None,
                        routing.status, routing.objective, routing.tracks, widths, list(placement.lanes),
                        routing.nets, tuple(labels)), widths
    return None, widths
