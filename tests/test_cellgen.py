# ------------------------------------------------------------------------------
# test_cellgen.py   exact placer and router of the row cells
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

from seven_carry import layers
from seven_carry.cellgen import columns, geometry, placefile, search
from seven_carry.cellgen import netlist as cdl
from seven_carry.cellgen.catalogue import Catalogue, clear_of, reaches_top_row
from seven_carry.cellgen.draw import load
from seven_carry.cellgen.geometry import CLASH, CLEAR, MERGE, LayerRule, Rect
from seven_carry.cellgen.placement import Enumerator, Placement, Trap, traps
from seven_carry.cellgen.routing import FEASIBLE, INFEASIBLE, OPTIMAL, UNKNOWN, Router, Routing
from seven_carry.rules import rules
from seven_carry.template import template

from conftest import CASES, REPO

GENERATED = sorted(path.parent.name for path in REPO.glob("cells/*/*.place"))


def inverter():
    return cdl.read(REPO / "cells" / "INV_1" / "INV_1.cdl")


def inverter_catalogue(lane=1, flip=1):
    return Catalogue(inverter(), Placement((("MN0", lane, flip), ("MP0", lane, flip)), 0), 3, template(), rules())


def forced(catalogue, net, names, forbidden_kinds=()):
    """Status of routing net alone with names forced in and every element of forbidden_kinds left out."""
    router = Router(catalogue, only=[net])
    for name in names:
        router.model.Add(router.use[(net, name)] == 1)
    for (owner, name), var in router.use.items():
        if catalogue.elements[name].kind in forbidden_kinds and name not in names:
            router.model.Add(var == 0)
    return router.solve(5).status


# ------------------------------------------------------------------------------
# Lane grid from the rules
# ------------------------------------------------------------------------------

def test_least_pitch_and_offset_are_the_rules():
    grid = columns.derive(rules(), 1440)
    assert (grid.pitch, grid.offset) == (255, 255)
    assert grid.lanes == 4


@pytest.mark.parametrize("rule", sorted(columns.requirements(rules())))
def test_pitch_or_offset_5_nm_under_each_rule_is_refused(rule):
    r = rules()
    least_pitch, least_offset = columns.requirements(r)[rule]
    pitch = max(value for value, _ in columns.requirements(r).values())
    offset = max(value for _, value in columns.requirements(r).values())
    if least_pitch:
        pitch = least_pitch - 5
    else:
        offset = least_offset - 5
    with pytest.raises(columns.ColumnError, match=rule.replace("/", ".")):
        columns.derive(r, 8160, pitch, offset)


# ------------------------------------------------------------------------------
# Pair rules of shapes
# ------------------------------------------------------------------------------

METAL = LayerRule(160, 180, 90000)
CUT = LayerRule(190, 220, 0, cut=True)


def box(x1, y1, x2, y2, layer=layers.METAL1):
    return Rect(layer, x1, y1, x2, y2)


@pytest.mark.parametrize("first, second, expected", [
    (box(0, 0, 160, 1000), box(0, 900, 1000, 1060), MERGE),        # L junction
    (box(0, 0, 160, 1000), box(160, 0, 320, 1000), MERGE),         # abutting over the width
    (box(0, 0, 160, 160), box(160, 160, 320, 320), CLASH),         # corner to corner
    (box(0, 0, 160, 160), box(150, 150, 310, 310), CLASH),         # neck under the width
    (box(0, 0, 160, 1000), box(339, 0, 500, 1000), CLASH),         # 179 nm apart
    (box(0, 0, 160, 1000), box(340, 0, 500, 1000), CLEAR),         # 180 nm apart
])
def test_metal_pairs(first, second, expected):
    assert geometry.relation(first, second, METAL) == expected
    assert geometry.relation(second, first, METAL) == expected


def test_two_vias_one_grid_step_apart_clash_on_one_net():
    # U1: two Via1 0.34 um apart leave 0.15 um between the cuts
    first, second = box(0, 0, 190, 190, layers.VIA1), box(0, 340, 190, 530, layers.VIA1)
    assert geometry.relation(first, second, CUT) == CLASH
    assert geometry.relation(first, box(0, 410, 190, 600, layers.VIA1), CUT) == CLEAR


def test_no_two_via_elements_closer_than_the_rule_go_together():
    catalogue = inverter_catalogue()
    space = catalogue.rules[layers.VIA1].space
    vias = [e for e in catalogue.elements.values() if e.kind in ("via",)]
    for i, a in enumerate(vias):
        for b in vias[i + 1:]:
            cut_a = next(s for s in a.shapes if s.layer == layers.VIA1)
            cut_b = next(s for s in b.shapes if s.layer == layers.VIA1)
            if geometry.distance(cut_a, cut_b) < space:
                assert catalogue.pairs[tuple(sorted((a.name, b.name)))] == CLASH


def test_union_area():
    assert geometry.union_area([box(0, 0, 100, 100), box(50, 0, 150, 100)]) == 15000
    assert geometry.union_area([box(0, 0, 100, 100), box(0, 200, 100, 300)]) == 20000


# ------------------------------------------------------------------------------
# Shapes bridged by a chain, as the kit's deck judges them
# ------------------------------------------------------------------------------

def notch_layout(path):
    """Three poly and Metal1 cases of two shapes joined by a chain, 5 um apart."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    poly, metal = layout.layer(*layers.GATPOLY), layout.layer(*layers.METAL1)
    boxes = [
        # a pad above the jog and a gate cap below it, 136 nm apart across the jog
        (poly, 105, 980, 405, 1280), (poly, 190, 980, 575, 1110), (poly, 445, 90, 575, 1110),
        # two pads above the jog, 40 nm apart on one side of it
        (poly, 5105, 980, 5405, 1280), (poly, 5190, 980, 5900, 1110), (poly, 5445, 980, 5745, 1280),
        # Metal1 on opposite sides of a 160 nm wire, 114 nm apart across it
        (metal, 10000, 0, 10160, 500), (metal, 10000, 340, 10600, 500), (metal, 10255, 340, 10415, 1000),
    ]
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layer).insert(db.Box(x1, y1, x2, y2))
    layout.write(str(path))


def test_only_a_one_sided_notch_fails_the_kit_deck(tmp_path, pdk_root):
    # the model counts shapes on opposite sides of a chain as legal together
    notch_layout(tmp_path / "notch.gds")
    deck = pdk_root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    subprocess.run(["python3", str(deck), f"--path={tmp_path / 'notch.gds'}", "--topcell=TOP",
                    f"--run_dir={tmp_path / 'run'}", "--table=gatpoly", "--table=metal1", "--disable_extra_rules"],
                   cwd=tmp_path, capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    reports = list((tmp_path / "run").glob("*.lyrdb"))
    assert len(reports) == 1, "the kit's deck wrote no report"
    import re
    found = re.findall(r"<category>'([^']+)'</category>.*?<value>edge-pair: \(([-\d.]+),", reports[0].read_text(), re.S)
    assert found, "the one-sided notch was not reported"
    assert {(rule, round(float(x))) for rule, x in found} == {("Gat.b", 5)}


# ------------------------------------------------------------------------------
# Review findings U1 to U3 on the model
# ------------------------------------------------------------------------------

def test_same_net_notch_is_refused():
    # U1: a pin pad on the through track faces its own gate contact's Metal1 across less than M1_b
    catalogue = inverter_catalogue()
    contact = catalogue.elements["pc3"]
    pin = next(e for e in catalogue.elements.values() if e.name.startswith("pinA_") and e.name.endswith("_1470")
               and geometry.relation(e.shapes[0], contact.shapes[2], catalogue.rules[layers.METAL1]) == CLASH)
    assert catalogue.pairs[tuple(sorted((pin.name, "pc3")))] == CLASH
    assert forced(catalogue, "A", ["pc3", pin.name]) == INFEASIBLE


def test_small_merged_metal1_shape_is_refused():
    # U1: a gate contact's Metal1 under a pin pad makes one shape under M1_d, which no wire enlarges here
    catalogue = inverter_catalogue()
    rule = catalogue.rules[layers.METAL1]
    small = []
    for element in catalogue.elements.values():
        if element.kind != "pin" or "A" not in element.nets:
            continue
        for contact in (e for e in catalogue.elements.values() if e.kind == "gatecontact"):
            if catalogue.pairs.get(tuple(sorted((element.name, contact.name)))) == MERGE:
                union = geometry.union_area([element.shapes[0], contact.shapes[2]])
                if union < rule.area:
                    small.append((element.name, contact.name))
                    assert element.name not in catalogue.area_partners(contact.name, layers.METAL1)
    assert small
    for pin, contact in small:
        assert forced(catalogue, "A", [pin, contact], forbidden_kinds=("m1",)) == INFEASIBLE


def test_every_pin_position_of_the_template_is_an_element():
    # U2: every crossing of a template Metal1 track and a Metal2 track inside the cell
    for sites in (3, 17):
        placement = Placement((("MN0", 1, 0), ("MP0", 1, 0)), 0)
        catalogue = Catalogue(inverter(), placement, sites, template(), rules())
        crossings = {(track, y) for track in range(sites) for y in catalogue.signal_rows}
        for net in ("A", "Y"):
            found = {(e.track, (e.shapes[0].y1 + e.shapes[0].y2) // 2)
                     for e in catalogue.elements.values() if e.kind == "pin" and net in e.nets}
            assert found == crossings


def test_every_pin_position_of_the_inverter_routes():
    # U2: each pin crossing of INV_1 can be reached, or is held off by the cell's own shapes
    catalogue = inverter_catalogue()
    reached = []
    for element in catalogue.elements.values():
        if element.kind == "pin" and "A" in element.nets:
            reached.append(forced(catalogue, "A", [element.name]) in (OPTIMAL, FEASIBLE))
    assert sum(reached) >= 3


def test_through_track_passes_over_a_sideways_gate_contact():
    catalogue = inverter_catalogue()
    rule = catalogue.rules[layers.METAL1]
    through = next(e for e in catalogue.elements.values() if e.name.startswith("h") and e.name.endswith("_1470")
                   and e.shapes[0].x1 <= catalogue.elements["pc3"].shapes[2].x1 <= e.shapes[0].x2)
    upright, sideways = catalogue.elements["pc3"].shapes[2], catalogue.elements["pch3"].shapes[2]
    assert geometry.relation(through.shapes[0], upright, rule) == CLASH
    assert geometry.relation(through.shapes[0], sideways, rule) == CLEAR


def test_narrow_pmos_sits_under_the_top_row_and_reaches_the_gap():
    catalogue = xor_like_the_committed_drawing()
    t, r = template(), rules()
    keeper = catalogue.activ["MPP"]
    top_row = geometry.nm(t.pmos_top + r["Gat_d"])
    assert keeper[3] == min(geometry.nm(t.pmos_drain_ceiling + r["Cnt_c"]), top_row - geometry.nm(r["Gat_b"] + r["Gat_c"]))
    gate = catalogue.elements["gMPP"].shapes[0]
    assert gate.y1 <= geometry.nm(t.pmos_bottom - r["Gat_d"] - r["Gat_a"])
    # the top row passes over its gate at Gat_b, and its own lane may rise to the row
    assert top_row - gate.y2 == geometry.nm(r["Gat_b"])
    lane, _ = catalogue.placement.of("MPP")
    assert catalogue.elements[f"pe{lane}"].vertices == (f"gp{lane}", f"pt{lane}")
    assert catalogue.pairs[tuple(sorted(("gMPP", f"pe{lane}")))] == MERGE
    # its drain contact keeps the through track free
    contacts = [e for e in catalogue.elements.values() if e.kind == "contact" and e.vertices[0] == "dp7"]
    through_top = geometry.nm(t.through_track + r["M1_a"] / 2)
    assert contacts and all(min(s.y1 for s in e.shapes if s.layer == layers.METAL1) - through_top >= catalogue.rules[layers.METAL1].space
                            for e in contacts)


def test_field_poly_and_gate_contacts_keep_clear_of_every_activ():
    catalogue = xor_as_drawn()
    r = rules()
    boxes = [Rect(layers.ACTIV, *box) for box in catalogue.activ.values()]
    field = [e for e in catalogue.elements.values() if e.name.startswith(("py", "pu", "pe"))]
    contacts = [e for e in catalogue.elements.values() if e.kind == "gatecontact"]
    assert field and any("_" in e.name for e in contacts)
    for element in field:
        assert all(geometry.distance(element.shapes[0], box) >= geometry.nm(r["Gat_d"]) for box in boxes), element.name
    for element in contacts:
        cut = next(s for s in element.shapes if s.layer == layers.CONT)
        assert all(geometry.distance(cut, box) >= geometry.nm(r["Cnt_e"]) for box in boxes), element.name


@pytest.mark.parametrize("gap, expected", [(70, True), (65, False)])
def test_clearance_from_activ_just_past_the_rule(gap, expected):
    shape = Rect(layers.GATPOLY, 0, 0, 130, 500)
    assert clear_of(shape, [(130 + gap, 0, 1000, 500), (-1000, 2000, 1000, 3000)], 70) == expected
    assert clear_of(shape, [(-1000, 2000, 1000, 3000), (130 + gap, 0, 1000, 500)], 70) == expected


def test_gate_cap_inside_the_top_row_is_joined_by_the_row():
    # the cap of MPX ends inside the top poly row, so the row's next segment faces it across
    # less than Gat_b only through the segment between them
    catalogue = xor_as_drawn()
    assert catalogue.pairs[("gMPX", "pt2_3")] == frozenset({"pt1_2"})


def test_three_short_segments_of_a_chain_meet_the_area_rule():
    catalogue = xor_as_drawn()
    assert catalogue.small("pt2_3", layers.GATPOLY)
    assert catalogue.area_partners("pt2_3", layers.GATPOLY) == []
    assert ("pt1_2", "pt3_4") in catalogue.area_pairs("pt2_3", layers.GATPOLY)
    assert ("pt3_4", "pt4_5") in catalogue.area_pairs("pt2_3", layers.GATPOLY)
    # two short segments alone stay under the rule
    union = geometry.union_area([catalogue.elements[name].shapes[0] for name in ("pt2_3", "pt3_4")])
    assert union < catalogue.rules[layers.GATPOLY].area


def test_piece_that_joins_nothing_is_left_out():
    netlist, solution, catalogue = load("INV_1")
    router = Router(catalogue)
    used = set(solution.nets["A"])
    touching = set().union(*(catalogue.merges[name][layer] for name in used for layer in catalogue.merges[name]))
    vertices = {v for name in used for v in catalogue.elements[name].vertices}
    stray = next(e.name for e in catalogue.elements.values() if e.kind == "m1" and e.name not in touching
                 and not set(e.vertices) & vertices and (("A", e.name) in router.use))
    assert router.connected("A", used | {stray}) == used


def mixed_column():
    text = (CASES / "cellgen" / "mixed_column.cdl").read_text()
    netlist = cdl.parse(text, "mixed_column.cdl")
    placement = Placement((("MN0", 3, 0), ("MP0", 3, 0)), 0)
    return Catalogue(netlist, placement, 4, template(), rules())


def test_mixed_column_takes_no_gate_contact():
    # U3: the NMOS gate (A) and PMOS gate (B) share lane 3, so a pad there sits under B's end cap
    catalogue = mixed_column()
    assert catalogue.pairs[("gMN0", "pc3")] == MERGE
    assert catalogue.pairs[("gMP0", "pc3")] != MERGE
    assert forced(catalogue, "A", ["pc3"]) == INFEASIBLE
    assert forced(catalogue, "B", ["pc3"]) == INFEASIBLE


def test_mixed_column_gates_leave_by_jogs():
    catalogue = mixed_column()
    assert forced(catalogue, "A", []) in (OPTIMAL, FEASIBLE)


# ------------------------------------------------------------------------------
# The committed XOR2_DCVSL_1 as a known layout
# ------------------------------------------------------------------------------

def xor_like_the_committed_drawing():
    """XOR2_DCVSL_1 in the device order of its committed drawing, the DCVSL diffusion widened by one lane."""
    netlist = cdl.read(REPO / "cells" / "XOR2_DCVSL_1" / "XOR2_DCVSL_1.cdl")
    placement = Placement((
        ("MNB", 4, 0), ("MPB", 12, 0), ("MNP1", 18, 1), ("MNP2", 15, 0), ("MNN1", 9, 0), ("MNN2", 12, 1),
        ("MPP", 6, 0), ("MPN", 19, 0), ("MNX", 1, 1), ("MPX", 1, 1), ("MNXN", 23, 0), ("MPXN", 23, 0)), 0)
    return Catalogue(netlist, placement, 17, template(), rules())


def test_widened_diffusion_is_one_terminal():
    catalogue = xor_like_the_committed_drawing()
    terminals = catalogue.terminals()
    assert "dn10" in terminals["PN"] and "dn11" not in terminals["PN"]
    widened = [e for e in catalogue.elements.values() if e.kind == "contact" and e.vertices[0] == "dn10"]
    assert {catalogue.contacts[e.name].lane for e in widened} == {10, 11}


def test_diffusion_of_two_nets_one_lane_apart_is_refused():
    netlist = cdl.read(REPO / "cells" / "XOR2_DCVSL_1" / "XOR2_DCVSL_1.cdl")
    lanes = dict((name, (lane, flip)) for name, lane, flip in xor_like_the_committed_drawing().placement.lanes)
    lanes["MNN1"] = (9, 1)   # PN then B, so B meets MNN2's PN one lane away
    with pytest.raises(ValueError, match="too close for a break"):
        Catalogue(netlist, Placement(tuple((name, *value) for name, value in lanes.items()), 0), 17, template(), rules())


def xor_as_drawn():
    """XOR2_DCVSL_1 placed as its committed drawing is: both inverters at the left, the DCVSL core
    with widened diffusion, the keepers at the right, and the PMOS band over the core left empty."""
    netlist = cdl.read(REPO / "cells" / "XOR2_DCVSL_1" / "XOR2_DCVSL_1.cdl")
    placement = Placement((
        ("MNX", 1, 1), ("MNB", 3, 0), ("MNN1", 8, 0), ("MNN2", 11, 1), ("MNP2", 14, 0), ("MNP1", 17, 1),
        ("MNXN", 29, 0), ("MPX", 1, 1), ("MPB", 5, 0), ("MPP", 21, 1), ("MPN", 23, 0), ("MPXN", 29, 0)), 0)
    return Catalogue(netlist, placement, 17, template(), rules())


def test_known_xor_layout_is_found():
    routing = Router(xor_as_drawn()).solve(30)
    assert routing.status in (OPTIMAL, FEASIBLE)
    assert routing.tracks <= 17 // 2


@pytest.mark.xfail(strict=True, reason="listed miss: the search gives each placement 10 deterministic units, and "
                                       "the known layout takes more to find")
def test_known_xor_layout_is_found_within_the_search_limit():
    routing = Router(xor_as_drawn()).solve(search.Limits().routing)
    assert routing.status in (OPTIMAL, FEASIBLE)


# ------------------------------------------------------------------------------
# Placements
# ------------------------------------------------------------------------------

def test_inverter_placements_are_all_enumerated_in_order():
    enumerator = Enumerator(inverter(), columns.derive(rules(), 5 * 480).lanes)
    found = list(enumerator)
    assert len(found) == len(set(found))
    # three slots with a spacer lane after either of the first two, one device on the first slot,
    # flips free
    assert len(found) == 36
    assert [p.estimate for p in found] == sorted(p.estimate for p in found)


def test_trapped_nmos_gate_is_found_and_forbidden():
    netlist = cdl.parse((CASES / "cellgen" / "trapped.cdl").read_text(), "trapped.cdl")
    # MN1 (gate A) sits between MN0 (gate B) and MN2 (gate C) under MP1 (gate D)
    placement = Placement((("MN0", 1, 0), ("MN1", 3, 0), ("MN2", 5, 0), ("MP1", 3, 0)), 0)
    found = traps(netlist, placement, 9, tall=set())
    assert Trap("MN1", (("MP1", 0), ("MN0", -2), ("MN2", 2))) in found
    free = Placement((("MN0", 1, 0), ("MN1", 3, 0), ("MN2", 7, 0), ("MP1", 3, 0)), 0)
    assert not [trap for trap in traps(netlist, free, 9, tall=set()) if trap.anchor == "MN1"]


def pmos_case():
    netlist = cdl.parse((CASES / "cellgen" / "trapped_pmos.cdl").read_text(), "trapped_pmos.cdl")
    # MP0 (gate D) over MN1 (gate B), hemmed by NMOS gates on the left and MP2 (gate A) on the right
    lanes = {"MN0": (1, 0), "MN1": (3, 0), "MN2": (5, 0), "MP0": (3, 0), "MP2": (7, 0), "MP1": (13, 1)}
    return netlist, lanes


def test_trapped_pmos_gate_names_the_gates_of_its_net_that_would_free_it():
    netlist, lanes = pmos_case()
    placement = Placement(tuple((name, *lanes[name]) for name in ("MN0", "MN1", "MN2", "MP0", "MP1", "MP2")), 0)
    found = [trap for trap in traps(netlist, placement, 15, tall=set()) if trap.anchor == "MP0"]
    assert len(found) == 1
    trap = found[0]
    assert trap.friends == ("MP1",) and trap.lane == 3
    assert trap.span[0] <= -2 and trap.span[1] >= 4


def test_forbidden_trap_keeps_the_placement_where_a_gate_of_its_net_frees_it():
    netlist, lanes = pmos_case()
    placement = Placement(tuple((name, *lanes[name]) for name in ("MN0", "MN1", "MN2", "MP0", "MP1", "MP2")), 0)
    trap = next(trap for trap in traps(netlist, placement, 15, tall=set()) if trap.anchor == "MP0")

    def feasible(where):
        enumerator = Enumerator(netlist, 15)
        enumerator.forbid(trap)
        for name, (lane, flip) in where.items():
            enumerator.model.Add(enumerator.position[name] == lane)
        try:
            next(enumerator)
        except StopIteration:
            return False
        return True

    assert not feasible(lanes)
    # MP1 (gate D) beside MP0 on the shared VDD column lets MP0's gate out along the high jog
    assert feasible({**lanes, "MP1": (5, 1), "MP2": (9, 0)})


# ------------------------------------------------------------------------------
# Width search
# ------------------------------------------------------------------------------

class StubRouter:
    """Routes nothing, with a fixed status, and counts its calls."""
    status = UNKNOWN

    def __init__(self, catalogue):
        pass

    def solve(self, limit):
        return Routing(self.status, deterministic_time=1.0)


@pytest.mark.parametrize("status, expected", [(UNKNOWN, search.UNDECIDED), (INFEASIBLE, search.PROVEN)])
def test_unknown_routing_is_never_recorded_as_infeasible(monkeypatch, status, expected):
    monkeypatch.setattr(StubRouter, "status", status)
    monkeypatch.setattr(search, "Router", StubRouter)
    found, placement, routing = search.width(inverter(), 3, template(), rules(), search.Limits(), log=lambda text: None)
    assert (found.status, placement, routing) == (expected, None, None)


def test_placement_limit_just_past_leaves_the_width_undecided(monkeypatch):
    monkeypatch.setattr(StubRouter, "status", INFEASIBLE)
    monkeypatch.setattr(search, "Router", StubRouter)
    # INV_1 at 3 sites has 4 placements
    complete, _, _ = search.width(inverter(), 3, template(), rules(), search.Limits(placements=4), log=lambda text: None)
    short, _, _ = search.width(inverter(), 3, template(), rules(), search.Limits(placements=3), log=lambda text: None)
    assert (complete.status, complete.placements) == (search.PROVEN, 4)
    assert (short.status, short.placements) == (search.UNDECIDED, 3)


@pytest.mark.parametrize("order", [[5, 6, 7], [7, 6, 5], [6, 7, 5]])
def test_least_routed_width_whichever_order(order):
    status = {5: search.UNDECIDED, 6: search.ROUTED, 7: search.ROUTED}
    widths = [placefile.Width(sites, status[sites], 1, 1.0) for sites in order]
    assert search.least_routed(widths) == 6
    assert search.least_routed([w for w in widths if w.sites == 5]) is None


# ------------------------------------------------------------------------------
# Committed solutions
# ------------------------------------------------------------------------------

def test_inverter_solved_afresh_equals_the_committed_solution(tmp_path):
    output = tmp_path / "INV_1.place"
    result = subprocess.run([sys.executable, "-m", "seven_carry.cellgen", "INV_1", "--output", str(output)],
                            cwd=REPO, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (REPO / "cells" / "INV_1" / "INV_1.place").read_text()


@pytest.mark.parametrize("cell", GENERATED)
def test_committed_solution_replays_in_the_current_model(cell):
    netlist, solution, catalogue = load(cell)
    routing = Router(catalogue, fixed=solution.nets).solve(10)
    assert routing.status in (OPTIMAL, FEASIBLE)
    assert routing.objective == solution.objective
    assert routing.tracks == solution.tracks


def copy_cell(tmp_path, cell="INV_1"):
    folder = tmp_path / "cells" / cell
    folder.mkdir(parents=True)
    for path in (REPO / "cells" / cell).glob(f"{cell}.*"):
        shutil.copy(path, folder / path.name)
    return folder


def draw_copy(tmp_path, cell="INV_1"):
    script = tmp_path / "draw.py"
    script.write_text(f"import sys\nfrom seven_carry.cellgen import draw\ndraw.ROOT = draw.Path({str(tmp_path)!r})\n"
                      f"draw.main({cell!r})\n")
    return subprocess.run([sys.executable, str(script), str(tmp_path / "out.gds")], cwd=REPO,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(REPO)))


def test_drawing_from_the_committed_solution(tmp_path):
    copy_cell(tmp_path)
    result = draw_copy(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.gds").stat().st_size > 0


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / "INV_1.cdl").write_text((folder / "INV_1.cdl").read_text().replace("w=0.64u", "w=0.60u")),
     "is stale"),
    (lambda folder: (folder / "INV_1.place").unlink(), "is missing; run make solve CELL=INV_1"),
    (lambda folder: (folder / "INV_1.place").write_text((folder / "INV_1.place").read_text().replace("device MN0", "device")),
     "is garbled"),
    (lambda folder: (folder / "INV_1.place").write_text((folder / "INV_1.place").read_text().replace("hash ", "hush ")),
     "garbled"),
])
def test_stale_missing_or_garbled_solution_stops_the_drawing(tmp_path, edit, message):
    edit(copy_cell(tmp_path))
    result = draw_copy(tmp_path)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


def test_replay_refuses_an_element_the_model_does_not_give_the_net():
    netlist, solution, catalogue = load("INV_1")
    pin_of_y = next(name for name in solution.nets["Y"] if name.startswith("pinY_"))
    # a pin of Y listed on A is refused, never left out of the replay
    with pytest.raises(ValueError, match=f"no {pin_of_y} on A"):
        Router(catalogue, fixed={**solution.nets, "A": solution.nets["A"] + [pin_of_y]})


def test_search_counts_the_pmos_that_reach_the_top_row():
    netlist = cdl.read(REPO / "cells" / "XOR2_DCVSL_1" / "XOR2_DCVSL_1.cdl")
    catalogue = xor_like_the_committed_drawing()
    for device in netlist.band("p"):
        lane, _ = catalogue.placement.of(device.name)
        assert reaches_top_row(device, template(), rules()) == (f"pt{lane}" in catalogue.alias)
    # only the PMOS as wide as their band; the narrower ones sit under the top row
    assert {d.name for d in netlist.band("p") if reaches_top_row(d, template(), rules())} == {"MPX", "MPXN"}
