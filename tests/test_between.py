# ------------------------------------------------------------------------------
# test_between.py   Liberty tables against ngspice between grid points
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import numpy as np
import pytest

from seven_carry import between, characterise, liberty, logic, tables
from seven_carry.between import BetweenError, Row
from seven_carry.characterise import Corner, Edge, Point

from conftest import REPO

CELLS = ("INV_1", "XOR2_DCVSL_1", "FA_HYB_1")


# ------------------------------------------------------------------------------
# Bars and worst row
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, table, holds", [
    (100e-12, 104.99e-12, True), (100e-12, 105.01e-12, False),   # 5% of a slow figure
    (100e-12, 95.01e-12, True), (100e-12, 94.99e-12, False),
    (10e-12, 11.99e-12, True), (10e-12, 12.01e-12, False),      # 2 ps of a fast one
    (10e-12, 8.01e-12, True), (10e-12, 7.99e-12, False),
])
def test_bar_is_five_percent_or_two_ps(simulated, table, holds):
    assert between.within(simulated, table) is holds


def row(simulated, table, slew=100e-12):
    return Row("FA_HYB_1", "tt", "CIr_A1_B0", "S", "cell_fall", slew, 10e-15, simulated, table)


def test_worst_row_in_either_order():
    small, large = row(100e-12, 106e-12), row(100e-12, 92e-12, slew=300e-12)
    assert between.worst([small, large]) is large
    assert between.worst([large, small]) is large
    assert between.worst([]) is None


def test_worst_row_weighs_the_bar_not_the_share():
    # 30% of 5 ps is inside 2 ps; 6% of 400 ps is 24 ps past 5%
    fast, slow = row(5e-12, 6.5e-12), row(400e-12, 424e-12)
    assert between.worst([fast, slow]) is slow
    assert between.worst([slow, fast]) is slow


def test_middles_are_geometric():
    assert between.middles([10e-12, 40e-12, 160e-12]) == pytest.approx([20e-12, 80e-12])


@pytest.mark.parametrize("axis", [[10e-12], [0.0, 1e-12], [10e-12, 10e-12], [20e-12, 10e-12]])
def test_axis_that_has_no_middle_fails(axis):
    with pytest.raises(BetweenError):
        between.middles(axis)


# ------------------------------------------------------------------------------
# Comparison on made-up figures
# ------------------------------------------------------------------------------

SLEWS = (10e-12, 1000e-12)
LOADS = (1e-15, 100e-15)
TT = Corner("tt", "tt", 1.2, 25)


def inverter():
    return characterise.Cell("INV_1", ["A", "Y", "VDD", "VSS"], ["A"], {"Y": logic.parse("~A")}, Path("inv.spice"), 1.0, 2)


def inverter_library(tmp_path, rise=((20, 60), (100, 140))):
    """A Liberty of INV_1 on a 2 by 2 grid, rise tables in ps as given and fall tables 10 ps above them."""
    values = np.asarray(rise, float) * 1e-12
    timing = liberty.Timing("A", "negative_unate", {}, liberty.Table(SLEWS, LOADS, values),
                            liberty.Table(SLEWS, LOADS, values), liberty.Table(SLEWS, LOADS, values + 10e-12),
                            liberty.Table(SLEWS, LOADS, values + 10e-12))
    power = liberty.Power("A", {}, liberty.Table(SLEWS, LOADS, np.zeros((2, 2))),
                          liberty.Table(SLEWS, LOADS, np.zeros((2, 2))))
    view = liberty.Cell("INV_1", 1.0, 1e-12, [({"A": 0}, 1e-12), ({"A": 1}, 1e-12)],
                        [liberty.InputPin("A", 1e-15, 1e-15, 1e-15)],
                        [liberty.OutputPin("Y", "!A", LOADS[-1], [timing], [power])])
    path = tmp_path / "inv.lib"
    liberty.write(path, liberty.Library("made_up", 1.2, 25, [view], 1.5e-9))
    found = tables.read(path)
    return found, tables.timing(found, tables.cell(found, "INV_1"))


def figures(delay, slew):
    return {"delay": {"Y": delay}, "slew": {"Y": slew}}


def compare_inverter(tmp_path, middle, grid):
    """Rows of both edges with the middle point and the grid point (1, 1) simulated as given, ps."""
    library, arcs = inverter_library(tmp_path)
    cell = inverter()
    edges = characterise.edges(cell)
    slews, loads = between.middles(SLEWS) + [SLEWS[1]], between.middles(LOADS) + [LOADS[1]]
    results, grid_points = {}, set()
    for edge in edges:
        offset = 0 if not edge.rising else 10e-12   # A rising makes Y fall
        results[Point(edge, 0, 0)] = figures(middle[0] * 1e-12 + offset, middle[1] * 1e-12 + offset)
        results[Point(edge, 1, 1)] = figures(grid[0] * 1e-12 + offset, grid[1] * 1e-12 + offset)
        grid_points.add(Point(edge, 1, 1))
    return between.compare(library, arcs, cell, "tt", edges, slews, loads, results, grid_points)


def test_middle_on_the_plane_of_the_table_holds(tmp_path):
    # The middle of 10 and 1000 ps, 1 and 100 fF lies 0.0909 of the way along each axis
    share = (100e-12 - 10e-12) / (1000e-12 - 10e-12)
    value = 20 + 40 * share + 80 * share
    rows = compare_inverter(tmp_path, (value, value), (140, 140))
    assert len(rows) == 4 and all(found.holds for found in rows)
    assert {found.kind for found in rows} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def test_middle_past_the_bar_is_a_row_that_does_not_hold(tmp_path):
    share = (100e-12 - 10e-12) / (1000e-12 - 10e-12)
    value = 20 + 40 * share + 80 * share
    rows = compare_inverter(tmp_path, (value / 0.9, value), (140, 140))
    assert sorted(found.holds for found in rows) == [False, False, True, True]
    assert {found.kind for found in rows if not found.holds} == {"cell_rise", "cell_fall"}


def test_grid_point_that_misses_its_entry_stops_the_run(tmp_path):
    with pytest.raises(BetweenError, match="does not give its own entry"):
        compare_inverter(tmp_path, (40, 40), (140 * 1.02, 140))


def test_swapped_edge_is_caught_at_the_grid_point(tmp_path):
    # The fall tables are 10 ps above the rise tables, so a run whose edges are swapped misses by 10 ps
    library, arcs = inverter_library(tmp_path)
    cell = inverter()
    edges = characterise.edges(cell)
    slews, loads = between.middles(SLEWS) + [SLEWS[1]], between.middles(LOADS) + [LOADS[1]]
    results = {Point(edge, 1, 1): figures(140e-12 + (10e-12 if edge.rising else 0), 150e-12) for edge in edges}
    with pytest.raises(BetweenError, match="does not give its own entry"):
        between.compare(library, arcs, cell, "tt", edges, slews, loads, results, set(results))


def test_run_that_gives_no_figure_of_the_output_fails(tmp_path):
    library, arcs = inverter_library(tmp_path)
    cell = inverter()
    edges = characterise.edges(cell)
    results = {Point(edges[0], 0, 0): {"delay": {}, "slew": {}}}
    with pytest.raises(BetweenError, match="gives no"):
        between.compare(library, arcs, cell, "tt", edges, [100e-12], [10e-15], results, set())


def two_output_library(tmp_path, y_ps, yn_ps):
    """A Liberty of a made-up cell whose input A drives Y and YN, every table flat at the given ps."""
    def timing(value):
        flat = liberty.Table(SLEWS, LOADS, np.full((2, 2), value * 1e-12))
        return liberty.Timing("A", "positive_unate", {}, flat, flat, flat, flat)

    zero = liberty.Table(SLEWS, LOADS, np.zeros((2, 2)))
    outputs = [liberty.OutputPin(name, function, LOADS[-1], [timing(value)], [liberty.Power("A", {}, zero, zero)])
               for name, function, value in (("Y", "A", y_ps), ("YN", "!A", yn_ps))]
    view = liberty.Cell("PAIR", 1.0, 1e-12, [({"A": 0}, 1e-12), ({"A": 1}, 1e-12)],
                        [liberty.InputPin("A", 1e-15, 1e-15, 1e-15)], outputs)
    path = tmp_path / f"pair_{y_ps}_{yn_ps}.lib"
    liberty.write(path, liberty.Library("made_up", 1.2, 25, [view], 1.5e-9))
    found = tables.read(path)
    cell = characterise.Cell("PAIR", ["A", "Y", "YN", "VDD", "VSS"], ["A"],
                             {"Y": logic.parse("A"), "YN": logic.parse("~A")}, Path("pair.spice"), 1.0, 4)
    return found, tables.timing(found, tables.cell(found, "PAIR")), cell


@pytest.mark.parametrize("y_ps, yn_ps", [(30, 80), (80, 30)])
def test_window_follows_the_slower_output_in_either_order(tmp_path, y_ps, yn_ps):
    library, arcs, cell = two_output_library(tmp_path, y_ps, yn_ps)
    delay, transition = between.expected(library, arcs, cell, Edge("A", True, ()), 100e-12, 10e-15)
    assert (delay, transition) == (pytest.approx(80e-12), pytest.approx(80e-12))


def test_arc_without_a_transition_table_fails(tmp_path):
    library, arcs = inverter_library(tmp_path)
    del arcs[0].tables["fall_transition"]
    with pytest.raises(BetweenError, match="no fall_transition"):
        between.expected(library, arcs, inverter(), Edge("A", True, ()), 100e-12, 10e-15)


def test_tables_on_two_grids_fail(tmp_path):
    library, arcs = inverter_library(tmp_path)
    moved = tables.Table("cell_rise", arcs[0].tables["cell_rise"].slews * 2, arcs[0].tables["cell_rise"].loads,
                         arcs[0].tables["cell_rise"].values)
    arcs[0].tables["cell_rise"] = moved
    with pytest.raises(BetweenError, match="on 2 grids"):
        between.axes(arcs, "INV_1")


# ------------------------------------------------------------------------------
# Tables of an edge
# ------------------------------------------------------------------------------

def test_edge_finds_the_group_of_its_side_state(tmp_path):
    library, arcs = inverter_library(tmp_path)
    edge = Edge("A", True, ())
    assert between.arc_of(arcs, edge, "Y").related == "A"
    with pytest.raises(BetweenError, match="0 timing groups"):
        between.arc_of(arcs, edge, "X")


def test_two_groups_that_hold_in_one_state_fail(tmp_path):
    library, arcs = inverter_library(tmp_path)
    with pytest.raises(BetweenError, match="2 timing groups"):
        between.arc_of(arcs + arcs, Edge("A", True, ()), "Y")


def test_missing_library_fails(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        between.check(["INV_1"], REPO, ["tt"], libraries={"tt": tmp_path / "none.lib"})


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) { cell (INV_1) { area : 1.0 \n")
    with pytest.raises(tables.TableError):
        between.check(["INV_1"], REPO, ["tt"], libraries={"tt": path})


def test_cell_without_inputs_fails():
    with pytest.raises(BetweenError, match="no input"):
        between.check(["TAP"], REPO, ["tt"])


def test_unknown_corner_fails():
    with pytest.raises(characterise.CharacteriseError, match="no corner nokit"):
        between.check(["INV_1"], REPO, ["nokit"])


# ------------------------------------------------------------------------------
# Built Liberty between its grid points
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def between_rows():
    """Rows of every arc of the logic cells at every corner, on the built Liberty and extracted netlists."""
    jobs = int(os.environ.get("JOBS") or os.cpu_count())
    rows, budgets = between.check(CELLS, REPO, jobs=jobs)
    return rows


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("cell", CELLS)
def test_liberty_holds_between_its_grid_points(between_rows, cell, corner):
    mine = [found for found in between_rows if (found.cell, found.corner) == (cell, corner)]
    assert mine, f"no figures of {cell} at {corner}"
    misses = [found.line() for found in mine if not found.holds]
    assert not misses, f"{len(misses)} of {len(mine)} figures past 5% or 2 ps:\n" + "\n".join(misses[:20])
