# ------------------------------------------------------------------------------
# test_sizing.py   DCVSL sizing bench
# ------------------------------------------------------------------------------

import itertools
import math

import pytest

from seven_carry import sizing
from seven_carry.sizing import Delay, Fight, Level, SizingError

from conftest import CASES

SIZING = CASES / "sizing"
VDD = 1.2


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

def test_reads_devices_and_continuations():
    schematic = sizing.read_cdl(SIZING / "pair.cdl")
    assert schematic.name == "PAIR"
    assert schematic.ports == ("A", "Y", "VDD", "VSS")
    assert [device.name for device in schematic.devices] == ["MN0", "MP0"]
    assert sizing.width(schematic.device("MP0")) == pytest.approx(1.06)
    assert schematic.device("MP0").gate == "A"


@pytest.mark.parametrize("case, message", [
    ("absent.cdl", "no such CDL file"),
    ("garbled.cdl", "is no MOS device"),
    ("unclosed.cdl", "has no .ENDS"),
    ("no_width.cdl", "has no w="),
    ("repeated.cdl", "device names repeated: MN0"),
    ("fight.out", "outside a .SUBCKT"),
])
def test_bad_schematics_fail(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_cdl(SIZING / case)


def test_unknown_device_fails():
    with pytest.raises(SizingError, match="PAIR has no device MX9"):
        sizing.read_cdl(SIZING / "pair.cdl").device("MX9")


@pytest.mark.parametrize("text, value", [("0.64u", 0.64), ("0.64um", 0.64), ("6.4e-7", 0.64), ("1.06u", 1.06)])
def test_lengths(text, value):
    assert sizing.micrometres(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.64x", "", "u", "w=0.64u"])
def test_garbled_lengths_fail(text):
    with pytest.raises(SizingError, match="is not a length"):
        sizing.micrometres(text)


def test_resized_changes_only_the_named_devices():
    schematic = sizing.resized(sizing.read_cdl(SIZING / "pair.cdl"), {"MN0": 0.42}, {"MP0": 0.16})
    parameters = {device.name: dict(device.parameters) for device in schematic.devices}
    assert parameters["MN0"]["w"] == "0.42u" and parameters["MN0"]["l"] == "0.13u"
    assert parameters["MP0"]["w"] == "1.06u" and parameters["MP0"]["l"] == "0.16u"
    with pytest.raises(SizingError, match="has no device MX9"):
        sizing.resized(schematic, {"MX9": 0.3})


def test_subckt_scales_and_rewires():
    text = sizing.subckt(sizing.read_cdl(SIZING / "pair.cdl"), "PAIR_hold", ("HOLD",), {"MP0": "HOLD"}, ("MP0",))
    lines = text.splitlines()
    assert lines[0] == ".subckt PAIR_hold A Y VDD VSS HOLD"
    assert lines[1] == "XMN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1"
    assert lines[2] == "XMP0 Y HOLD VDD VDD sg13_lv_pmos w={keeper_scale*1.06e-6} l=0.13u ng=1"
    assert lines[-1] == ".ends"


def test_cells_have_their_keepers():
    for cell, stage in sizing.STAGES.items():
        schematic = sizing.cell_schematic(cell)
        for node, keeper in stage.keepers.items():
            assert schematic.device(keeper).drain == node


# ------------------------------------------------------------------------------
# Functions and vectors
# ------------------------------------------------------------------------------

def test_functions_match_arithmetic():
    for a, b, ci in itertools.product((0, 1), repeat=3):
        levels = sizing.expected_levels("FA_HYB_1", {"A": a, "B": b, "CI": ci})
        assert levels["S"] == (a + b + ci) % 2
        assert levels["CO"] == int(a + b + ci >= 2)
        assert levels["SN"] == 1 - levels["S"] and levels["CN"] == 1 - levels["CO"]
        assert levels["P"] == a ^ b and levels["PN"] == 1 - (a ^ b)


@pytest.mark.parametrize("expression, message", [
    ("A ^ Q", "reads Q"),
    ("A ^^ B", "is not a function"),
    ("A + B", "holds something other"),
])
def test_bad_functions_fail(expression, message):
    with pytest.raises(SizingError, match=message):
        sizing.evaluate(expression, {"A": 1, "B": 0})


@pytest.mark.parametrize("count", [2, 4, 8])
def test_tour_takes_every_ordered_pair_once(count):
    path = sizing.tour(count)
    pairs = list(zip(path, path[1:]))
    assert len(pairs) == count * (count - 1)
    assert set(pairs) == {(a, b) for a in range(count) for b in range(count) if a != b}


def test_tour_of_one_vector_fails():
    with pytest.raises(SizingError, match="at least two"):
        sizing.tour(1)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corners_of_the_limits_file():
    corners = sizing.corners()
    assert corners["ss"] == sizing.Corner("ss", "ss", 1.08, 125)
    assert corners["ff"].temp == -40


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "no such limits file"),
    ("limits_garbled.toml", "limits_garbled.toml"),
    ("limits_no_corner.toml", "holds no"),
    ("limits_no_vdd.toml", "needs name, process, vdd and temp"),
])
def test_bad_limits_fail(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.corners(SIZING / case)


@pytest.mark.parametrize("text", ["sf:1.08", "sf:high:125", "sf:1.08:125:x"])
def test_garbled_extra_corner_fails(text):
    with pytest.raises(SizingError, match="PROCESS:VDD:TEMP"):
        sizing.extra_corner(text)


# ------------------------------------------------------------------------------
# Fight measurement
# ------------------------------------------------------------------------------

def test_headroom_interpolates_in_log_scale():
    found = sizing.headroom([1.0, 4.0], [0.2, 0.8], 0.5)
    assert found == pytest.approx(2.0)


def test_headroom_edges():
    assert sizing.headroom([1.0, 2.0], [0.6, 0.9], 0.6) == 1.0
    assert sizing.headroom([1.0, 2.0], [0.1, 0.5999], 0.6) is None
    with pytest.raises(SizingError, match="differ in number"):
        sizing.headroom([1.0, 2.0], [0.1], 0.6)
    with pytest.raises(SizingError, match="differ in number"):
        sizing.headroom([], [], 0.6)


def test_fight_output_is_read():
    cases = [({"A": 0, "B": 0}, "P", "MPP"), ({"A": 1, "B": 0}, "PN", "MPN")]
    fights = sizing.fight_results((SIZING / "fight.out").read_text(), cases, (1, 2))
    assert [fight.level for fight in fights] == [0.1, 0.2]
    assert fights[0].trip == 0.6
    assert fights[0].headroom == pytest.approx(2 ** (5 / 6))
    assert fights[1].headroom == pytest.approx(2 ** 0.8)
    assert fights[0].margin == pytest.approx(0.5)


def test_fight_output_with_missing_probe_fails():
    cases = [({"A": 0, "B": 0}, "P", "MPP"), ({"A": 1, "B": 0}, "P", "MPP")]
    with pytest.raises(SizingError, match=r"lacks v\(xdut_1.p\)"):
        sizing.fight_results((SIZING / "fight.out").read_text(), cases, (1, 2))


def test_fight_output_with_other_scales_fails():
    cases = [({"A": 0, "B": 0}, "P", "MPP")]
    with pytest.raises(SizingError, match="2 keeper scales, 3 were run"):
        sizing.fight_results((SIZING / "fight.out").read_text(), cases, (1, 2, 4))
    with pytest.raises(SizingError, match="0 keeper scales"):
        sizing.fight_results("no numbers here", cases, (1, 2))


def fight_with(headroom):
    return Fight({"A": 0, "B": 0}, "P", "MPP", 0.1, 0.6, headroom)


def test_least_headroom_in_both_orders():
    low, high, beyond = fight_with(2.1), fight_with(3.0), fight_with(None)
    assert sizing.least_headroom([low, high]) is low
    assert sizing.least_headroom([high, low]) is low
    assert sizing.least_headroom([beyond, high]) is high
    assert sizing.least_headroom([high, beyond]) is high
    with pytest.raises(SizingError, match="no fights"):
        sizing.least_headroom([])


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_wrdata_is_read():
    columns = sizing.read_wrdata(SIZING / "wave.txt")
    assert list(columns) == ["time", "v(a)", "v(x)"]
    assert sizing.value_at(columns["time"], columns["v(a)"], 1.05e-9) == pytest.approx(0.6)


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "no waveform file"),
    ("wave_garbled.txt", "is not a row of numbers"),
    ("wave_short_row.txt", "2 values for 3 columns"),
    ("wave_backwards.txt", "time does not increase"),
    ("limits_no_corner.toml", "values for"),
])
def test_bad_wrdata_fails(case, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_wrdata(SIZING / case)


def test_value_outside_the_waveform_fails():
    with pytest.raises(SizingError, match="outside the waveform"):
        sizing.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_crossings_both_ways():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.2, 1.2, 0.0]
    assert sizing.crossings(time, values, 0.6, 0.0, 3.0) == [(0.5, True), (2.5, False)]
    assert sizing.crossings(time, values, 0.6, 1.0, 3.0) == [(2.5, False)]
    assert sizing.crossings(time, values, 1.2001, 0.0, 3.0) == []


def test_worst_in_both_orders():
    fast, slow = Delay(1, {}, {}, "X", True, 1e-10), Delay(2, {}, {}, "X", True, 2e-10)
    stuck = Delay(3, {}, {}, "X", True, None)
    assert sizing.worst([fast, slow], key=lambda delay: delay.delay) is slow
    assert sizing.worst([slow, fast], key=lambda delay: delay.delay) is slow
    assert sizing.worst([fast, stuck], key=lambda delay: delay.delay) is stuck
    with pytest.raises(SizingError, match="no records"):
        sizing.worst([], key=lambda delay: delay.delay)


def ramp(start, stop, edge):
    """Value of a 0 to VDD ramp (stop > start) or VDD to 0 ramp at time edge, 20 ps long."""
    def value(when):
        fraction = min(max((when - edge) / 20e-12, 0.0), 1.0)
        return (start + (stop - start) * fraction) * VDD
    return value


def xor_waveforms(x_switches=True):
    """A = 0 then 1 with B = 0, with A at VDD/2 at 1.02 ns, X at 1.12 ns and XN at 1.15 ns."""
    time = [step * 5e-12 for step in range(401)]
    signals = {
        "v(a)": ramp(0, 1, 1.01e-9),
        "v(b)": ramp(0, 0, 0.0),
        "v(x)": ramp(0, 1, 1.11e-9) if x_switches else ramp(0, 0, 0.0),
        "v(xn)": ramp(1, 0, 1.14e-9),
        "v(xdut.p)": ramp(0, 1, 1.08e-9),
        "v(xdut.pn)": ramp(1, 0, 1.05e-9),
    }
    columns = {"time": time}
    columns.update({name: [signal(when) for when in time] for name, signal in signals.items()})
    return columns


SEQUENCE = [{"A": 0, "B": 0}, {"A": 1, "B": 0}]


def test_transient_delays_and_levels():
    levels, delays, late = sizing.transient_results("XOR2_DCVSL_1", xor_waveforms(), SEQUENCE, VDD, dwell=1e-9)
    assert late == []
    assert {(delay.output, delay.rising): round(delay.delay * 1e12, 3) for delay in delays} == \
        {("X", True): 100.0, ("XN", False): 130.0}
    assert all(level.error == pytest.approx(0.0, abs=1e-12) for level in levels)
    assert sizing.problems([], levels, delays, late) == []


def test_transient_of_a_stuck_output_fails():
    levels, delays, late = sizing.transient_results("XOR2_DCVSL_1", xor_waveforms(False), SEQUENCE, VDD,
                                                    dwell=1e-9)
    found = sizing.problems([], levels, delays, late)
    assert any(text.startswith("X at 0.000 V in step 1") for text in found)
    assert any(text.startswith("X does not switch") for text in found)


def test_transient_without_a_probe_fails():
    columns = xor_waveforms()
    del columns["v(xdut.pn)"]
    with pytest.raises(SizingError, match=r"lacks v\(xdut.pn\)"):
        sizing.transient_results("XOR2_DCVSL_1", columns, SEQUENCE, VDD, dwell=1e-9)


def test_transient_that_ends_early_fails():
    with pytest.raises(SizingError, match="before the last vector settles"):
        sizing.transient_results("XOR2_DCVSL_1", xor_waveforms(), SEQUENCE + SEQUENCE, VDD, dwell=1e-9)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def level(node, value, limit):
    return Level(0, {"A": 0, "B": 0}, node, 1, value, sizing.swing_error(value, 1, VDD), limit)


@pytest.mark.parametrize("node, fraction, limit, fails", [
    ("X", 0.0101, sizing.OUTPUT_SWING, True),
    ("X", 0.0099, sizing.OUTPUT_SWING, False),
    ("P", 0.0501, sizing.INNER_SWING, True),
    ("P", 0.0499, sizing.INNER_SWING, False),
])
def test_swing_limits(node, fraction, limit, fails):
    found = sizing.problems([], [level(node, VDD * (1 - fraction), limit)], [], [])
    assert bool(found) == fails


@pytest.mark.parametrize("headroom, fails", [(1.99, True), (2.01, False), (None, False)])
def test_headroom_limit(headroom, fails):
    found = sizing.problems([fight_with(headroom)], [], [], [])
    assert bool(found) == fails


def test_late_node_fails():
    found = sizing.problems([], [], [], [(3, "P", 7.5e-9)])
    assert found == ["P crosses VDD/2 at 7.500 ns in step 3, after 0.5 of the dwell"]


def test_scales_below_the_limit_fail():
    with pytest.raises(SizingError, match="below the headroom limit"):
        sizing.problems([], [], [], [], scales=(1.0, 1.5))


def test_swing_error_of_a_level_that_is_no_bit_fails():
    with pytest.raises(SizingError, match="is not 0 or 1"):
        sizing.swing_error(0.6, 2, VDD)


# ------------------------------------------------------------------------------
# Command line and ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--corner", "nokit"], "no corner nokit"),
    (["--width", "MNB"], "is not DEVICE=UM"),
    (["--width", "MNB=wide"], "is not a length"),
    (["--cell", "XOR2_DCVSL_1", "--width", "MNC=0.64"], "no cell run holds MNC"),
    (["--jobs", "0"], "at least 1"),
    (["--width", "MNB=42"], "outside the models' range of 0.15 um to 10 um"),
    (["--width", "MNB=0.14"], "outside the models' range"),
    (["--length", "MPP=0.12"], "outside the models' range of 0.13 um"),
    (["--extra-corner", "sf:1.08"], "is not PROCESS:VDD:TEMP"),
])
def test_command_line_errors(arguments, message, capsys, tmp_path):
    assert sizing.main(arguments + ["-o", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text", ["MNB=0.42", "MNB=0.42u", "MNB=4.2e-7", "MNB=0.42um"])
def test_assigned_widths_are_in_micrometres(text):
    assert sizing.assignments([text], "--width", 0.15) == {"MNB": pytest.approx(0.42)}


def test_xor_runs_at_tt(pdk_root, tmp_path):
    corner = sizing.corners()["tt"]
    inverter = sizing.cell_schematic("INV_1")
    schematic = sizing.cell_schematic("XOR2_DCVSL_1")
    fights = sizing.fight("XOR2_DCVSL_1", schematic, inverter, corner, tmp_path / "fight", (1.0, 8.0))
    assert sorted(fight.node for fight in fights) == ["P", "P", "PN", "PN"]
    for fight in fights:
        assert 0 < fight.level < fight.trip < corner.vdd
        assert fight.headroom is not None and 1 < fight.headroom < 8

    levels, delays, late = sizing.transient("XOR2_DCVSL_1", schematic, inverter, corner, tmp_path / "transient")
    assert len(levels) == 13 * 4 and len(delays) == 8 * 2
    assert all(delay.delay is not None and 0 < delay.delay < sizing.DWELL for delay in delays)
    assert (tmp_path / "transient" / "ngspice.log").is_file()
    assert math.isfinite(sum(level.level for level in levels))


def test_report_marks_unbounded_headroom_and_stuck_edges():
    corner = sizing.Corner("tt", "tt", VDD, 25)
    schematic = sizing.read_cdl(SIZING / "pair.cdl")
    fights = [fight_with(None), fight_with(2.5)]
    levels = [level("X", VDD, sizing.OUTPUT_SWING)]
    delays = [Delay(1, {"A": 0}, {"A": 1}, "X", True, None)]
    text = sizing.report([(("PAIR", schematic), [(corner, (fights, levels, delays, []))])])
    assert "> 9.8" in text
    assert "2.50" in text
    least = text.split("Least headroom")[1].split("Settled levels")[0]
    assert "2.50" in least and "> 9.8" not in least
    slowest = text.split("Slowest edge of each output")[1]
    assert "PAIR  tt      X       rise  -" in slowest


# ------------------------------------------------------------------------------
# XOR2_DCVSL_1 on the comparison bench
# ------------------------------------------------------------------------------

def study_figures(worst, energy, low):
    return {1.2: {"worst_delay": worst, "mean_energy": energy}, 0.6: {"worst_delay": low}}


@pytest.mark.parametrize("headroom, verdict", [
    ({"tt": 2.3, "ss": 2.0, "ff": 2.1}, "pass"),
    ({"tt": 2.3, "ss": 1.999, "ff": 2.1}, "fail"),
    ({"tt": None, "ss": 2.0, "ff": 2.0}, "pass"),
])
def test_study_verdict_needs_the_headroom_at_every_corner(headroom, verdict):
    pair = study_figures(143e-12, 34.4e-15, 1548e-12)
    point = sizing.Point("p", "drawn", (("MPP", 0.4),), (("MPN", 0.16),))
    row = sizing.study_row(point, study_figures(172e-12, 34.4e-15, 3096e-12), headroom, pair)
    assert row[-1] == verdict
    assert row[1] == "MPP W 0.4, MPN L 0.16"
    assert (row[3], row[5], row[7]) == ("1.20", "1.00", "2.00")


def test_study_points_read():
    for point in sizing.STUDY:
        schematic = sizing.point_schematic(point)
        assert {"MPP", "MPN"} <= {device.name for device in schematic.devices}
    drawn = sizing.point_schematic(sizing.STUDY[0])
    assert {"MNP1", "MNP2", "MNN1", "MNN2"} <= {device.name for device in drawn.devices}
    selects = sizing.point_schematic(sizing.Point("p", "A selects"))
    assert [device.gate for device in selects.devices if device.name in ("MNN1", "MNN2")] == ["A", "AN"]


def test_study_point_with_an_unknown_device_fails():
    with pytest.raises(SizingError, match="no device MNQ"):
        sizing.point_schematic(sizing.Point("p", "drawn", (("MNQ", 0.4),)))
    with pytest.raises(SizingError, match="no topology"):
        sizing.point_schematic(sizing.Point("p", "other"))
