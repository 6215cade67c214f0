# ------------------------------------------------------------------------------
# INV_1.py   layout of the unit inverter
# ------------------------------------------------------------------------------

from seven_carry.layout import RowCell, main
from seven_carry import layers


def draw():
    c = RowCell("INV_1")
    t, r = c.t, c.r
    c.frame()

    # devices: source on the left, drain on the right edge of the cell
    x = c.width - t.activ_margin - 2 * t.sd_end - t.gate_length
    drain_low = t.nmos_drain_floor - t.nmos_bottom
    nmos = c.device("MOS", x, t.nmos_bottom, polarity="n", w=t.wn_max, fingers=1,
                    poly_above=t.pmos_bottom - t.nmos_top,
                    contacts=f",{drain_low:g}:{t.wn_max - r['Cnt_c']:g}")
    pmos_high = t.pmos_drain_ceiling - t.pmos_bottom
    c.device("MOS", x, t.pmos_bottom, polarity="p", w=t.wp_max, fingers=1,
             contacts=f"{r['Cnt_c']:g}:{pmos_high:g},{r['Cnt_c']:g}:{pmos_high:g}")
    source, drain = nmos.columns
    half = r["Cnt_a"] / 2

    # sources to the rails
    c.box(layers.METAL1, source - half, 0, source + half, t.nmos_top)
    c.box(layers.METAL1, source - half, t.pmos_bottom, source + half, t.row_height)

    # input: gate contact at the left edge, reached from track 1.05 and 1.47
    a_x = t.m2_tracks(c.width)[0]
    c.gate_contact(a_x, nmos.gates[0])
    tracks = t.signal_tracks()
    low = c.via_reach(a_x, tracks[1])
    high = c.via_reach(a_x, tracks[2])
    c.pin("A", low[0], low[1], high[2], high[3], at=(a_x, tracks[1]))

    # output: drain strip over the last Metal2 track
    y_x = t.m2_tracks(c.width)[-1]
    bottom = c.via_reach(y_x, tracks[0])
    top = c.via_reach(y_x, tracks[-1])
    c.pin("Y", bottom[0], t.nmos_drain_floor - r["M1_c1"], bottom[2], t.pmos_drain_ceiling + r["M1_c1"], at=(y_x, tracks[2]))
    return c


if __name__ == "__main__":
    main(draw)
