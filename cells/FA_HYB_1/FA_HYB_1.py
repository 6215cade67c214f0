# ------------------------------------------------------------------------------
# FA_HYB_1.py   layout of the hybrid-CMOS full adder
# ------------------------------------------------------------------------------

from seven_carry import islands
from seven_carry.layout import main

# ------------------------------------------------------------------------------
# Device widths (um), as in the schematic
# ------------------------------------------------------------------------------

WIDTHS = {
    "MNB": 0.64,  "MPB": 0.64,
    "MNC": 0.42,  "MPC": 0.64,
    "MNP1": 0.64, "MNP2": 0.64, "MNN1": 0.64, "MNN2": 0.64,
    "MPP": 0.30,  "MPN": 0.30,
    "MNS1": 0.42, "MPS1": 0.64, "MNS2": 0.42, "MPS2": 0.64,
    "MPA": 1.06,  "MPBB": 1.06, "MNA": 0.64,  "MNBB": 0.64,
    "MNT": 0.42,  "MPT": 0.64,
    "MNS": 0.64,  "MPS": 1.06,  "MNO": 0.64,  "MPO": 1.06,
}

GATES = {
    "MNB": "B", "MPB": "B", "MNC": "CI", "MPC": "CI",
    "MNP1": "A", "MNP2": "BN", "MNN1": "A", "MNN2": "B",
    "MPP": "PN", "MPN": "P",
    "MNS1": "P", "MPS1": "PN", "MNS2": "PN", "MPS2": "P",
    "MPA": "A", "MPBB": "B", "MNA": "A", "MNBB": "B",
    "MNT": "P", "MPT": "PN",
    "MNS": "SN", "MPS": "SN", "MNO": "CN", "MPO": "CN",
}

# ------------------------------------------------------------------------------
# Placement: islands of one activ, as (first column, tokens)
# ------------------------------------------------------------------------------
# Tokens as islands.Plan.island reads them

NMOS = [
    (1,  "S MNS VSS"),
    (8,  "CI + MNS1 SN + MNS2 CIN + MNC VSS"),
    (29, "CIN + MNT CN"),
    (58, "VSS MNB BN + MNP1 P + MNP2 A + MNN2 PN + MNN1 B"),
    (91, "CN MNBB ~ + MNA VSS MNO CO"),
]
PMOS = [
    (1,  "S MPS VDD"),
    (8,  "CI + MPS1 SN + MPS2 CIN + MPC VDD"),
    (29, "CIN + MPT CN"),
    (38, "PN + MPN VDD + MPP P"),
    (53, "BN MPB VDD"),
    (91, "CN MPBB ~ + MPA VDD MPO CO"),
]

# Pins: (net, x, y) at a crossing of a Metal2 and a Metal1 track
PINS = [("S", 0.24, 1.47), ("CO", 18.00, 1.47), ("A", 12.72, 1.89), ("B", 14.64, 1.47), ("CI", 1.68, 1.47)]
LABELS = ("P", "PN", "SN", "CN", "BN", "CIN")

# Metal2 is allowed to the router at ten times the cost of Metal1, because
# Metal1 and poly alone left crossings in the sum multiplexer and the DCVSL
# stage unresolved at every placement tried, from 22 to 41 sites. Seed 7:
# with MNB at 0.64 um the default seed ended with two conflicts, and seed 3
# also routes but takes 140 s against 88 s.
SPEC = islands.Spec("FA_HYB_1", WIDTHS, GATES, NMOS, PMOS, PINS, LABELS, seed=7, cost_metal2=10.0)


def draw():
    return islands.draw(SPEC)


if __name__ == "__main__":
    main(draw)
