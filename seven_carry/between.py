# ------------------------------------------------------------------------------
# between.py   Liberty tables re-simulated between their grid points
# ------------------------------------------------------------------------------
"""Liberty delay and transition against ngspice between the grid points.

OpenSTA reads a table between its points by bilinear interpolation, so the
tables must hold there as well as at the points that signoff simulates again.
Every arc of a cell is simulated at the geometric middle of each slew and load
interval, on the characteriser's deck: the netlist of signoff extract, the
Liberty's straight ramp and the point's load on every output. One grid point an
edge is simulated too, and must give the table's own entry, so that a run that
compares the wrong table or another deck stops instead of passing.
"""

import argparse
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import sympy

from . import characterise, tables
from .characterise import CharacteriseError, Point

RUNS      = "build/between"
LIBRARY   = "build/lib/seven_carry_{label}.lib"

# Liberty must re-simulate within 5% or 2 ps of ngspice
SHARE     = 0.05
TIME      = 2e-12

# A grid point simulated again must give its own entry this closely
GRID_SHARE = 0.01
GRID_TIME  = 0.5e-12

FIGURES   = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
KINDS     = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}


class BetweenError(Exception):
    """A cell, Liberty or run that cannot be compared between its grid points."""


# ------------------------------------------------------------------------------
# Bars and points
# ------------------------------------------------------------------------------

def within(simulated, table, share=SHARE, time=TIME):
    """True when the table value lies within share of the simulated one, or within time of it."""
    return abs(table - simulated) <= max(share * abs(simulated), time)


def middles(axis):
    """Geometric middle of every interval of a rising axis of positive values."""
    values = [float(value) for value in axis]
    if len(values) < 2 or values[0] <= 0 or any(low >= high for low, high in zip(values, values[1:])):
        raise BetweenError(f"axis {values} is not two or more rising positive values")
    return [math.sqrt(low * high) for low, high in zip(values, values[1:])]


@dataclasses.dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    edge: str           # characteriser's edge name, e.g. CIr_A1_B0
    output: str
    kind: str           # cell_rise, fall_transition, ...
    slew: float         # s
    load: float         # F
    simulated: float    # s
    table: float        # s

    @property
    def error(self):
        """Table less ngspice, as a share of ngspice."""
        return (self.table - self.simulated) / self.simulated

    @property
    def holds(self):
        return within(self.simulated, self.table)

    def line(self):
        return (f"{self.cell} {self.corner} {self.edge} {self.output} {self.kind} at {self.slew / 1e-12:.4g} ps, "
                f"{self.load / 1e-15:.4g} fF: ngspice {self.simulated / 1e-12:.2f} ps, Liberty "
                f"{self.table / 1e-12:.2f} ps ({100 * self.error:+.1f}%)")


def worst(rows):
    """The row of the largest error beyond the bar, in ps past max(5%, 2 ps); None for no rows."""
    return max(rows, key=lambda row: abs(row.table - row.simulated) - max(SHARE * abs(row.simulated), TIME),
               default=None)


# ------------------------------------------------------------------------------
# Tables of an edge
# ------------------------------------------------------------------------------

def _holds_for(arc, side):
    if arc.condition is None:
        return True
    names = tables.names(arc.condition)
    unknown = [name for name in names if name not in side]
    if unknown:
        raise BetweenError(f"when '{arc.when}' of {arc.pin} from {arc.related} names {', '.join(unknown)}, "
                           f"which is no side input")
    value = arc.condition.subs({sympy.Symbol(name): bool(side[name]) for name in names})
    if value not in (sympy.true, sympy.false):
        raise BetweenError(f"when '{arc.when}' of {arc.pin} from {arc.related} cannot be decided")
    return value == sympy.true


def arc_of(arcs, edge, output):
    """The one timing group of output from the edge's pin whose when holds in the edge's side state."""
    side = dict(edge.side)
    found = [arc for arc in arcs if arc.pin == output and arc.related == edge.pin and _holds_for(arc, side)]
    if len(found) != 1:
        state = ", ".join(f"{pin} = {level}" for pin, level in edge.side) or "no side input"
        raise BetweenError(f"{len(found)} timing groups of {output} from {edge.pin} hold with {state}")
    return found[0]


def axes(arcs, cell):
    """(slews, loads) of the cell's tables, which must all share one grid."""
    grids = {(tuple(table.slews), tuple(table.loads)) for arc in arcs for table in arc.tables.values()}
    if len(grids) != 1:
        raise BetweenError(f"{cell}: the timing tables lie on {len(grids)} grids, not one")
    slews, loads = grids.pop()
    return list(slews), list(loads)


def edge_tables(arcs, cell, edge):
    """[(output, kind, table)] of the delay and transition tables of every output the edge moves."""
    found = []
    for output, level in characterise.switching(cell, edge).items():
        arc = arc_of(arcs, edge, output)
        for kind in FIGURES[level == 1]:
            if kind not in arc.tables:
                raise BetweenError(f"{cell.name}: {output} from {edge.pin} has no {kind}")
            found.append((output, kind, arc.tables[kind]))
    return found


def expected(library, arcs, cell, edge, slew, load):
    """(delay, output slew) of the slowest output of an edge at a point, from the tables, s."""
    figures = {"delay": 0.0, "slew": 0.0}
    for _, kind, table in edge_tables(arcs, cell, edge):
        figures[KINDS[kind]] = max(figures[KINDS[kind]], tables.interpolate(table, slew, load) * library.time)
    return figures["delay"], figures["slew"]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(library, arcs, cell, corner, edges, slews, loads, results, grid_points):
    """Rows of every middle point of results; a grid point that misses its own entry fails.

    results maps Point(edge, slew index, load index) on the axes slews and loads
    to the characteriser's figures; grid_points are the points of results that lie
    on the table's own grid.
    """
    rows = []
    for edge in edges:
        for output, kind, table in edge_tables(arcs, cell, edge):
            for point, figures in results.items():
                if point.edge != edge:
                    continue
                slew, load = slews[point.slew], loads[point.load]
                simulated = figures[KINDS[kind]].get(output)
                if simulated is None:
                    raise BetweenError(f"{cell.name} at {corner}, {edge.name}: the run gives no {KINDS[kind]} of {output}")
                value = tables.interpolate(table, slew, load) * library.time
                row = Row(cell.name, corner, edge.name, output, kind, slew, load, simulated, value)
                if point in grid_points:
                    if not within(simulated, value, GRID_SHARE, GRID_TIME):
                        raise BetweenError(f"the grid point does not give its own entry, so the run and the "
                                           f"table differ in more than interpolation: {row.line()}")
                else:
                    rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_cell(cell, corner, library, runner, root, kit, jobs):
    """Rows of every arc of one cell at one corner, and the run's budget."""
    arcs = tables.timing(library, tables.cell(library, cell.name))
    if not arcs:
        raise BetweenError(f"{library.path.name} holds no timing group of {cell.name}")
    grid_slews, grid_loads = axes(arcs, cell.name)
    slews, loads = middles(grid_slews) + [grid_slews[1]], middles(grid_loads) + [grid_loads[1]]
    simulation = characterise.Simulation(cell, corner, runner, root, kit, (slews, loads), RUNS)
    edges = characterise.edges(cell)

    groups, grid_points = {}, set()
    for edge in edges:
        points = [Point(edge, slew, load) for slew in range(len(slews) - 1) for load in range(len(loads) - 1)]
        grid_point = Point(edge, len(slews) - 1, len(loads) - 1)
        grid_points.add(grid_point)
        for point in points + [grid_point]:
            delay, transition = expected(library, arcs, cell, edge, slews[point.slew], loads[point.load])
            groups.setdefault((edge.pin, edge.rising), {})[point] = characterise.window(slews[point.slew], delay, transition)

    results = {}
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(groups)))) as pool:
        names = {key: f"{key[0]}{'r' if key[1] else 'f'}" for key in groups}
        for found in pool.map(lambda key: simulation.run(names[key], groups[key]), groups):
            results.update(found)
    rows = compare(library, arcs, cell, corner.name, edges, slews, loads, results, grid_points)
    return rows, simulation.budget


def check(names, root, corner_names=None, jobs=1, libraries=None):
    """(rows, budgets) of every arc of the cells at every chosen corner of the limits file."""
    root = Path(root).resolve()
    try:
        kit = characterise.kit_dir().resolve()
    except characterise.RuleError as error:
        raise BetweenError(str(error)) from None
    chosen = characterise.chosen_corners(root, corner_names)
    cells = [characterise.read_cell(name, root) for name in names]
    for cell in cells:
        if not cell.inputs:
            raise BetweenError(f"{cell.name} has no input, so it has no arc to compare")

    found = {}
    for corner in chosen:
        path = Path(libraries[corner.name]) if libraries else root / LIBRARY.format(label=corner.label)
        found[corner.name] = tables.read(path)
        for cell in cells:
            if cell.netlist.stat().st_mtime > path.stat().st_mtime:
                raise BetweenError(f"{cell.netlist} is newer than {path}; run make lib")

    runner = characterise.Runner(jobs)
    pairs = [(cell, corner) for corner in chosen for cell in cells]
    with ThreadPoolExecutor(max_workers=len(pairs)) as pool:
        done = list(pool.map(lambda pair: check_cell(*pair, found[pair[1].name], runner, root, kit, jobs),
                             pairs))
    rows = [row for cell_rows, _ in done for row in cell_rows]
    budgets = [(cell.name, corner.name, budget) for (cell, corner), (_, budget) in zip(pairs, done)]
    return rows, budgets


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(rows, budgets, stream=sys.stdout):
    """One line a cell and corner with its worst row, then every row past the bar."""
    keys = sorted({(row.cell, row.corner) for row in rows})
    for cell, corner in keys:
        mine = [row for row in rows if (row.cell, row.corner) == (cell, corner)]
        misses = [row for row in mine if not row.holds]
        print(f"between: {cell:<14} {corner:<3} {len(mine):5d} figures {len(misses):4d} past the bar, "
              f"worst {worst(mine).line()}", file=stream)
    for row in rows:
        if not row.holds:
            print(f"between: past the bar: {row.line()}", file=stream)
    transients = sum(budget.transients for *_, budget in budgets)
    cpu = sum(budget.cpu for *_, budget in budgets)
    print(f"between: {transients} transients, {cpu:.1f} CPU s", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare Liberty tables with ngspice between their grid points")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", help="corner names of the limits file (default: all)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)
    try:
        rows, budgets = check(args.cells, args.root, args.corners, args.jobs)
    except (BetweenError, CharacteriseError, tables.TableError, OSError) as error:
        print(f"between: {error}", file=sys.stderr)
        return 1
    report(rows, budgets)
    return 0 if all(row.holds for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
