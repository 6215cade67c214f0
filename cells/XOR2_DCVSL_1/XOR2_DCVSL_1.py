# ------------------------------------------------------------------------------
# XOR2_DCVSL_1.py   layout of the DCVSL XOR/XNOR with dual outputs
# ------------------------------------------------------------------------------

import math

from seven_carry.layout import RowCell, main
from seven_carry.pcells import devices
from seven_carry.template import snap
from seven_carry import layers

# ------------------------------------------------------------------------------
# Device widths (um)
# ------------------------------------------------------------------------------

# The wiring below was drawn for these widths. A wider device is refused,
# because its contacts would move into the wires; a narrower one must be
# signed off again.
WIDTHS = {
    "MNX":   0.64,
    "MPX":   1.06,
    "MNB":   0.42,
    "MPB":   0.64,
    "MNN1":  0.64,
    "MNN2":  0.64,
    "MNP1":  0.64,
    "MNP2":  0.64,
    "MPP":   0.3,
    "MPN":   0.3,
    "MNXN":  0.64,
    "MPXN":  1.06,
}


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

DRAWN = dict(WIDTHS)

# The diffusion between the DCVSL gates is widened so that gate contacts and
# jogs fit beside the rising drain wires. The shared supply columns next to a
# narrower device are widened so that its gate keeps Gat_d from the taller
# activ.
CORE_INNER  = [0.89, 0.72, 0.89]
SHARED      = 0.55
KEEPER_GAP  = 0.5
Y_MPB       = 1.70
Y_KEEPER    = 2.26
GRID        = 0.085            # column pitch of the wiring


def on_grid(x, down=False):
    """Activ start whose first column lies on the wiring grid."""
    steps = (x + 0.15) / GRID
    steps = math.floor(steps + 1e-9) if down else round(steps)
    return snap(steps * GRID - 0.15)


def window(c, kind, y, height):
    """Contact window of a column: 's' for a supply column, 'd' for a drain, '-' for none."""
    if kind == "-":
        return "-"
    if kind == "s":
        return ""
    return f"{c.t.nmos_drain_floor - y:g}:{height - c.r['Cnt_c']:g}"


def chain(c, x, polarity, y, names, kinds, inner):
    """One activ of single-finger devices; the shared columns between them are drawn here.

    Returns the gate (x1, x2) of each device and the x of each column.
    """
    t, r = c.t, c.r
    gate_x, columns = [], []
    position = x + t.sd_end
    for index, name in enumerate(names):
        gate_x.append(snap(position))
        position += t.gate_length + (inner[index] if index < len(inner) else 0)
    heights = [WIDTHS[name] for name in names]
    for index, name in enumerate(names):
        left = window(c, kinds[0], y, heights[0]) if index == 0 else "-"
        right = window(c, kinds[-1], y, heights[-1]) if index == len(names) - 1 else "-"
        c.device("MOS", gate_x[index] - t.sd_end, y, polarity=polarity, w=heights[index], fingers=1,
                 contacts=f"{left},{right}")
    columns.append(snap(gate_x[0] - r["Cnt_f"] - r["Cnt_a"] / 2))
    half = r["Cnt_a"] / 2
    for index in range(len(names) - 1):
        x1, x2 = gate_x[index] + t.gate_length, gate_x[index + 1]
        centre = snap((x1 + x2) / 2)
        columns.append(centre)
        height = min(heights[index], heights[index + 1])
        c.box(layers.ACTIV, x1, y, x2, y + height)
        if kinds[index + 1] == "-":
            continue
        low, high = devices.parse_window(window(c, kinds[index + 1], y, height), height, r)
        rows = devices.contact_rows(low, high, r)
        for bottom in rows:
            c.box(layers.CONT, centre - half, y + bottom, centre + half, y + bottom + r["Cnt_a"])
        c.box(layers.METAL1, centre - half, y + rows[0] - r["M1_c1"], centre + half, y + rows[-1] + r["Cnt_a"] + r["M1_c1"])
    columns.append(snap(gate_x[-1] + t.gate_length + r["Cnt_f"] + r["Cnt_a"] / 2))
    return [(g, snap(g + t.gate_length)) for g in gate_x], columns


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# Metal1 and poly of each net beyond the device shapes, in um, on a 0.085 um
# grid. Most gate contacts sit in the gate contact row; those of the DCVSL
# gates and of the keepers sit higher where the crossing of P and PN and of
# the inputs leaves no room in that row.
METAL1 = {
    "A": [
        (3.735, 0.625,  3.82,  0.66),
        (3.575,  0.66,  3.82, 0.785),
        ( 3.66, 0.785,  3.82, 0.795),
        ( 3.66, 0.795, 4.245, 0.955),
        (4.085, 0.955, 4.245, 0.965),
        (4.085, 0.965, 4.585,  1.26),
        (4.085,  1.26, 4.245, 1.815),
        (3.915, 1.815, 4.245, 1.975),
        (3.915, 1.975, 4.075, 2.325),
        ( 2.64,  2.19,   2.8, 2.325),
        ( 2.64, 2.325, 4.075, 2.485),
    ],
    "B": [
        (1.705, 0.625, 1.875,  0.66),
        (1.705,  0.66, 2.035, 0.795),
        (1.705, 0.795, 2.375, 0.955),
        (1.705, 0.955, 1.865, 0.965),
        (2.215, 0.955, 2.375,  1.05),
        (1.535, 0.965, 1.865, 1.125),
        (2.215,  1.05, 2.765,  1.21),
        (1.535, 1.125, 1.695,  1.26),
    ],
    "BN": [
        ( 1.11, 0.625, 1.365,  0.66),
        (5.435, 0.625, 5.605,  0.66),
        ( 1.11,  0.66, 1.525, 0.785),
        (5.275,  0.66, 5.605,  0.71),
        (5.275,  0.71, 5.945, 0.785),
        ( 1.11, 0.785,  1.27, 1.645),
        (5.445, 0.785, 5.945, 0.795),
        (5.445, 0.795,   6.2,  0.87),
        (5.785,  0.87,   6.2, 0.955),
        ( 6.04, 0.955,   6.2, 1.645),
        ( 1.11, 1.645, 1.525,  1.72),
        (5.565, 1.645,   6.2, 1.805),
        ( 1.11,  1.72, 1.365, 1.805),
        (1.525,   1.9,  2.34,  2.06),
        (1.365,  2.32, 1.525,   2.4),
    ],
    "P": [
        ( 4.67, 0.625,  5.01,  0.66),
        ( 4.51,  0.66,  5.01, 0.785),
        ( 4.85, 0.785,  5.01,  1.05),
        ( 4.85,  1.05,  5.18, 1.135),
        ( 4.85, 1.135, 5.265,  1.21),
        ( 5.02,  1.21, 5.265,  1.22),
        (5.565, 1.165, 5.825,  1.22),
        ( 5.02,  1.22, 5.825, 1.295),
        (5.105, 1.295, 5.825,  1.38),
        (5.105,  1.38,  5.35, 1.465),
        ( 5.19, 1.465,  5.35, 2.155),
        ( 5.19, 2.155,  5.69,  2.28),
        ( 5.19,  2.28,  5.53, 2.315),
    ],
    "PN": [
        (  2.8, 0.625,  3.14,  0.66),
        ( 2.64,  0.66,  3.14, 0.785),
        ( 2.98, 0.785,  3.14,  1.39),
        ( 2.98,  1.39, 3.225,  1.55),
        (3.065,  1.55, 3.225,  2.11),
        ( 3.12,  1.85,  3.28,  2.11),
        ( 7.06, 2.155,  7.22,  2.28),
        (6.415, 2.325,  7.06, 2.485),
    ],
    "X": [
        (0.175,  0.66, 0.335,  1.59),
    ],
    "XN": [
        ( 8.25,  0.66,  8.41,  1.59),
    ],
}

GATPOLY = {
    "A": [
        (1.975,  0.98, 2.145,  1.09),
        (4.355,  0.98, 5.035,  1.09),
        (1.975,  1.09, 2.275,  1.11),
        (4.355,  1.09, 5.165,  1.11),
        (1.975,  1.11, 2.105,  1.49),
        (4.355,  1.11, 4.655,  1.28),
        ( 1.72,  1.49, 2.105,  1.62),
        ( 1.72,  1.62,  1.85,  2.34),
        ( 2.57,  2.17,  2.87,  2.34),
        ( 1.72,  2.34,  2.87,  2.47),
    ],
    "B": [
        (1.465,  0.98, 1.765, 1.065),
        (2.485,  0.98, 3.165,  1.09),
        (1.255, 1.065, 1.765, 1.195),
        (2.485,  1.09, 3.295,  1.11),
        (2.485,  1.11, 2.785,  1.28),
        (1.465, 1.195, 1.765,  1.28),
    ],
    "BN": [
        ( 3.76,  0.98, 4.015,  1.09),
        ( 3.76,  1.09, 4.145,  1.11),
        ( 3.76,  1.11,  3.89,  1.32),
        (2.995,  1.32, 3.975,  1.45),
        (2.995,  1.45, 3.125,  1.49),
        (3.845,  1.45, 3.975,  1.49),
        ( 2.57,  1.49, 3.125,  1.62),
        (3.845,  1.49,  4.06, 1.575),
        (3.845, 1.575,  5.08,  1.62),
        (5.545, 1.575, 5.845,  1.66),
        ( 2.57,  1.62,   2.7, 1.745),
        ( 3.93,  1.62,  5.08,  1.66),
        ( 3.93,  1.66, 5.845, 1.705),
        ( 4.95, 1.705, 5.845,  1.79),
        (2.485, 1.745,   2.7,  1.83),
        (5.545,  1.79, 5.845, 1.875),
        ( 2.06,  1.83,   2.7, 1.875),
        ( 2.06, 1.875, 2.615,  1.96),
        ( 2.06,  1.96,  2.36,  2.13),
    ],
    "P": [
        (5.545, 1.095, 5.845, 1.235),
        (5.545, 1.235,  8.01, 1.365),
        (5.545, 1.365, 5.845, 1.395),
    ],
    "PN": [
        ( 3.05,  1.83,  3.35,  2.13),
        ( 3.08,  2.13,  3.21,   2.7),
        (6.395, 2.255, 6.695, 2.555),
        (6.395, 2.555, 6.525,   2.7),
        ( 5.93,   2.7, 6.525,  2.83),
    ],
}

CONTACTS = [
    (1.615,  1.13),
    (2.635,  1.13),
    (4.505,  1.13),
    (5.695, 1.245),
    (5.695, 1.725),
    ( 2.21,  1.98),
    ( 3.2,  1.98),
    ( 2.72,  2.32),
    (6.545, 2.405),
]

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------


def draw():
    c = RowCell("XOR2_DCVSL_1")
    t, r = c.t, c.r
    c.frame()
    for name, width in WIDTHS.items():
        if not 0 < width <= DRAWN[name]:
            raise ValueError(f"{name} width {width} um is outside the drawn range (0, {DRAWN[name]}]")
    half = r["Cnt_a"] / 2

    # NMOS: X and B inverters, DCVSL networks, XN inverter
    y = t.nmos_bottom
    left_gates, left_cols = chain(c, t.activ_margin, "n", y, ["MNX", "MNB"], "dsd", [SHARED])
    x = on_grid(left_cols[-1] + r["Cnt_c"] + half + r["Act_b"])
    chain(c, x, "n", y, ["MNN1", "MNN2", "MNP2", "MNP1"], "ddddd", CORE_INNER)
    x = on_grid(c.width - t.activ_margin - 2 * t.sd_end - t.gate_length, down=True)
    xn_gates, xn_cols = chain(c, x, "n", y, ["MNXN"], "sd", [])
    for column in (left_cols[1], xn_cols[0]):
        c.box(layers.METAL1, column - half, 0, column + half, y + 0.34)

    # PMOS: inverters, B inverter and the keepers
    def window_p(name, bottom):
        return f"{r['Cnt_c']:g}:{min(WIDTHS[name] - r['Cnt_c'], t.pmos_drain_ceiling - bottom):g}"

    both = window_p("MPX", t.pmos_bottom)
    mpx = c.device("MOS", t.activ_margin, t.pmos_bottom, polarity="p", w=WIDTHS["MPX"], fingers=1,
                   contacts=f"{both},{both}")
    c.device("MOS", left_gates[1][0] - t.sd_end, Y_MPB, polarity="p", w=WIDTHS["MPB"], fingers=1,
             contacts=f"-,{window_p('MPB', Y_MPB)}")
    both = window_p("MPXN", t.pmos_bottom)
    mpxn = c.device("MOS", xn_gates[0][0] - t.sd_end, t.pmos_bottom, polarity="p", w=WIDTHS["MPXN"], fingers=1,
                    contacts=f"{both},{both}")
    mpn_x = snap(xn_gates[0][0] - t.sd_end - t.gate_length - SHARED)
    mpn = c.device("MOS", mpn_x, Y_KEEPER, polarity="p", w=WIDTHS["MPN"], fingers=1,
                   contacts=f"{window_p('MPN', Y_KEEPER)},-")
    mpp_x = on_grid(mpn_x - r["Act_b"] - 2 * t.sd_end - t.gate_length - KEEPER_GAP)
    both = window_p("MPP", Y_KEEPER)
    mpp = c.device("MOS", mpp_x, Y_KEEPER, polarity="p", w=WIDTHS["MPP"], fingers=1, contacts=f"{both},{both}")
    for column, bottom in ((mpx.columns[1], t.pmos_bottom), (mpxn.columns[0], t.pmos_bottom), (mpp.columns[1], Y_KEEPER)):
        c.box(layers.METAL1, column - half, bottom + 0.1, column + half, t.row_height)

    # shared gate lines, and the straps over the PMOS that join each inverter to its keeper
    for gate, upper in ((left_gates[0], t.pmos_bottom), (left_gates[1], Y_MPB), (xn_gates[0], t.pmos_bottom)):
        c.box(layers.GATPOLY, gate[0], t.nmos_bottom, gate[1], upper)
    c.box(layers.GATPOLY, mpx.gates[0][0], 2.70, mpp.gates[0][1], 2.83)
    c.box(layers.GATPOLY, mpn.gates[0][0], 2.70, mpxn.gates[0][1], 2.83)

    # wiring
    for boxes in METAL1.values():
        for box in boxes:
            c.box(layers.METAL1, *box)
    for boxes in GATPOLY.values():
        for box in boxes:
            c.box(layers.GATPOLY, *box)
    for x0, y0 in CONTACTS:
        c.box(layers.CONT, x0 - half, y0 - half, x0 + half, y0 + half)

    # pins, and labels of the inner nets for the probes
    c.pin("A", 3.975, 1.745, 4.185, 2.035, at=(4.08, 1.89))
    c.pin("B", 2.055, 0.905, 2.265, 1.195, at=(2.16, 1.05))
    c.pin("X", 0.135, 0.485, 0.345, 0.775, at=(0.24, 0.63))
    c.pin("XN", 8.295, 0.485, 8.505, 0.775, at=(8.4, 0.63))
    c.label("P", 4.59, 0.512)
    c.label("PN", 2.72, 0.512)
    c.label("BN", 5.355, 0.512)
    return c


if __name__ == "__main__":
    main(draw)
