# ------------------------------------------------------------------------------
# layers.py   GDS layer numbers of the SG13G2 kit
# ------------------------------------------------------------------------------
"""(layer, datatype) pairs as the kit's sg13g2.lyp names them."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
PR_BOUNDARY = (189, 4)

NAMES = {
    ACTIV: "Activ",
    GATPOLY: "GatPoly",
    CONT: "Cont",
    NSD: "nSD",
    METAL1: "Metal1",
    METAL1_PIN: "Metal1.pin",
    METAL1_TEXT: "Metal1.text",
    PSD: "pSD",
    VIA1: "Via1",
    METAL2: "Metal2",
    METAL2_PIN: "Metal2.pin",
    NWELL: "NWell",
    SUBSTRATE: "Substrate",
    PR_BOUNDARY: "prBoundary.boundary",
}
