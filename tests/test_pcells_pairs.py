# ------------------------------------------------------------------------------
# test_pcells_pairs.py   cross-coupled load and mirror pair PCells
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from seven_carry import layers, pcells
from seven_carry.layout import RowCell
from seven_carry.pcells import devices
from seven_carry.rules import rules
from seven_carry.template import template

TOLERANCE = 1e-6


@pytest.fixture(scope="module")
def r():
    return rules()


def boxes(shapes, layer):
    return sorted(box for name, box in shapes.boxes if name == layer)


def width(box):
    return round(box[2] - box[0], 6)


def height(box):
    return round(box[3] - box[1], 6)


def encloses(outer, inner, side, ends=None):
    """outer reaches at least side past inner left and right, and ends past it below and above."""
    ends = side if ends is None else ends
    return (inner[0] - outer[0] >= side - TOLERANCE and outer[2] - inner[2] >= side - TOLERANCE
            and inner[1] - outer[1] >= ends - TOLERANCE and outer[3] - inner[3] >= ends - TOLERANCE)


def gap(left, right):
    return round(right[0] - left[2], 6)


def centre(box):
    return round((box[0] + box[2]) / 2, 6)


def produced(kind, params):
    """Boxes in um per layer of the PCell as KLayout's create_cell draws it."""
    layout = db.Layout()
    layout.dbu = 0.001
    pcells.library()
    cell = layout.create_cell(kind, pcells.LIBRARY, params)
    result = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.begin_shapes_rec(index).each():
            box = shape.shape().box.transformed(shape.trans())
            result.append(((info.layer, info.datatype), (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)))
    return sorted(result)


def on_grid(shapes, grid):
    steps = [value / grid for _, box in shapes.boxes for value in box]
    return all(abs(step - round(step)) < 1e-6 for step in steps)


# ------------------------------------------------------------------------------
# XLOAD
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("w", [0.30, 0.64, 1.06])
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_xload_one_activ_of_width_w(r, w, fingers):
    shapes = devices.crossed_load(w, 0.13, fingers)
    activ = boxes(shapes, layers.ACTIV)
    assert len(activ) == 1
    assert height(activ[0]) == pytest.approx(w)
    assert len(shapes.gates) == 2 * fingers
    assert all(activ[0][0] < x1 and x2 < activ[0][2] for x1, x2 in shapes.gates)


@pytest.mark.parametrize("l", [0.13, 0.2])
def test_xload_gate_length_and_spacing(r, l):
    shapes = devices.crossed_load(0.64, l, 2)
    poly = boxes(shapes, layers.GATPOLY)
    assert [width(box) for box in poly] == pytest.approx([l] * 4)
    assert min(gap(a, b) for a, b in zip(poly, poly[1:])) >= r["Gat_b"] - TOLERANCE
    activ = boxes(shapes, layers.ACTIV)[0]
    assert all(activ[1] - box[1] >= r["Gat_c"] - TOLERANCE and box[3] - activ[3] >= r["Gat_c"] - TOLERANCE for box in poly)


def test_xload_contacts_clear_gates(r):
    shapes = devices.crossed_load(1.06, 0.13, 2)
    poly = boxes(shapes, layers.GATPOLY)
    contacts = boxes(shapes, layers.CONT)
    nearest = min(min(abs(gap(c, p)), abs(gap(p, c))) for c in contacts for p in poly)
    assert nearest == pytest.approx(r["Cnt_f"])
    assert all(width(c) == pytest.approx(r["Cnt_a"]) and height(c) == pytest.approx(r["Cnt_a"]) for c in contacts)


def test_xload_every_column_contacted(r):
    shapes = devices.crossed_load(0.64, 0.13, 2)
    contacted = {centre(box) for box in boxes(shapes, layers.CONT)}
    assert contacted == set(shapes.columns)


def test_xload_implant_and_well_enclose_activ(r):
    shapes = devices.crossed_load(0.64, 0.13, 1)
    activ = boxes(shapes, layers.ACTIV)[0]
    (psd,) = boxes(shapes, layers.PSD)
    (nwell,) = boxes(shapes, layers.NWELL)
    assert encloses(psd, activ, r["pSD_c"], max(r["pSD_c"], r["pSD_i"]))
    assert encloses(nwell, activ, r["NW_c"])


def test_xload_narrow_gate_meets_area(r):
    shapes = devices.crossed_load(0.30, 0.13, 1)
    activ = boxes(shapes, layers.ACTIV)[0]
    for poly in boxes(shapes, layers.GATPOLY):
        assert width(poly) * height(poly) >= r["Gat_e"] - TOLERANCE
        assert poly[3] - activ[3] == pytest.approx(r["Gat_c"])
        assert activ[1] - poly[1] > r["Gat_c"]


def test_xload_wide_gate_keeps_end_caps(r):
    shapes = devices.crossed_load(1.06, 0.13, 1)
    activ = boxes(shapes, layers.ACTIV)[0]
    for poly in boxes(shapes, layers.GATPOLY):
        assert activ[1] - poly[1] == pytest.approx(r["Gat_c"])


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_xload_handles(fingers):
    shapes = devices.crossed_load(0.64, 0.13, fingers)
    handles = shapes.handles
    assert handles["gates_left"] + handles["gates_right"] == shapes.gates
    assert len(handles["gates_left"]) == len(handles["gates_right"]) == fingers
    assert shapes.columns[fingers] in handles["sources"]
    assert sorted(handles["sources"] + handles["drains_left"] + handles["drains_right"]) == shapes.columns
    middle = shapes.columns[fingers]
    assert all(x < middle for x in handles["drains_left"]) and all(x > middle for x in handles["drains_right"])

    # every gate lies between a VDD column and a drain of its own device
    for side in ("left", "right"):
        for x1, x2 in handles[f"gates_{side}"]:
            left = max(x for x in shapes.columns if x < x1)
            right = min(x for x in shapes.columns if x > x2)
            assert {left, right} & set(handles["sources"])
            assert {left, right} & set(handles[f"drains_{side}"])


def test_xload_single_finger_order():
    shapes = devices.crossed_load(0.30, 0.13, 1)
    p_drain, vdd, pn_drain = shapes.columns
    assert shapes.handles["drains_left"] == [p_drain]
    assert shapes.handles["sources"] == [vdd]
    assert shapes.handles["drains_right"] == [pn_drain]


def test_xload_windows(r):
    top = 0.64 - r["Cnt_c"]
    shapes = devices.crossed_load(0.64, 0.13, 1, drains=f"{r['Cnt_c']:g}:0.23", sources=f"0.3:{top:g}")
    contacts = boxes(shapes, layers.CONT)
    p_drain, vdd, _ = shapes.columns
    assert [box[1] for box in contacts if centre(box) == p_drain] == [pytest.approx(r["Cnt_c"])]
    assert [box[1] for box in contacts if centre(box) == vdd] == [pytest.approx(0.3)]


def region(shapes, layer):
    result = db.Region()
    for box in boxes(shapes, layer):
        result.insert(db.Box(*(round(value * 1000) for value in box)))
    return result.merged()


def touching(merged, box):
    """The polygons of merged that touch or overlap box (in um)."""
    probe = db.Region(db.Box(*(round(value * 1000) for value in box)))
    return [polygon for polygon in merged.each() if not (db.Region(polygon) & probe.sized(1)).is_empty()]


@pytest.mark.parametrize("w, l", [(0.30, 0.13), (1.06, 0.2)])
def test_xload_cross_connects_gates_to_opposite_drains(r, w, l):
    shapes = devices.crossed_load(w, l, 1, cross=True)
    poly, metal = region(shapes, layers.GATPOLY), region(shapes, layers.METAL1)
    activ = boxes(shapes, layers.ACTIV)[0]
    gate_contacts = [box for box in boxes(shapes, layers.CONT) if box[3] <= activ[1]]
    assert len(poly) == 2 and len(gate_contacts) == 2

    # each gate's poly holds one contact whose Metal1 reaches the other device's drain
    h = shapes.handles
    for gate, drain in ((h["gates_left"][0], h["drains_right"][0]), (h["gates_right"][0], h["drains_left"][0])):
        (gate_poly,) = touching(poly, (gate[0], activ[1], gate[1], activ[3]))
        (contact,) = [box for box in gate_contacts if touching(db.Region(gate_poly), box)]
        (net,) = touching(metal, contact)
        drain_contacts = [box for box in boxes(shapes, layers.CONT) if centre(box) == drain]
        assert all(touching(db.Region(net), box) for box in drain_contacts)

    # P, PN and VDD stay three nets
    assert len(metal) == 3


def test_xload_cross_spacing(r):
    shapes = devices.crossed_load(0.30, 0.13, 1, cross=True)
    unit = 1000
    assert region(shapes, layers.GATPOLY).space_check(round(r["Gat_b"] * unit)).is_empty()
    assert region(shapes, layers.METAL1).space_check(round(r["M1_b"] * unit)).is_empty()
    assert region(shapes, layers.METAL1).width_check(round(r["M1_a"] * unit)).is_empty()
    activ = boxes(shapes, layers.ACTIV)[0]
    below = [box for box in boxes(shapes, layers.CONT) if box[3] <= activ[1]]
    assert max(box[3] for box in below) <= activ[1] - r["Cnt_e"] + TOLERANCE
    assert min(box[1] for box in boxes(shapes, layers.GATPOLY)) == pytest.approx(devices.cross_levels(r)[2])


def test_xload_cross_refuses_fingers_and_poly():
    with pytest.raises(ValueError, match="one finger per device"):
        devices.crossed_load(0.30, 0.13, 2, cross=True)
    with pytest.raises(ValueError, match="poly below"):
        devices.crossed_load(0.30, 0.13, 1, poly_below=0.3, cross=True)


# ------------------------------------------------------------------------------
# MIRROR
# ------------------------------------------------------------------------------


def test_mirror_activs(r):
    shapes = devices.mirror_pair(0.42, 0.64, 0.13, 2, 1.30)
    lower, upper = boxes(shapes, layers.ACTIV)
    assert (lower[1], height(lower)) == pytest.approx((0, 0.42))
    assert (upper[1], height(upper)) == pytest.approx((1.30, 0.64))
    assert (lower[0], lower[2]) == pytest.approx((upper[0], upper[2]))


@pytest.mark.parametrize("count", [1, 2, 3])
def test_mirror_gates_line_up(r, count):
    shapes = devices.mirror_pair(0.64, 1.06, 0.13, count, 1.30)
    poly = db.Region()
    for box in boxes(shapes, layers.GATPOLY):
        poly.insert(db.Box(*(round(value * 1000) for value in box)))
    merged = list(poly.merged().each())
    assert len(merged) == count and all(polygon.is_box() for polygon in merged)
    gates = sorted((box.left / 1000, box.right / 1000, box.bottom / 1000, box.top / 1000)
                   for box in (polygon.bbox() for polygon in merged))
    for (x1, x2, bottom, top), (g1, g2) in zip(gates, shapes.gates):
        assert (x1, x2) == pytest.approx((g1, g2))
        assert x2 - x1 == pytest.approx(0.13)
        assert bottom == pytest.approx(-r["Gat_c"])
        assert top == pytest.approx(1.30 + 1.06 + r["Gat_c"])


def test_mirror_inner_diffusion_uncontacted(r):
    shapes = devices.mirror_pair(0.64, 1.06, 0.13, 3, 1.30)
    gates = shapes.gates
    assert [round(b[0] - a[1], 6) for a, b in zip(gates, gates[1:])] == pytest.approx([r["Gat_b"]] * 2)
    contacted = {centre(box) for box in boxes(shapes, layers.CONT)}
    assert contacted == set(shapes.handles["ends"]) == {shapes.columns[0], shapes.columns[-1]}
    assert min(min(abs(gap(c, g)), abs(gap(g, c))) for c in boxes(shapes, layers.CONT)
               for g in boxes(shapes, layers.GATPOLY)) == pytest.approx(r["Cnt_f"])


def test_mirror_inner_widened(r):
    shapes = devices.mirror_pair(0.64, 1.06, 0.13, 3, 1.30, inner=0.3)
    gates = shapes.gates
    assert [round(b[0] - a[1], 6) for a, b in zip(gates, gates[1:])] == pytest.approx([0.3, 0.3])


def test_mirror_implant_and_well(r):
    shapes = devices.mirror_pair(0.64, 1.06, 0.13, 2, 1.30)
    lower, upper = boxes(shapes, layers.ACTIV)
    (psd,) = boxes(shapes, layers.PSD)
    (nwell,) = boxes(shapes, layers.NWELL)
    assert encloses(psd, upper, r["pSD_c"], max(r["pSD_c"], r["pSD_i"]))
    assert encloses(nwell, upper, r["NW_c"])
    assert nwell[1] - lower[3] >= r["NW_d"] - TOLERANCE
    assert psd[1] - lower[3] >= r["pSD_j"] - TOLERANCE


def test_mirror_template_pitch_fits_band(r):
    t = template()
    shapes = devices.mirror_pair(t.wn_max, t.wp_max, t.gate_length, 2, t.pmos_bottom - t.nmos_bottom)
    lower, upper = boxes(shapes, layers.ACTIV)
    assert lower[3] + t.nmos_bottom == pytest.approx(t.nmos_top)
    assert upper[3] + t.nmos_bottom == pytest.approx(t.pmos_top)


def test_mirror_pitch_at_limit(r):
    least = 0.64 + max(r["NW_c"] + r["NW_d"], max(r["pSD_c"], r["pSD_i"]) + r["pSD_j"])
    devices.mirror_pair(0.64, 1.06, 0.13, 2, least)
    with pytest.raises(ValueError, match="leaves less than"):
        devices.mirror_pair(0.64, 1.06, 0.13, 2, least - r["grid"])


def test_mirror_inner_below_gat_b(r):
    with pytest.raises(ValueError, match="below Gat_b"):
        devices.mirror_pair(0.64, 1.06, 0.13, 2, 1.30, inner=r["Gat_b"] - r["grid"])


# ------------------------------------------------------------------------------
# Both
# ------------------------------------------------------------------------------

T = template()

CASES = [
    ("XLOAD", {}, lambda: devices.crossed_load(T.wp_max, 0.13, 1)),
    ("XLOAD", {"w": 0.30, "fingers": 2, "l": 0.15}, lambda: devices.crossed_load(0.30, 0.15, 2)),
    ("XLOAD", {"w": 0.64, "drains": "0.07:0.3", "poly_below": 0.5},
     lambda: devices.crossed_load(0.64, 0.13, 1, drains="0.07:0.3", poly_below=0.5)),
    ("XLOAD", {"w": 0.30, "cross": True}, lambda: devices.crossed_load(0.30, 0.13, 1, cross=True)),
    ("MIRROR", {}, lambda: devices.mirror_pair(T.wn_max, T.wp_max, 0.13, 2, T.pmos_bottom - T.nmos_bottom)),
    ("MIRROR", {"wn": 0.42, "wp": 0.64, "devices": 3, "pitch": 1.2, "inner": 0.25},
     lambda: devices.mirror_pair(0.42, 0.64, 0.13, 3, 1.2, inner=0.25)),
    ("MIRROR", {"devices": 1, "n_contacts": "0.18:0.57,", "p_contacts": ",0.07:0.92"},
     lambda: devices.mirror_pair(T.wn_max, T.wp_max, 0.13, 1, 1.30, ["0.18:0.57", ""], ["", "0.07:0.92"])),
]


@pytest.mark.parametrize("kind, params, function", CASES)
def test_pcell_matches_function(kind, params, function):
    expected = sorted(function().boxes)
    assert len(expected) > 0
    assert produced(kind, params) == [(layer, pytest.approx(box)) for layer, box in expected]
    assert sorted(pcells.shapes(kind, **params).boxes) == expected


@pytest.mark.parametrize("kind, params", [
    ("XLOAD", {"w": 0.3013, "l": 0.1312}),
    ("MIRROR", {"wn": 0.4217, "wp": 0.6402, "pitch": 1.3021, "l": 0.1312}),
])
def test_off_grid_parameters_snap(r, kind, params):
    assert on_grid(pcells.shapes(kind, **params), r["grid"])


def test_library_registers_both():
    names = pcells.library().layout().pcell_names()
    assert {"XLOAD", "MIRROR"} <= set(names)


def test_row_cell_device_moves_handles():
    cell = RowCell("TEST", sites=4)
    shapes = cell.device("XLOAD", 0.5, 1.57, w=0.30)
    alone = devices.crossed_load(0.30, 0.13, 1)
    assert shapes.handles["drains_right"] == pytest.approx([x + 0.5 for x in alone.handles["drains_right"]])
    assert shapes.handles["gates_left"] == [pytest.approx((a + 0.5, b + 0.5)) for a, b in alone.handles["gates_left"]]


# ------------------------------------------------------------------------------
# Bad parameters
# ------------------------------------------------------------------------------


def test_width_below_act_a(r):
    below = r["Act_a"] - r["grid"]
    with pytest.raises(ValueError, match="below the kit's minimum"):
        devices.crossed_load(below, 0.13, 1)
    with pytest.raises(ValueError, match="below the kit's minimum"):
        devices.mirror_pair(below, 0.64, 0.13, 2, 1.30)
    with pytest.raises(ValueError, match="below the kit's minimum"):
        devices.mirror_pair(0.64, below, 0.13, 2, 1.30)


def test_width_too_narrow_for_a_contact(r):
    least = r["Cnt_a"] + 2 * r["Cnt_c"]
    devices.crossed_load(least, 0.13, 1)
    with pytest.raises(ValueError, match="too narrow for a contact"):
        devices.crossed_load(least - r["grid"], 0.13, 1)


def test_length_below_gat_a(r):
    with pytest.raises(ValueError, match="below the kit's minimum"):
        devices.crossed_load(0.64, r["Gat_a1"] - r["grid"], 1)


@pytest.mark.parametrize("kind, params", [
    ("XLOAD", {"fingers": 0}),
    ("XLOAD", {"fingers": -1}),
    ("MIRROR", {"devices": 0}),
    ("MIRROR", {"devices": -2}),
    ("XLOAD", {"w": 0.1}),
    ("MIRROR", {"wp": 0.1}),
])
def test_bad_count_or_width_raises(kind, params):
    with pytest.raises(ValueError):
        pcells.shapes(kind, **params)


def test_uncontacted_xload_column_refused():
    with pytest.raises(ValueError, match="needs contacts"):
        devices.crossed_load(0.64, 0.13, 1, sources="-")


@pytest.mark.parametrize("text", ["0.07", "low:high", "0.07:0.10"])
def test_garbled_window_refused(text):
    with pytest.raises(ValueError, match="contact window"):
        devices.crossed_load(0.64, 0.13, 1, drains=text)


def test_unknown_parameter_refused():
    with pytest.raises(ValueError, match="unknown parameter width"):
        pcells.shapes("XLOAD", width=0.3)


def test_unknown_pcell_refused():
    with pytest.raises(ValueError, match="not in the SEVEN_CARRY library"):
        pcells.shapes("NOCELL")
