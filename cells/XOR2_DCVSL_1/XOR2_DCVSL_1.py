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
    "MNB":   0.64,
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
CORE_INNER  = [0.72, 0.72, 0.72]
SHARED      = 0.55
KEEPER_GAP  = 0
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
# grid. The contacts at y = 1.13 sit in the gate contact row. The others sit
# higher in the gap and over the DCVSL devices, because the drain wires that
# rise between the DCVSL gates and the crossing of P and PN at the keepers
# leave no room for them in that row.
METAL1 = {
    "A": [
        (3.565, 0.625,  3.65,  0.66),
        (3.405,  0.66,  3.65, 0.785),
        ( 3.49, 0.785,  3.65, 0.965),
        ( 3.49, 0.965, 3.735, 1.125),
        (3.575, 1.125, 3.735, 1.855),
    ],
    "B": [
        (1.705, 0.625, 1.875,  0.66),
        (1.705,  0.66, 2.035,  0.88),
        (1.705,  0.88, 2.205, 0.965),
        (1.535, 0.965,  2.29,  1.05),
        (1.535,  1.05,  2.85, 1.125),
        (1.535, 1.125, 1.695,  1.26),
        ( 2.13, 1.125,  2.85,  1.21),
    ],
    "BN": [
        ( 1.11, 0.625, 1.365,  0.66),
        (5.095, 0.625,  5.18,  0.66),
        ( 1.11,  0.66, 1.525, 0.785),
        (4.935,  0.66,  5.18,  0.71),
        (4.935,  0.71,  5.35, 0.785),
        ( 1.11, 0.785,  1.27, 1.135),
        ( 5.02, 0.785,  5.35, 0.795),
        ( 5.02, 0.795, 5.435,  0.87),
        ( 5.19,  0.87, 5.435,  0.88),
        ( 5.19,  0.88, 5.775, 0.955),
        (5.275, 0.955, 5.775,  1.04),
        (    4,     1,  4.16, 1.815),
        (5.615,  1.04, 5.775,  1.73),
        (1.025, 1.135,  1.27, 1.295),
        (1.025, 1.295, 1.185, 1.645),
        (1.025, 1.645, 1.525,  1.72),
        (1.025,  1.72, 1.365, 1.805),
        ( 4.51,  1.73, 5.775, 1.815),
        (    4, 1.815, 5.775,  1.89),
        (    4,  1.89,  4.67, 1.975),
        (    4, 1.975,  4.16,  2.07),
        (3.575,  2.07,  4.16,  2.23),
        (3.575,  2.23, 3.735, 2.325),
        (1.365,  2.32, 1.525, 2.325),
        (1.365, 2.325, 3.735, 2.485),
    ],
    "P": [
        (4.415, 0.625,  4.67,  0.66),
        (4.255,  0.66,  4.67, 0.785),
        ( 4.51, 0.785,  4.67,  0.88),
        ( 4.51,  0.88, 4.755, 0.965),
        ( 4.51, 0.965,  4.84,  1.04),
        (4.595,  1.04,  4.84, 1.125),
        ( 4.68, 1.125,  4.84, 1.135),
        ( 4.68, 1.135, 4.925, 1.295),
        (4.765, 1.295, 4.925, 1.305),
        (4.765, 1.305,   5.4, 1.465),
        (5.615, 2.155, 5.775,  2.28),
        ( 5.19,  2.19,  5.35, 2.325),
        ( 5.19, 2.325, 5.615, 2.485),
    ],
    "PN": [
        (2.715, 0.625, 3.225,  0.66),
        (2.555,  0.66, 3.225, 0.785),
        (3.065, 0.785, 3.225, 0.965),
        (3.065, 0.965,  3.31, 1.125),
        ( 3.15, 1.125,  3.31,  2.11),
        (3.095,  1.85,  3.31,  2.11),
        (6.465,  1.85, 6.625, 2.155),
        (6.465, 2.155, 6.795,  2.28),
        (6.465,  2.28, 6.635, 2.485),
    ],
    "X": [
        (0.175,  0.66, 0.335,  1.59),
    ],
    "XN": [
        ( 7.74, 0.625, 7.825,  0.66),
        ( 7.74,  0.66, 7.985, 0.785),
        ( 7.74, 0.785,   7.9, 1.475),
        ( 7.74, 1.475, 7.985,  1.59),
        ( 7.74,  1.59, 7.825,  1.72),
    ],
}

GATPOLY = {
    "A": [
        (2.145,  1.09, 2.275, 1.235),
        (4.695,  1.09, 4.825,  1.66),
        (2.145, 1.235,  2.36, 1.365),
        ( 2.23, 1.365,  2.36,  1.49),
        ( 2.23,  1.49,  3.72, 1.575),
        ( 2.23, 1.575, 3.805,  1.62),
        (3.505,  1.62, 3.805,  1.66),
        (3.505,  1.66, 4.825,  1.79),
        (3.505,  1.79, 3.805, 1.875),
    ],
    "B": [
        (1.465,  0.98, 1.765, 1.065),
        ( 2.57,  0.98, 2.995,  1.09),
        (1.255, 1.065, 1.765, 1.195),
        ( 2.57,  1.09, 3.125,  1.11),
        ( 2.57,  1.11,  2.87,  1.28),
        (1.465, 1.195, 1.765,  1.28),
    ],
    "BN": [
        (3.975,  0.98,  4.23,  1.09),
        (3.845,  1.09,  4.23, 1.195),
        ( 3.93, 1.195,  4.23,  1.28),
    ],
    "P": [
        ( 5.12, 1.235,  5.42,  1.49),
        ( 5.12,  1.49, 7.035, 1.535),
        (5.205, 1.535, 7.035,  1.62),
        (5.205,  1.62, 5.335,  2.17),
        (6.905,  1.62, 7.035,  2.08),
        ( 5.12,  2.17,  5.42,  2.47),
    ],
    "PN": [
        (3.025,  1.83, 3.325,  2.13),
        (6.395,  1.83, 6.695, 1.915),
        (5.885, 1.915, 6.695, 2.045),
        (5.885, 2.045, 6.015,  2.08),
        (6.395, 2.045, 6.695,  2.13),
        ( 3.08,  2.13,  3.21,   2.7),
    ],
}

CONTACTS = [
    (1.615,  1.13),
    ( 2.72,  1.13),
    ( 4.08,  1.13),
    ( 5.27, 1.385),
    (3.655, 1.725),
    (3.175,  1.98),
    (6.545,  1.98),
    ( 5.27,  2.32),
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
    c.pin("A", 3.495, 0.905, 3.705, 1.195, at=(3.6, 1.05))
    c.pin("B", 2.055, 0.905, 2.265, 1.195, at=(2.16, 1.05))
    c.pin("X", 0.135, 0.485, 0.345, 0.775, at=(0.24, 0.63))
    c.pin("XN", 7.815, 0.485, 8.025, 0.775, at=(7.92, 0.63))
    c.label("P", 4.335, 0.512)
    c.label("PN", 2.635, 0.512)
    c.label("BN", 1.445, 0.512)
    return c


if __name__ == "__main__":
    main(draw)
