# ------------------------------------------------------------------------------
# TIEHILO.py   layout of the tie-high and tie-low cell
# ------------------------------------------------------------------------------

from seven_carry.layout import RowCell, main
from seven_carry import layers


def draw():
    c = RowCell("TIEHILO")
    t, r = c.t, c.r
    c.frame()
    half = r["Cnt_a"] / 2
    tracks = t.signal_tracks()
    m2 = t.m2_tracks(c.width)

    # devices: column 0 is A below and HI above, column 1 the rails, column 2 LO below and B above
    x = t.activ_margin
    drain_low = t.nmos_drain_floor - t.nmos_bottom
    full_n = f"{r['Cnt_c']:g}:{t.wn_max - r['Cnt_c']:g}"
    drain_n = f"{drain_low:g}:{t.wn_max - r['Cnt_c']:g}"
    nmos = c.device("MOS", x, t.nmos_bottom, polarity="n", w=t.wn_max, fingers=2,
                    poly_above=t.pmos_bottom - t.nmos_top, contacts=f"{drain_n},{full_n},{drain_n}")
    full_p = f"{r['Cnt_c']:g}:{t.pmos_drain_ceiling - t.pmos_bottom:g}"
    c.device("MOS", x, t.pmos_bottom, polarity="p", w=t.wp_max, fingers=2,
             contacts=f"{full_p},{full_p},{full_p}")
    left, middle, right = nmos.columns
    drain_bottom = t.nmos_drain_floor - r["M1_c1"]
    drain_top = t.pmos_drain_ceiling + r["M1_c1"]

    # rails
    c.box(layers.METAL1, middle - half, 0, middle + half, t.nmos_top)
    c.box(layers.METAL1, middle - half, t.pmos_bottom, middle + half, t.row_height)

    # A: NMOS diode, its drain tied to gate 0 over column 0
    c.gate_contact(left, nmos.gates[0], metal=(drain_bottom, t.gate_cont_top + r["M1_c1"]))

    # B: PMOS diode, its drain tied to gate 1 over column 2
    c.gate_contact(right, nmos.gates[1], metal=(t.gate_cont_bottom - r["M1_c1"], drain_top))

    # HI: column 0 of the PMOS, reached on the first Metal2 track
    low = c.via_reach(m2[0], tracks[3])
    high = c.via_reach(m2[0], tracks[4])
    c.pin("HI", min(low[0], left - half), t.pmos_bottom + r["Cnt_c"] - r["M1_c1"], max(low[2], left + half), drain_top,
          at=(m2[0], tracks[3]))

    # LO: column 2 of the NMOS, reached on the last two Metal2 tracks
    near = c.via_reach(m2[-2], tracks[0])
    far = c.via_reach(m2[-1], tracks[0])
    c.pin("LO", near[0], drain_bottom, far[2], near[3], at=(m2[-1], tracks[0]))
    c.box(layers.METAL1, right - half, drain_bottom, right + half, near[3])
    return c


if __name__ == "__main__":
    main(draw)
