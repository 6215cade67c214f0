# ------------------------------------------------------------------------------
# template.py   the 2.94 um row template of seven_carry
# ------------------------------------------------------------------------------
"""Every dimension of the row, from the fixed values and the kit's rules.

All lengths are in um and lie on the 5 nm grid. Values that follow from a
rule are computed here from the rule table and never typed.
"""

import dataclasses
import math

from .rules import rules as kit_rules

# ------------------------------------------------------------------------------
# Fixed values
# ------------------------------------------------------------------------------

ROW_HEIGHT = 2.94
TRACKS = 7
SITE_WIDTH = 0.48
SITE_NAME = "seven_carry_site"
RAIL_WIDTH = 0.44
M1_PITCH = 0.42
M1_OFFSET = 0.21
M2_PITCH = 0.48
M2_OFFSET = 0.24
WELL_EDGE = 1.26
THROUGH_TRACK = 1.47
GATE_LENGTH = 0.13

CELL_SITES = {
    "INV_1": 3,
    "TIEHILO": 4,
    "TAP": 2,
    "FILL1": 1,
    "FILL2": 2,
    "XOR2_DCVSL_1": 17,
    "FA_HYB_1": 38,
}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid=0.005):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def snap_down(value, grid=0.005):
    return round(math.floor(round(value / grid, 6)) * grid, 6)


@dataclasses.dataclass(frozen=True)
class Template:
    row_height: float
    site_width: float
    rail_width: float
    well_edge: float
    through_track: float
    gate_length: float
    nmos_bottom: float
    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    gate_cont_bottom: float
    gate_cont_top: float
    activ_margin: float
    poly_margin: float
    metal_margin: float
    nwell_side: float
    psd_side: float
    sd_end: float
    sd_inner: float
    gate_pitch: float
    nmos_drain_floor: float
    pmos_drain_ceiling: float
    tap_psd_inset: float
    tie_psd_enclosure: float
    tap_distance: float

    @property
    def tie_width(self):
        """Width of TAP's substrate tie activ, inside its inset pSD."""
        return snap(CELL_SITES["TAP"] * self.site_width - 2 * (self.tap_psd_inset + self.tie_psd_enclosure))

    @property
    def wn_max(self):
        return snap(self.nmos_top - self.nmos_bottom)

    @property
    def wp_max(self):
        return snap(self.pmos_top - self.pmos_bottom)

    @property
    def rail_inner_vss(self):
        return snap(self.rail_width / 2)

    @property
    def rail_inner_vdd(self):
        return snap(self.row_height - self.rail_width / 2)

    def m1_tracks(self):
        return [snap(M1_OFFSET + M1_PITCH * k) for k in range(TRACKS)]

    def signal_tracks(self):
        return self.m1_tracks()[1:-1]

    def m2_tracks(self, width):
        count = int(round(width / M2_PITCH))
        return [snap(M2_OFFSET + M2_PITCH * k) for k in range(count)]

    def sites_for(self, gates):
        """Sites of a cell of one activ with this many contacted gates."""
        width = 2 * self.activ_margin + 2 * self.sd_end + gates * self.gate_length + (gates - 1) * self.sd_inner
        return math.ceil(round(width / self.site_width, 6))


def build(rules=None):
    r = rules or kit_rules()
    grid = r["grid"]
    half_m1 = r["M1_a"] / 2

    # vertical bands
    gate_cont_top = snap_down(THROUGH_TRACK - half_m1 - r["M1_b"], grid)
    gate_cont_bottom = snap(gate_cont_top - r["Cnt_a"], grid)
    nmos_bottom = snap_up(r["Gat_c"] + r["Gat_b"] / 2, grid)
    nmos_top = snap_down(min(gate_cont_bottom - r["Cnt_e"], gate_cont_bottom - r["Cnt_d"] - r["Gat_d"],
                             WELL_EDGE - r["NW_d"], WELL_EDGE - r["pSD_j"]), grid)
    pmos_bottom = snap_up(max(WELL_EDGE + r["NW_c"], WELL_EDGE + r["pSD_i"], gate_cont_top + r["Cnt_e"],
                              gate_cont_top + r["Cnt_d"] + r["Gat_d"]), grid)
    pmos_top = snap_down(min(ROW_HEIGHT - r["NW_c"], ROW_HEIGHT - r["Gat_b"] / 2 - r["Gat_c"]), grid)

    # contacts in drain columns clear the rails
    nmos_drain_floor = snap_up(RAIL_WIDTH / 2 + r["M1_b"] + r["M1_c1"], grid)
    pmos_drain_ceiling = snap_down(ROW_HEIGHT - RAIL_WIDTH / 2 - r["M1_b"] - r["M1_c1"], grid)

    # side edges
    activ_margin = snap_up(r["Act_b"] / 2, grid)
    poly_margin = snap_up(r["Gat_b"] / 2, grid)
    metal_margin = snap_up(r["M1_b"] / 2, grid)
    nwell_side = snap_up(r["NW_c"] - activ_margin, grid)
    psd_side = snap_up(r["pSD_c"] - activ_margin, grid)

    # TAP's substrate tie: its pSD meets another TAP's at pSD_b and an NMOS at pSD_d
    tap_psd_inset = snap_up(max(r["pSD_b"] / 2, r["pSD_d"] - activ_margin), grid)

    # contacted gate pitch
    sd_end = snap_up(max(r["Cnt_c"] + r["Cnt_a"] + r["Cnt_f"], r["Act_c"]), grid)
    sd_inner = snap_up(2 * r["Cnt_f"] + r["Cnt_a"], grid)

    t = Template(
        row_height=ROW_HEIGHT, site_width=SITE_WIDTH, rail_width=RAIL_WIDTH, well_edge=WELL_EDGE,
        through_track=THROUGH_TRACK, gate_length=max(GATE_LENGTH, r["Gat_a1"], r["Gat_a2"]),
        nmos_bottom=nmos_bottom, nmos_top=nmos_top, pmos_bottom=pmos_bottom, pmos_top=pmos_top,
        gate_cont_bottom=gate_cont_bottom, gate_cont_top=gate_cont_top,
        activ_margin=activ_margin, poly_margin=poly_margin, metal_margin=metal_margin,
        nwell_side=nwell_side, psd_side=psd_side, sd_end=sd_end, sd_inner=sd_inner,
        gate_pitch=snap(GATE_LENGTH + sd_inner), nmos_drain_floor=nmos_drain_floor,
        pmos_drain_ceiling=pmos_drain_ceiling, tap_psd_inset=tap_psd_inset,
        tie_psd_enclosure=snap_up(r["pSD_c1"], grid), tap_distance=0.0)
    return dataclasses.replace(t, tap_distance=tap_distance(r["LU_b"], t.tie_width, SITE_WIDTH))


# ------------------------------------------------------------------------------
# Vertical budget
# ------------------------------------------------------------------------------

def budget(t, rules=None):
    """{check: margin in um}; a negative margin breaks the rule named."""
    r = rules or kit_rules()
    half_m1 = r["M1_a"] / 2
    pad_bottom = t.gate_cont_bottom - r["Cnt_d"]
    pad_top = t.gate_cont_top + r["Cnt_d"]
    checks = {
        "Gat_c+Gat_b at the VSS edge": t.nmos_bottom - r["Gat_c"] - r["Gat_b"] / 2,
        "Cnt_e below the gate contact": t.gate_cont_bottom - r["Cnt_e"] - t.nmos_top,
        "NW_d to the NMOS band": t.well_edge - r["NW_d"] - t.nmos_top,
        "pSD_j to the NFET gate": t.well_edge - r["pSD_j"] - t.nmos_top,
        "Gat_d of the gate pad to the NMOS band": pad_bottom - r["Gat_d"] - t.nmos_top,
        "Cnt_a of the gate contact": (t.gate_cont_top - t.gate_cont_bottom) - r["Cnt_a"],
        "M1_b to the through track": (t.through_track - half_m1) - r["M1_b"] - t.gate_cont_top,
        "Cnt_e above the gate contact": t.pmos_bottom - r["Cnt_e"] - t.gate_cont_top,
        "Gat_d of the gate pad to the PMOS band": t.pmos_bottom - r["Gat_d"] - pad_top,
        "NW_c below the PMOS band": t.pmos_bottom - r["NW_c"] - t.well_edge,
        "pSD_i below the PFET gate": t.pmos_bottom - r["pSD_i"] - t.well_edge,
        "NW_c at the VDD edge": t.row_height - r["NW_c"] - t.pmos_top,
        "Gat_c+Gat_b at the VDD edge": t.row_height - r["Gat_b"] / 2 - r["Gat_c"] - t.pmos_top,
        "Act_a of the NMOS band": (t.nmos_top - t.nmos_bottom) - r["Act_a"],
        "Act_a of the PMOS band": (t.pmos_top - t.pmos_bottom) - r["Act_a"],
        "Cnt_c of an NMOS drain contact": t.nmos_top - r["Cnt_c"] - r["Cnt_a"] - t.nmos_drain_floor,
        "Cnt_c of a PMOS drain contact": t.pmos_drain_ceiling - r["Cnt_a"] - r["Cnt_c"] - t.pmos_bottom,
    }
    return {name: round(margin, 6) for name, margin in checks.items()}


def horizontal_budget(t, rules=None):
    """{check: margin in um} of the side edges, where a cell meets any neighbour."""
    r = rules or kit_rules()
    return {name: round(margin, 6) for name, margin in {
        "Act_b across the edge": 2 * t.activ_margin - r["Act_b"],
        "Gat_b across the edge": 2 * t.poly_margin - r["Gat_b"],
        "M1_b across the edge": 2 * t.metal_margin - r["M1_b"],
        "NW_c at the side edge": t.activ_margin + t.nwell_side - r["NW_c"],
        "pSD_c at the side edge": t.activ_margin + t.psd_side - r["pSD_c"],
        "Act_c at the end of a finger set": t.sd_end - r["Act_c"],
        "Cnt_f of an end contact": t.sd_end - r["Cnt_c"] - r["Cnt_a"] - r["Cnt_f"],
        "Cnt_f of an inner contact": t.sd_inner - r["Cnt_a"] - 2 * r["Cnt_f"],
    }.items()}


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def tap_distance(lu_b, tie_width, site_width):
    """tapcell's -distance: half the in-row pitch of inner taps.

    Every point of a row must lie within LU_b of a substrate tie. Between two
    ties at pitch P the farthest point is (P - tie width) / 2 from the nearer
    one, so P = 2 LU_b + tie width, less one site for the snapping of tap
    positions.
    """
    pitch = 2 * lu_b + tie_width - site_width
    return snap_down(pitch / 2 / site_width, 1) * site_width


_built = None


def template():
    global _built
    if _built is None:
        _built = build()
    return _built
