# ------------------------------------------------------------------------------
# test_route.py   tests of the grid router
# ------------------------------------------------------------------------------

import pytest

from seven_carry.route import METAL, METAL2, POLY, Grid, RouteError, Router


def open_grid(nx=12, ny=8):
    g = Grid(0.0, nx, 0.0, ny, 0.17)
    g.valid[METAL2] = [True] * g.size
    g.via1_ok = [True] * g.size
    return g


def wire(g, i, j, layer=METAL):
    return [(layer, g.index(i, j), "wire")]


def test_two_terminals_on_metal1():
    g = open_grid()
    router = Router(g)
    router.add_net("N", [wire(g, 1, 1), wire(g, 8, 1)])
    assert router.run() == 1
    route = router.routes["N"]
    assert {g.index(1, 1), g.index(8, 1)} <= route.nodes[METAL]
    assert not route.vias and not route.via1s


def test_blocked_row_forces_a_detour():
    g = open_grid()
    for j in range(g.ny - 1):
        g.block("WALL", METAL, [g.index(5, j)])
    router = Router(g)
    router.add_net("N", [wire(g, 1, 1), wire(g, 8, 1)])
    router.run()
    wall = {g.index(5, j) for j in range(g.ny - 1)}
    assert not router.routes["N"].nodes[METAL] & wall
    assert not router.conflicts()


def test_crossing_nets_keep_their_halo():
    g = open_grid(nx=14, ny=9)
    router = Router(g)
    router.add_net("H", [wire(g, 1, 4), wire(g, 12, 4)])
    router.add_net("V", [wire(g, 6, 0), wire(g, 6, 8)])
    router.run()
    assert not router.conflicts()
    h, v = router.routes["H"], router.routes["V"]
    # one of the two leaves Metal1 where they cross
    assert h.vias | h.via1s | v.vias | v.via1s


def test_contact_candidate_picks_one_node():
    g = open_grid()
    router = Router(g)
    column = [(METAL, g.index(3, j), "contact") for j in range(2, 6)]
    router.add_net("N", [column, wire(g, 9, 5)])
    router.run()
    assert len(router.routes["N"].contacts) == 1


def test_adjacent_terminals_of_two_nets_cannot_be_legal():
    g = open_grid(nx=6, ny=3)
    router = Router(g)
    router.add_net("A", [wire(g, 1, 1), wire(g, 2, 1)])
    router.add_net("B", [wire(g, 3, 1), wire(g, 4, 1)])
    with pytest.raises(RouteError, match="no legal routing"):
        router.run(iterations=3)
    assert router.run(iterations=2, strict=False) is None


@pytest.mark.parametrize("terminals, message", [
    ([[(METAL, 0, "wire")]], "at least two terminals"),
    ([[(METAL, 0, "wire")], []], "without a candidate"),
    ([[(METAL, 0, "wire")], [(POLY, 1, "contact")]], "diffusion contact"),
    ([[(METAL, 0, "wire")], [(7, 1, "wire")]], "malformed"),
])
def test_malformed_nets_fail(terminals, message):
    router = Router(open_grid())
    with pytest.raises(RouteError, match=message):
        router.add_net("N", terminals)


def test_off_grid_coordinates_fail():
    g = open_grid()
    assert g.column(0.34) == 2
    with pytest.raises(RouteError):
        g.column(0.35)
    with pytest.raises(RouteError):
        g.row(0.17 * g.ny)


def test_unreachable_terminal_fails():
    g = open_grid(nx=6, ny=3)
    for j in range(3):
        for layer in (METAL, POLY, METAL2):
            g.valid[layer][g.index(3, j)] = False
    router = Router(g)
    router.add_net("N", [wire(g, 1, 1), wire(g, 5, 1)])
    with pytest.raises(RouteError, match="cannot be reached"):
        router.run()
