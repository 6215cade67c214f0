# ------------------------------------------------------------------------------
# TAP.py   layout of the well and substrate tie, also the endcap
# ------------------------------------------------------------------------------

from seven_carry.layout import RowCell, main
from seven_carry import layers
from seven_carry.pcells.devices import contact_rows
from seven_carry.template import snap, snap_down


def centred(low, high, r):
    """Contact positions packed from low, then shifted to the middle of the window."""
    starts = contact_rows(low, high, r)
    shift = snap_down((high - (starts[-1] + r["Cnt_a"])) / 2)
    return [snap(start + shift) for start in starts]


def tie(c, x1, y1, x2, y2, rail_y):
    """Activ with a contact array, its Metal1 joined to the rail at rail_y."""
    r = c.r
    c.box(layers.ACTIV, x1, y1, x2, y2)
    columns = centred(x1 + r["Cnt_c"], x2 - r["Cnt_c"], r)
    rows = centred(y1 + r["Cnt_c"], y2 - r["Cnt_c"], r)
    for x in columns:
        for y in rows:
            c.box(layers.CONT, x, y, x + r["Cnt_a"], y + r["Cnt_a"])
    left, right = columns[0] - r["M1_c1"], columns[-1] + r["Cnt_a"] + r["M1_c1"]
    c.box(layers.METAL1, left, min(rows[0], rail_y), right, max(rows[-1] + r["Cnt_a"], rail_y))


def draw():
    c = RowCell("TAP")
    t, r = c.t, c.r
    c.frame(psd=False)
    left, right = t.activ_margin, c.width - t.activ_margin
    inner = t.tap_psd_inset + t.tie_psd_enclosure

    # ntap: N+ activ in the NWell, kept clear of the neighbours' pSD
    two_rows = 2 * r["Cnt_c"] + 2 * r["Cnt_a"] + r["Cnt_b"]
    tie(c, left, t.pmos_top - two_rows, right, t.pmos_top, t.row_height)

    # ptap: P+ activ under pSD, with the pSD inset from the side edges
    tie(c, inner, t.nmos_bottom, c.width - inner, t.nmos_top, 0)
    enclosure = t.tie_psd_enclosure
    c.box(layers.PSD, inner - enclosure, t.nmos_bottom - enclosure, c.width - inner + enclosure, t.nmos_top + enclosure)
    return c


if __name__ == "__main__":
    main(draw)
