# ------------------------------------------------------------------------------
# test_density.py   reader and report of the kit density deck
# ------------------------------------------------------------------------------

import re
import shlex

import klayout.db as db
import pytest

from seven_carry import density
from seven_carry.density import FAIL, OPEN, PASS, DensityError

from conftest import CASES

FOLDER = CASES / "density"


def write(tmp_path, log_edit=None, markers_edit=None, log="density_log.txt", markers="density.lyrdb"):
    text = (FOLDER / log).read_text().replace("CASES", str(FOLDER))
    log_path, markers_path = tmp_path / "density.log", tmp_path / "density.lyrdb"
    log_path.write_text(log_edit(text) if log_edit else text)
    text = (FOLDER / markers).read_text()
    markers_path.write_text(markers_edit(text) if markers_edit else text)
    return log_path, markers_path


def results(tmp_path, log_edit=None, markers_edit=None):
    log_path, markers_path = write(tmp_path, log_edit, markers_edit)
    log = density.read_log(log_path)
    found = density.evaluate(log, density.read_markers(markers_path), density.read_limits(log))
    return {result.rule.name: result for result in found}


def density_line(layer, value):
    """An edit that sets the logged density of a layer."""
    return lambda text: re.sub(rf"({layer}\s+Density % =\s*)\S+%", rf"\g<1>{value}%", text)


def ratio(category, value):
    """An edit that sets the ratio of the first marker of a category."""

    def edit(text):
        start = text.index(f"<category>'{category}'</category>")
        return text[:start] + re.sub(r"ratio_percent     : \S+'", f"ratio_percent     : {value}'", text[start:], count=1)

    return edit


def drop_marker(category):
    return lambda text: re.sub(rf"  <item>\n(?:(?!</item>).)*<category>'{re.escape(category)}'</category>.*?</item>\n", "",
                               text, count=1, flags=re.S)


def chained(*edits):
    def edit(text):
        for step in edits:
            text = step(text)
        return text

    return edit


# ------------------------------------------------------------------------------
# Base case
# ------------------------------------------------------------------------------

def test_base_case(tmp_path):
    found = results(tmp_path)
    assert [name for name in found] == [rule.name for rule in density.RULES]
    failed = {name for name, result in found.items() if result.verdict == FAIL}
    assert failed == {"M1.j", "M5.k", "AFil.g3", "M1Fil.h", "Slt.i_M1"}
    assert all(result.verdict == PASS for name, result in found.items() if name not in failed)
    assert found["M1.j"].density == 30.0 and found["M1.j"].limit == pytest.approx(35.0)
    assert found["M1Fil.h"].count == 2 and found["M1Fil.h"].worst == 10.0
    assert found["AFil.g3"].worst == 70.0 and found["AFil.g3"].size == 800.0
    assert found["Slt.i_M1"].count == 1 and found["Slt.i_M2"].count == 0


def test_tech_table_overrides_default(tmp_path):
    assert results(tmp_path)["M2.j"].limit == pytest.approx(35.0)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, marked, verdict", [
    ("34.99", True, FAIL),
    ("35.01", False, PASS),
    ("35.00", True, FAIL),
    ("35.00", False, PASS),
])
def test_global_minimum_just_past(tmp_path, value, marked, verdict):
    edit = chained(ratio("M1.j", f"{value}0")) if marked else drop_marker("M1.j")
    found = results(tmp_path, density_line("Metal1", value), edit)
    assert found["M1.j"].verdict == verdict


@pytest.mark.parametrize("value, marked, verdict", [
    ("60.01", True, FAIL),
    ("59.99", False, PASS),
])
def test_global_maximum_just_past(tmp_path, value, marked, verdict):
    edit = ratio("M5.k", f"{value}0") if marked else drop_marker("M5.k")
    assert results(tmp_path, density_line("Metal5", value), edit)["M5.k"].verdict == verdict


@pytest.mark.parametrize("layer, category, value, marked", [
    ("Metal1", "M1.j", "34.99", False),
    ("Metal1", "M1.j", "35.01", True),
    ("Metal5", "M5.k", "60.01", False),
    ("Metal5", "M5.k", "59.99", True),
])
def test_marker_that_contradicts_the_density_fails(tmp_path, layer, category, value, marked):
    edit = ratio(category, f"{value}0") if marked else drop_marker(category)
    with pytest.raises(DensityError):
        results(tmp_path, density_line(layer, value), edit)


def test_window_marker_within_its_limit_fails(tmp_path):
    with pytest.raises(DensityError, match="M1Fil.h"):
        results(tmp_path, markers_edit=ratio("M1Fil.h", "25.010"))


def test_window_marker_just_past_its_limit(tmp_path):
    found = results(tmp_path, markers_edit=chained(drop_marker("M1Fil.h"), ratio("M1Fil.h", "24.990")))
    assert found["M1Fil.h"].verdict == FAIL and found["M1Fil.h"].worst == 24.99


def test_logged_limit_that_differs_from_the_table_fails(tmp_path):
    edit = lambda text: text.replace("Metal2     Density % = 45.00%  [Min = 35.00%", "Metal2     Density % = 45.00%  [Min = 30.00%")
    with pytest.raises(DensityError, match="M2.j"):
        results(tmp_path, edit)


def test_global_rule_with_two_markers_fails(tmp_path):
    def edit(text):
        start = text.index("  <item>\n   <tags/>\n   <category>'M1.j'")
        end = text.index("</item>\n", start) + len("</item>\n")
        return text[:end] + text[start:end] + text[end:]

    with pytest.raises(DensityError, match="2 markers"):
        results(tmp_path, markers_edit=edit)


# ------------------------------------------------------------------------------
# Worst window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratios", [("20.000", "10.000"), ("10.000", "20.000")])
def test_worst_window_of_a_minimum(tmp_path, ratios):
    def edit(text):
        first = text.index("<category>'M1Fil.h'</category>")
        second = text.index("<category>'M1Fil.h'</category>", first + 1)
        head, tail = ratio("M1Fil.h", ratios[0])(text[:second]), ratio("M1Fil.h", ratios[1])(text[second:])
        return head + tail

    assert results(tmp_path, markers_edit=edit)["M1Fil.h"].worst == 10.0


@pytest.mark.parametrize("ratios", [(70.0, 80.0), (80.0, 70.0)])
def test_worst_window_of_a_maximum(ratios):
    assert density.worst(list(ratios), "max") == 80.0


# ------------------------------------------------------------------------------
# Small chip
# ------------------------------------------------------------------------------

def small(text):
    return text.replace("Using bbox (0,0;1000,1000)", "Using bbox (0,0;93.12,91.14)")


def test_window_rules_on_a_chip_smaller_than_the_window_are_not_evaluated(tmp_path):
    edit = chained(drop_marker("AFil.g3"), drop_marker("M1Fil.h"), drop_marker("M1Fil.h"))
    found = results(tmp_path, small, edit)
    windows = [result for result in found.values() if result.rule.kind == "window"]
    assert len(windows) == 12 and all(result.verdict == OPEN for result in windows)
    assert found["M1.j"].verdict == FAIL


def test_window_marker_on_a_chip_smaller_than_the_window_fails(tmp_path):
    with pytest.raises(DensityError, match="smaller"):
        results(tmp_path, small)


def test_chip_just_at_the_window_is_evaluated(tmp_path):
    edit = lambda text: text.replace("Using bbox (0,0;1000,1000)", "Using bbox (0,0;800,800)")
    assert results(tmp_path, edit)["M1Fil.h"].verdict == FAIL
    edit = lambda text: text.replace("Using bbox (0,0;1000,1000)", "Using bbox (0,0;1000,799.99)")
    found = results(tmp_path, edit, chained(drop_marker("AFil.g3"), drop_marker("M1Fil.h"), drop_marker("M1Fil.h")))
    assert found["M1Fil.h"].verdict == OPEN


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(DensityError, match="cannot read deck log"):
        density.read_log(tmp_path / "density.log")


def test_missing_markers_fail(tmp_path):
    with pytest.raises(DensityError, match="cannot read marker database"):
        density.read_markers(tmp_path / "density.lyrdb")


def test_garbled_log_fails(tmp_path):
    log_path, _ = write(tmp_path, log="garbled_log.txt")
    with pytest.raises(DensityError, match="3O.00"):
        density.read_log(log_path)


def test_garbled_markers_fail(tmp_path):
    _, markers_path = write(tmp_path, markers="garbled.lyrdb")
    with pytest.raises(DensityError, match="not valid XML"):
        density.read_markers(markers_path)


def test_other_xml_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text("<layout/>\n")
    with pytest.raises(DensityError, match="not a KLayout report database"):
        density.read_markers(path)


def test_marker_of_an_undeclared_category_fails(tmp_path):
    edit = lambda text: text.replace("<name>M5.k</name>", "<name>M5.x</name>")
    with pytest.raises(DensityError, match="unknown category 'M5.k'"):
        results(tmp_path, markers_edit=edit)


def test_category_of_an_unknown_rule_fails(tmp_path):
    edit = lambda text: text.replace("<name>Slt.i_TM2</name>", "<name>DEN.BND.1</name>")
    with pytest.raises(DensityError, match="DEN.BND.1"):
        results(tmp_path, markers_edit=edit)


def test_garbled_marker_ratio_fails(tmp_path):
    with pytest.raises(DensityError, match="marker of M5.k"):
        results(tmp_path, markers_edit=ratio("M5.k", "6l.000"))


def test_marker_without_ratio_fails(tmp_path):
    edit = lambda text: text.replace("ratio_percent     : 70.000", "ratio     : 70.000")
    with pytest.raises(DensityError, match="AFil.g3 gives no ratio"):
        results(tmp_path, markers_edit=edit)


def test_missing_rule_result_fails(tmp_path):
    edit = lambda text: re.sub(r".*Executing rule M3Fil.k\n", "", text)
    with pytest.raises(DensityError, match="no result for M3Fil.k"):
        results(tmp_path, edit)


def test_unknown_rule_fails(tmp_path):
    edit = lambda text: text.replace("Executing rule LBE.i\n", "Executing rule LBE.i\n" + text.splitlines()[1][:52] + "Executing rule LBE.j\n")
    with pytest.raises(DensityError, match="LBE.j"):
        results(tmp_path, edit)


def test_rule_run_twice_fails(tmp_path):
    edit = lambda text: text.replace("Executing rule LBE.i\n", "Executing rule LBE.i\n" + text.splitlines()[1][:52] + "Executing rule LBE.i\n")
    with pytest.raises(DensityError, match="more than once"):
        results(tmp_path, edit)


def test_missing_report_section_fails(tmp_path):
    edit = lambda text: text.replace("Density Report", "Density Summary")
    with pytest.raises(DensityError, match="no density report section"):
        results(tmp_path, edit)


def test_missing_layer_in_report_section_fails(tmp_path):
    edit = lambda text: re.sub(r".*TopMetal2  Density.*\n", "", text)
    with pytest.raises(DensityError, match="lacks TopMetal2"):
        results(tmp_path, edit)


def test_unfinished_run_fails(tmp_path):
    edit = lambda text: re.sub(r".*completed in.*\n", "", text)
    with pytest.raises(DensityError, match="did not finish"):
        results(tmp_path, edit)


def test_missing_rule_table_fails(tmp_path):
    edit = lambda text: text.replace("tech.json", "no_table.json")
    with pytest.raises(DensityError, match="no_table.json"):
        results(tmp_path, edit)


def test_rule_missing_from_the_tables_fails(tmp_path):
    table = tmp_path / "default.json"
    table.write_text((FOLDER / "default.json").read_text().replace('"Slt_i_w": 35.0', '"Slt_i_x": 35.0'))
    edit = lambda text: text.replace(f"{FOLDER}/default.json", str(table))
    with pytest.raises(DensityError, match="Slt_i_w"):
        results(tmp_path, edit)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def page(tmp_path, log_edit=None, markers_edit=None):
    log_path, markers_path = write(tmp_path, log_edit, markers_edit)
    log = density.read_log(log_path)
    found = density.evaluate(log, density.read_markers(markers_path), density.read_limits(log))
    return density.report("case", "build/block/case/6_final.gds", log, found, "klayout -b -r density.drc")


def test_report_sections_and_rules(tmp_path):
    text = page(tmp_path)
    headings = re.findall(r"^(\d) (.+)\n=+$", text, flags=re.M)
    assert [number for number, _ in headings] == ["1", "2", "3", "4"]
    for rule in density.RULES:
        assert re.search(rf"^{re.escape(rule.name)}\s", text, flags=re.M)
    assert "5 of the 37 rules" in text
    assert "expected to miss" not in text


def test_report_names_fill_only_when_every_unmet_rule_is_a_minimum(tmp_path):
    markers = chained(drop_marker("M5.k"), drop_marker("AFil.g3"), drop_marker("M1Fil.h"), drop_marker("M1Fil.h"),
                      drop_marker("Slt.i_M1"))
    text = page(tmp_path, density_line("Metal5", "59.00"), markers)
    assert "1 of the 37 rules" in text and "expected to miss" in text
    filled = lambda log: density_line("Metal5", "59.00")(log).replace("metal1_filler has 0", "metal1_filler has 12")
    assert "expected to miss" not in page(tmp_path, filled, markers)


# ------------------------------------------------------------------------------
# Deck run
# ------------------------------------------------------------------------------

def test_run_without_gds_fails(tmp_path):
    with pytest.raises(DensityError, match="make block"):
        density.run(tmp_path / "6_final.gds", "case", tmp_path / "out", 1)


def test_run_on_a_garbled_gds_fails(tmp_path, pdk_root):
    gds = tmp_path / "6_final.gds"
    gds.write_bytes(b"not a stream\n")
    with pytest.raises(DensityError, match="klayout"):
        density.run(gds, "case", tmp_path / "out", 1)


def test_run_on_a_small_layout(tmp_path, pdk_root):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 20, 20))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 50, 50))
    gds = tmp_path / "6_final.gds"
    layout.write(str(gds))

    density.run(gds, "case", tmp_path / "out", 1)
    log = density.read_log(tmp_path / "out" / density.LOG)
    found = {result.rule.name: result
             for result in density.evaluate(log, density.read_markers(tmp_path / "out" / density.MARKERS),
                                            density.read_limits(log))}
    assert log.area == pytest.approx(2500.0)
    assert found["AFil.g"].density == pytest.approx(16.0) and found["AFil.g"].verdict == FAIL
    assert found["M1.k"].density == pytest.approx(100.0) and found["M1.k"].verdict == FAIL
    assert found["M1Fil.h"].verdict == OPEN


@pytest.mark.parametrize("threads", [1, 2, 8])
def test_shown_command_is_the_same_on_every_host(tmp_path, pdk_root, threads):
    root = tmp_path / "clone"
    command = shlex.join(["klayout", "-b", "-r", str(density.deck()), "-rd", f"input={root}/build/block/adders/6_final.gds",
                          "-rd", "topcell=adders", "-rd", f"log={root}/build/density/density.log", "-rd", f"threads={threads}"])
    assert density.shown_command(command, root) == (
        f"klayout -b -r $PDK_ROOT/ihp-sg13g2/{density.DECK} -rd input=build/block/adders/6_final.gds "
        "-rd topcell=adders -rd log=build/density/density.log")
