# ------------------------------------------------------------------------------
# test_pcells.py   geometry of the SEVEN_CARRY device PCells
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from seven_carry import layers, pcells
from seven_carry.layout import RowCell
from seven_carry.pcells import devices
from seven_carry.rules import rules as kit_rules
from seven_carry.template import template

R = kit_rules()
GRID = 1e-6

MOS_CASES = [
    ("n", 0.64, 0.13, 1, ()),
    ("p", 1.06, 0.13, 2, ()),
    ("n", 0.42, 0.15, 3, ()),
    ("p", 0.30, 0.13, 1, ()),
    ("n", 0.64, 0.13, 1, ("", "0.18:0.57")),
    ("p", 1.06, 0.13, 2, ("0.07:0.92", "-", "0.3:0.99")),
]
STACK_CASES = [
    ("n", 0.64, 0.13, 2, ()),
    ("p", 1.06, 0.13, 3, ("0.07:0.5", "")),
]
TGATE_CASES = [
    (0.64, 1.06, 0.13, 1, 1.30),
    (0.42, 0.64, 0.13, 2, 1.20),
]


def boxes(shapes, layer):
    return [box for name, box in shapes.boxes if name == layer]


def only(shapes, layer):
    found = boxes(shapes, layer)
    assert len(found) == 1, f"{layers.NAMES[layer]}: {found}"
    return found[0]


def enclosure(outer, inner):
    """Least distance from an edge of inner to the same edge of outer, negative when inner sticks out."""
    return min(inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3])


def inside(outer, inner):
    return enclosure(outer, inner) >= -GRID


# ------------------------------------------------------------------------------
# Checks shared by the finger sets
# ------------------------------------------------------------------------------

def check_finger_set(shapes, polarity, w, l, fingers, bottom=0.0):
    activ = [box for box in boxes(shapes, layers.ACTIV) if abs(box[1] - bottom) < GRID]
    assert len(activ) == 1
    activ = activ[0]
    assert activ[3] - activ[1] == pytest.approx(w)

    # gates
    gates = sorted(box for box in boxes(shapes, layers.GATPOLY) if box[1] < activ[3] and box[3] > activ[1])
    assert len(gates) == fingers
    for gate in gates:
        assert gate[2] - gate[0] == pytest.approx(l)
        assert activ[1] - gate[1] >= R["Gat_c"] - GRID
        assert gate[3] - activ[3] >= R["Gat_c"] - GRID
    assert gates[0][0] - activ[0] >= R["Act_c"] - GRID
    assert activ[2] - gates[-1][2] >= R["Act_c"] - GRID

    # contacts on this activ and the Metal1 over them
    contacts = [box for box in boxes(shapes, layers.CONT) if inside(activ, box)]
    for contact in contacts:
        assert contact[2] - contact[0] == pytest.approx(R["Cnt_a"])
        assert contact[3] - contact[1] == pytest.approx(R["Cnt_a"])
        assert enclosure(activ, contact) >= R["Cnt_c"] - GRID
        for gate in gates:
            assert max(gate[0] - contact[2], contact[0] - gate[2]) >= R["Cnt_f"] - GRID
        for other in contacts:
            if other is not contact and abs(other[0] - contact[0]) < GRID:
                assert abs(other[1] - contact[1]) >= R["Cnt_a"] + R["Cnt_b"] - GRID
        metal = [box for box in boxes(shapes, layers.METAL1) if inside(box, contact)]
        assert metal, f"no Metal1 over the contact at {contact}"
        assert any(contact[1] - box[1] >= R["M1_c1"] - GRID and box[3] - contact[3] >= R["M1_c1"] - GRID
                   for box in metal)

    # implant and well
    psd = [box for box in boxes(shapes, layers.PSD) if inside(box, activ)]
    nwell = [box for box in boxes(shapes, layers.NWELL) if inside(box, activ)]
    if polarity == "p":
        assert len(psd) == 1 and len(nwell) == 1
        assert enclosure(psd[0], activ) >= R["pSD_c"] - GRID
        for gate in gates:
            channel = (gate[0], activ[1], gate[2], activ[3])
            assert enclosure(psd[0], channel) >= R["pSD_i"] - GRID
        assert enclosure(nwell[0], activ) >= R["NW_c"] - GRID
    else:
        assert not psd and not nwell
    return activ, gates, contacts


def columns_with_contacts(contacts):
    return sorted({round((box[0] + box[2]) / 2, 6) for box in contacts})


# ------------------------------------------------------------------------------
# MOS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("polarity, w, l, fingers, contacts", MOS_CASES)
def test_mos_geometry(polarity, w, l, fingers, contacts):
    shapes = devices.mos(polarity, w, l, fingers, contacts)
    activ, gates, found = check_finger_set(shapes, polarity, w, l, fingers)
    pitch = l + 2 * R["Cnt_f"] + R["Cnt_a"]
    for left, right in zip(gates, gates[1:]):
        assert right[0] - left[0] == pytest.approx(pitch)
    assert gates[0][0] - activ[0] == pytest.approx(template().sd_end)
    expected = [column for column, window in zip(shapes.columns, contacts or [""] * (fingers + 1)) if window != "-"]
    assert columns_with_contacts(found) == pytest.approx(expected)


def test_contacted_pitch_is_template_pitch():
    gates = devices.mos("n", 0.64, 0.13, 2).gates
    assert gates[1][0] - gates[0][0] == pytest.approx(template().gate_pitch)
    assert template().gate_pitch == pytest.approx(R["Gat_a1"] + 2 * R["Cnt_f"] + R["Cnt_a"])


def test_contact_window_packs_contacts():
    shapes = devices.mos("p", 1.06, 0.13, 1, ("0.07:0.99", "-"))
    column = sorted(box[1] for box in boxes(shapes, layers.CONT))
    step = R["Cnt_a"] + R["Cnt_b"]
    assert column == pytest.approx([R["Cnt_c"] + k * step for k in range(len(column))])
    assert column[-1] + R["Cnt_a"] <= 1.06 - R["Cnt_c"] + GRID
    assert column[-1] + R["Cnt_a"] + step > 1.06 - R["Cnt_c"]


def test_poly_extensions_override_end_cap():
    shapes = devices.mos("n", 0.64, 0.13, 1, poly_below=0.25, poly_above=0.66)
    gate = only(shapes, layers.GATPOLY)
    assert (gate[1], gate[3]) == pytest.approx((-0.25, 0.64 + 0.66))


# ------------------------------------------------------------------------------
# STACK and TGATE
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("polarity, w, l, devices_in_series, contacts", STACK_CASES)
def test_stack_geometry(polarity, w, l, devices_in_series, contacts):
    shapes = devices.stack(polarity, w, l, devices_in_series, contacts)
    activ, gates, found = check_finger_set(shapes, polarity, w, l, devices_in_series)
    for left, right in zip(gates, gates[1:]):
        assert right[0] - left[2] == pytest.approx(R["Gat_b"])
    assert columns_with_contacts(found) == pytest.approx([shapes.columns[0], shapes.columns[-1]])


@pytest.mark.parametrize("wn, wp, l, fingers, pitch", TGATE_CASES)
def test_transmission_gate_geometry(wn, wp, l, fingers, pitch):
    shapes = devices.transmission_gate(wn, wp, l, fingers, pitch)
    _, nmos_gates, nmos_contacts = check_finger_set(shapes, "n", wn, l, fingers)
    _, pmos_gates, pmos_contacts = check_finger_set(shapes, "p", wp, l, fingers, bottom=pitch)
    for lower, upper in zip(nmos_gates, pmos_gates):
        assert (lower[0], lower[2]) == pytest.approx((upper[0], upper[2]))
        assert upper[1] - lower[3] >= R["Gat_b"] - GRID

    # each diffusion column strapped from its NMOS contacts to its PMOS contacts
    for column in shapes.columns:
        low = min(box[1] for box in nmos_contacts if abs((box[0] + box[2]) / 2 - column) < GRID)
        high = max(box[3] for box in pmos_contacts if abs((box[0] + box[2]) / 2 - column) < GRID)
        assert any(box[0] <= column <= box[2] and box[1] <= low and box[3] >= high
                   for box in boxes(shapes, layers.METAL1))


def test_transmission_gate_pitch_limit():
    least = 0.64 + 2 * R["Gat_c"] + R["Gat_b"]
    devices.transmission_gate(0.64, 1.06, 0.13, 1, least)
    with pytest.raises(ValueError, match=r"leaves no Gat_b"):
        devices.transmission_gate(0.64, 1.06, 0.13, 1, least - 0.005)


# ------------------------------------------------------------------------------
# PCells through klayout.db
# ------------------------------------------------------------------------------

def pcell_boxes(kind, parameters):
    pcells.library()
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(kind, pcells.LIBRARY, parameters)
    assert variant is not None and variant.name, f"{kind} {parameters} drew nothing"
    drawn = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = sorted((box.left, box.bottom, box.right, box.top) for box in
                       (item.shape().box.transformed(item.trans()) for item in variant.begin_shapes_rec(index).each()))
        if found:
            drawn[(info.layer, info.datatype)] = found
    return drawn


def expected_boxes(shapes):
    expected = {}
    for layer, box in shapes.boxes:
        expected.setdefault(layer, []).append(tuple(round(value * 1000) for value in box))
    return {layer: sorted(found) for layer, found in expected.items()}


@pytest.mark.parametrize("polarity, w, l, fingers, contacts", MOS_CASES)
def test_mos_pcell_matches_devices(polarity, w, l, fingers, contacts):
    parameters = {"polarity": polarity, "w": w, "l": l, "fingers": fingers, "contacts": ",".join(contacts)}
    assert pcell_boxes("MOS", parameters) == expected_boxes(devices.mos(polarity, w, l, fingers, contacts))


@pytest.mark.parametrize("polarity, w, l, devices_in_series, contacts", STACK_CASES)
def test_stack_pcell_matches_devices(polarity, w, l, devices_in_series, contacts):
    parameters = {"polarity": polarity, "w": w, "l": l, "fingers": devices_in_series, "contacts": ",".join(contacts)}
    assert pcell_boxes("STACK", parameters) == expected_boxes(devices.stack(polarity, w, l, devices_in_series, contacts))


@pytest.mark.parametrize("wn, wp, l, fingers, pitch", TGATE_CASES)
def test_transmission_gate_pcell_matches_devices(wn, wp, l, fingers, pitch):
    parameters = {"wn": wn, "wp": wp, "l": l, "fingers": fingers, "pitch": pitch}
    assert pcell_boxes("TGATE", parameters) == expected_boxes(devices.transmission_gate(wn, wp, l, fingers, pitch))


def test_pcell_poly_extensions_match_devices():
    parameters = {"polarity": "n", "w": 0.64, "l": 0.13, "fingers": 1, "poly_below": 0.25, "poly_above": 0.66}
    assert pcell_boxes("MOS", parameters) == expected_boxes(devices.mos("n", 0.64, 0.13, 1, poly_below=0.25, poly_above=0.66))


# ------------------------------------------------------------------------------
# Bad parameters
# ------------------------------------------------------------------------------

def test_least_widths_are_accepted():
    devices.mos("n", R["Act_a"], 0.13, 1, ("-", "-"))
    devices.mos("n", R["Cnt_a"] + 2 * R["Cnt_c"], R["Gat_a1"], 1)


@pytest.mark.parametrize("arguments, message", [
    (("n", R["Act_a"] - 0.005, 0.13, 1, ("-", "-")), r"below the kit's minimum"),
    (("n", 0.64, R["Gat_a1"] - 0.005, 1), r"below the kit's minimum"),
    (("n", 0.64, 0.13, 0), r"at least one gate"),
    (("x", 0.64, 0.13, 1), r"polarity must be n or p"),
    (("n", R["Cnt_a"] + 2 * R["Cnt_c"] - 0.005, 0.13, 1), r"too narrow for a contact"),
    (("n", 0.64, 0.13, 1, ("0.065:0.57", "")), r"does not fit"),
    (("n", 0.64, 0.13, 1, ("0.07:0.575", "")), r"does not fit"),
    (("n", 0.64, 0.13, 1, ("0.2:0.355", "")), r"does not fit"),
    (("n", 0.64, 0.13, 1, ("low:high", "")), r"is not low:high"),
    (("n", 0.64, 0.13, 2, ("", "")), r"do not match the finger count"),
], ids=["w_below_Act_a", "l_below_Gat_a1", "no_fingers", "polarity", "w_below_contact",
        "window_below_Cnt_c", "window_above_Cnt_c", "window_below_Cnt_a", "window_text", "window_count"])
def test_mos_refuses_bad_parameters(arguments, message):
    with pytest.raises(ValueError, match=message):
        devices.mos(*arguments)


def test_stack_refuses_three_windows():
    with pytest.raises(ValueError, match=r"two contact windows"):
        devices.stack("n", 0.64, 0.13, 2, ("", "", ""))


@pytest.mark.parametrize("parameters", [
    {"polarity": "x", "w": 0.64, "fingers": 1},
    {"polarity": "n", "w": 0.10, "fingers": 1},
    {"polarity": "n", "w": 0.64, "fingers": 0},
    {"polarity": "n", "w": 0.64, "fingers": 1, "contacts": "0.05:0.57,"},
], ids=["polarity", "w", "fingers", "window"])
def test_cell_script_placement_refuses_bad_parameters(parameters):
    # KLayout prints a failing PCell's error and leaves the variant empty, so the
    # cell scripts rely on RowCell.device raising
    with pytest.raises(ValueError):
        RowCell("INV_1").device("MOS", 0, 0, **parameters)
