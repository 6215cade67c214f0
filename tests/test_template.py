# ------------------------------------------------------------------------------
# test_template.py   numbers of the 2.94 um row template
# ------------------------------------------------------------------------------

import dataclasses
import math

import klayout.db as db
import pytest

from seven_carry import layers, template as row
from seven_carry.layout import RowCell
from seven_carry.pcells import devices
from seven_carry.rules import rules as kit_rules

from conftest import CASES

KIT = kit_rules()
T = row.template()
PAST = 0.005
CELLS = ["INV_1", "TAP", "TIEHILO", "FILL1", "FILL2"]


class Rules:
    """The kit's rule values with some of them replaced."""

    def __init__(self, **changes):
        self.changes = changes

    def __getitem__(self, name):
        return self.changes[name] if name in self.changes else KIT[name]

    def __contains__(self, name):
        return name in self.changes or name in KIT


# ------------------------------------------------------------------------------
# Budget lines, recomputed here
# ------------------------------------------------------------------------------

# line: (template field, "max" or "min" bound on it, bound from rules r and template t)
VERTICAL = {
    "Gat_c+Gat_b at the VSS edge":            ("nmos_bottom",        "min", lambda r, t: r["Gat_c"] + r["Gat_b"] / 2),
    "Cnt_e below the gate contact":           ("nmos_top",           "max", lambda r, t: t.gate_cont_bottom - r["Cnt_e"]),
    "NW_d to the NMOS band":                  ("nmos_top",           "max", lambda r, t: t.well_edge - r["NW_d"]),
    "pSD_j to the NFET gate":                 ("nmos_top",           "max", lambda r, t: t.well_edge - r["pSD_j"]),
    "Gat_d of the gate pad to the NMOS band": ("nmos_top",           "max", lambda r, t: t.gate_cont_bottom - r["Cnt_d"] - r["Gat_d"]),
    "Cnt_a of the gate contact":              ("gate_cont_top",      "min", lambda r, t: t.gate_cont_bottom + r["Cnt_a"]),
    "M1_b to the through track":              ("gate_cont_top",      "max", lambda r, t: t.through_track - r["M1_a"] / 2 - r["M1_b"]),
    "Cnt_e above the gate contact":           ("pmos_bottom",        "min", lambda r, t: t.gate_cont_top + r["Cnt_e"]),
    "Gat_d of the gate pad to the PMOS band": ("pmos_bottom",        "min", lambda r, t: t.gate_cont_top + r["Cnt_d"] + r["Gat_d"]),
    "NW_c below the PMOS band":               ("pmos_bottom",        "min", lambda r, t: t.well_edge + r["NW_c"]),
    "pSD_i below the PFET gate":              ("pmos_bottom",        "min", lambda r, t: t.well_edge + r["pSD_i"]),
    "NW_c at the VDD edge":                   ("pmos_top",           "max", lambda r, t: t.row_height - r["NW_c"]),
    "Gat_c+Gat_b at the VDD edge":            ("pmos_top",           "max", lambda r, t: t.row_height - r["Gat_b"] / 2 - r["Gat_c"]),
    "Act_a of the NMOS band":                 ("nmos_top",           "min", lambda r, t: t.nmos_bottom + r["Act_a"]),
    "Act_a of the PMOS band":                 ("pmos_top",           "min", lambda r, t: t.pmos_bottom + r["Act_a"]),
    "Cnt_c of an NMOS drain contact":         ("nmos_drain_floor",   "max", lambda r, t: t.nmos_top - r["Cnt_c"] - r["Cnt_a"]),
    "Cnt_c of a PMOS drain contact":          ("pmos_drain_ceiling", "min", lambda r, t: t.pmos_bottom + r["Cnt_c"] + r["Cnt_a"]),
}

HORIZONTAL = {
    "Act_b across the edge":            ("activ_margin", "min", lambda r, t: r["Act_b"] / 2),
    "Gat_b across the edge":            ("poly_margin",  "min", lambda r, t: r["Gat_b"] / 2),
    "M1_b across the edge":             ("metal_margin", "min", lambda r, t: r["M1_b"] / 2),
    "NW_c at the side edge":            ("nwell_side",   "min", lambda r, t: r["NW_c"] - t.activ_margin),
    "pSD_c at the side edge":           ("psd_side",     "min", lambda r, t: r["pSD_c"] - t.activ_margin),
    "Act_c at the end of a finger set": ("sd_end",       "min", lambda r, t: r["Act_c"]),
    "Cnt_f of an end contact":          ("sd_end",       "min", lambda r, t: r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"]),
    "Cnt_f of an inner contact":        ("sd_inner",     "min", lambda r, t: r["Cnt_a"] + 2 * r["Cnt_f"]),
}

BUDGETS = [(name, line, row.budget) for name, line in VERTICAL.items()] + \
          [(name, line, row.horizontal_budget) for name, line in HORIZONTAL.items()]


def own_margin(line, t, r=KIT):
    field, bound, limit = line
    value = getattr(t, field)
    return limit(r, t) - value if bound == "max" else value - limit(r, t)


def moved(line, t, past):
    """t with the line's field set past its bound by past um (negative: inside it)."""
    field, bound, limit = line
    return dataclasses.replace(t, **{field: limit(KIT, t) + (past if bound == "max" else -past)})


def test_every_budget_line_is_recomputed():
    assert set(VERTICAL) == set(row.budget(T))
    assert set(HORIZONTAL) == set(row.horizontal_budget(T))


@pytest.mark.parametrize("name, line, budget", BUDGETS, ids=[name for name, _, _ in BUDGETS])
def test_margin_of_kit(name, line, budget):
    assert own_margin(line, T) >= -1e-9
    assert budget(T)[name] >= 0


@pytest.mark.parametrize("name, line, budget", BUDGETS, ids=[name for name, _, _ in BUDGETS])
def test_limit_and_just_past(name, line, budget):
    assert budget(moved(line, T, 0))[name] == pytest.approx(0, abs=1e-9)
    assert own_margin(line, moved(line, T, PAST)) == pytest.approx(-PAST)
    assert budget(moved(line, T, PAST))[name] < 0


# ------------------------------------------------------------------------------
# Template built from other rule values
# ------------------------------------------------------------------------------

# Each change makes a different term of a min() or max() in build() the one that binds.
BINDING = [
    ({"NW_d": 0.36},             "NW_d to the NMOS band"),
    ({"pSD_j": 0.36},            "pSD_j to the NFET gate"),
    ({"Cnt_e": 0.15},            "Cnt_e below the gate contact"),
    ({"Cnt_e": 0.365},           "Cnt_e above the gate contact"),
    ({"pSD_i": 0.32},            "pSD_i below the PFET gate"),
    ({"NW_c": 0.32},             "NW_c below the PMOS band"),
    ({"NW_c": 0.32},             "NW_c at the VDD edge"),
    ({"Gat_c": 0.23},            "Gat_c+Gat_b at the VDD edge"),
    ({"Gat_c": 0.23},            "Gat_c+Gat_b at the VSS edge"),
    ({"M1_b": 0.19},             "M1_b to the through track"),
    ({"M1_a": 0.17},             "M1_b to the through track"),
    ({"Act_b": 0.23},            "Act_b across the edge"),
    ({"pSD_c": 0.20},            "pSD_c at the side edge"),
    ({"Act_c": 0.38},            "Act_c at the end of a finger set"),
    ({"Cnt_f": 0.12},            "Cnt_f of an end contact"),
    ({"Cnt_f": 0.12},            "Cnt_f of an inner contact"),
    ({"Gat_d": 0.075},           "Gat_d of the gate pad to the NMOS band"),
    ({"Cnt_d": 0.075},           "Gat_d of the gate pad to the NMOS band"),
]


@pytest.mark.parametrize("changes, line", BINDING)
def test_build_follows_rules(changes, line):
    rules = Rules(**changes)
    t = row.build(rules)
    margins = {**row.budget(t, rules), **row.horizontal_budget(t, rules)}
    assert min(margins.values()) >= 0, margins
    assert margins[line] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("changes, length", [({}, 0.13), ({"Gat_a1": 0.15}, 0.15), ({"Gat_a2": 0.16}, 0.16)])
def test_gate_length_is_longest_rule(changes, length):
    assert row.build(Rules(**changes)).gate_length == pytest.approx(length)


@pytest.mark.parametrize("changes", [{}, {"pSD_d": 0.30}])
def test_tie_width_follows_larger_psd_rule(changes):
    rules = Rules(**changes)
    inset = max(rules["pSD_b"] / 2, rules["pSD_d"] - row.build(rules).activ_margin)
    expected = row.CELL_SITES["TAP"] * row.SITE_WIDTH - 2 * (inset + rules["pSD_c1"])
    assert row.build(rules).tie_width == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Bands, tracks and edges
# ------------------------------------------------------------------------------

def test_widest_fingers():
    assert T.wn_max == pytest.approx(0.64)
    assert T.wp_max == pytest.approx(1.06)
    assert T.gate_length == pytest.approx(0.13)


def test_through_track_clear_of_gate_contacts():
    assert T.through_track in T.signal_tracks()
    wire_bottom = T.through_track - KIT["M1_a"] / 2

    # Metal1 over a gate contact with its end caps to the sides reaches only the contact's top
    assert wire_bottom - T.gate_cont_top >= KIT["M1_b"] - 1e-9
    assert T.nmos_top < T.gate_cont_bottom and T.gate_cont_top < T.pmos_bottom


@pytest.mark.xfail(strict=True, reason="RowCell.gate_contact caps its Metal1 above and below the contact")
def test_drawn_gate_contact_clear_of_through_track():
    cell = RowCell("FILL2")
    cell.gate_contact(0.48, (0.415, 0.545))
    metal = db.Region(cell.cell.shapes(cell.layout.layer(*layers.METAL1)))
    track = db.Region(db.Box(0, round((T.through_track - KIT["M1_a"] / 2) * 1000),
                             round(cell.width * 1000), round((T.through_track + KIT["M1_a"] / 2) * 1000)))
    assert metal.separation_check(track, round(KIT["M1_b"] * 1000)).is_empty()


def test_tracks():
    assert T.m1_tracks()[0] == pytest.approx(0.21) and T.m1_tracks()[-1] == pytest.approx(2.73)
    assert len(T.signal_tracks()) == 5
    assert T.m2_tracks(1.44) == pytest.approx([0.24, 0.72, 1.2])
    assert row.TRACKS * 0.42 == pytest.approx(T.row_height)


def test_side_edge_extensions():
    assert T.nwell_side >= 0.205
    assert T.activ_margin + T.nwell_side >= KIT["NW_c"]
    assert T.activ_margin + T.psd_side >= KIT["pSD_c"]


@pytest.mark.parametrize("cell", ["INV_1", "TIEHILO", "FILL1", "FILL2"])
def test_frame_reaches_past_side_edges(cell, cell_gds):
    layout = db.Layout()
    layout.read(str(cell_gds(cell)))
    top = layout.top_cell()
    width = row.CELL_SITES[cell] * T.site_width
    for layer, side in ((layers.NWELL, T.nwell_side), (layers.PSD, T.psd_side)):
        box = db.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged().bbox()
        assert (box.left / 1000, box.right / 1000) == pytest.approx((-side, width + side))
        assert box.bottom / 1000 <= T.well_edge + 1e-9


# ------------------------------------------------------------------------------
# Sites
# ------------------------------------------------------------------------------

def test_site_counts():
    assert row.CELL_SITES["INV_1"] == T.sites_for(1) == 3
    assert row.CELL_SITES["TIEHILO"] == T.sites_for(2) == 4
    for gates in range(1, 8):
        width = 2 * T.activ_margin + devices.finger_length(gates, KIT)
        assert T.sites_for(gates) == math.ceil(round(width / T.site_width, 6))


def test_inverter_width_of_review():
    assert 2 * T.activ_margin + devices.finger_length(1, KIT) == pytest.approx(2 * T.gate_pitch)


@pytest.mark.parametrize("past, sites", [(0, 3), (PAST, 4)])
def test_site_count_just_past_a_site(past, sites):
    # widen the finger ends until one gate fills exactly three sites, then go past
    end = (3 * T.site_width - 2 * T.activ_margin - T.gate_length) / 2
    assert dataclasses.replace(T, sd_end=end + past / 2).sites_for(1) == sites


@pytest.mark.parametrize("cell", CELLS)
def test_cells_are_as_wide_as_their_sites(cell, cell_gds):
    layout = db.Layout()
    layout.read(str(cell_gds(cell)))
    box = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layers.PR_BOUNDARY))).bbox()
    assert box.width() / 1000 == pytest.approx(row.CELL_SITES[cell] * T.site_width)


def test_tap_tie_is_template_tie(cell_gds):
    layout = db.Layout()
    layout.read(str(cell_gds("TAP")))
    activ = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*layers.ACTIV))).merged()
    ptap = [polygon.bbox() for polygon in activ.each() if polygon.bbox().top / 1000 < T.well_edge]
    assert len(ptap) == 1
    assert ptap[0].width() / 1000 == pytest.approx(T.tie_width)


# ------------------------------------------------------------------------------
# Taps placed by tapcell
# ------------------------------------------------------------------------------

NM = 1000
ROWS = [("R0", True), ("MX", False), ("R0", False), ("MX", False), ("R0", False), ("MX", True)]


def tapcell_row(sites, distance, orientation, edge, endcaps=True):
    """x of every TAP in one row, in nm from its start, as OpenROAD's tapcell places them.

    Endcaps go first at both ends. The bottom and top rows of the core take a
    pitch of distance and start one pitch in, and inner rows take twice the
    distance, R0 rows starting half a pitch in and MX rows a whole pitch in.
    Pitches are whole tap widths, and a tap that meets a placed cell moves
    beside it or is dropped.
    """
    site = round(T.site_width * NM)
    width = row.CELL_SITES["TAP"] * site
    length = sites * site
    placed = [0, length - width] if endcaps else []
    multiple = 1 if edge else 2
    pitch = width * (multiple * distance // width)
    offset = pitch // multiple if orientation == "R0" or edge else pitch

    def overlaps(x):
        return [other for other in placed if x + width > other and x < other + width]

    x = offset
    while x < length:
        x = x // site * site
        hits = overlaps(x)
        if not hits:
            spot = x
        elif x < hits[0]:
            spot = hits[0] - width
        elif x > hits[0]:
            spot = hits[0] + width
        else:
            spot = None
        if spot is not None and spot + width <= length and not (hits and overlaps(spot)):
            placed.append(spot)
            x = spot
        x += pitch
    return sorted(placed)


def farthest_from_tie(sites, taps, tie_width):
    """Largest distance in um from a point of the row to the nearest substrate tie."""
    site = round(T.site_width * NM)
    width = row.CELL_SITES["TAP"] * site
    tie = round(tie_width * NM)
    ties = sorted((x + (width - tie) // 2, x + (width + tie) // 2) for x in taps)
    if not ties:
        return math.inf
    gaps = [ties[0][0], sites * site - ties[-1][1]]
    gaps += [(right[0] - left[1]) / 2 for left, right in zip(ties, ties[1:])]
    return max(gaps) / NM


def worst_row(sites, distance, tie_width=T.tie_width, endcaps=True):
    return max(farthest_from_tie(sites, tapcell_row(sites, distance, orientation, edge, endcaps), tie_width)
               for orientation, edge in ROWS)


def test_model_matches_openroad():
    recorded = {}
    for line in (CASES / "tap" / "tapcell_placements.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        sites, distance, index, x, _ = line.split()
        recorded.setdefault((int(sites), round(float(distance) * NM), int(index)), []).append(int(x))
    assert len(recorded) == 36
    for (sites, distance, index), taps in recorded.items():
        assert tapcell_row(sites, distance, *ROWS[index]) == sorted(taps), (sites, distance, index)


@pytest.mark.parametrize("length", [30, 100, 200])
def test_tap_distance_keeps_latch_up_rule(length):
    sites = round(length / T.site_width)
    assert worst_row(sites, round(T.tap_distance * NM)) <= KIT["LU_b"]


def latch_up_limit(lu_b, tie_width):
    """Largest whole-site distance whose tie pitch leaves no point farther than lu_b from a tie."""
    site = round(T.site_width * NM)
    return math.floor(round((lu_b + tie_width / 2) * NM) / site) * site


def test_tap_distance_just_past_limit():
    sites = round(200 / T.site_width)
    site = round(T.site_width * NM)
    limit = latch_up_limit(KIT["LU_b"], T.tie_width)
    assert round(T.tap_distance * NM) <= limit
    assert worst_row(sites, limit) <= KIT["LU_b"]
    assert worst_row(sites, limit + site) > KIT["LU_b"]


def test_short_rows_rely_on_endcaps():
    sites = round(30 / T.site_width)
    distance = round(T.tap_distance * NM)
    assert tapcell_row(sites, distance, "MX", False, endcaps=False) == []
    assert worst_row(sites, distance, endcaps=False) > KIT["LU_b"]
    assert worst_row(sites, distance) <= KIT["LU_b"]


@pytest.mark.parametrize("lu_b", [10.0, 20.0, 35.0])
def test_tap_distance_follows_latch_up_rule(lu_b):
    t = row.build(Rules(LU_b=lu_b))
    distance = round(t.tap_distance * NM)
    site = round(t.site_width * NM)
    for length in (30, 100, 200):
        assert worst_row(round(length / t.site_width), distance, t.tie_width) <= lu_b
    limit = latch_up_limit(lu_b, t.tie_width)
    assert distance <= limit
    assert worst_row(round(200 / t.site_width), limit + site, t.tie_width) > lu_b
