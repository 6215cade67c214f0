# ------------------------------------------------------------------------------
# test_tables.py   Liberty figures read through liberty-parser
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from seven_carry import liberty, tables
from seven_carry.tables import TableError

from conftest import CASES


def write(folder, edit=None):
    table = liberty.Table((10e-12, 70e-12, 150e-12), (2e-15, 12e-15), np.arange(6.0).reshape(3, 2) * 1e-12)
    energy = liberty.Table((10e-12, 70e-12, 150e-12), (2e-15, 12e-15), np.arange(6.0).reshape(3, 2) * 1e-15)
    cell = liberty.Cell("INV_1", 4.2336, 50e-12, [({"A": 0}, 30e-12), ({"A": 1}, 70e-12)],
                        [liberty.InputPin("A", 2e-15, 2e-15, 2e-15)],
                        [liberty.OutputPin("Y", "!A", 150e-15, [liberty.Timing("A", "negative_unate", {}, table, table, table, table)],
                                           [liberty.Power("A", {}, energy, energy)])])
    text = liberty.text(liberty.Library("seven_carry_tt_1p20V_25C", 1.2, 25, [cell], 1.5e-9))
    path = folder / "seven_carry_tt_1p20V_25C.lib"
    path.write_text(edit(text) if edit else text)
    return path


# ------------------------------------------------------------------------------
# Grid point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("axis, index", [
    ((70e-12, 150e-12), 0),            # 30 ps below against 50 ps above
    ((50e-12, 120e-12), 1),            # 50 ps below against 20 ps above
    ((150e-12, 70e-12), 1),            # the same grid given falling
    ((80e-12, 120e-12), 0),            # a tie takes the lower index
    ((100e-12 - 1e-15, 100e-12 + 2e-15), 0),
    ((100e-12 - 2e-15, 100e-12 + 1e-15), 1),
])
def test_nearest_in_both_orders(axis, index):
    assert tables.nearest(axis, 100e-12) == index


def test_point_of_a_table():
    found = tables.Table("cell_rise", np.array([10e-12, 70e-12, 150e-12]), np.array([2e-15, 12e-15]), np.zeros((3, 2)))
    assert tables.point(found) == (1, 1)


# ------------------------------------------------------------------------------
# Units and figures
# ------------------------------------------------------------------------------

def test_units_of_the_writer(tmp_path):
    library = tables.read(write(tmp_path))
    assert (library.time, library.capacitance, library.voltage, library.leakage) == (1e-9, 1e-12, 1.0, 1e-12)
    assert library.energy == pytest.approx(1e-12)
    assert (library.vdd, library.temperature) == (1.2, 25)


def test_other_units(tmp_path):
    library = tables.read(write(tmp_path, lambda text: text.replace('time_unit : "1ns"', 'time_unit : "10ps"')
                                .replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)")
                                .replace('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"')))
    assert library.time == pytest.approx(10e-12)
    assert library.capacitance == pytest.approx(1e-15)
    assert library.leakage == pytest.approx(1e-9)
    found = tables.timing(library, tables.cell(library, "INV_1"))[0].tables["cell_rise"]
    assert found.slews.tolist() == pytest.approx([0.1e-12, 0.7e-12, 1.5e-12])
    assert found.loads.tolist() == pytest.approx([2e-18, 12e-18])


def test_groups_of_a_cell(tmp_path):
    library = tables.read(write(tmp_path))
    cell = tables.cell(library, "INV_1")
    (arc,) = tables.timing(library, cell)
    assert (arc.pin, arc.related, arc.when, arc.sense) == ("Y", "A", None, "negative_unate")
    assert arc.tables["cell_fall"].at((2, 1)) == 0.005
    (power,) = tables.power(library, cell)
    assert sorted(power.tables) == ["fall_power", "rise_power"]
    assert tables.leakage(library, cell) == [(None, pytest.approx(50e-12)), ("!A", pytest.approx(30e-12)),
                                             ("A", pytest.approx(70e-12))]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('time_unit : "1ns";', 'time_unit : "1 fortnight";'), r"time_unit is '1 fortnight'"),
    (lambda text: text.replace("capacitive_load_unit (1, pf);", ""),                 r"no capacitive_load_unit"),
    (lambda text: text.replace("nom_voltage : 1.2;", ""),                            r"has no nom_voltage"),
    (lambda text: text.replace("cell_leakage_power : 50;", "cell_leakage_power : much;"), r"cell_leakage_power is 'much'"),
    (lambda text: text.replace('index_1 ("0.01, 0.07, 0.15");\n          index_2', 'index_1 ("0.07, 0.01, 0.15");\n          index_2', 1),
     r"index values do not rise"),
    (lambda text: text.replace('related_pin : "A";\n        timing_sense', 'timing_sense', 1), r"has no related_pin"),
    (lambda text: text.replace("timing_type : combinational;", 'timing_type : combinational;\n        when : "A&&";'),
     r"when 'A&&' cannot be read"),
])
def test_bad_library_fails(tmp_path, edit, message):
    plain = write(tmp_path).read_text()
    path = write(tmp_path, edit)
    assert path.read_text() != plain
    with pytest.raises(TableError, match=message):
        library = tables.read(path)
        cell = tables.cell(library, "INV_1")
        tables.timing(library, cell)
        tables.leakage(library, cell)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(TableError, match=r"none\.lib is missing; run make lib"):
        tables.read(tmp_path / "none.lib")
    with pytest.raises(TableError, match=r"garbled\.lib cannot be read as Liberty"):
        tables.read(CASES / "verilog" / "garbled.lib")
    (tmp_path / "cell.lib").write_text("cell (INV_1) { area : 1; }\n")
    with pytest.raises(TableError, match=r"holds no library group"):
        tables.read(tmp_path / "cell.lib")


# ------------------------------------------------------------------------------
# Bilinear interpolation
# ------------------------------------------------------------------------------

def small_tables(name="small_table.lib"):
    library = tables.read(CASES / "datasheet" / name)
    (arc,) = tables.timing(library, tables.cell(library, "INV_1"))
    return library, arc.tables


# The rise table's square from 50 to 150 ps and 2 to 12 fF holds 20 and 40 ps
# at 50 ps and 40 and 80 ps at 150 ps, so at half the slew step and 0.8 of the
# load step the value is 0.1 * 20 + 0.4 * 40 + 0.1 * 40 + 0.4 * 80 = 54 ps
@pytest.mark.parametrize("kind, slew, load, wanted", [
    ("cell_rise", 100e-12, 10e-15, 54.0),
    ("cell_rise", 250e-12, 22e-15, (80 + 140 + 150 + 250) / 4),
    ("cell_fall", 100e-12, 10e-15, 27.0),
    ("cell_rise", 150e-12, 12e-15, 80.0),
    ("cell_rise", 50e-12, 2e-15, 20.0),
    ("cell_rise", 350e-12, 32e-15, 250.0),
])
def test_interpolation_by_hand(kind, slew, load, wanted):
    library, found = small_tables()
    assert tables.interpolate(found[kind], slew, load) * library.time == pytest.approx(wanted * 1e-12, rel=1e-9)


@pytest.mark.parametrize("slew, load, message", [
    (400e-12, 10e-15, r"slew 400 ps lies outside the table, from 50 to 350 ps"),
    (40e-12, 10e-15, r"slew 40 ps lies outside"),
    (100e-12, 1e-15, r"load 1 fF lies outside the table, from 2 to 32 fF"),
    (100e-12, 33e-15, r"load 33 fF lies outside"),
])
def test_point_outside_the_table_fails(slew, load, message):
    _, found = small_tables()
    with pytest.raises(TableError, match=rf"here cell_rise: {message}"):
        tables.interpolate(found["cell_rise"], slew, load, "here")


def test_table_of_one_index_fails():
    found = tables.Table("cell_rise", np.array([100e-12]), np.array([2e-15, 12e-15]), np.array([[1.0, 2.0]]))
    with pytest.raises(TableError, match=r"single slew index"):
        tables.interpolate(found, 100e-12, 10e-15)


def test_garbled_table_fails():
    with pytest.raises(TableError, match=r"garbled_table\.lib: INV_1 timing of Y from A cell_rise cannot be read"):
        small_tables("garbled_table.lib")
