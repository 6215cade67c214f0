# ------------------------------------------------------------------------------
# test_datasheet.py   datasheet pages, layout pictures and a hand check
# ------------------------------------------------------------------------------

import dataclasses
import os
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from seven_carry import characterise, datasheet, liberty, tables
from seven_carry.datasheet import DatasheetError, page

from conftest import CASES, REPO

CELLS = ["INV_1", "TAP", "TIEHILO", "FILL1", "FILL2", "XOR2_DCVSL_1", "FA_HYB_1"]
PAGES = REPO / "doc" / "datasheets"
LABELS = {"tt": "tt_1p20V_25C", "ss": "ss_1p08V_125C", "ff": "ff_1p32V_m40C"}
VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32}
TEMPERATURE = {"tt": 25, "ss": 125, "ff": -40}


def built(cell):
    for path in [REPO / datasheet.LIBERTY.format(label=label) for label in LABELS.values()] + \
                [REPO / datasheet.LEF.format(cell=cell), REPO / datasheet.NETLIST.format(cell=cell)]:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make lib")


def section(text, number):
    """The body of numbered section NUMBER of a page."""
    match = re.search(rf"(?ms)^{number} [^\n]+\n=+\n(.*?)(?=^\d+ [^\n]+\n=+\n|\Z)", text)
    assert match, f"no section {number}"
    return match.group(1)


def table_rows(text):
    """{first cell: cells} of the rows of every simple table in text, header rows included."""
    found, inside = {}, False
    for line in text.splitlines():
        if re.fullmatch(r"=+(?:  =+)*", line):
            inside = True
        elif not line.strip():
            inside = False
        elif inside:
            cells = re.split(r"\s{2,}", line.strip())
            found.setdefault(cells[0], cells)
    return found


# ------------------------------------------------------------------------------
# A written case on three corners
# ------------------------------------------------------------------------------

SLEWS = (10e-12, 70e-12, 150e-12)
LOADS = (2e-15, 12e-15)
OFFSET = {"tt": 0, "ss": 100, "ff": 200}


def grid(corner, base, scale):
    """Entries whose value names the corner and the place: offset + 10 x slew index + load index + base."""
    return liberty.Table(SLEWS, LOADS, np.array([[OFFSET[corner] + 10 * slew + load + base for load in range(2)]
                                                 for slew in range(3)], float) * scale)


def corner_library(corner):
    timing = liberty.Timing("A", "negative_unate", {}, grid(corner, 1, 1e-12), grid(corner, 2, 1e-12),
                            grid(corner, 3, 1e-12), grid(corner, 4, 1e-12))
    power = liberty.Power("A", {}, grid(corner, 5, 1e-15), grid(corner, 6, 1e-15))
    cell = liberty.Cell("INV_1", 4.2336, (50 + OFFSET[corner]) * 1e-12,
                        [({"A": 0}, (30 + OFFSET[corner]) * 1e-12), ({"A": 1}, (70 + OFFSET[corner]) * 1e-12)],
                        [liberty.InputPin("A", (2 + OFFSET[corner]) * 1e-15, 2e-15, 2e-15)],
                        [liberty.OutputPin("Y", "!A", 150e-15, [timing], [power])])
    return liberty.Library(f"seven_carry_{LABELS[corner]}", VDD[corner], TEMPERATURE[corner], [cell], 1.5e-9)


@pytest.fixture
def written(tmp_path):
    """A project root with the written Liberty of every corner and the views of INV_1."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(REPO / characterise.LIMITS, tmp_path / characterise.LIMITS)
    for corner in LABELS:
        liberty.write(tmp_path / datasheet.LIBERTY.format(label=LABELS[corner]), corner_library(corner))
    for source, target in ((REPO / "lef" / "INV_1.lef", datasheet.LEF), (CASES / "datasheet" / "INV_1.spice", datasheet.NETLIST),
                           (REPO / "cells" / "INV_1" / "INV_1.cdl", datasheet.CDL),
                           (CASES / "datasheet" / "seven_carry.toml", datasheet.CONFIG),
                           (CASES / "datasheet" / "values.csv", datasheet.VALUES),
                           (CASES / "datasheet" / "report.json", datasheet.REPORT)):
        (tmp_path / target.format(cell="INV_1")).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tmp_path / target.format(cell="INV_1"))
    return tmp_path


def test_written_case_gives_the_named_entries(written):
    text = page("INV_1", written)
    found = table_rows(text)
    assert "at 70 ps input slew and 12 fF load, the grid point nearest 100 ps and 10 fF" in text
    assert "tt (1.2 V, 25 C), ss (1.08 V, 125 C), ff (1.32 V, -40 C)" in text
    # entry [1][1] is 10 + 1 + base at tt, 100 more at ss and 200 more at ff
    grid_tables = section(text, 5).split("The tables below")[1]
    assert grid_tables.count("A to Y") == 2
    delays, slews = [table_rows(part) for part in grid_tables.split("output slews")]
    assert delays["A to Y"] == ["A to Y", "any", "12.0", "14.0", "112", "114", "212", "214"]
    assert slews["A to Y"] == ["A to Y", "any", "13.0", "15.0", "113", "115", "213", "215"]
    assert table_rows(section(text, 6))["A to Y"] == ["A to Y", "any", "16.0", "17.0", "116", "117", "216", "217"]
    assert found["A"] == ["A", "input", "2.00"]
    assert table_rows(section(text, 7))["mean"] == ["mean", "50.0", "150", "250"]
    assert table_rows(section(text, 7))["!A"] == ["!A", "30.0", "130", "230"]
    assert "1.44 x 2.94 = 4.2336 um2" in text


def test_slowest_delay_is_interpolated(written):
    # At 100 ps and 10 fF the written tt rise table lies 0.375 of the way from 70 to
    # 150 ps and 0.8 of the way from 2 to 12 fF, so its entries 11, 12, 21 and 22 ps
    # give 11 + 0.375 * 10 + 0.8 * 1 = 15.55 ps, and the fall table 2 ps more
    text = section(page("INV_1", written), 5)
    found = re.search(r"the slowest delay of INV_1 is (\S+) ps, on the arc A to Y with Y falling\.", text)
    assert found and float(found.group(1)) == pytest.approx(17.55, abs=0.051)
    edges = table_rows(text.split("The tables below")[0])
    assert edges["Edge"] == ["Edge", "Delay (ps)", "Arc", "When"]
    assert edges["rise"][2:] == ["A to Y", "any"] and float(edges["rise"][1]) == pytest.approx(15.55, abs=0.051)
    assert edges["fall"][2:] == ["A to Y", "any"] and float(edges["fall"][1]) == pytest.approx(17.55, abs=0.051)
    assert "interpolated bilinearly in the tt Liberty" in text


def test_specification_rows_of_the_cell(written):
    text = section(page("INV_1", written), 8)
    assert "``signoff run signoff/seven_carry.toml`` (signoff 1.6c)" in text
    assert "build/signoff/seven_carry/spec/values.csv" in text
    assert "worst of its 3 samples at tt." in text
    found = table_rows(text)
    assert found["Row"] == ["Row", "Figure", "Limit", "Unit", "tt", "ss", "ff"]
    assert found["swing_inv_y_low"] == ["swing_inv_y_low", "Y of INV_1, highest low", "at most 1", "% of VDD",
                                        "0.250", "0.750", "0.500"]
    assert found["swing_inv_y_low_mismatch"][4:] == ["0.600", "-", "-"]
    assert found["inv_drive"][2:] == ["at least 0.5", "mA", "0.900", "0.600", "1.20"]
    assert found["inv_threshold"][2:] == ["0.4 to 0.8", "V", "0.600", "0.450", "0.700"]
    assert set(found) == {"Row", "swing_inv_y_low", "swing_inv_y_low_mismatch", "inv_drive", "inv_threshold"}


def test_cell_without_rows_says_so(written):
    config = written / datasheet.CONFIG
    config.write_text(config.read_text().replace("INV_1,", "INV_2,"))
    text = section(page("INV_1", written), 8)
    assert text.strip() == "No row of the specification in signoff/seven_carry.toml names INV_1."


@pytest.mark.parametrize("values, row, wanted", [
    ([0.3, 0.6, 0.4], {"max": 1}, 0.6),
    ([0.6, 0.3, 0.4], {"max": 1}, 0.6),
    ([0.9, 0.6], {"min": 0.5}, 0.6),
    ([0.6, 0.9], {"min": 0.5}, 0.6),
    ([0.45, 0.7], {"min": 0.4, "max": 0.8}, 0.45),
    ([0.7, 0.45], {"min": 0.4, "max": 0.8}, 0.45),
    ([0.5, 0.75], {"min": 0.4, "max": 0.8}, 0.75),
    ([1.5], {"max": 1}, 1.5),
])
def test_worst_in_both_orders(values, row, wanted):
    assert datasheet.worst(values, {"name": "row"} | row) == wanted


def test_row_without_a_limit_fails():
    with pytest.raises(DatasheetError, match=r"spec row row has neither min nor max"):
        datasheet.worst([1.0], {"name": "row"})


@pytest.mark.parametrize("about, named", [("Y of INV_1, drive", True), ("INV_1", True), ("Y of INV_10, drive", False),
                                          ("Y of XINV_1, drive", False), ("", False), (None, False)])
def test_rows_name_the_cell_as_a_whole_word(about, named):
    assert datasheet.names_cell(about, "INV_1") == named


def slow_arc(related, offset):
    found = tables.Table("cell_rise", np.array(SLEWS), np.array(LOADS), np.full((3, 2), 0.01 + offset))
    return tables.Arc("Y", related, None, None, "negative_unate",
                      {"cell_rise": found, "cell_fall": dataclasses.replace(found, kind="cell_fall")})


def test_slowest_in_both_orders(written):
    library = tables.read(written / datasheet.LIBERTY.format(label=LABELS["tt"]))
    fast, slow = slow_arc("A", 0), slow_arc("B", 0.005)
    for arcs in ([fast, slow], [slow, fast]):
        value, arc, head = datasheet.slowest(library, arcs)
        assert (value, arc.related, head) == (pytest.approx(15e-12), "B", "cell_rise")


def test_slowest_outside_the_table_fails(written, monkeypatch):
    monkeypatch.setattr(tables, "SLEW_POINT", 200e-12)
    with pytest.raises(DatasheetError, match=r"A to Y cell_rise: slew 200 ps lies outside the table, from 10 to 150 ps"):
        page("INV_1", written)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("row,where,value,unit,netlist", "row,value"), r"does not begin with the columns"),
    (lambda text: text.replace("inv_drive,ss,0.6,", "inv_drive,ss,much,"), r"line 9: 'inv_drive,ss,much,mA,layout' is not"),
    (lambda text: text.replace("inv_drive,ss,0.6,mA,layout", "inv_drive,ss,0.6"), r"line 9: 'inv_drive,ss,0.6' is not"),
    (lambda text: text.replace("inv_drive,ss,0.6,", "inv_drive,ss,nan,"), r"line 9: 'inv_drive,ss,nan,mA,layout' is not"),
    (lambda text: text.replace("inv_drive,ss,0.6,mA,layout\n", ""), r"holds 0 values of row inv_drive at ss, not 1"),
    (lambda text: text.replace("inv_drive,ss,0.6,mA,layout\n", "inv_drive,ss,0.6,mA,layout\n" * 2),
     r"holds 2 values of row inv_drive at ss, not 1"),
    (lambda text: text.replace("swing_inv_y_low_mismatch,tt sample 3,0.4,% of VDD,layout\n", ""),
     r"holds 2 values of row swing_inv_y_low_mismatch at tt, not 3 samples"),
    (lambda text: text.replace("inv_drive,ss,0.6,mA,", "inv_drive,ss,0.6,uA,"), r"row inv_drive at ss is in 'uA' on the layout"),
    (lambda text: text.replace("inv_drive,ss,0.6,mA,layout", "inv_drive,ss,0.6,mA,schematic"),
     r"on the schematic netlist, not in 'mA' on the layout"),
])
def test_bad_values_fail(written, edit, message):
    path = written / datasheet.VALUES
    text = path.read_text()
    assert edit(text) != text
    path.write_text(edit(text))
    with pytest.raises(DatasheetError, match=message):
        page("INV_1", written)


@pytest.mark.parametrize("name, message", [
    (datasheet.VALUES, r"values\.csv is missing; run make signoff"),
    (datasheet.REPORT, r"report\.json gives no signoff version; run make signoff"),
])
def test_missing_signoff_output_fails(written, name, message):
    (written / name).unlink()
    with pytest.raises(DatasheetError, match=message):
        page("INV_1", written)


def test_row_with_an_unread_key_fails(written):
    config = written / datasheet.CONFIG
    config.write_text(config.read_text().replace('about = "Y of INV_1, drive" }', 'about = "Y of INV_1, drive", at = {vdd = 1.0} }'))
    with pytest.raises(DatasheetError, match=r"spec row inv_drive uses at"):
        page("INV_1", written)


def make_datasheets(values):
    """Dry run of make datasheets with the values table at another path."""
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    return subprocess.run(["make", "-n", "-C", str(REPO), "datasheets", f"VALUES={values}"], env=environment,
                          capture_output=True, text=True)


def test_make_datasheets_needs_signoff_values(tmp_path):
    run = make_datasheets(tmp_path / "values.csv")
    assert run.returncode == 2
    lines = run.stderr.strip().splitlines()
    assert len(lines) == 1 and f"{tmp_path / 'values.csv'} is missing; run make signoff before make datasheets" in lines[0]
    assert "seven_carry.datasheet" not in run.stdout

    shutil.copy(CASES / "datasheet" / "values.csv", tmp_path / "values.csv")
    assert "is missing" not in make_datasheets(tmp_path / "values.csv").stderr


def test_page_form(written):
    text = page("INV_1", written)
    lines = text.splitlines()
    assert lines[3] == (".. Generated by seven_carry/datasheet.py from seven_carry_tt_1p20V_25C.lib, seven_carry_ss_1p08V_125C.lib, "
                        "seven_carry_ff_1p32V_m40C.lib, INV_1.lef, INV_1.cdl and signoff's values.csv; do not edit.")
    titles = re.findall(r"(?m)^(\d+) (\w+)\n=+$", text)
    assert titles == [("1", "Function"), ("2", "Pins"), ("3", "Area"), ("4", "Layout"), ("5", "Timing"),
                      ("6", "Energy"), ("7", "Leakage"), ("8", "Specification")]
    # every table is introduced by a sentence
    for match in re.finditer(r"(?m)^\n(=+(?:  =+)+)\n[^\n]+\n\1\n", text):
        before = text[:match.start()].rstrip("\n").splitlines()[-1]
        assert before.endswith("."), f"table after '{before}'"
    assert ".. image:: ../../build/datasheets/INV_1.png" in text
    assert "``make datasheets``" in text
    assert str(written) not in text and str(REPO) not in text


def test_nearest_point_follows_the_grid(written, monkeypatch):
    monkeypatch.setattr(tables, "SLEW_POINT", 130e-12)
    monkeypatch.setattr(tables, "LOAD_POINT", 3e-15)
    text = page("INV_1", written)
    assert "at 150 ps input slew and 2 fF load" in text
    assert table_rows(section(text, 5))["A to Y"][2:4] == ["21.0", "23.0"]


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_missing_corner_fails(written, corner):
    (written / datasheet.LIBERTY.format(label=LABELS[corner])).unlink()
    with pytest.raises(DatasheetError, match=rf"seven_carry_{LABELS[corner]}\.lib is missing; run make lib"):
        page("INV_1", written)


def test_garbled_liberty_fails(written):
    shutil.copy(CASES / "verilog" / "garbled.lib", written / datasheet.LIBERTY.format(label=LABELS["ss"]))
    with pytest.raises(DatasheetError, match=r"cannot be read as Liberty"):
        page("INV_1", written)


def test_corner_with_other_arcs_fails(written):
    path = written / datasheet.LIBERTY.format(label=LABELS["ff"])
    path.write_text(path.read_text().replace("timing_type : combinational;", 'timing_type : combinational;\n        when : "A";'))
    with pytest.raises(DatasheetError, match=r"hold different arcs of INV_1"):
        page("INV_1", written)


def test_corner_without_a_table_fails(written):
    path = written / datasheet.LIBERTY.format(label=LABELS["ss"])
    path.write_text(re.sub(r"(?s)        fall_power \(.*?\n        \}\n", "", path.read_text()))
    with pytest.raises(DatasheetError, match=r"A to Y has no fall_power"):
        page("INV_1", written)


def test_lef_of_another_height_fails(written):
    path = written / datasheet.LEF.format(cell="INV_1")
    path.write_text(path.read_text().replace("SIZE 1.44 BY 2.94", "SIZE 1.44 BY 3.78"))
    with pytest.raises(DatasheetError, match=r"3\.78 um high, not the row height of 2\.94 um"):
        page("INV_1", written)


def test_missing_lef_fails(written):
    (written / datasheet.LEF.format(cell="INV_1")).unlink()
    with pytest.raises(DatasheetError, match=r"INV_1\.lef is missing; run make lef"):
        page("INV_1", written)


def test_cell_without_description_fails(written, monkeypatch):
    monkeypatch.delitem(datasheet.DESCRIPTIONS, "INV_1")
    with pytest.raises(DatasheetError, match=r"INV_1 has no entry"):
        page("INV_1", written)


def test_command_line_reports_error(tmp_path, capsys):
    out = tmp_path / "INV_1.rst"
    assert datasheet.main(["--cell", "INV_1", "--root", str(tmp_path), "-o", str(out)]) == 1
    assert "datasheet:" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("value, text", [(73.7516, "73.8"), (100.4, "100"), (-0.41519, "-0.415"), (0, "0"),
                                         (0.0134, "0.0134"), (1234.5, "1234")])
def test_figures_keep_three_digits(value, text):
    assert datasheet.figure(value) == text


# ------------------------------------------------------------------------------
# Committed pages
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_committed_page_matches_build(cell):
    built(cell)
    committed = PAGES / f"{cell}.rst"
    assert committed.is_file(), f"{committed} is missing; run make datasheets"
    assert page(cell, REPO) == committed.read_text()


def test_dual_output_load_is_stated_in_the_timing_section():
    note = "The tables hold with X and XN loaded alike."
    assert note in section((PAGES / "XOR2_DCVSL_1.rst").read_text(), 5)
    assert note not in (PAGES / "FA_HYB_1.rst").read_text()


def test_every_drawn_cell_has_a_page():
    drawn = sorted(path.parent.name for path in (REPO / "cells").glob("*/*.py"))
    assert sorted(path.stem for path in PAGES.glob("*.rst")) == drawn == sorted(CELLS)


# ------------------------------------------------------------------------------
# Layout picture
# ------------------------------------------------------------------------------

def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


def test_picture_of_the_layout(tmp_path, cell_gds):
    root = tmp_path / "root"
    (root / "build" / "gds").mkdir(parents=True)
    (root / "build" / "lef").mkdir(parents=True)
    shutil.copy(cell_gds("INV_1"), root / datasheet.GDS.format(cell="INV_1"))
    shutil.copy(REPO / "lef" / "INV_1.lef", root / datasheet.LEF.format(cell="INV_1"))
    out = datasheet.picture("INV_1", tmp_path / "pictures" / "INV_1.png", root)
    width, height = png_size(out)
    assert height == datasheet.PICTURE_HEIGHT
    assert width == round(datasheet.PICTURE_HEIGHT * 1.44 / 2.94) + 100

    import klayout.lay as lay
    pixels = lay.PixelBuffer.read_png(str(out))
    colours = {pixels.pixel(x, y) & 0xffffff for x in range(0, width, 7) for y in range(0, height, 7)}
    assert len(colours) > 3, "the picture is blank"


def test_picture_without_gds_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"INV_1\.gds is missing; run make gds"):
        datasheet.picture("INV_1", tmp_path / "INV_1.png", tmp_path)
    run = subprocess.run([sys.executable, "-m", "seven_carry.datasheet", "--cell", "INV_1", "--root", str(tmp_path),
                          "--picture", str(tmp_path / "INV_1.png")], cwd=REPO, capture_output=True, text=True)
    assert run.returncode == 1 and "gds is missing" in run.stderr
    assert not (tmp_path / "INV_1.png").exists()


# ------------------------------------------------------------------------------
# Hand check of the energy per transition
# ------------------------------------------------------------------------------

# The supply energy of a rising Y edge is the page's internal energy plus the
# load's C_load V^2, and by hand it is (C_load + C_own) V^2. C_own, the output's
# own drain, overlap and wiring capacitance, is taken equal to the A capacitance
# on the same page, since a static inverter's parasitic ratio is about 1. The two
# may differ by 30% of C_own V^2 for that rule and the short-circuit charge. A
# doubled or halved entry, or the falling edge's entry in its place, lies further
# out, and the test holds each of these outside the bound.
HAND_TOLERANCE = 0.3


def hand_check(internal, load, own, vdd):
    """(datasheet supply energy, hand figure, bound) of a rising output edge, in J."""
    supply = internal + load * vdd ** 2
    return supply, (load + own) * vdd ** 2, HAND_TOLERANCE * own * vdd ** 2


def inverter_figures():
    """(Y rise energy, Y fall energy, A capacitance, load, VDD) at tt from the committed INV_1 page."""
    text = (PAGES / "INV_1.rst").read_text()
    point = re.search(r"at (\S+) ps input slew and (\S+) fF load", section(text, 6))
    vdd = re.search(r"tt \((\S+) V, (\S+) C\)", text)
    energy = table_rows(section(text, 6))
    assert energy["Arc"][2:4] == ["tt rise", "tt fall"] and energy["A to Y"][1] == "any"
    capacitance = table_rows(section(text, 2))["A"]
    return (float(energy["A to Y"][2]) * 1e-15, float(energy["A to Y"][3]) * 1e-15, float(capacitance[2]) * 1e-15,
            float(point.group(2)) * 1e-15, float(vdd.group(1)))


def test_inverter_energy_by_hand():
    rise, fall, own, load, vdd = inverter_figures()
    supply, hand, bound = hand_check(rise, load, own, vdd)
    assert abs(supply - hand) <= bound, f"{supply * 1e15:.2f} fJ on the page, {hand * 1e15:.2f} fJ by hand"

    # The same comparison fails on a doubled or halved entry and on the falling edge's entry
    for wrong in (2 * rise, rise / 2, fall):
        supply, hand, bound = hand_check(wrong, load, own, vdd)
        assert abs(supply - hand) > bound, f"{wrong * 1e15:.2f} fJ passes"


@pytest.mark.parametrize("side", [-1, 1])
def test_hand_check_bound_just_past_the_limit(side):
    own, load, vdd = 2e-15, 10e-15, 1.2
    edge = own * vdd ** 2 * (1 + side * HAND_TOLERANCE)
    for internal, passes in ((edge - side * 1e-21, True), (edge + side * 1e-21, False)):
        supply, hand, bound = hand_check(internal, load, own, vdd)
        assert (abs(supply - hand) <= bound) == passes
